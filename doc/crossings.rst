=======================
bielec crossing corners
=======================

1. Description
==============

bielec is signed off at three corners: tt, slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The specification's ranges of
supply (1.62 to 1.98 V) and temperature (-40 to 85 C) also allow corners in which supply, the
passives or temperature move against the transistors. The benches ac, offset, stab and startup were
run once at four such crossings, and bench ac at four more. The range A transfer holds with fast
transistors at -40 C and with slow transistors at 85 C, each with its own passive corner, at 0.1680
and 0.1017 mA/V. It misses at four of the eight, the two with the passives against the transistors
and the two with typical transistors (section 8).

2. Corners
==========

The crossings are listed below. Each is a corner of the configuration bielec_crossings, which
includes the sign-off configuration and adds these corners only.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 16 30

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - fast_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - fast_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - slow_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_cold_rc_low
     - ff
     - 1.98 V
     - -40 C
     - low
   * - slow_hot_rc_high
     - ss
     - 1.62 V
     - 85 C
     - high
   * - typical_cold_rc_low
     - tt
     - 1.8 V
     - -40 C
     - low
   * - typical_hot_rc_high
     - tt
     - 1.8 V
     - 85 C
     - high

3. Runs
=======

Each bench was run once at each corner by the command below with BENCH and CORNER filled in::

    signoff sim crossings/bielec_crossings.toml BENCH --corner CORNER --samples 0 -j 2 --out /tmp/cross/BENCH_CORNER

Each run has a folder named BENCH_CORNER (for example ac_fast_hot_lv), and each table below names its
runs that way. Every run ended with the line "Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1,
bielec_bias, bielec_inbias, bielec_stage2, bielec_out and 1 more", and ``signoff sim`` judged each row
"on the schematic". The core in these runs is its netlist extracted by Magic from the drawn layout,
the control logic is its synthesised netlist, and the other blocks are their schematics. Every figure
below is therefore schematic with the extracted core.

Bench ac was run at all eight crossings on commit 95cf1d1, with R1 as 25 strips and Ct in 2 pF units
(bielec design failures, section 54), by the same command with ``-j 1``. The benches offset, stab and startup (sections 5 to 7) ran at
the first four crossings on the core as it was before that change, with R1 as two long strips and Ct
in 1 pF units, and with the bias block of revision 5a07289. The release timer in that block was
changed afterwards (larger timer devices and mirrors, a held acknowledge comparator). That change
does not touch PB, NB or VREF. Sections 5 to 7 were not rerun on either change, and bench toneon in
section 9 ran on the changed bias block with the earlier core.

With ``--samples 0`` no mismatch sample is drawn, so offset gives the nominal offset only and the
specification's offset row (3 sigma of 30 seeds) is not judged. The benches noise, psrr, idd, thd,
func, leak, overrange, rangeab, rangeba and window were not run at the crossings, and offset, stab,
startup and toneon were not run at the last four. The mode change under sound (bench toneon) at the
crossings is run separately (section 9).

4. Transfer and high-pass corner
================================

The bench ac gave the figures below (schematic with the extracted core of commit 95cf1d1, runs
ac_CORNER). The limits of transfer_a (0.10125 to 0.16875 mA/V), ratio (0.49 to 0.51) and fhp (at
most 100 Hz) are the specification's. Range B has no transfer row of its own.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 14 14

   * - Corner
     - gm_a (mA/V), transfer_a
     - gm_b (mA/V)
     - ratio_ba, ratio
     - fhp_a (Hz), fhp
     - fhp_b (Hz)
   * - slow_cold_hv
     - 0.10473, met
     - 0.05273
     - 0.5034, met
     - 0.280, met
     - 0.0880
   * - fast_hot_lv
     - 0.16334, met
     - 0.08231
     - 0.5039, met
     - 5.90, met
     - 2.44
   * - fast_hot_rc_high
     - 0.09922, missed
     - 0.04989
     - 0.5028, met
     - 4.67, met
     - 1.93
   * - slow_cold_rc_low
     - 0.17230, missed
     - 0.08693
     - 0.5045, met
     - 0.353, met
     - 0.111
   * - fast_cold_rc_low
     - 0.16796, met
     - 0.08467
     - 0.5041, met
     - 0.353, met
     - 0.111
   * - slow_hot_rc_high
     - 0.10174, met
     - 0.05118
     - 0.5030, met
     - 4.67, met
     - 1.93
   * - typical_cold_rc_low
     - 0.17015, missed
     - 0.08581
     - 0.5043, met
     - 0.353, met
     - 0.111
   * - typical_hot_rc_high
     - 0.10044, missed
     - 0.05052
     - 0.5030, met
     - 4.67, met
     - 1.93

The largest F to INP difference (vfi) is printed by bench leak, which was not run at the crossings.
On the earlier core bench ac printed it at the first four crossings, at most 0.00079 mV.

5. Offset
=========

The bench offset gave the nominal figures below (schematic with the extracted core, runs
offset_slow_cold_hv, offset_fast_hot_lv, offset_fast_hot_rc_high and offset_slow_cold_rc_low). No row
judges them in these runs, because the offset row needs 30 mismatch samples and vfi is judged from
bench ac.

.. list-table::
   :header-rows: 1
   :widths: 30 14 13 13 13 9 8

   * - Figure
     - slow_cold_hv
     - fast_hot_lv
     - fast_hot_rc_high
     - slow_cold_rc_low
     - Verdict
     - Unit
   * - ios_ua, output offset current
     - -5.9e-6
     - -1.1e-6
     - 1.0e-6
     - 3.9e-6
     - not judged
     - uA
   * - vfi_mv, largest F to INP difference
     - 0.00060
     - 0.000015
     - 0.000017
     - 0.00045
     - not judged
     - mV

6. Stability
============

The bench stab gave the figures below as range A / range B (schematic with the extracted core, runs
stab_slow_cold_hv, stab_fast_hot_lv, stab_fast_hot_rc_high and stab_slow_cold_rc_low). The verdict is
that of ``signoff sim`` over both ranges. The phase margin limits are the specification's,
stab_closed_loop is a project row, and no row judges the gain margins.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 14 8

   * - Figure (row)
     - Limit
     - slow_cold_hv
     - fast_hot_lv
     - fast_hot_rc_high
     - slow_cold_rc_low
     - Unit
   * - pm_dm, differential loop (pm_dm)
     - at least 45
     - 90.56 / 86.53, met
     - 89.91 / 87.13, met
     - 90.03 / 86.89, met
     - none / 86.39, not measured
     - deg
   * - pm_cmi, input CM loop (pm_cmi)
     - at least 45
     - 99.16 / 96.31, met
     - 90.15 / 86.50, met
     - 94.69 / 92.66, met
     - none / 89.00, not measured
     - deg
   * - pm_cmo, output CM loop (pm_cmo)
     - at least 45
     - 70.54 / 70.77, met
     - 75.45 / 75.44, met
     - 73.09 / 73.08, met
     - none / 74.72, not measured
     - deg
   * - gmarg_dm, differential gain margin
     - no row
     - 27.70 / 26.92
     - 30.98 / 29.28
     - 29.82 / 28.56
     - none / 27.91
     - dB
   * - gmarg_cmi, input CM gain margin
     - no row
     - 11.14 / 11.05
     - 13.07 / 12.81
     - 13.20 / 13.00
     - none / 11.10
     - dB
   * - gmarg_cmo, output CM gain margin
     - no row
     - 23.78 / 23.93
     - 25.47 / 25.46
     - 24.50 / 24.49
     - none / 26.76
     - dB
   * - cl_err, closed loop against the top netlist (stab_closed_loop)
     - within 0.5
     - 1.6e-3 / 1.4e-6, met
     - -1.0e-7 / -1.6e-7, met
     - 0.0157 / -0.0182, met
     - none / 1.3e-6, not measured
     - %

In range A at slow_cold_rc_low the run printed no figures, and ``signoff sim`` reported each row of
the bench as not measured ("1 of 2 runs gave no value"). Its log shows that each operating point of
that range at the default gmin failed dynamic gmin, true gmin and source stepping and was reached by
the transient operating point. The first solution of each was short of the ready state, so each was
solved again from 0.4 V, and the deck ended with "note: an operating point is not ready or a loop has
no unity gain; no figures". All three loops had a unity-gain frequency (0.75, 5.0 and 4.4 MHz), so the
figures were withheld because an operating point was not ready. At the same corner ac, offset and
startup reached the ready state in range A on their first solution. In range A at slow_cold_hv three
operating points of the stab run were also solved a second time from 0.4 V, and all of them were
ready, so those figures stand.

The stab run at slow_cold_rc_low was repeated once (run stab_slow_cold_rc_low_rerun). By then the bias
block had a later revision. In it the divider and charge devices of the start-up timer are wider and
16 um long in place of 8 um, the threshold device is 37.8 um wide in place of 29.4 um, and a reset
device is added on the node ``full``. The repeated run reached each operating point on its first
solution. Its figures follow as range A / range B (schematic with the extracted core, later bias
block).

.. list-table::
   :header-rows: 1
   :widths: 40 16 30 14

   * - Figure (row)
     - Limit
     - slow_cold_rc_low
     - Unit
   * - pm_dm (pm_dm)
     - at least 45
     - 90.22 / 86.39, met
     - deg
   * - pm_cmi (pm_cmi)
     - at least 45
     - 93.97 / 89.00, met
     - deg
   * - pm_cmo (pm_cmo)
     - at least 45
     - 74.73 / 74.72, met
     - deg
   * - gmarg_dm
     - no row
     - 28.65 / 27.91
     - dB
   * - gmarg_cmi
     - no row
     - 11.07 / 11.10
     - dB
   * - gmarg_cmo
     - no row
     - 26.77 / 26.76
     - dB
   * - cl_err (stab_closed_loop)
     - within 0.5
     - -2.2e-7 / 1.9e-10, met
     - %

Apart from cl_err, the range B figures of the two runs agree to the printed digits.

7. Start-up
===========

The bench startup gave the settling times below as range A / range B (schematic with the extracted
core, runs startup_slow_cold_hv, startup_fast_hot_lv, startup_fast_hot_rc_high and
startup_slow_cold_rc_low). The time runs from VDD at 90% of its final value until the output and input
common modes and both F to IN differences stay within 5 mV of their operating-point values. A time of
0 means they were already within that band. The limit is the specification's.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 14 8

   * - Figure (row)
     - Limit
     - slow_cold_hv
     - fast_hot_lv
     - fast_hot_rc_high
     - slow_cold_rc_low
     - Unit
   * - settle_ms (startup)
     - at most 5
     - 0.126 / 0.00085, met
     - 0.00186 / 0.00210, met
     - 0 / 0.00100, met
     - 0.00099 / 0.00076, met
     - ms

8. Rows missed
==============

The table below lists the rows missed at the crossings (schematic with the extracted core of commit
95cf1d1). The limit is the specification's.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 26 24

   * - Row
     - Corner
     - Figure
     - Limit
     - Run
   * - transfer_a
     - fast_hot_rc_high
     - 0.09922 mA/V
     - 0.10125 to 0.16875 mA/V
     - ac_fast_hot_rc_high
   * - transfer_a
     - slow_cold_rc_low
     - 0.1723 mA/V
     - 0.10125 to 0.16875 mA/V
     - ac_slow_cold_rc_low
   * - transfer_a
     - typical_cold_rc_low
     - 0.1701 mA/V
     - 0.10125 to 0.16875 mA/V
     - ac_typical_cold_rc_low
   * - transfer_a
     - typical_hot_rc_high
     - 0.1004 mA/V
     - 0.10125 to 0.16875 mA/V
     - ac_typical_hot_rc_high

Every run reached the ready state in both ranges on its first solution and the range ratio holds, so
the amplifier works and its transfer follows Ct R1. R1 Ct spreads by about 1.66 over the passive
corner at one temperature, and R1's body adds nearly 3% between -40 C and 85 C, where the window spans
1.67.
R1's body also follows the poly width of the transistor corner, narrower and higher with ff. That
moves R1 against the passives with ff and the passives low or ss and them high, where the transfer
now holds (0.1680 mA/V at fast_cold_rc_low and 0.1017 mA/V at slow_hot_rc_high). With the passives
against the transistors it moves R1 with them, and the two figures differ by 1.74. With typical
transistors it does neither, and the two differ by 1.69. A change of R1's length scales every figure
alike, so no length brings either pair inside, and both stay open with their figures.

In range A at slow_cold_rc_low the stability rows were not measured on the bias block of revision
5a07289 (section 6). No circuit was changed for the runs of sections 5 to 7 and 9.

9. Mode change at the crossings
===============================

Bench toneon was run at the four crossings with the release timer as signed off, by the command
below, in folders named xt_CORNER::

    signoff sim crossings/bielec_crossings.toml toneon --corner CORNER --samples 0 -j 2 --out xt_CORNER

Each corner runs EN raised under a full-scale 1 kHz tone in range A (rng 0) and in range B (rng 1),
and under a full-scale 100 Hz tone in range A (tone 100). The table below gives the mean load current
20 ms after EN (ios_ua), the mean over one period 1 ms after the window has closed (closed_ua), and
the times at which SOFT rose and was driven off. Every figure is schematic with the extracted core,
and every row (toneon_offset, toneon_closed, toneon_closed_100hz, within 1 uA) was met.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 14 14 14

   * - Corner
     - Case
     - ios_ua (uA)
     - closed_ua (uA)
     - topen_ms
     - tclose_ms
   * - slow_cold_hv
     - rng 0 / rng 1
     - -0.0025 / -0.0030
     - -0.0001 / -0.0005
     - 0.340
     - 96.3
   * - slow_cold_hv
     - tone 100
     -
     - -0.0402
     - 0.340
     - 96.3
   * - fast_hot_lv
     - rng 0 / rng 1
     - -0.0129 / -0.0276
     - -0.0089 / -0.0093
     - 0.308
     - 75.5
   * - fast_hot_lv
     - tone 100
     -
     - -0.0622
     - 0.308
     - 75.5
   * - fast_hot_rc_high
     - rng 0 / rng 1
     - -0.0166 / -0.0265
     - -0.0037 / 0.0039
     - 0.360
     - 88.7 / 89.1
   * - fast_hot_rc_high
     - tone 100
     -
     - 0.0323
     - 0.360
     - 88.9
   * - slow_cold_rc_low
     - rng 0 / rng 1
     - -0.0021 / -0.0031
     - 0.0076 / 0.0072
     - 0.297
     - 84.9
   * - slow_cold_rc_low
     - tone 100
     -
     - -0.0884
     - 0.297
     - 84.9

The release window closes between 75 and 97 ms after power-up at the crossings, inside the 130 ms
that the bench simulates.
