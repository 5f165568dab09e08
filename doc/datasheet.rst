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

The transfer is i_od / v_m = C_m / (Ct R1), with i_od the current in the 10 kOhm load between OUTN and
OUTP. Range A uses Ct = 4 pF and takes 50 mV peak. Range B adds Ct_B for 8 pF and takes 100 mV peak.

The macro contains seven blocks. The core (input pair, Ct_A and Ct_B in 1 pF MIM units, R1 and the
range switches) is drawn. The input bias, the second stage, the output stage, the CMFB and the bias
block are SPICE netlists, and the control logic is synthesised to sky130_fd_sc_hd cells.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Content
   * - core
     - M1P and M1N (nfet_01v8_lvt, W=100 um, L=2 um, 9 uA each). Ct_A and Ct_B, four 1 pF units each
       per side in one common-centroid array. R1 (res_high_po, W=1.41 um, two segments of 40.25 um).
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
       enters one input alone returns through that side's pfets, so it must stay below 4 fA at 27 C
       and below 1.5 pA at 85 C. No limit is stated at -40 C (section 8).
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
conductance. The stated limit moves the output by 0.634 uA at tt and 0.688 uA at fast_hot. The largest
one-sided leakage that keeps the output within 1 uA is 6.31 fA at 27 C and 2.12 pA at 85 C. Both are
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

Every figure in this section comes from ``signoff run signoff/bielec.toml``. Each bench simulates
the amplifier with the core extracted from its layout and the other blocks from their netlists, with
the control logic as its synthesised netlist. The sign-off tool reports the rows as met on the
schematic, because only the core has a layout. A row with several cases (range, tone, pulse width)
gives the worst case at each corner. The table below holds the rows judged at every corner.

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
     - 0.1642
     - mA/V
     - ac
   * - Range B transfer at 1 kHz
     -
     - 0.06497
     - 0.05266
     - 0.08279
     - mA/V
     - ac
   * - Range ratio B over A (ratio)
     - 0.49 to 0.51
     - 0.5037
     - 0.5036
     - 0.5042
     -
     - ac
   * - Input noise, 100 Hz to 10 kHz, range A (noise_a)
     - at most 15 uV rms
     - 5.906
     - 6.432
     - 5.722
     - uV rms
     - noise
   * - High-pass corner, range A (fhp)
     - at most 100 Hz
     - 0.326
     - 0.278
     - 5.89
     - Hz
     - ac
   * - High-pass corner, range B
     -
     - 0.104
     - 0.0876
     - 2.44
     - Hz
     - ac
   * - Phase margin, differential loop, worse range (pm_dm)
     - at least 45 deg
     - 86.46
     - 86.20
     - 87.17
     - deg
     - stab
   * - Phase margin, input CM loop, worse range (pm_cmi)
     - at least 45 deg
     - 90.56
     - 96.12
     - 86.48
     - deg
     - stab
   * - Phase margin, output CM loop, worse range (pm_cmo)
     - at least 45 deg
     - 72.78
     - 74.73
     - 73.07
     - deg
     - stab
   * - Closed loop of the stability bench against the top netlist, worse range (stab_closed_loop)
     - within 0.5%
     - -8.2e-7
     - 8.0e-7
     - 0.0231
     - %
     - stab
   * - Start-up, worse range (startup)
     - at most 5 ms
     - 0.1185
     - 0.000915
     - 0.000962
     - ms
     - startup
   * - THD at full scale, worse range (thd_stretch)
     - at most 1% (stretch)
     - 0.00968
     - 0.00996
     - 0.0195
     - %
     - thd
   * - Lowest V_DS of Mo1 and Mo2 at full scale, range A
     -
     - 372.0
     - 452.9
     - 298.7
     - mV
     - thd
   * - Ratio after a live range change (func_corners)
     - 0.49 to 0.51
     - 0.5068
     - 0.5072
     - 0.5078
     -
     - func
   * - Largest F to INP difference (vfi)
     - within 10 mV
     - 0.000146
     - 0.000786
     - 0.0000398
     - mV
     - ac
   * - Ring driven at three times full scale, worse range (overrange_ring)
     - at most 0.2 uA
     - 0.0591
     - 0.0827
     - 0.0282
     - uA
     - overrange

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
     - 111.7 uA
     - idd
   * - Input noise, stretch goal (noise_stretch)
     - at most 8 uV rms
     - 5.906 uV rms
     - noise
   * - Range A transfer in a transient with the logic acting (func_typ)
     - 0.1215 to 0.1485 mA/V
     - 0.1282 mA/V
     - func
   * - Supply rejection at 1 kHz, worst of 30 seeds (psrr)
     - at least 46 dB
     - 83.11 dB
     - psrr
   * - Offset, mean plus and minus 3 sigma of 30 seeds (offset)
     - within 1 uA
     - -0.322 to +0.365 uA
     - offset
   * - Range ratio, 30 seeds (ratio_mismatch)
     - 0.49 to 0.51
     - 0.5036 to 0.5037
     - ac

The input leakage rows are listed below (same run, amplifier with the extracted core, gmin cut as in
section 2). No figure is made at slow_cold (section 8).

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
     - 0.634
     - not measured
     - 0.688
     - uA
   * - Change of the figures with gmin cut tenfold again (leak_gmin, leak_gmin_cold)
     - at most 5
     - 0.828
     - not measured
     - 0.0547
     - %
   * - R_p of the INP side (leak_rp, leak_rp_cold)
     - at least 6
     - 3104
     - not measured
     - 7.96
     - GOhm
   * - Output with 0.9 pA into INP alone (leak_offset)
     - within 1
     - 9.30, missed
     - not measured
     - 0.419
     - uA

R1 is about 19.6 kOhm at tt, where the specification gives 18.5 kOhm. Its length of 80.5 um was
centred on the extracted core so that the transfer window holds at every corner with Ct at 4.00 pF.

5. Mode changes and the release window
======================================

Both range switches are closed while EN is low and until RDY rises, so Ct starts cleared. When RDY
opens a switch under sound, Ct keeps the tone's value at that instant, and a change of RANGE stores
part of the signal in the same way. The leakage pfets alone would drain that charge over seconds at
27 C. A release window therefore follows every such event.

The control logic holds a request REQ. It is set by RDY rising or by any change of SELA or SELB,
however short the RANGE pulse that caused it, and it is cleared only by the timer's ACK. It is reset
while EN is low. While REQ is high the timer in the bias block is reset to its on level. A charge
current of about 0.1 nA (80 to 125 pA over the corners) then ramps a MIM capacitor of about 29 pF
towards VDD. The timer device turns the ramp into a current that falls as its square, and a replica
sets SOFT so that each release channel carries a fixed share of that current. The channels'
conductance thus falls smoothly over tens of ms, and SOFT is then driven to VSS, where the channels
are off. A change during an open window restarts it. ACK is given only when the timer is back within
a few mV of its on level, so a change early in a window is never lost.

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
     - -0.0255
     - -0.00619
     - -0.0168
     - uA
   * - Same, after the window has closed (toneon_closed)
     - within 1
     - -0.00227
     - -0.00424
     - 0.00973
     - uA
   * - Same with a 100 Hz tone, range A (toneon_closed_100hz)
     - within 1
     - 0.0230
     - -0.0418
     - 0.0547
     - uA
   * - RANGE A to B, or a pulse of 100 ns or 1 us, 20 ms later (rangeab_offset)
     - within 1
     - -0.0231
     - -0.00594
     - -0.00696
     - uA
   * - Same, after the window has closed (rangeab_closed)
     - within 1
     - 0.00534
     - 0.00339
     - -0.00907
     - uA
   * - RANGE B to A at a tone peak, 20 ms later (rangeba_offset)
     - within 1
     - -0.0160
     - -0.00439
     - -0.00451
     - uA
   * - Same, after the window has closed (rangeba_closed)
     - within 1
     - 0.00534
     - 0.00333
     - 0.00205
     - uA

In bench toneon, where power comes up at 0 and EN rises at 0.2 ms, SOFT rises at 0.29 to 0.33 ms and
is driven off at 88.3 ms at tt, 105.5 ms at slow_cold and 71.0 to 71.4 ms at fast_hot.

The window's length and restart are measured by bench window, which runs the bias block and the
control logic alone from their netlists (schematic, same run). The window runs from the last change
(RDY rising, or RANGE changed 1 ms or 3 ms after power-up) until SOFT is driven off. The restart
figure is the distance of the timer from its on level at the acknowledge. The table below gives the
worst of the three change times at each corner.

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
     - 85.10
     - 102.8
     - 69.84
     - ms
   * - Timer at the acknowledge (window_restart)
     - at most 10
     - 2.009
     - 1.146
     - 1.443
     - mV
   * - Window after RDY, mean less 3 sigma of 30 seeds (window_mismatch)
     - at least 50
     -
     -
     - 61.91
     - ms

6. Layout
=========

The core is drawn by a klayout.db script and measures 174.7 um by 196.2 um (34267 um2). Ct_A and Ct_B
of both sides are 16 MIM units in one common-centroid array inside a ring of dummy units. F and X
lines of one side never share a channel. The input pair (20 fingers a device, interleaved with a dummy
at each end) and R1 lie below the array, and the range switches sit in their isolated p-wells at its
lower corners.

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
     - 24 devices and 12 ports match
   * - Range ratio of the core, INP to FP admittance (core_ratio)
     - 0.49 to 0.51
     - 0.50108 to 0.50131 over the corners
   * - Area (bielec_core.area_um2)
     -
     - 34267 um2

7. Typical curves
=================

The transfer in both ranges at every corner (amplifier with the extracted core, bench ac of
``signoff run signoff/bielec.toml``):

.. image:: img/transfer.png

The input-referred noise density in range A (amplifier with the extracted core, bench noise of the
same run):

.. image:: img/noise.png

The whole circuit with its logic at tt, with power-up, EN at 0.2 ms, a 20 mV tone from 1.5 ms and
RANGE to B at 4.5 ms (amplifier with the extracted core, bench func of the same run):

.. image:: img/func.png

8. Departures and open items
============================

The architecture (bielec architecture, section 4) places Cc with a series Rz from G to F. A plain Cc
fed G forward into F, and once Mo1 neared cut-off the loop rang at each clip edge. Cc is therefore
driven from F through a pfet_01v8_lvt source follower (W=100 um, L=0.5 um), which passes F to Cc and
nothing back. The supply current is 111.7 uA at tt, above the architecture's budget of 80 uA (bielec
architecture, section 5), mostly because of the followers' 17 uA a side. It is within the
specification's 180 uA.

The specification's leakage pfets pass 0.9 pA only at a forward voltage of about 175 mV at 27 C,
while 1 uA of load current corresponds to about 20 mV of differential F. The 0.9 pA case (row
leak_offset) is therefore a listed miss, at 9.30 uA at tt and 0.419 uA at fast_hot, and the port
leakage limit is stated per corner instead (section 2).

At -40 C the leakage pfets conduct about 1e-17 S, and ngspice finds no operating point of the
amplifier with gmin below 1e-14 S. No leakage figure can be made there free of gmin. The rows
leak_port_cold, leak_gmin_cold and leak_rp_cold, and the slow_cold case of leak_offset, are not
measured and stand open as a limit of the simulator.

The specification's ranges of supply and temperature also allow corners in which supply or the
passives move against the transistors. Four such crossings were run outside sign-off, as written up
in bielec crossing corners. The range A transfer follows Ct R1 and misses its window at two of them,
0.09735 mA/V with ff at 85 C and the passives high, and 0.1764 mA/V with ss at -40 C and the passives
low (bielec crossing corners, section 8). The two differ by a factor of 1.81 where the window spans
1.67, so no R1 brings both inside, and the miss stays open with its figures. The range ratio, start-up
and the mode change under sound (bench toneon) met their rows at every crossing, and the phase margins
were met wherever the stability bench gave figures (bielec crossing corners, section 6). The benches
noise, psrr, idd, thd, func, leak, overrange, rangeab, rangeba and window were not run at the
crossings.

In bench stab at tt (both ranges) and at slow_cold (range A), and in one mismatch seed of bench ac at
tt, ngspice reached the operating point only through its transient fallback. Each of these runs
showed RDY high, SOFT off and the switches matching RANGE before it printed a figure.

The real-number model, the self-checking logic bench and the control logic's OpenROAD flow are not
built yet, so the rows model_agreement, rtl_icarus, rtl_verilator, rtl_reset, flow_violations,
flow_setup and flow_hold are not measured. Every open item stands on the project's pending list, and
``signoff run signoff/bielec.toml`` ended with SIGNOFF OPEN.
