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

* A narrow pfet carries up to 50% more current per um than the W=10 sources on
* PB, so the reference is five wide devices in series at 2 uA. Five in series
* carry about 4% less than a fifth of one, which the extra 0.4 um makes up.
* reference stack, matches W=10 sources
XMpbref1  pb_stack1 PB        VDD       VDD  sky130_fd_pr__pfet_01v8      W=10.4  L=8     ad=3.016   as=3.016   pd=21.38  ps=21.38
XMpbref2  pb_stack2 PB        pb_stack1 VDD  sky130_fd_pr__pfet_01v8      W=10.4  L=8     ad=3.016   as=3.016   pd=21.38  ps=21.38
XMpbref3  pb_stack3 PB        pb_stack2 VDD  sky130_fd_pr__pfet_01v8      W=10.4  L=8     ad=3.016   as=3.016   pd=21.38  ps=21.38
XMpbref4  pb_stack4 PB        pb_stack3 VDD  sky130_fd_pr__pfet_01v8      W=10.4  L=8     ad=3.016   as=3.016   pd=21.38  ps=21.38
XMpbref5  pb_drain  PB        pb_stack4 VDD  sky130_fd_pr__pfet_01v8      W=10.4  L=8     ad=3.016   as=3.016   pd=21.38  ps=21.38

* PB sits only 30 mV above VSS at slow_cold, too low for the sink of a plain
* diode. A follower shifts the stack's drain down to PB instead, and its own sink
* may run in triode there because that current is not copied.
* low V_GS, about 0.5 V
XMfollow  VDD       pb_drain  PB        VSS  sky130_fd_pr__nfet_01v8_lvt  W=4     L=1     ad=1.16    as=1.16    pd=8.58   ps=8.58
* 2 uA sets the second pole
XMfollowsink PB     NB        VSS       VSS  sky130_fd_pr__nfet_01v8      W=2     L=8     ad=0.58    as=0.58    pd=4.58   ps=4.58
* 65 degrees into 3 pF
XCpbcomp  pb_drain  VDD       sky130_fd_pr__cap_mim_m3_1  W=40  L=40
* long against leakage
XMpboff   PB        BEN       VDD       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=0.5   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------- VREF --

* narrow, about 1.3 uA
XMvrefsrc VREF      PB        VDD       VDD  sky130_fd_pr__pfet_01v8      W=1     L=8     ad=0.29    as=0.29    pd=2.58   ps=2.58
* M1 density, 0.09 uA per um
XMvref    VREF      VREF      VSS       VSS  sky130_fd_pr__nfet_01v8_lvt  W=14.6  L=2     ad=4.234   as=4.234   pd=29.78  ps=29.78

* ------------------------------------------------------------------ RDY --

* The ready delay integrates the difference of a PB source and an NB sink on a
* MIM capacitor. A plain RC of 120 us would need tens of MOhm of poly.

* source stack, about 65 nA
XMup1     up1       PB        VDD       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup2     up2       PB        up1       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup3     up3       PB        up2       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup4     up4       PB        up3       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup5     up5       PB        up4       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup6     up6       PB        up5       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup7     up7       PB        up6       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup8     up8       PB        up7       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup9     up9       PB        up8       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMup10    ramp      PB        up9       VDD  sky130_fd_pr__pfet_01v8      W=0.42  L=8     ad=0.1218  as=0.1218  pd=1.42   ps=1.42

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

* placeholder until the release timer is drawn: ACK follows BEN, SOFT held off
XMackp    ACK       disable   VDD       VDD  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMackn    ACK       disable   VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMsoftoff SOFT      VDD       VSS       VSS  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------- wire loads --

* est. wire load
Cwire_pb    PB    VSS  5f
* est. wire load
Cwire_nb    NB    VSS  5f
* est. wire load
Cwire_vref  VREF  VSS  3f
* est. wire load
Cwire_rdy   RDY   VSS  3f

.ends bielec_bias
