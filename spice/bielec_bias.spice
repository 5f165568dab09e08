* ==========================================================================
* bielec_bias.spice
* Bias lines, input replica reference and ready flag
* ==========================================================================

.subckt bielec_bias IBIAS BEN REQ PB NB VREF RDY ACK SOFT VDD VSS

* ---------------------------------------------------------------- enable --

* minimum logic, gates only
XMdisn    disable   BEN       VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* twice the nfet
XMdisp    disable   BEN       VDD       VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* ------------------------------------------------------------------- NB --

* NB unit, 1 uA per um
XMnb      IBIAS     NB        VSS       VSS  sky130_fd_pr__nfet_01v8      W=1     L=8     ad=0.29    as=0.29    pd=2.58   ps=2.58

* The pin and the line are joined by a transmission gate, so the line can be
* clamped to VSS while the off pin takes the reference current on its own clamp.
* no DC current, minimum
XMpassn   IBIAS     BEN       NB        VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* no DC current, minimum
XMpassp   IBIAS     disable   NB        VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* long against leakage
XMnboff   NB        disable   VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
* long against leakage
XMinoff   IBIAS     disable   VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------- PB --

* NB unit, two for 2 uA
XMpbsink1 pb_drain  NB        VSS       VSS  sky130_fd_pr__nfet_01v8      W=1     L=8     ad=0.29    as=0.29    pd=2.58   ps=2.58
* NB unit, two for 2 uA
XMpbsink2 pb_drain  NB        VSS       VSS  sky130_fd_pr__nfet_01v8      W=1     L=8     ad=0.29    as=0.29    pd=2.58   ps=2.58

* Every PB source runs at a low current density, so that PB sits 0.22 V above
* VSS at slow_cold and no source needs more than about 0.27 V of V_SD. The
* reference is five wide devices in series at 2 uA. Five in series carry about
* 7% less than a fifth of one, which the extra 2 um makes up.
* reference stack, matches W=30 sources
XMpbref1  pb_stack1 PB        VDD       VDD  sky130_fd_pr__pfet_01v8      W=32    L=8     ad=9.28    as=9.28    pd=64.58  ps=64.58
XMpbref2  pb_stack2 PB        pb_stack1 VDD  sky130_fd_pr__pfet_01v8      W=32    L=8     ad=9.28    as=9.28    pd=64.58  ps=64.58
XMpbref3  pb_stack3 PB        pb_stack2 VDD  sky130_fd_pr__pfet_01v8      W=32    L=8     ad=9.28    as=9.28    pd=64.58  ps=64.58
XMpbref4  pb_stack4 PB        pb_stack3 VDD  sky130_fd_pr__pfet_01v8      W=32    L=8     ad=9.28    as=9.28    pd=64.58  ps=64.58
XMpbref5  pb_drain  PB        pb_stack4 VDD  sky130_fd_pr__pfet_01v8      W=32    L=8     ad=9.28    as=9.28    pd=64.58  ps=64.58

* An NB sink has V_DSAT of 0.2 V at slow_cold, so it needs 0.3 V of V_DS where PB
* gives it 0.22 V. A follower therefore shifts the stack's drain down to PB and
* keeps the copied sinks 0.5 V above VSS. The follower's own current is not
* copied, so a resistor loads it, 1 uA at slow_cold to 4 uA at fast_hot.
* low V_GS, about 0.5 V
XMfollow  VDD       pb_drain  PB        VSS  sky130_fd_pr__nfet_01v8_lvt  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
* 200 kOhm, 2.4 uA at tt
XRfollow  PB        pb_load   VSS  sky130_fd_pr__res_high_po    W=0.35  L=200
* opens the load while disabled, when PB is clamped to VDD
XMloadoff pb_load   BEN       VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* The wide sources load PB heavily, which brings the follower's pole down to
* the loop's crossover. A resistor in series with the capacitor adds a zero
* there to keep the loop damped.
* dominant pole at pb_drain
XCpbcomp  pb_zero   VDD       sky130_fd_pr__cap_mim_m3_1  W=40  L=40
* 80 kOhm, zero near the crossover
XRpbzero  pb_drain  pb_zero   VSS  sky130_fd_pr__res_high_po    W=0.35  L=80
* long against leakage
XMpboff   PB        BEN       VDD       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------- VREF --

* about 1.3 uA on the wide PB line
XMvrefsrc VREF      PB        VDD       VDD  sky130_fd_pr__pfet_01v8      W=3.3   L=8     ad=0.957   as=0.957   pd=7.18   ps=7.18
* M1 density, 0.09 uA per um
XMvref    VREF      VREF      VSS       VSS  sky130_fd_pr__nfet_01v8_lvt  W=14.6  L=2     ad=4.234   as=4.234   pd=29.78  ps=29.78

* ------------------------------------------------------------------ RDY --

* The ready delay integrates the difference of a PB source and an NB sink on a
* MIM capacitor. A plain RC of 120 us would need tens of MOhm of poly.

* source stack, about 65 nA at the low density of the PB sources
XMup1     up1       PB        VDD       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup2     up2       PB        up1       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup3     up3       PB        up2       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup4     up4       PB        up3       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup5     up5       PB        up4       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup6     up6       PB        up5       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup7     up7       PB        up6       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup8     up8       PB        up7       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup9     up9       PB        up8       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78
XMup10    ramp      PB        up9       VDD  sky130_fd_pr__pfet_01v8      W=1.6   L=8     ad=0.464   as=0.464   pd=3.78   ps=3.78

* sink stack, about 35 nA
XMdown1   ramp      NB        down1     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown2   down1     NB        down2     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown3   down2     NB        down3     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown4   down3     NB        down4     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown5   down4     NB        down5     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown6   down5     NB        down6     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown7   down6     NB        down7     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown8   down7     NB        down8     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown9   down8     NB        down9     VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMdown10  down9     NB        VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* 3.2 pF for 120 us
XCramp    ramp      VSS       sky130_fd_pr__cap_mim_m3_1  W=40  L=40
* long against leakage
XMclear   ramp      disable   VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* Schmitt trigger, minimum logic
XMtrn1    trip_low  ramp      VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMtrn2    ramp_low  ramp      trip_low  VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMtrn3    VDD       ramp_low  trip_low  VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMtrp1    trip_high ramp      VDD       VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMtrp2    ramp_low  ramp      trip_high VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMtrp3    VSS       ramp_low  trip_high VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26

* output NOR, BEN low forces RDY low at once
* high threshold, weak at low VDD
XMrdyp1   rdy_mid   disable   VDD       VDD  sky130_fd_pr__pfet_01v8_hvt  W=1     L=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
* high threshold, weak at low VDD
XMrdyp2   RDY       ramp_low  rdy_mid   VDD  sky130_fd_pr__pfet_01v8_hvt  W=1     L=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
* one logic input load
XMrdyn1   RDY       ramp_low  VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.65  L=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88
* one logic input load
XMrdyn2   RDY       disable   VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.65  L=0.15  ad=0.1885  as=0.1885  pd=1.88   ps=1.88

* Every device is off below about 0.4 V of VDD, so this capacitor holds RDY near
* VSS against the coupling from the rising supply.
* 20 fF against coupling
XCrdy     RDY       VSS       sky130_fd_pr__cap_mim_m3_1  W=3   L=3

* --------------------------------------------------------------- release --

* The release timer holds the timer node at the on level while REQ is high,
* and until ACK falls, then lets a trickle current charge it towards VDD. The
* timer device turns that ramp into a falling current, square law from the on
* level down to a few nA, and the replica gives SOFT the gate voltage at which
* a release channel on F carries a fixed share of it. The channels'
* conductance thus follows the current and not the gate voltage.

* request, inverted
XMreqn    request_b REQ       VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMreqp    request_b REQ       VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26

* trickle reference, about 65 nA at the low density of the PB sources
XMtrs1    trs1      PB        VDD       VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs2    trs2      PB        trs1      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs3    trs3      PB        trs2      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs4    trs4      PB        trs3      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs5    trs5      PB        trs4      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs6    trs6      PB        trs5      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs7    trs7      PB        trs6      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs8    trs8      PB        trs7      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs9    trs9      PB        trs8      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrs10   trickle   PB        trs9      VDD  sky130_fd_pr__pfet_01v8       W=1.6   L=8     ad=0.464    as=0.464    pd=3.78    ps=3.78
XMtrd     trickle   trickle   VSS       VSS  sky130_fd_pr__nfet_01v8       W=42    L=8     ad=12.18    as=12.18    pd=84.58   ps=84.58

* The trickle is divided by 19 and then by 33 in weak inversion. Wide units
* keep the ratio free of narrow-channel effects, so the ramp keeps its length
* at every corner. The mirrors below the trickle set the window's length, so
* each is drawn at 40 um2 or more to hold its mismatch near 2%.
XMdiv1    divide    trickle   VSS       VSS  sky130_fd_pr__nfet_01v8       W=4.4   L=16    ad=1.276    as=1.276    pd=9.38    ps=9.38
XMdivp    divide    divide    VDD       VDD  sky130_fd_pr__pfet_01v8       W=4     L=16    ad=1.16     as=1.16     pd=8.58    ps=8.58
XMdivq    fine      divide    VDD       VDD  sky130_fd_pr__pfet_01v8       W=4     L=16    ad=1.16     as=1.16     pd=8.58    ps=8.58
XMfine    fine      fine      VSS       VSS  sky130_fd_pr__nfet_01v8       W=42    L=8     ad=12.18    as=12.18    pd=84.58   ps=84.58

* timer charge, 78 to 125 pA over the corners
XMdis     charge    fine      VSS       VSS  sky130_fd_pr__nfet_01v8       W=2.56  L=16    ad=0.7424   as=0.7424   pd=5.7     ps=5.7
XMchgp    charge    charge    VDD       VDD  sky130_fd_pr__pfet_01v8       W=4     L=16    ad=1.16     as=1.16     pd=8.58    ps=8.58
XMchg     timer     charge    VDD       VDD  sky130_fd_pr__pfet_01v8       W=4     L=16    ad=1.16     as=1.16     pd=8.58    ps=8.58

* timer capacitor, on VDD like the timer device's source, 25 to 31 pF
XCtimer   timer     VDD       sky130_fd_pr__cap_mim_m3_1  W=120  L=120

* on level: a copy of the timer device as a diode at the trickle current
XMlev     level     level     VDD       VDD  sky130_fd_pr__pfet_01v8       W=1.26  L=20    ad=0.3654   as=0.3654   pd=3.1     ps=3.1
XMlevs    level     trickle   VSS       VSS  sky130_fd_pr__nfet_01v8       W=42    L=8     ad=12.18    as=12.18    pd=84.58   ps=84.58

* reset switch for an on level from 0.37 V (slow_cold) to 0.92 V (fast_hot),
* closed while the acknowledge is held
XMsetn    timer     hold_s    level     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=1     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMsetp    timer     hold_b    level     VDD  sky130_fd_pr__pfet_01v8_lvt   W=0.42  L=1     ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* timer device into the replica, and two equal copies for the comparators
* A single long unit has no inner node to float when it is off. The level
* diode and the live copy set where the ramp starts and ends, so all four are
* drawn at 25 um2 to hold their offset, and the window, within a few percent.
XMtim     replica   timer     VDD       VDD  sky130_fd_pr__pfet_01v8       W=1.26  L=20    ad=0.3654   as=0.3654   pd=3.1     ps=3.1
XMlive    live      timer     VDD       VDD  sky130_fd_pr__pfet_01v8       W=1.26  L=20    ad=0.3654   as=0.3654   pd=3.1     ps=3.1
XMfull    full      timer     VDD       VDD  sky130_fd_pr__pfet_01v8       W=1.26  L=20    ad=0.3654   as=0.3654   pd=3.1     ps=3.1

* comparator references: end at about 1% of the on level, ACK at 80%, which
* every mismatch seed at slow_cold reaches (at 90% half of them never did)
XMend     live      fine      VSS       VSS  sky130_fd_pr__nfet_01v8       W=8.4   L=8     ad=2.436    as=2.436    pd=17.38   ps=17.38
XMthr     full      trickle   VSS       VSS  sky130_fd_pr__nfet_01v8       W=33.6  L=8     ad=9.744    as=9.744    pd=67.78   ps=67.78
XMliveoff live      disable   VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=1     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMfulloff full      disable   VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=1     ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* Early in a window the timer is still near the on level, so full would
* acknowledge a new request before the timer had been reset. Full is held low
* between requests and must rise again from the reset timer.
XMfullrst full      request_b VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=1     ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* The comparator outputs are slowed to tens of us, so neither can flip in one
* simulator step and carry the logic into a false acknowledge or close with it.
XClive    live      VSS       sky130_fd_pr__cap_mim_m3_1  W=7    L=7
XCfull    full      VSS       sky130_fd_pr__cap_mim_m3_1  W=16   L=16

* closed = NOR(live, REQ)
XMclp1    clp1      live      VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMclp2    closed    REQ       clp1      VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMcln1    closed    live      VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMcln2    closed    REQ       VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMopn     opened    closed    VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMopp     opened    closed    VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26

* end of the window: the timer to VDD, which also holds it there at rest
XMtimoff  timer     opened    VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=1     ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* The acknowledge is a latch, set by REQ and full and cleared once REQ has
* stayed low for the hold delay. The logic drops REQ within a few gate delays
* of ACK, so the hold node, charged while REQ is high and drained by a current
* after it, sets how long ACK stays high.

* full, Schmitt trigger, minimum logic
XMfsn1    fs_low    full      VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMfsn2    full_b    full      fs_low    VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMfsn3    VDD       full_b    fs_low    VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMfsp1    fs_high   full      VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMfsp2    full_b    full      fs_high   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMfsp3    VSS       full_b    fs_high   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMfsin    full_s    full_b    VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMfsip    full_s    full_b    VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26

* hold charge, long against leakage
XMholdp   hold      request_b VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.5   ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMholdoff hold      disable   VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.5   ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* hold drain, about 35 nA, far above the off current of both switches
XMhold1   hold      NB        hold1     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold2   hold1     NB        hold2     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold3   hold2     NB        hold3     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold4   hold3     NB        hold4     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold5   hold4     NB        hold5     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold6   hold5     NB        hold6     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold7   hold6     NB        hold7     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold8   hold7     NB        hold8     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold9   hold8     NB        hold9     VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhold10  hold9     NB        VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=8     ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* 0.26 pF, about 8 us of hold
XChold    hold      VSS       sky130_fd_pr__cap_mim_m3_1  W=11   L=11

* hold, Schmitt trigger, minimum logic
XMhsn1    hs_low    hold      VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhsn2    hold_b    hold      hs_low    VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhsn3    VDD       hold_b    hs_low    VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhsp1    hs_high   hold      VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMhsp2    hold_b    hold      hs_high   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMhsp3    VSS       hold_b    hs_high   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMhsin    hold_s    hold_b    VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMhsip    hold_s    hold_b    VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26

* set_b = NOR(REQ and full_s, ACK)
XMsep1    sep1      REQ       VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMsep2    sep1      full_s    VDD       VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMsep3    set_b     ACK       sep1      VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMsen1    set_b     REQ       sen1      VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMsen2    sen1      full_s    VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMsen3    set_b     ACK       VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* ACK = NOR(hold_b, set_b), drives the logic's three ACK inputs
XMacp1    acp1      hold_b    VDD       VDD  sky130_fd_pr__pfet_01v8       W=1.68  L=0.15  ad=0.4872   as=0.4872   pd=3.94    ps=3.94
XMacp2    ACK       set_b     acp1      VDD  sky130_fd_pr__pfet_01v8       W=1.68  L=0.15  ad=0.4872   as=0.4872   pd=3.94    ps=3.94
XMacn1    ACK       hold_b    VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMacn2    ACK       set_b     VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* replica of a release channel unit, p-well on VREF, which sits within about
* 10 mV of F at every corner
XMrep1    replica   replica   VREF      VREF sky130_fd_pr__nfet_01v8       W=100   L=0.5   ad=29.0     as=29.0     pd=200.58  ps=200.58
XMrep2    replica   replica   VREF      VREF sky130_fd_pr__nfet_01v8       W=100   L=0.5   ad=29.0     as=29.0     pd=200.58  ps=200.58
XDWrep    VREF      VDD       sky130_fd_pr__model__parasitic__diode_pw2dn area=400p perim=80u

* SOFT follows the replica during the window and is driven to VSS after it
XMpassn2  SOFT      opened    replica   VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42
XMpassp2  SOFT      closed    replica   VDD  sky130_fd_pr__pfet_01v8       W=0.84  L=0.15  ad=0.2436   as=0.2436   pd=2.26    ps=2.26
XMsoftoff SOFT      closed    VSS       VSS  sky130_fd_pr__nfet_01v8       W=0.42  L=0.15  ad=0.1218   as=0.1218   pd=1.42    ps=1.42

* ----------------------------------------------------------- wire loads --

* est. wire load
Cwire_pb    PB    VSS  5f
* est. wire load
Cwire_nb    NB    VSS  5f
* est. wire load
Cwire_vref  VREF  VSS  3f
* est. wire load
Cwire_rdy   RDY   VSS  3f
* est. wire load
Cwire_soft  SOFT  VSS  10f

.ends bielec_bias
