# bielec

bielec is a balanced charge-to-current microphone preamplifier, built as SKY130 analog hard IP for an
always-listening keyword-spotting accelerator. It converts the microphone voltage to a differential
output current at 0.135 mA/V, with 15 uV rms of input noise from 100 Hz to 10 kHz, and has two input
ranges (50 mV and 100 mV peak). The microphone's short-circuit current is sensed directly at two
virtual grounds, the output is sensed indirectly through a matched pair of output devices, and the
whole amplifier is biased by common-mode loops only, with no coupling capacitors.

## 1. Block diagram

One side is drawn below. The N side mirrors it, and R1 joins FP and FN.

```
               VDD ─────────────┬──────────────────┬──────────────────────┐
                                │                  │                      │
                           [stage2]          I_F on PB        I_C: 8 uA on PB + 2 uA trim ◄── [cmfb] ◄── VREF
                                │                  │                      │             senses OUTP, OUTN
 mic ── INP ──┬── M1P ── D1P ──►│ mirror ── GP ──┬─► Mo1P ── FP          Mo2P ── OUTP ──► load
 5 pF + v_m   │   (core)                         │  (Mo1P and Mo2P identical, gate GP, source VSS)
              │                                  └── Cc ◄── follower ◄── FP          (out)
              ├── Ct_A, and Ct_B (plate XP) through the range switches ── FP ── R1 ── FN   (core)
              ├── anti-parallel diode-connected pfets, leakage only ───── FP          (inbias)
              └── release channels to FP and to XP, gate SOFT ─────────── FP, XP      (inbias)
 IBIAS, EN, REQ ──► [bias] ──► PB, NB, VREF, RDY, ACK, SOFT
 EN, RANGE, RDY, ACK ──► [ctrl] ──► SELA, SELB, REQ
```

Each block is one file in spice/, and spice/bielec.spice wires them with the port order
INP INN OUTP OUTN IBIAS EN RANGE VDD VSS. The control logic is rtl/bielec_ctrl.sv, synthesised by
Yosys to sky130_fd_sc_hd cells and written as SPICE into build/. The core (input pair, Ct_A and Ct_B
in 2 pF MIM units, R1 and the range switches) is drawn by layout/bielec_core.py with klayout.db.

The input is biased by the specification's anti-parallel diode-connected pfets (W=5 um, L=1.6 um,
n-well on F), which carry only leakage. Beside them, each side has two equal release channels (nfet,
W=0.42 um, L=16 um, isolated p-well on F) from the input to F and to X, the bottom plate of Ct_B. They
conduct only during the release window, which the control logic requests on RDY rising and on every
change of the range switches. The request and the timer's acknowledge form a four-phase handshake:
REQ resets the timer, ACK rises as a full-swing level once the timer is at its on level, REQ falls on
ACK, and ACK falls several microseconds after REQ. The timer in bielec_bias then lowers the channels'
conductance over 70 to 105 ms (bench window) and drives SOFT to VSS, so charge stored on Ct by a mode
change under sound is drained without storing the tone again.

The design departs from the architecture (bielec architecture, sections 4 and 5) in two places. Cc is
driven from F through a pfet_01v8_lvt source follower (W=100 um, L=0.5 um) in place of Cc with a series
Rz, because the plain Cc fed G forward into F and the loop rang at each clip edge. The supply current
is 112.1 uA at tt, above the architecture's budget of 85 uA and within the specification's 180 uA.

R1 is res_high_po in 25 strips of W=0.69 um with 0.51 um between heads, joined in series, 19.15 kOhm
at tt in the model bench's block run, where the specification gives 18.5 kOhm. The heads, which the
kit models with no temperature coefficient and a narrower corner spread than the body, make about
half of R1, and Ct is drawn in 2 pF units, so R1 Ct spreads less over the passive corner and
temperature. Its strip length was re-centred on the extracted core so that the transfer window holds
at the three sign-off corners with Ct at 4.00 pF. With fast transistors at -40 C and with slow
transistors at 85 C, each with its own passive corner, it holds as well, at 0.1680 and 0.1017 mA/V
(bench ac on commit 95cf1d1, crossing corners fast_cold_rc_low and slow_hot_rc_high). I_C is split into 8 uA on the fixed line PB
and a 2 uA trim that the output common-mode loop steers.

## 2. Results

The figures below come from `signoff run signoff/bielec.toml` by `.ci/run` on commit 29496a9 in a clean clone with an empty HOME, except
where a row names another run. Every bench except window, model, rtl and flow simulates the amplifier
with the core extracted from its layout and the other blocks from their SPICE netlists. Bench window
runs bielec_bias and bielec_ctrl alone from their netlists (schematic), with PB, NB and SOFT loaded as
the amplifier loads them. Bench model takes the real-number model's parameters from block runs with
the same netlists and compares the model with the whole amplifier. Bench rtl runs the logic benches
on the RTL and on the synthesised netlist (model and logic figures), and bench flow takes the control
logic through the stock OpenROAD flow on sky130hd. The corners are tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Values are given as tt /
slow_cold / fast_hot, and a row with several cases (range, tone, pulse width, case or change time)
gives the worst of them at each corner.

| Row | Limit | Result | Bench |
|---|---|---|---|
| transfer_a, range A transfer at 1 kHz | 0.10125 to 0.16875 mA/V | 0.1290 / 0.1046 / 0.1635 mA/V | ac |
| noise_a, input noise 100 Hz to 10 kHz, range A | at most 15 uV rms | 5.914 / 6.432 / 5.628 uV rms | noise |
| noise_stretch, at tt (stretch) | at most 8 uV rms | 5.914 uV rms | noise |
| psrr, worst of 30 seeds at tt | at least 46 dB | 82.32 dB | psrr |
| psrr_corners, nominal | at least 46 dB | 98.44 / 97.83 dB (slow_cold / fast_hot) | psrr |
| ratio, range B over range A | 0.49 to 0.51 | 0.5034 / 0.5034 / 0.5039 | ac |
| ratio_mismatch, 30 seeds at tt | 0.49 to 0.51 | 0.5034 to 0.5035 | ac |
| offset, mean plus and minus 3 sigma of 30 seeds at tt | within 1 uA | -0.263 to +0.273 uA | offset |
| pm_dm, worse range | at least 45 deg | 86.38 / 86.11 / 86.53 deg | stab |
| pm_cmi, worse range | at least 45 deg | 90.14 / 95.76 / 84.46 deg | stab |
| pm_cmo, worse range | at least 45 deg | 75.14 / 75.68 / 80.72 deg | stab |
| stab_closed_loop, both ranges | within 0.5% | -0.00026 / 0.00079 / -0.00013 % | stab |
| idd, at tt | at most 180 uA | 112.1 uA | idd |
| fhp, range A high-pass corner | at most 100 Hz | 0.327 / 0.280 / 5.90 Hz | ac |
| startup, worse range | at most 5 ms | 0.1147 / 0.1109 / 0.1168 ms | startup |
| func_typ, range A transfer in a transient at tt | 0.1215 to 0.1485 mA/V | 0.1282 mA/V | func |
| func_corners, ratio after a live range change | 0.49 to 0.51 | 0.5065 / 0.5072 / 0.5072 | func |
| thd_stretch, full scale, worse range (stretch) | at most 1% | 0.0100 / 0.0096 / 0.0184 % | thd |
| vfi, largest F to INP difference, gmin cut, both ranges | within 10 mV | 0.0131 / 173.6 (listed miss) / 0.0002 mV | leak |
| toneon_offset, 20 ms after EN under a full-scale tone | within 1 uA | -0.0289 / -0.0060 / -0.0266 uA | toneon |
| toneon_closed, after the window has closed | within 1 uA | 0.0025 / -0.0042 / 0.0047 uA | toneon |
| toneon_closed_100hz, 100 Hz tone, range A | within 1 uA | -0.0455 / -0.0455 / 0.0703 uA | toneon |
| rangeab_offset, 20 ms after A to B or a short pulse | within 1 uA | -0.0259 / -0.0056 / -0.0115 uA | rangeab |
| rangeab_closed | within 1 uA | -0.0050 / 0.0050 / -0.0048 uA | rangeab |
| rangeba_offset, 20 ms after B to A | within 1 uA | -0.0178 / -0.0043 / -0.0070 uA | rangeba |
| rangeba_closed | within 1 uA | -0.0049 / 0.0050 / -0.0040 uA | rangeba |
| overrange_ring, worse range | at most 0.2 uA | 0.0584 / 0.0772 / 0.0304 uA | overrange |
| leak_port, stated port leakage into INP alone (5 aA / 4 fA / 1.5 pA) | within 1 uA | 0.632 / 0.216 / 0.685 uA | leak |
| leak_gmin, change with gmin cut tenfold | at most 5% | 0.151 / 0.341 / 0.0539 % | leak |
| leak_rp, R_p of the INP side | at least 6 GOhm | 3108 / 343105 / 7.96 GOhm | leak |
| leak_offset, 0.9 pA into INP alone | within 1 uA | 9.28 (missed) / 11.6 (missed) / 0.42 uA | leak |
| headroom_pb, PB above VSS | at least 200 mV | 477.3 / 215.5 / 733.4 mV | headroom |
| headroom_nb, NB below VDD | at least 200 mV | 983.9 / 767.0 / 1199 mV | headroom |
| headroom_margin, smallest V_DS less V_DSAT of a named source | at least 100 mV | 294.2 / 172.1 / 160.6 mV | headroom |
| window_length, from the last change | at least 50 ms | 84.17 / 101.89 / 69.05 ms | window |
| window_restart, timer at the acknowledge | at most 10 mV | 4.32 / 2.47 / 5.79 mV | window |
| window_mismatch, mean less 3 sigma of 30 seeds at fast_hot | at least 50 ms | 63.73 ms | window |
| window_requests, falls of REQ less requests, eight cases | 0 | 0 / 0 / 0 | window |
| window_ack_peak, lowest ACK peak | at least 90% of VDD | 100.2 / 100.1 / 100.2 % | window |
| window_ack_high, shortest ACK above 0.9 VDD | at least 1 us | 8.15 / 9.92 / 7.11 us | window |
| window_latch, latch output from its rail | at most 10% | 4.5e-7 / 5.7e-7 / 4.9e-6 % | window |
| window_*_mismatch_hot, 30 seeds at fast_hot | as above | 0, 100.0 %, 6.82 us, 1.3e-5 % | window |
| window_*_mismatch_cold, 30 seeds at slow_cold | as above | 0, 100.0 %, 9.70 us, 6.0e-7 % | window |
| model_agreement, model against transistors, range A at 1 kHz | within 3% | -0.033 / -0.034 / -0.027 % | model |
| model_gm_a, model's range A transfer at 1 kHz | 0.10125 to 0.16875 mA/V | 0.1290 / 0.1046 / 0.1635 mA/V | model |
| rtl_icarus, rtl_verilator, failed checks of the logic benches | none | 0, 0 | rtl |
| rtl_netlist, failed checks on the synthesised netlist | none | 0 | rtl |
| rtl_reset, unknowns after reset, RTL and netlist | none | 0 | rtl |
| flow_violations, routing DRC and antenna | none | 0 | flow |
| flow_setup, worst setup slack, slow and fast | at least 0 ns | 57.55 ns | flow |
| flow_hold, worst hold slack, slow and fast | at least 0 ns | 0.147 ns | flow |
| flow_equiv, unproven equivalences, routed against simulated | none | 0 | flow |

That run took 32 min 37 s of wall time on 8 cores (207 CPU-minutes), above the 25 minutes aimed at,
and ended with SIGNOFF OPEN for the amplifier and SIGNOFF PASS for the core, with the planted faults
all caught. The amplifier met 59 of its 61 items, and the two that failed (vfi_cold and leak_offset)
are listed misses. Summed over their runs from the run folders' timestamps, the benches that took the
most time were window (6368 s over 93 runs), leak (1032 s), psrr (944 s), ac (784 s) and toneon
(660 s). The rows that failed are on the pending list (signoff/pending). At -40 C bench leak settles
the inputs by a transient started from initial conditions with gmin cut to 1e-19 S and 1e-20 S, and F
then sits 162 to 174 mV above INP, so vfi at slow_cold (vfi_cold) is a listed miss. The 0.9 pA case is
a listed miss at tt and slow_cold, because the specification's leakage pfets pass 0.9 pA only at about
175 mV forward at 27 C. The port leakage limit is therefore stated as 5 aA at -40 C, 4 fA at 27 C and
1.5 pA at 85 C. The range A high-pass corners at tt and slow_cold are set by ngspice's gmin in bench
ac and are upper bounds. With gmin cut, the model bench's R_p gives 0.0126 Hz at tt. The planted
faults are two in circuits, one in the layout and four in the logic and its flow.

Eight crossing corners, in which supply, the passives or temperature move against the transistors,
were run outside sign-off with the extracted core (bielec crossing corners). Bench ac ran at all
eight on commit 95cf1d1 (schematic with the extracted core). transfer_a holds with ff at -40 C and the
passives low (0.1680 mA/V) and with ss at 85 C and them high (0.1017 mA/V). It misses with the
passives against the transistors, at 0.0992 mA/V with ff at 85 C and the passives high and at
0.1723 mA/V with ss at -40 C and them low, and with typical transistors, at 0.1701 mA/V at -40 C with
the passives low and 0.1004 mA/V at 85 C with them high. Those misses stand on the pending list as
crossing_transfer_a and crossing_transfer_a_typical.

The core alone is judged by `signoff run signoff/bielec_core.toml`, which in the same run passed Magic
DRC with no violation and netgen LVS, with an area of 41108 um2.

## 3. Layout

The core measures 163.3 um by 251.7 um, an area of 41108 um2 (bielec_core.area_um2). The Ct array of
both sides is one common-centroid block of eight 2 pF units with a dummy ring. The input pair and R1,
a serpentine of 25 short strips, sit below it and the range switches in their isolated p-wells at its
lower corners.

![bielec core layout](doc/img/bielec_core.png)

## 4. Use

The main job runs the whole circuit at typical, with its logic, and prints the transfer in both
ranges:

    make sim

The core's GDS is written to build/ by:

    make layout

The real-number model against the transistors at typical, the logic bench under Icarus Verilog and
Verilator, and the control logic through the OpenROAD flow run by:

    make model
    make rtl
    make flow

The long records on the model (linearity over level, a long output spectrum, the high-pass response
to 1 Hz at each corner) and THD against level on the transistors are outside CI, written up in
doc/records.rst:

    make records

The tests run pytest on the measurement code and then `signoff run` on every configuration in
signoff/:

    make test

Besides `signoff`, the tests need ngspice, Yosys, Magic, netgen, KLayout, Icarus Verilog, Verilator,
OpenROAD and OpenROAD-flow-scripts (in FLOW_HOME) and the SKY130 kit (in PDK_ROOT); `.ci/run`
checks for each and installs the Python packages of requirements.txt.

Sign-off uses the `signoff` command, which this project needs and does not contain. Only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.
