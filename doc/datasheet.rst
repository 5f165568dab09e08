================
bielec datasheet
================

1. Description
==============

bielec is a balanced charge-to-current microphone preamplifier for SKY130, delivered as analog hard IP
for an always-listening keyword-spotting accelerator. The microphone (5 pF in series with its voltage
v_m) sits between INP and INN, which are the gates of a common-source nfet_01v8_lvt pair. The loop
drives F so that the microphone's short-circuit current flows into Ct, and R1 between FP and FN turns
the F difference into the current that Mo1 carries. Mo2, identical to Mo1 and on the same gate, copies
that current to the output, so the output is sensed indirectly. DC is set by common-mode loops alone.
The inputs are held through F by the specification's anti-parallel diode-connected pfets, which carry
only leakage, and the output common mode is held by a CMFB that trims I_C. There are no coupling
capacitors.

The transfer is i_od / v_m = 2 C_m / (R1 Ct), with i_od the current in the 10 kOhm load between OUTN
and OUTP. Range A uses Ct = 4 pF and takes 50 mV peak. Range B adds Ct_B for 8 pF and takes 100 mV peak.

The macro contains seven blocks. The core (input pair, Ct_A and Ct_B in 2 pF MIM units, R1 and the
range switches) is drawn. The input bias, the second stage, the output stage, the CMFB and the bias
block are SPICE netlists, and the control logic is synthesised to sky130_fd_sc_hd cells.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Content
   * - core
     - M1P and M1N (nfet_01v8_lvt, W=100 um, L=2 um, 9 uA each). Ct_A and Ct_B, two 2 pF units each
       per side in one common-centroid array. R1 (res_high_po, 25 strips in series, W=0.69 um, 0.51 um
       between heads).
       Range switches (nfet_01v8, W=1 um) in an isolated p-well on their own side's F.
   * - inbias
     - Anti-parallel diode-connected pfet_01v8 (W=5 um, L=1.6 um, n-well on F) from each input to its
       F. Two equal release channels per side (nfet_01v8, W=0.42 um, L=16 um, isolated p-well on F,
       gate SOFT), from the input to F and from the input to X, the bottom plate of Ct_B.
   * - stage2
     - Stage-1 pfet sources on PB, an inverting pfet mirror into G and an nfet sink on NB. NB is
       decoupled by 10 pF.
   * - out
     - Mo1 and Mo2 (nfet_01v8_lvt, W=20 um, L=4 um). I_F of 10 uA on PB. I_C of 8 uA on PB plus a 2 uA
       trim on VCMFB. Cc (7.2 pF) from G, driven from F through a pfet_01v8_lvt source follower
       (W=100 um, L=0.5 um, about 17 uA).
   * - cmfb
     - Two pfet pairs that compare OUTP and OUTN with VREF and steer the I_C trim through VCMFB.
   * - bias
     - PB, NB and VREF from IBIAS, the ready flag RDY, and the release timer that drives SOFT and
       answers ACK.
   * - ctrl
     - Range switch decode (SELA, SELB) and the release request REQ. No clock.

2. Ports
========

The ports are listed below in the order of the subcircuit ``bielec``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Function
   * - INP, INN
     - Microphone terminals. Their DC is set inside through the leakage pfets. Outside leakage that
       enters one input alone returns through that side's pfets, so it must stay below 5 aA at
       -40 C, 4 fA at 27 C and 1.5 pA at 85 C.
   * - OUTP, OUTN
     - Differential current outputs with their common mode held at VREF (about M1's V_GS) by the CMFB.
       The next stage is 10 kOhm between them with 0.5 pF on each.
   * - IBIAS
     - 1 uA reference current into the pin, sunk by an nfet diode.
   * - EN
     - 1.8 V CMOS, high enables. Low turns every bias current off and resets the release request.
   * - RANGE
     - 0 selects range A (50 mV peak), 1 selects range B (100 mV peak). Every change opens a release
       window (section 5).
   * - VDD, VSS
     - One supply of 1.62 to 1.98 V.

The leakage limit comes from bench leak, which runs with gmin a thousand times below the pfets' own
conductance. The stated limit moves the output by 0.632 uA at tt and 0.685 uA at fast_hot. The largest
one-sided leakage that keeps the output within 1 uA is 6.32 fA at 27 C and 2.13 pA at 85 C. Both are
simulated on the amplifier with the extracted core by ``signoff run signoff/bielec.toml``.

3. Operating conditions
=======================

The figures of this datasheet are simulated at the three corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

4. Electrical characteristics
=============================

Every figure in this section comes from ``signoff run signoff/bielec.toml``, run by the project's CI
on commit 29496a9 in a clean clone. Each bench simulates
the amplifier with the core extracted from its layout and the other blocks from their netlists, with
the control logic as its synthesised netlist. The sign-off tool reports the rows as met on the
schematic, because only the core has a layout. A row with several cases (range, tone, pulse width)
gives the worst case at each corner. The rows of the model and of the control logic are given in
sections 7 and 8. The table below holds the rows judged at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 18 9 9 9 8 13

   * - Parameter (row)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Bench
   * - Range A transfer at 1 kHz (transfer_a)
     - 0.10125 to 0.16875 mA/V
     - 0.1290
     - 0.1046
     - 0.1635
     - mA/V
     - ac
   * - Range B transfer at 1 kHz
     -
     - 0.06495
     - 0.05268
     - 0.08239
     - mA/V
     - ac
   * - Range ratio B over A (ratio)
     - 0.49 to 0.51
     - 0.5034
     - 0.5034
     - 0.5039
     -
     - ac
   * - Input noise, 100 Hz to 10 kHz, range A (noise_a)
     - at most 15 uV rms
     - 5.914
     - 6.432
     - 5.628
     - uV rms
     - noise
   * - High-pass corner, range A (fhp)
     - at most 100 Hz
     - 0.327
     - 0.280
     - 5.90
     - Hz
     - ac
   * - High-pass corner, range B
     -
     - 0.104
     - 0.0880
     - 2.44
     - Hz
     - ac
   * - Phase margin, differential loop, worse range (pm_dm)
     - at least 45 deg
     - 86.38
     - 86.11
     - 86.53
     - deg
     - stab
   * - Phase margin, input CM loop, worse range (pm_cmi)
     - at least 45 deg
     - 90.14
     - 95.76
     - 84.46
     - deg
     - stab
   * - Phase margin, output CM loop, worse range (pm_cmo)
     - at least 45 deg
     - 75.14
     - 75.68
     - 80.72
     - deg
     - stab
   * - Closed loop of the stability bench against the top netlist, worse range (stab_closed_loop)
     - within 0.5%
     - -0.00026
     - 0.00079
     - -0.0001
     - %
     - stab
   * - Start-up, worse range (startup)
     - at most 5 ms
     - 0.1147
     - 0.1109
     - 0.1168
     - ms
     - startup
   * - THD at full scale, worse range (thd_stretch)
     - at most 1% (stretch)
     - 0.0100
     - 0.0096
     - 0.0184
     - %
     - thd
   * - Lowest V_DS of Mo1 and Mo2 at full scale, range A
     -
     - 371.7
     - 452.9
     - 299.1
     - mV
     - thd
   * - Ratio after a live range change (func_corners)
     - 0.49 to 0.51
     - 0.5065
     - 0.5072
     - 0.5072
     -
     - func
   * - Largest F to INP difference, gmin cut, both ranges (vfi, vfi_cold)
     - within 10 mV
     - 0.0131
     - open
     - 0.00021
     - mV
     - leak
   * - Ring driven at three times full scale, worse range (overrange_ring)
     - at most 0.2 uA
     - 0.0584
     - 0.0772
     - 0.0304
     - uA
     - overrange
   * - PB above VSS (headroom_pb)
     - at least 200 mV
     - 477.3
     - 215.5
     - 733.4
     - mV
     - headroom
   * - NB below VDD (headroom_nb)
     - at least 200 mV
     - 983.9
     - 767.0
     - 1199
     - mV
     - headroom
   * - Smallest V_DS less V_DSAT of a named current source (headroom_margin)
     - at least 100 mV
     - 294.2
     - 172.1
     - 160.6
     - mV
     - headroom
   * - Supply rejection at 1 kHz, nominal (psrr_corners)
     - at least 46 dB
     -
     - 98.44
     - 97.83
     - dB
     - psrr

The high-pass corners at tt and slow_cold are set by ngspice's gmin of 1e-12 S on the junctions at
INP and X, so they are upper bounds. With gmin cut, the model bench finds R_P of 3122 GOhm at tt and
8.87e7 GOhm at slow_cold, which puts the range A corner at 0.0126 Hz and 3.9e-7 Hz (bielec records,
section 5). At fast_hot, where R_P is 7.99 GOhm, bench ac gives 5.90 Hz and the model 5.55 Hz.

The rows judged at tt alone are listed below (same run, amplifier with the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 50 25 15 10

   * - Parameter (row)
     - Limit
     - Result
     - Bench
   * - Supply current, enabled (idd)
     - at most 180 uA
     - 112.1 uA
     - idd
   * - Input noise, stretch goal (noise_stretch)
     - at most 8 uV rms
     - 5.914 uV rms
     - noise
   * - Range A transfer in a transient with the logic acting (func_typ)
     - 0.1215 to 0.1485 mA/V
     - 0.1282 mA/V
     - func
   * - Supply rejection at 1 kHz, worst of 30 seeds (psrr)
     - at least 46 dB
     - 82.32 dB
     - psrr
   * - Offset, mean plus and minus 3 sigma of 30 seeds (offset)
     - within 1 uA
     - -0.263 to +0.273 uA
     - offset
   * - Range ratio, 30 seeds (ratio_mismatch)
     - 0.49 to 0.51
     - 0.5034 to 0.5035
     - ac

The input leakage rows are listed below (same run, amplifier with the extracted core, gmin cut as in
section 2, and at slow_cold from the settle of section 11).

.. list-table::
   :header-rows: 1
   :widths: 38 16 12 12 12 10

   * - Parameter (row)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Output with the stated port leakage into INP alone (leak_port, leak_port_cold)
     - within 1
     - 0.632
     - 0.216
     - 0.685
     - uA
   * - Change of the figures with gmin cut tenfold again (leak_gmin, leak_gmin_cold)
     - at most 5
     - 0.151
     - 0.341
     - 0.0539
     - %
   * - R_p of the INP side (leak_rp, leak_rp_cold)
     - at least 6
     - 3108
     - 343105
     - 7.96
     - GOhm
   * - Output with 0.9 pA into INP alone (leak_offset)
     - within 1
     - 9.28, missed
     - 11.6, missed
     - 0.42
     - uA

R1 is 19.15 kOhm at tt (model bench, block run of the feedback network), where the specification gives
18.5 kOhm. It is 25 res_high_po strips of 0.69 um with 0.51 um between heads, and the heads, which
carry no temperature coefficient in the kit's model, make about half of it (bielec design failures,
section 54). Its strip length was centred on the extracted core so that the transfer window holds at
the three sign-off corners with Ct at 4.00 pF. With fast transistors at -40 C and with slow
transistors at 85 C, each with its own passive corner, it holds as well, at 0.1680 and 0.1017 mA/V
(bench ac on commit 95cf1d1, bielec crossing corners, section 4).

5. Mode changes and the release window
======================================

Both range switches are closed while EN is low and until RDY rises, so Ct starts cleared. When RDY
opens a switch under sound, Ct keeps the tone's value at that instant, and a change of RANGE stores
part of the signal in the same way. The leakage pfets alone would drain that charge over seconds at
27 C. A release window therefore follows every such event.

The control logic and the release timer in the bias block form a four-phase handshake. The logic
sets the request REQ on RDY rising or on any change of SELA or SELB, however short the RANGE pulse
that caused it, and only while ACK is low. While REQ is high the timer is reset to its on level. Once
it is within 90% of that level, ACK rises to VDD through a comparator with hysteresis. On the level
of ACK the logic's seen latches take the switch state and REQ falls. ACK is held until REQ has stayed
low for 7 to 10 us, and the seen latches are open for all of that time, so a change that arrives
while ACK is high is taken into the window that follows. When ACK falls, a charge current of about
0.1 nA (80 to 125 pA over the corners) ramps a MIM capacitor of about 29 pF towards VDD. The timer
device turns the ramp into a current that falls as its square, and a replica sets SOFT so that each
release channel carries a fixed share of that current. The channels' conductance thus falls smoothly
over tens of ms, and SOFT is then driven to VSS, where the channels are off. A change during an open
window starts a new handshake and so restarts the window. Every latch of the logic is held reset
while EN or RDY is low, so a supply ramp with EN tied high starts from the cleared state.

The release channels join each input to F and to X, so range A and range B drain alike. The rows
below give the mean load current under the range's full-scale tone 20 ms after the change and again
after the window has closed (same run, amplifier with the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 12 8

   * - Parameter (row)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - EN raised under a 1 kHz tone, 20 ms later, worse range (toneon_offset)
     - within 1
     - -0.0289
     - -0.00596
     - -0.0266
     - uA
   * - Same, after the window has closed (toneon_closed)
     - within 1
     - 0.00248
     - -0.00424
     - 0.00467
     - uA
   * - Same with a 100 Hz tone, range A (toneon_closed_100hz)
     - within 1
     - -0.0455
     - -0.0455
     - 0.0703
     - uA
   * - RANGE A to B, or a pulse of 100 ns or 1 us, 20 ms later (rangeab_offset)
     - within 1
     - -0.0259
     - -0.00557
     - -0.0115
     - uA
   * - Same, after the window has closed (rangeab_closed)
     - within 1
     - -0.00503
     - 0.00498
     - -0.00479
     - uA
   * - RANGE B to A at a tone peak, 20 ms later (rangeba_offset)
     - within 1
     - -0.0178
     - -0.00430
     - -0.00697
     - uA
   * - Same, after the window has closed (rangeba_closed)
     - within 1
     - -0.00489
     - 0.00498
     - -0.00400
     - uA

In bench toneon, where power comes up at 0 and EN rises at 0.2 ms, SOFT rises at 0.32 to 0.33 ms and
is driven off at 85.8 ms at tt, 104.4 to 105.1 ms at slow_cold and 70.2 ms at fast_hot.

The handshake and the window are measured by bench window, which runs the bias block and the control
logic alone from their netlists (schematic), with PB, NB and SOFT loaded as the amplifier loads them
and steps of a few ns over every edge of REQ, ACK, SELA, SELB and EN. Its eight cases are RDY rising
alone, RANGE from A to B at 1 ms or 3 ms, A to B at 1 ms and back at 3 ms, A to B while ACK is high,
EN low for 200 us from a time while REQ or ACK is high, and a supply ramp of 1 ms with EN tied high.
The window runs from the last change until SOFT is driven off, and the restart figure is the distance
of the timer from its on level when ACK falls. Timing figures are printed only from runs whose
handshake was clean. The table below gives the worst case at each corner from the sign-off run of
section 4, made with the acknowledge comparator at 80% of the timer's on level.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 12 8

   * - Parameter (row)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Release window from the last change (window_length)
     - at least 50
     - 84.17
     - 101.89
     - 69.05
     - ms
   * - Timer at the acknowledge (window_restart)
     - at most 10
     - 4.32
     - 2.47
     - 5.79
     - mV
   * - Window after RDY, mean less 3 sigma of 30 seeds (window_mismatch)
     - at least 50
     -
     -
     - 63.73
     - ms
   * - Falls of REQ less the requests, eight cases (window_requests)
     - 0
     - 0
     - 0
     - 0
     -
   * - Lowest ACK peak (window_ack_peak)
     - at least 90
     - 100.2
     - 100.1
     - 100.2
     - % of VDD
   * - Shortest time of ACK above 0.9 VDD (window_ack_high)
     - at least 1
     - 8.15
     - 9.92
     - 7.11
     - us
   * - Latch output from its rail at the end (window_latch)
     - at most 10
     - 4.5e-7
     - 5.7e-7
     - 4.9e-6
     - % of VDD

With a comparator at 90%, 15 of the 30 mismatch seeds at slow_cold never raised ACK, because the
timer's copies stayed short of that level (bielec design failures, section 46). With the comparator
at 80%, the 30 seeds at slow_cold (case 1) acknowledged every request in the sign-off run, with ACK
peaking at 100.0% of VDD or more, above 0.9 VDD for at least 9.70 us, and the timer within 1.4 mV of
its on level. The 30 seeds at fast_hot, which share the runs of window_mismatch, were clean as well,
with ACK peaking at 100.0% of VDD or more and above 0.9 VDD for at least 6.82 us.

6. Overload
===========

Beyond full scale the class-A output clips at plus and minus the bias of Mo2, about 10 uA. The
model bench reads that bias from the output stage alone (I_CLIP in section 7), and the model's
linearity record (bielec records, section 3) puts the clip of range A at 77.4 mV peak at tt,
94.2 mV at slow_cold and 61.2 mV at fast_hot, and that of range B at twice these. Full scale
therefore reaches the clip nowhere, with the least room at fast_hot (1.22 times full scale).

Entering and leaving the clip, no loop rings. Bench overrange drives three times full scale at 1 kHz
in each range, and row overrange_ring holds the largest departure of the load current from its local
fit within 0.2 uA (section 4). THD against level on the transistors at tt is given below (bench thd
at levels of 0.1 to 2 times full scale, amplifier with the extracted core, run by
``make records-thd``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Level over full scale
     - Range A
     - Range B
   * - 0.1
     - 0.000068 %
     - 0.000066 %
   * - 0.3
     - 0.00049 %
     - 0.00026 %
   * - 1
     - 0.0097 %
     - 0.0051 %
   * - 2
     - 9.80 %
     - 10.07 %

7. Real-number model
====================

model/bielec_model.sv describes the amplifier in real numbers and runs under Icarus Verilog and
Verilator. Per side, the microphone current charges Ct (Ct_A in range A, Ct_A + Ct_B in range B)
and the leakage pfets drain it through R_P, which sets the high-pass corner 1/(2 pi R_P Ct). Mo1
carries the microphone current and the current out of F through R1 and the conductance G_F at F,
Mo2 copies it with the ratio COPY, and the output clips at I_CLIP. The closed loop then applies
T/(1+T), with the differential loop gain T as a single pole through its value at 1 kHz, and the load
takes its share against the conductance G_OUT at each output. The offset I_OS is added, and a seeded
generator adds white noise at the input, sized to the input noise of 100 Hz to 10 kHz. The model
contains the control logic of rtl/bielec_ctrl.sv, and it stands in for the bias block's RDY, ACK and
SOFT with the delays of the transistor runs (section 8). Every parameter is a module parameter.

The model bench (bench model of ``signoff run signoff/bielec.toml``) takes the parameters at each
corner from block simulations: R1, Ct_A, Ct_B and R_P from the core and the input bias alone with
their nodes held at the amplifier's operating point (R_P as the inverse of the input conductance at
1 uHz, with gmin cut to 1e-21 and then 1e-22 S),
COPY, G_F, G_OUT and I_CLIP from the output stage and the CMFB alone, and the operating point, the
offset, the input noise and the loop gain from the blocks wired as in the amplifier with balanced
Tian probes at F. It then runs the model at 1 kHz in range A under Icarus Verilog and the whole
amplifier in an .ac at the same corner, and compares the two. The core is extracted from its layout
and the other blocks are their netlists. The parameters it found, in its run by ``make
records-params`` on the design of section 4, are listed below. At slow_cold the held levels put F at
INP, so R_P there is set by the leakage pfets' conductance at zero bias, far above the 343,105 GOhm
that bench leak reads once its settle has moved F above INP (bielec design failures, section 56).

.. list-table::
   :header-rows: 1
   :widths: 40 13 13 13 10 11

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Block run
   * - R1
     - 19.15
     - 21.07
     - 17.05
     - kOhm
     - feedback
   * - Ct_A per side
     - 4.055
     - 4.550
     - 3.590
     - pF
     - feedback
   * - Ct_B per side
     - 4.007
     - 4.493
     - 3.545
     - pF
     - feedback
   * - R_P per side
     - 3122
     - 8.869e7
     - 7.991
     - GOhm
     - feedback
   * - Mo2 over Mo1 (COPY)
     - 1.0006
     - 0.9997
     - 1.0020
     -
     - out
   * - Conductance at F, per side (G_F)
     - 0.881
     - 0.993
     - 0.897
     - uS
     - out
   * - Conductance at OUT, per side (G_OUT)
     - 0.847
     - 0.965
     - 0.820
     - uS
     - out
   * - Bias of Mo2, the clip level (I_CLIP)
     - 10.09
     - 10.06
     - 10.12
     - uA
     - out
   * - Offset, no mismatch (I_OS)
     - -0.0000014
     - -0.0000036
     - -0.0000005
     - uA
     - loop
   * - Differential loop gain at 1 kHz
     - 48.90
     - 51.28
     - 45.88
     - dB
     - loop
   * - Its single pole (LOOP_POLE)
     - 2050
     - 1982
     - 2334
     - Hz
     - loop
   * - Input noise, 100 Hz to 10 kHz
     - 5.914
     - 6.432
     - 5.629
     - uV rms
     - loop

The rows of the model are listed below (same run).

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - Parameter (row)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Range A transfer at 1 kHz, transistors (bench model)
     -
     - 0.12902
     - 0.10465
     - 0.16352
     - mA/V
   * - Range A transfer at 1 kHz, model (model_gm_a)
     - 0.10125 to 0.16875
     - 0.12897
     - 0.10461
     - 0.16348
     - mA/V
   * - Model against transistors (model_agreement)
     - within 3
     - -0.033
     - -0.033
     - -0.027
     - %

The model's long records (linearity over level, a long output spectrum with the noise term and the
high-pass response down to 1 Hz at each corner) are make targets outside CI, written up in bielec
records. Below the clip the model is linear to six digits, and its THD stays at the numerical floor,
so it holds none of the transistors' distortion (section 6). The noise over 100 Hz to 10 kHz of a
one-second record at tt, 5.90 uV, agrees with the bench's 5.91 uV within the record's scatter.

8. Control logic
================

The control logic (rtl/bielec_ctrl.sv) has no clock. It decodes the range switches as
SELA = !RDY | !RANGE and SELB = !RDY | RANGE, passes EN to the bias block, and holds the release
request REQ of the handshake in section 5. The logic is synthesised by Yosys to sky130_fd_sc_hd
cells, three of them dlrtp_1 latches placed in the source, and ngspice simulates that netlist.

Bench rtl runs two self-checking testbenches and a reset test. The model's testbench drives power-up
in each range, live RANGE changes both ways, RANGE pulses of 100 ns and 1 us, a change inside an open
window and one while ACK is high, a burst of RANGE edges, and EN dropped while REQ and while ACK is
high, with about 445,000 checks of the switch states, the handshake, the window's length, the
transfer in each range against the model's own equations within 0.1%, and the mean output after each
change. The logic's own testbench drives bielec_ctrl against the handshake as specified, in directed
scenes and 20,000 random steps from each of five fixed seeds, with about 117,000 checks a seed and
unknowns counted on every output and latch at every step. Both run on the RTL under Icarus Verilog
and Verilator and on the synthesised netlist over the kit's functional cell models under Icarus
Verilog, each simulator from preset latch states of its own. The stand-in's delays are the window
bench's figures at tt (schematic, acknowledge comparator at 80%), listed below.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Delay
     - Value
     - Window bench figure
   * - EN rising to RDY (T_READY)
     - 114.8 us
     - ready_us
   * - REQ rising to ACK, timer at rest (T_RESET)
     - 577.2 us
     - reset_us
   * - REQ rising to ACK, timer at its on level (T_ACK_ON)
     - 53.2 us
     - ack_on_us, RANGE changed 1 ms after power-up
   * - REQ falling to ACK falling (T_ACK_OFF)
     - 8.17 us
     - ack_off_us
   * - ACK falling to SOFT off (T_WINDOW)
     - 84.93 ms
     - window_ms less reset_us and ack_off_us
   * - One release channel at the on level (G_RELEASE)
     - 1.56 nS
     - DC sweep of one channel, not the window bench

The control logic is placed and routed by the kit's stock OpenROAD flow on sky130hd (bench flow,
flow/run.sh) on a die of 60 um by 60 um. Its SDC times every port against a 100 ns virtual clock
with 20 ns of input and output delay and a 5% derate, at the slow corner (ss, 1.60 V, -40 C) and the
fast corner (ff, 1.95 V, -40 C) of the cell library. The flow script fails unless the timed
endpoints are exactly BEN, REQ, SELA and SELB. The latches' data and enable paths are not timed,
because their enables are not clocks. Bench flow then proves the routed netlist equivalent in Yosys
to the netlist that ngspice simulates, with the kit latches as matched black boxes.
The results of both benches are listed below (same run).

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Parameter (row)
     - Limit
     - Result
   * - Failed checks under Icarus Verilog (rtl_icarus)
     - none
     - 0
   * - Failed checks under Verilator (rtl_verilator)
     - none
     - 0
   * - Failed checks on the synthesised netlist under Icarus Verilog (rtl_netlist)
     - none
     - 0
   * - Unknown outputs and latches in the reset test, RTL and netlist (rtl_reset)
     - none
     - 0
   * - Routing DRC and antenna violations (flow_violations)
     - none
     - 0
   * - Worst setup slack, slow and fast corners (flow_setup)
     - at least 0
     - 57.55 ns
   * - Worst hold slack, slow and fast corners (flow_hold)
     - at least 0
     - 0.147 ns
   * - Unproven equivalences, routed against simulated netlist (flow_equiv)
     - none
     - 0 (20 of 20 proven)

9. Layout
=========

The core is drawn by a klayout.db script and measures 163.3 um by 251.7 um (41108 um2). Ct_A and Ct_B
of both sides are eight 2 pF MIM units in one common-centroid array of four rows by two inside a ring
of dummy units. F and X lines of one side never share a channel. The input pair (20 fingers a device,
interleaved with a dummy at each end) and R1 (25 strips joined head to head on li) lie below the
array, and the range switches sit in their isolated p-wells at its lower corners.

.. image:: img/bielec_core.png

The core alone is judged by ``signoff run signoff/bielec_core.toml``, which ended with SIGNOFF PASS.
Its results are listed below (core alone, extracted).

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Check (row)
     - Limit
     - Result
   * - Magic DRC
     - no violation
     - no violation
   * - netgen LVS
     - match
     - 39 devices and 12 ports match
   * - Range ratio of the core, INP to FP admittance (core_ratio)
     - 0.49 to 0.51
     - 0.50082 to 0.50098 over the corners
   * - Area (bielec_core.area_um2)
     -
     - 41108 um2

10. Typical curves
==================

The transfer in both ranges at every corner (amplifier with the extracted core, bench ac of
``signoff run signoff/bielec.toml``):

.. image:: img/transfer.png

The input-referred noise density in range A (amplifier with the extracted core, bench noise of the
same run):

.. image:: img/noise.png

The whole circuit with its logic at tt, with power-up, EN at 0.2 ms, a 20 mV tone from 1.5 ms and
RANGE to B at 4.5 ms (amplifier with the extracted core, bench func of the same run):

.. image:: img/func.png

THD of the load current against level at tt, in both ranges (amplifier with the extracted core, bench
thd at levels of 0.1 to 2 times full scale, ``make records-thd``):

.. image:: img/thd_level.png

11. Departures and open items
=============================

The architecture (bielec architecture, section 4) places Cc with a series Rz from G to F. A plain Cc
fed G forward into F, and once Mo1 neared cut-off the loop rang at each clip edge. Cc is therefore
driven from F through a pfet_01v8_lvt source follower (W=100 um, L=0.5 um), which passes F to Cc and
nothing back. The supply current is 112.1 uA at tt, above the architecture's budget of 85 uA (bielec
architecture, section 5), mostly because of the followers' 17 uA a side. It is within the
specification's 180 uA.

The specification's leakage pfets pass 0.9 pA only at a forward voltage of about 175 mV at 27 C,
while 1 uA of load current corresponds to about 20 mV of differential F. The 0.9 pA case (row
leak_offset) is therefore a listed miss, at 9.28 uA at tt and 0.417 uA at fast_hot, and the port
leakage limit is stated per corner instead (section 2).

At -40 C ngspice finds no operating point of the amplifier with gmin below 1e-16 S, while the
leakage pfets conduct far less. Bench leak therefore settles the inputs by a transient of 8.1e4 s
started from initial conditions, with gmin cut to 1e-19 S and again to 1e-20 S (bielec design
failures, section 49). The settle puts F 162.4 mV above INP in range A and 173.6 mV in range B,
against 10 mV in row vfi, so vfi_cold is a listed miss. At that point the leakage pfets carry
1.6e-21 A and the drain junction of a release channel on INP carries 7.0e-18 A forward from its
p-well on F. The offset moves little, because both sides shift alike. The stated port limit of 5 aA
gives a load current of 0.216 uA at slow_cold, and 0.9 pA gives 11.6 uA there.

The specification's ranges of supply and temperature also allow corners in which supply, the passives
or temperature move against the transistors. Eight such crossings were run outside sign-off, as
written up in bielec crossing corners. The range A transfer follows Ct R1. With fast transistors at
-40 C and the passives low and with slow transistors at 85 C and the passives high it holds, at
0.1680 and 0.1017 mA/V. It misses its window at four of the crossings, 0.09922 mA/V with ff at 85 C and the passives high, 0.1723 mA/V with ss at -40 C and
the passives low, and with typical transistors 0.1701 mA/V at -40 C with the passives low and
0.1004 mA/V at 85 C with them high (bielec crossing corners, section 8). The first two differ by a
factor of 1.74 and the last two by 1.69, where the window spans 1.67, so no length of R1 brings
either pair inside, and the misses stay open with their figures. The range ratio, start-up and the
mode change under sound (bench toneon) met their rows at every crossing where they were run, and the
phase margins were met wherever the stability bench gave figures (bielec crossing corners, section
6). The benches noise, psrr, idd, thd, func, leak, overrange, rangeab, rangeba and window were not
run at the crossings.

Every bench that starts from .op cuts ngspice's transient fallback to 10 ns, so an operating point
that Newton does not find gives no figure. A fallback of 150 ms left F 7 to 32 mV from INP in the
stability bench at tt, where the true operating point has it within 0.1 mV (bielec design failures,
sections 39 and 40).

The sign-off run of commit 29496a9 took 32 min 37 s on 8 cores and ended with SIGNOFF OPEN for the
amplifier, with 59 of 61 items met and the two failures (vfi_cold and leak_offset) listed misses,
and SIGNOFF PASS for the core. All planted faults were caught. Before that run, ngspice's ``reset`` had
dropped the benches' options, and with them restored mismatch seed 24 of bench ac finds its range B
operating point, so ratio_mismatch is met (bielec design failures, section 51). The acknowledge
comparator trips at 80% of the timer's on level (section 5).

At slow_cold the transfer, the noise and the phase margins were also taken once, outside CI, from
the settled input DC, on the core as it was before R1 was cut into strips (bench settled, schematic
with the extracted core of commit 1ca707d, with the inputs held at
their settled levels and gmin at 1e-18 S). Against the plain benches the range A transfer is 0.55%
lower (0.10408 against 0.10466 mA/V) and range B 0.70% lower, the noise is 6.41 against 6.44 uV rms,
the phase margins move by at most 1.5 degrees (pm_dm 84.6, pm_cmi 94.8, pm_cmo 74.8 degrees at
worst), and the range A high-pass corner falls from 0.28 Hz to 9.2e-5 Hz.

The real-number model holds no distortion below its clip, no common-mode behaviour and no supply
dependence, and it stands in for the bias block with delays measured at tt alone. The control logic's
flow times the four outputs at both corners, but not the latches' data and enable paths, whose
enables are no clocks. The THD record on the transistors has no level between 1 and 2 times full
scale, so the transistors' bend into the clip is not located. The benches were not run at supplies
or temperatures between the corners, and no figure in this datasheet comes from silicon.

Every open item stands on the project's pending list, and the spec group of
``signoff run signoff/bielec.toml`` ended OPEN.
