==============================
bielec design failures
==============================

Each failure met while building bielec is listed with its cause and the fix that went into the
design. Figures are simulations at the corner named, on the schematic unless they say extracted.

1. Deep n-well diode with no operating point
=============================================

The operating point did not converge once the isolated p-wells of the range switches were modelled.
The deep n-well diode had been given ``area=40``, which the kit's parasitic diode model reads in square
metres. The area and perimeter are now written in SI units (``area=40p perim=26u``).

2. PB reference starved of headroom
===================================

A single diode-connected pfet_01v8 of W=1 um and L=8 um as the PB reference needed a V_SG of 1.46 V at
tt and 1.54 V at slow_cold, which left the NB sink under it in triode at 1.62 V. A narrow pfet also
carries up to 50% more current per um than the W=10 um sources that copy it. The reference is now five
W=10.4 um devices in series at 2 uA, and an nfet_01v8_lvt follower shifts the stack's drain down to PB,
so the NB sink keeps its headroom.

3. PB loop ringing
==================

The follower added to the PB reference closed a second loop through the stack, which rang after
enable. A MIM capacitor of about 3 pF on the stack's drain gives it 65 degrees.

4. RDY glitch on the supply ramp
================================

While VDD rose through the first 0.4 V every device of the ready comparator was off, and the output node
followed the supply by coupling, so RDY pulsed high and opened the range switches before the bias had
settled. The output NOR now uses high-threshold pfets and a 20 fF capacitor holds RDY near VSS.

5. Input common-mode loop unstable
==================================

With Cc of 1.5 pF and Rz of 4.8 kOhm the input common-mode loop in range B had a phase margin of
-4 degrees. F is high-impedance for common mode and the feedback factor is 0.73, so the second stage's
Miller capacitance alone sets the loop's unity gain. Cc is now 7.2 pF (60 um square MIM) and Rz
about 12 kOhm (res_high_po, L=50 um), which gives 51.7 degrees at slow_cold range B and more elsewhere.

6. Output common-mode loop unstable
===================================

The first CMFB steered the whole 10 uA of I_C through a 2.5:1 pfet mirror from a diode at 4 uA. The
gate area of the two I_C sources (160 um2) on that diode put the VCMFB pole near 2 MHz, under the loop's
unity gain of 5.7 MHz, and pm_cmo was 3 degrees at tt. I_C is now split into 8 uA fixed on PB and a
2 uA trim (pfet_01v8, W=2 um, L=4 um) on VCMFB, fed 1:1 from an equal diode. The VCMFB pole moved well
above the unity gain of about 4 MHz, and pm_cmo is 72.7 to 74.5 degrees at every corner in both ranges.

7. Offset stored when enabled under sound
=========================================

Raising EN while a full-scale 1 kHz tone is present stores the tone's value on Ct at the instant RDY
opens the range switches, and a change of RANGE under sound stores part of the signal in the same
way. With a replica-biased input channel the charge drained with R_p Ct (25 to 40 ms) and the mean
output 20 ms after power-up was -1.6 to -2.6 uA (bench toneon) against the offset limit of 1 uA. With
the specification's leakage pfets it would drain over seconds at 27 C and far longer cold.

A first soft release, a boost of the replica current after RDY, met the row but was withdrawn. Its
line ended on tens of MOhm, so in one to five of every 30 mismatch samples Newton fell back to a
transient operating point that ended before RDY, and ac, offset and psrr were judged in the cleared
state.

Fixed by the release window. Any change of SELA or SELB sets REQ in the control logic, the timer in
bielec_bias restarts and drives SOFT, and two release channels per side (INP to F and INP to X) put a
corner across each Ct that falls smoothly over about 60 to 110 ms. SOFT ends driven to VSS by a
comparator. The mode-change rows (toneon, rangeab, rangeba, before and after the close, 1 kHz and
100 Hz) now lie within 0.07 uA at every corner.

8. One-sided input leakage
==========================

0.9 pA into INP alone can return only through INP's input bias. With the specification's
anti-parallel diode-connected pfets, whose resistance is leakage alone, F_P moves by 175 mV at tt
and the output offset is 9.3 uA (bench leak, extracted core, gmin cut to 1e-16 S). At 85 C the pfets
conduct about 1.3e-10 S and the same current gives 0.42 uA.

A replica-biased nfet channel held R_p between 5.9 and 10.2 GOhm at every corner and met the case,
but it departed from the specification's input bias and was a third of the input noise power at tt.
It was removed and the pfets restored (W=5 um, L=1.6 um, R_p of 8.0 GOhm at fast_hot). The 0.9 pA
case is kept as a listed miss. The pfets pass 0.9 pA only at a forward voltage of about 175 mV at
27 C, while 1 uA of load current corresponds to about 20 mV of differential F across R1. The port
leakage limit is stated per corner instead: 4 fA at 27 C and 1.5 pA at 85 C (bench leak).

9. Ringing at the clip edges
============================

Driven beyond full scale, the output rang on entering and leaving its clip: 8.1 and 9.9 uA of ring
at slow_cold in ranges A and B, 1.9 and 7.4 uA at tt (bench overrange). The plain Miller capacitor
from G to F, with its nulling resistor, fed G forward into F. Once Mo1 on the clipping side neared
cut-off, 1/gm_o outgrew Rz and that path set the loop gain above the Miller pole. A DC-injected swing
showed the one-sided input loop at -36 degrees at 9.5 uA of the 10 uA clip (slow_cold, range A).

Fixed by driving Cc from F through a pfet_01v8_lvt follower (W=100 um, L=0.5 um, about 17 uA), which
passes F to Cc and nothing back. Followers of 10 uA gave pm_cmi of 36 to 52 degrees at slow_cold,
14 uA a gain margin of 5.6 dB, and widths of 40, 100 and 200 um at 16 to 20 uA 6.7 to 8.8 dB. The
ring is now at most 0.083 uA and every loop keeps at least 85 degrees over the whole swing.

10. Ringing through NB in the clip
==================================

With the follower in place, slow_cold range A still rang at about 220 kHz (1.05 uA) on entry into
the clip. The cut-off side's G fell to VSS, its NB sink entered triode, and its gate-drain capacitance
moved NB by 29 mV, which moved the other side's sink. A 10 pF MIM capacitor from NB to VSS removes it.

11. Input common-mode margin at slow_cold
=========================================

pm_cmi was 51.5 degrees at slow_cold in range B. R1 is 14% high and gm_o 18% high there, which lifted
the gain floor that Cc and Rz leave above unity and moved the crossing to 15 MHz, near the mirror
pole. The follower of item 9 removed the floor, and pm_cmi is now 86 to 99 degrees (extracted core).

12. Operating points with inputs held by leakage
================================================

With the leakage pfets, INP and INN are held by about 1e-12 S, and the operating point became hard
to find. Newton failed, ngspice's transient fallback ended after 10 us in the cleared state (RDY
low), and figures were computed there. The noise analysis, which solves its own operating point,
failed at tt and slow_cold even after the .op before it had converged, and gave 1.4e8 uV rms. Extra
gmin steps, KLU, pivot settings and source stepping did not help. Three changes fixed it: every bench
that starts from .op allows 1000 iterations for the operating point and for each gmin step (itl1 and
itl2), which lets true gmin stepping finish; the transient fallback runs for 150 ms from power-up,
past the close of the release window; and nodesets start the inputs and F at 0.4 V, or at the levels
of an operating point at gmin 1e-11 S when a bench retries. Each bench still shows RDY, SOFT and the
switch state before it prints a figure.

13. No leakage figure at -40 C
==============================

At -40 C the leakage pfets conduct about 1e-17 S. No operating point of the whole amplifier
converges with gmin below 1e-14 S, with any of the gmin step factors, iteration limits, KLU or pivot
settings tried, so a leakage figure at slow_cold cannot be made free of gmin. The leak bench prints
no figure there and the rows stand on the pending list.

14. Isolated-well diodes in LVS
===============================

The schematic modelled each switch's isolated p-well with a pw2dn diode to its deep n-well. Magic
extracts no device for that junction, and LVS reported it as unmatched. The diodes were removed
from the core's schematic. The wells are still drawn.

15. Top-plate metal counted as wiring
=====================================

With metal 4 covering each MIM top plate, Magic counted 172 fF per group of metal 4 over capm as
wiring between the plates, which the top plate shields in silicon. Metal 4 is now a 4 um pad over a
via array at the centre of each unit, which leaves 24 fF per group.

16. F to X coupling in the array
================================

F and X lines 0.8 um apart, tabs crossing them and trunks 1 um apart gave 22.8 fF between FP and XP.
That added to Ct_A in range A and moved core.ratio_ba to 0.5030. F and X tabs now point into
different channels and the X trunk runs outside the INP trunk, which leaves 7.3 fF and a ratio of
0.5012 (extracted).

17. Transfer after extraction
=============================

R1 drawn as two straight segments carries one more head resistance (about 1.1%), and with the
extracted array the transfer fell by about 2.5%. transfer_a at slow_cold came to 0.10189 mA/V against
0.10125 (extracted core, R1 82.7 um). R1 was re-centred to 80.5 um, which gives 0.12899 at tt,
0.10456 at slow_cold and 0.16421 at fast_hot.

18. A change early in a release window lost
===========================================

A RANGE change 3 ms into the window that RDY opened set no new request at tt. The timer was still
within about 30 mV of its on level, so the comparator output ``full`` was still high and ACK followed
REQ at once. REQ was cleared within a gate delay, the timer was not reset and the window ran on from
the first change. A change shortly after a reset ended the same way, because the acknowledge came
at 70% of the on-level current and left the timer 11 to 23 mV short of its level. ``full`` is now
held low while REQ is low and must rise again from the reset timer, and the acknowledge threshold is
90% of the on-level current. Bench window restarts the timer 1 ms and 3 ms into the first window
and checks that the timer is within 10 mV of its level at the acknowledge (0.002 to 2.0 mV
schematic, every corner).

19. Release window spread under mismatch
========================================

The charge mirrors of the timer were first 8 to 17 um2, estimated from their areas to give the
window a sigma of about 10% under mismatch. With them enlarged to 40 um2 or more, thirty mismatch seeds at fast_hot still gave a
window of 62.6 ms with a sigma of 6.0 ms, so the mean less 3 sigma was 44.7 ms, short of 50 ms
(schematic, bench window). The charge current now varied by 3.6%, and the W=0.42 um level diode and
live comparator copy added the rest, because their offset moves the start and end of a ramp of only
about 0.4 V. The four timer pfets are now W=1.26 um L=20 um, and the charge current was trimmed so
that the nominal window is 71 ms at fast_hot, 88 ms at tt and 105 ms at slow_cold. The mean less 3
sigma is now 61.9 ms (row window_mismatch).

20. Operating points that ran into the time limit
=================================================

The stability bench in range B at tt ran for more than 15 minutes without ending. Its operating
points fell back to the transient operating point, which ran 150 ms from power-up in steps of at
most 1 us. The fallback now steps at up to 50 us, and the benches give first guesses for X beside
those for INP and F, which the range B operating point at tt needed to converge without the
fallback in bench ac. Solving first from a guess at gmin 1e-11 was tried as well, and made that
operating point fall back, so a guess is still made only when the plain operating point is not
ready. Every figure is still printed only from a ready operating point.

21. Noise spectrum not found after a second guess
=================================================

The noise bench read its spectrum from the plot ``noise1``. An extra operating point and reset for a
second guess move the plot numbers, so the noise row had no value at any corner in a run that
solved from a guess first. The bench now takes the plot before the integrated noise, whatever its
number.

22. Transfer at the crossings of passives and transistors
=========================================================

The range A transfer is C_m over Ct R1, so it follows the passives' corner as well as the
transistors'. With resistors and capacitors high and ff at 85 C, it is 0.0974 mA/V, and with them
low and ss at -40 C it is 0.1764 mA/V (extracted core, crossing corners outside sign-off). Those
two figures differ by a factor of 1.81, where the specification's window spans 1.67, so no R1
brings both inside. It stays an open item with its figures.

23. Model transfer read inside a release window
===============================================

The model's range A transfer at 1 kHz came out 0.1% lower and 1.7 degrees earlier under Verilator
than under Icarus Verilog. The driver held EN high from time 0, so the control logic's latches were
never reset. Icarus kept REQ unknown and never opened a window, while Verilator started REQ at a
defined level, opened a release window and measured the transfer while the channels were on. The
driver now holds EN low for 10 us first, cuts the window short and prints no figure when SOFT is high
at any point of the measurement. Both simulators then give the same figures to six digits.

24. Block figures lost between analyses
=======================================

The first block decks of the model bench printed no R1, Ct_B or clip current. Each figure was
computed from a vector of an earlier analysis, and ngspice keeps a vector made by ``let`` in the
plot of the analysis that was current, which the next analysis replaces. Those values are now held
in vectors made in the constant plot before the first analysis and set by index.

25. Control logic outputs untimed in the flow
=============================================

Under the virtual clock the flow timed BEN, SELA and SELB but left REQ and the latches' inputs
unconstrained. The latch enables (ACK and the decoded change) are no clocks, and OpenSTA skips the
latches' reset arcs by default, so no timed path reached REQ. The flow now enables those arcs in an
OpenSTA setting read before every stage, and REQ is timed through the reset of its latch. The latches'
data and enable paths stay untimed, which the flow script prints.

26. Delay cells on the control logic's ports
============================================

The flow's port buffering placed clkdlybuf4s15_1, a delay cell of about 0.5 ns, on every port,
because it treats the delay cells as plain buffers. The buffer is now named as buf_2. The flow also
passed the SDC's 100 ns period to ABC as 100 ps, because it reads the period as picoseconds where
sky130hd counts in ns, and the period for ABC is now given in ps.

27. Model's acknowledge faster than the timer's
===============================================

The model's stand-in answered a request in a few microseconds when its timer was already at the on
level, where the transistors (bench window at tt) take at least 65 us, and it dropped RDY one model
step after EN fell, so for that step the switches followed RANGE with EN low. The stand-in now waits
T_ACK_ON after REQ rises, and RDY is gated by BEN as in the bias block's output NOR.

28. Stored charge read off by a model step
==========================================

The logic bench's check of the charge stored by a B to A change without release read 1.3% off the
prediction of half the signal. The model stores the signal of the update before the change, which lay
25 us before the tone's peak at the bench's first step. The change is now placed just after the
update on the peak.

29. High-pass corner of the model against bench ac
==================================================

The model's high-pass record put the range A corner 26 times below bench ac's at tt and 3700 times
below at slow_cold. The model takes R_P from the core and input bias with gmin cut to 1e-22 S, while
bench ac runs with ngspice's default gmin of 1e-12 S on each junction at INP and X. The circuit was
not changed. Row fhp stays an upper bound, and the datasheet gives the corner from R_P beside it.

30. Release acknowledge on runt pulses
======================================

ACK was REQ AND full, and the logic cleared REQ as soon as it read ACK, so ACK peaked at 0.73 V on
1.62 V at slow_cold and 0.95 V on 1.98 V at fast_hot, and under mismatch at fast_hot a request
re-armed depending on the integrator (finding P1). ACK is now a latch in the bias block. It is set by
REQ together with the timer's 90% comparator, read through a Schmitt trigger, and it is cleared once
REQ has stayed low for a hold delay of 7 to 10 us, made by about 35 nA from NB on 0.26 pF into a
second Schmitt trigger. The timer is held at its on level until ACK falls, and the ramp starts then.
ACK now peaks at 100 to 102% of VDD and stays above 0.9 VDD for 2 to 10 us.

31. Seen latches gated by a self-timed pulse
============================================

With the four-phase handshake the seen latches were first made transparent while ACK and REQ were
both high. REQ falls a few gate delays after ACK rises, once the latches have caught up, so their gate
pulse lasted 0.47 ns at fast_hot, about 0.6 ns at tt and 1.06 ns at slow_cold, against a minimum gate
pulse width of 0.47 ns in the ss_n40C_1v60 Liberty. With steps of 5 to 10 ns at the acknowledge, a
transistor run of the logic could lose the capture, and REQ then fell and rose again with no change,
as in finding P1. The seen latches are now transparent for the whole of ACK, which the bias block holds
for several microseconds after REQ falls. A change while ACK is high is taken into the seen state, and
the window that starts when ACK falls covers it.

32. Simulated logic not tied to the placed logic
================================================

ngspice simulated the Yosys netlist, while the flow placed and routed a netlist of its own
(o221ai_2, nand2b and buffers where Yosys had xor2, xnor2 and buf_1), and nothing tied the two. Bench
flow now proves the routed netlist equivalent to the simulated one in Yosys, with the kit latches as
matched black boxes, and prints the count of unproven equivalences (row flow_equiv). The flow script
also fails unless the endpoints that it times are exactly BEN, REQ, SELA and SELB.

33. Reset paths outside the logic bench
=======================================

A copy of the logic whose seen latches were not reset by EN passed the reset test, and a reset
removed from the synthesised branch alone passed every check, because that branch was never
simulated. Bench rtl now also runs the synthesised netlist with the kit's functional cell models under
Icarus, drops EN while REQ and while ACK is high, starts from preset latch states of five fixed seeds,
and counts unknowns on every output and latch at every step. Every latch of the logic is now held
reset while EN or RDY is low, so a supply ramp with EN tied high starts cleared. Both slips are planted
faults (seen_reset_without_en and seen_reset_cut_in_netlist).

34. PB 32 mV above VSS at slow_cold
===================================

At ss, 1.62 V and -40 C the PB sources ran at V_SG of 1.59 V against a threshold near 1.17 V, so PB
sat 32 mV above VSS, the PB follower's NB sink had 32 mV of V_DS, and a supply droop of 30 mV would
have starved every PB source. The PB sources and the reference stack are now three times wider (stage
1 W=21 um, I_F W=30 um, I_C W=24 um, compensation sources W=12 um L=2 um, reference 5 x W=32 um), and
PB sits 216 mV above VSS at slow_cold. An NB sink needs 0.3 V there, so the follower's sink is now a
200 kOhm res_high_po load, opened by BEN while disabled.

35. CMFB tails and stage-1 sources out of saturation
====================================================

The CMFB tails had 0.32 V of V_SD against a V_DSAT of 0.39 V at slow_cold, and the stage-1 sources
0.426 V against 0.453 V at fast_hot. Wider devices bring V_DSAT down to 0.22 V and 0.265 V, and each
CMFB sense pair now has its body on its own tail, which lifts the tails' V_SD to 0.39 V. The VREF
source and the tails were drawn at W=3.3 um and W=6.4 um to make up the narrow-width effect.

36. PB loop underdamped after widening
======================================

Three times the gate load on PB brought the PB follower's pole down to the loop's crossover, and the
loop's peaking rose from a Q of about 0.5 to 1.42. A 80 kOhm res_high_po in series with the PB
capacitor adds a zero there, and Q is back at 0.56 to 0.58.

37. RDY and the release trickle stopped at the new PB
=====================================================

After the PB change, the ten W=0.42 um pfets in series that feed the RDY ramp and the release trickle
carried 29 to 32 nA instead of 66 to 68 nA, and RDY never rose. Each unit is now W=1.6 um L=8 um
(the narrow-width effect makes twice the width give only 1.48 times the current), which restores 67
to 68 nA at every corner.

38. Start-up settle set by the time step
========================================

With steps of up to 2 us, F less INP stepped by -13 mV at the RDY edge at slow_cold in range A, and
the release window took 2.6 ms to drain it. With steps of 0.2 us the step is about 0.2 mV in both
designs. Bench startup now runs its whole power-up at 0.2 us.

39. Transient fallback taken for a settled operating point
==========================================================

When Newton failed, ngspice's transient operating point ran 150 ms from power-up and the benches
judged its end as an operating point. The inputs then still sat where the release window had left
them, because R_p Ct is seconds or more below 85 C. Every bench that starts from .op now cuts the
fallback to 10 ns, so a failed operating point ends in the cleared state and gives no figure.

40. Stability bench without an operating point in range B at tt
===============================================================

In range B at tt, Newton, gmin stepping and source stepping all failed for one of the stability
bench's two amplifiers (the probed copy and the top netlist) and not for the other, and which one
failed changed with the design. Switching the other copy off or unpowering it, first guesses from an
operating point at gmin 1e-11 S or from the other copy, finer gmin steps and KLU were each tried, and
none solved both. The transient fallback, checked against a true operating point, left F 7 to 32 mV
from INP after 150 ms and 210 mV after 10 s, so it was not taken. Each amplifier alone converges, so
the bench now holds the probed copy alone, and it writes the top netlist for the closed-loop
comparison as a second circuit of its own (scripts/stab_top.awk), solved after the loop gains.

41. No leakage figure free of gmin at -40 C
===========================================

At -40 C no operating point of the amplifier converges with gmin below 1e-16 S. A transient settle of
the inputs was tried in three ways. Changing gmin at a stop of a transient before resuming it is not
applied, because the junction currents after the change still carry 1e-16 S of gmin. A transient
started at gmin 1e-17, 1e-18 or 1e-19 S fails at its initial point, through gmin stepping, source
stepping and the transient operating point, also with 1 fF on every node. A settle of 8e4 s from its
own operating point runs at 1e-15 S and at 1e-16 S, and between the two the port leakage figure and
R_p move by 1424%, so at 1e-16 S gmin still carries most of the conductance at INP. The settle was
mended as section 49 gives.

42. Window bench steps and settings
===================================

Several settings of bench window gave figures that depended on the integrator. Options set with
``option`` in the control block were dropped by ``reset``, so the final runs used the trapezoidal
method, and they are now an ``.options`` card, with the stimulus moved by ``alter``. A train of
breakpoints every 10 ns restarted the integration at each one and cost about three times the steps,
so the fine segments are now held by the truncation error of two 1 fF capacitors driven in
quadrature. ``$&`` prints six digits, which made some segment corners fall on each other, and the
corners are now placed by relative offsets. A closed seen latch settled in the wrong state when SELA
or SELB moved within a coarse step, so the segments cover the edges of SELA, SELB and EN as well as
REQ and ACK. Edges moved by up to 1 us between runs, so the segments have 1.5 us of margin, are kept
from run to run, and up to four final runs are made.

43. Window bench over the CI budget
===================================

With segments driven at 27.5 MHz (steps near 1 ns), a short run of bench window took about 150 s and
the bench as configured about 325 CPU-minutes. The steps were that fine because the seen latches'
self-timed capture of section 31 failed at 5 to 10 ns. With the seen latches open for the whole of
ACK, segments at 5.5 MHz keep every step near an edge under 10 ns, which the post script checks, and
a short run takes 45 to 55 s. At reltol 1e-3 the steps near an edge grew to 17 ns and the post
script rejected the runs, so reltol stays at 1e-4. The mismatch rows at fast_hot share the 30 runs of
window_mismatch.

44. Acknowledge cut short by EN
===============================

Case 6 of bench window drops EN in the middle of ACK high, and at tt the ACK pulse that EN cut short
lasted 0.93 us above 0.9 VDD, below the 1 us that a latch needs to capture. EN low resets every latch
with it, so no capture is needed in that pulse. The post script now takes the hold time from pulses
that end with EN high, and the cut pulse still counts for the ACK peak.

45. Range B operating point of one mismatch seed
================================================

Under mismatch at tt, seed 24 of bench ac found no ready operating point in range B, from the plain
nodesets or from the inputs of an operating point at gmin 1e-11 S, and fell back to a transient that
the cut fallback now rejects. The bench now retries range B from the inputs of range A's operating
point, from first guesses of 0.45, 0.5 and 0.6 V and with finer gmin steps. Run by ngspice without
its compatibility mode, the seed's deck solved range B on its first solution, but under signoff's
settings every attempt still failed, so ratio_mismatch stands open with that reason.

46. Acknowledge that never came at slow_cold under mismatch
===========================================================

Under mismatch at slow_cold, 15 of 30 seeds reset the timer to its on level and never raised ACK,
so the request hung and no window followed. The acknowledge compared a copy of the timer device
against 90% of the trickle current, and at slow_cold the copies' mismatch took half the seeds below
that. The comparator now trips at 80% (threshold device W=33.6 um in place of 37.8 um). All 30 seeds
then acknowledge, and the timer still lies within 1.4 mV of its on level when ACK falls, because it
stays in reset for the 10 us that ACK is held.

47. Request latch seen high during the supply ramp
==================================================

Under mismatch, the request latch powered up high and was reset 5 us into the 10 us supply ramp of
bench window, before RDY, and the post script counted that as a request's fall. A fall of REQ now
counts only once RDY has risen, and a request that is still high when RDY rises counts as one too
many, so a request that starts before the bias is ready still shows.

48. R_p of the model bench moved with the current tolerance
===========================================================

At slow_cold the model bench's block run found R_p from a current step of about 1e-17 A, and with
the planted fault mo2_half_width in place it moved by 29% between gmin 1e-21 S and 1e-22 S, so the
fault's run stopped on that check instead of on model_gm_a. The step is within ngspice's default
current tolerance of 1e-12 A. The R_p operating points now run with abstol at 1e-24 A, and the figure
then moves by less than 0.1% between the two gmin values in the fault's run.

49. Settle at -40 C started from initial conditions
===================================================

A transient keeps the gmin of the operating point it starts from, and no operating point converges
at -40 C below 1e-16 S (section 41). Bench leak now takes the operating point at 1e-15 S, prints every
node voltage, and writes a copy of its deck with gmin cut to 1e-19 S and an .ic card for each node
(scripts/ic_deck.awk). That copy runs its transient with ``uic``, so no operating point is solved at
the low gmin. The model's internal body nodes cannot be named in .ic and start at 0 V. With a maximum
step of 2000 s, ngspice's smallest step (a fixed share of the maximum) was larger than those first
steps needed, and the run stopped at 20 ns, so the maximum step is 10 s. The deck as run defines rng
twice, and the copy took the second value, which put a range B run into range A. The copy now keeps
the first value of a parameter given twice, and the settle's last point must show the switches as
RANGE selects. With these, the settle at 1e-19 S and at 1e-20 S agree within 0.6% in range A.

50. Model bench R_p from a transient fallback
=============================================

With the planted fault mo2_half_width in place, the model bench's block run at tt found R_p of
1.6 kOhm, and the fault's run stopped on the bench's gmin check instead of on model_gm_a. The first
operating point of each R_p step, with the inputs 1 uV from F, failed at gmin 1e-21 S and fell back to
a transient, whose capacitor currents were read as the leakage current. Nodesets from a converged
point did not help. Steps of 1 mV and 2 mV above each input's level converge at every corner and with
the fault in place. With the fault at slow_cold, R_p then moved by 13% between the two gmin values,
because a node within ngspice's relative tolerance of 1e-3 carries a current error near the step of
7e-18 A. The R_p operating points now run at reltol 1e-6, and the figure agrees to six digits
between the two gmin values at every corner, with and without the fault. R_p at slow_cold is
1.44e14 Ohm, where the step from the level itself gave 4.61e14 Ohm, because at -40 C the pfets'
conductance rises quickly with forward voltage.

51. Options dropped by reset
============================

ngspice-45 drops every option set in the control block when ``reset`` runs. Benches ac, psrr and stab
reset at the start of each range or loop, so their operating points ran with the default iteration
limits and without the 10 ns cut of the transient fallback, and the retry paths of the other .op
benches lost them too. Bench toneon set Gear, reltol 1e-4 and chgtol 1e-16 before its reset, so it
ran trapezoidal at the default tolerances. Every reset is now followed by the bench's options again.
With that, mismatch seed 24 of bench ac finds its range B operating point on the first solution, and
ratio_mismatch is met over all 30 seeds (0.50358 to 0.50369 at tt, extracted core). In a run of
toneon with the options in force and a 1 us step, one seen latch at tt in range B lost its state at
the fall of ACK and a second handshake followed. That run was not repeated with a finer step.

52. Mode-change benches over the CI budget
==========================================

Benches toneon, rangeab and rangeba held a 1 us step over their whole 125 to 130 ms and took about
330 s a run, 7100 CPU-seconds for the 21 runs. The 1 us cap now holds only near the logic's edges
(power-up and the first handshake, the RANGE change and its handshake, and the end of the window
while the bias block's end comparator moves), by two 1 fF capacitors driven at 110 kHz in
quadrature, and the step grows to 5 us elsewhere. Runs then take 50 to 110 s, and every figure moved
by less than the change between a 1 us and a 0.8 us cap. REQ, ACK, SELA, SELB and the seen latches
stay still from 5 ms on in every run, so the window's end holds no latch edge.

53. Small-signal figures at the settled input DC
================================================

The transfer, the noise and the phase margins at slow_cold were taken once from the settled input
DC by bench settled, outside CI (schematic with the extracted core). With every node given a nodeset
from the settle's last point, no operating point converged at gmin 1e-19, 1e-18 or 1e-17 S, and gmin
and source stepping ended in the cleared state. With INP and INN held at their settled levels through
1e30 H, the operating point converges at 1e-18 S within 1 uV of the settle's F to INP, and noise,
whose own operating point still failed, runs with every node held at the settle's level. The
inputs then need about 6e-17 A each to stay at the settled point, a current whose source was not
found. scripts/ic_deck.awk leaves out every name with '#', which also drops 48 internal nodes of the
kit's logic cells, so a settle started from its copy begins with the control logic restarting and a
release window. Bench settled gives those nodes their values itself, and it runs by ``signoff sim``
through a copy of the configuration that names it. The settle of bench leak runs
8e4 s and checks RDY, SOFT and the switches at its end, and was not changed.

The results, against the plain benches at slow_cold, are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Settled, range A
     - Plain, range A
     - Settled, range B
     - Plain, range B
   * - Transfer at 1 kHz (mA/V)
     - 0.10408
     - 0.10466
     - 0.052336
     - 0.052706
   * - High-pass corner (Hz)
     - 9.18e-5
     - 0.278
     - 4.03e-5
     - 0.0876
   * - Input noise (uV rms)
     - 6.406
     - 6.436
     -
     -
   * - pm_dm (degrees)
     - 90.57
     - 90.56
     - 84.58
     - 86.08
   * - pm_cmi (degrees)
     - 98.95
     - 99.03
     - 94.78
     - 95.80
   * - pm_cmo (degrees)
     - 74.81
     - 75.71
     - 74.76
     - 75.70


54. Range A transfer with temperature against the transistor corner
===================================================================

With ff at 1.98 V and -40 C and the passives low, the range A transfer was 0.1743 mA/V, and with ss
at 1.62 V and 85 C and the passives high it was 0.0986 mA/V (extracted core, crossing corners
fast_cold_rc_low and slow_hot_rc_high), outside 0.10125 to 0.16875 mA/V. The transfer is
2 C_m / (R1 Ct). The kit's res_high_po body moves by -14.8% and +13.8% by corner and by +0.051 %/C,
and cap_mim_m3_1 by -11.8% and +12.4% with its edge term, so R1 Ct spread by 1.70 at one temperature
and 1.77 with the temperature ends added, where the window spans 1.67. R1 was two strips of 40 um, so
almost all of it was body.

Three changes were tried, each on the schematic core with bench ac at the two corners (``signoff sim
--schematic``, R1 and Ct edited in a copy). The figure is the larger transfer over the smaller.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Spread
     - Outcome
   * - R1 as 48 strips of 1.41 um by 0.5 um, so that the heads, which the kit models with no
       temperature coefficient and a corner of 12.5%, make half of R1
     - 1.680
     - Missed
   * - As above, with Ct in 2 pF units, which halves the edge term of the MIM corner
     - 1.672
     - Missed by about 0.15% at each end once centred
   * - As above, with 25 strips 0.69 um wide, whose body also follows the poly width of the
       transistor corner (narrower and higher with ff)
     - 1.653
     - Met, kept

R1 at 0.35 um with 1 pF units gave 1.622 but left the crossing of passives against transistors at
1.80, so it was not taken. The strips are 0.51 um between heads, the shortest that Magic DRC allows
(0.35 um of resistor after its 0.08 um contact surround at each end), and that length centres the two
cases. The redrawn core gives 0.1680 and 0.1017 mA/V there, 0.1290 at tt, 0.1046 at slow_cold and
0.1635 at fast_hot (extracted core, ``signoff sim crossings/bielec_crossings.toml ac --corner
CORNER`` at commit 95cf1d1). The margin to each limit is about 0.5%, and it rests on the kit's head
model, whose resistance has no temperature coefficient. The crossing of section 22 moved to 0.0992
and 0.1723 mA/V. With typical transistors the poly width does not help, and the transfer is
0.1701 mA/V at -40 C with the passives low and 0.1004 mA/V at 85 C with them high (crossing corners
typical_cold_rc_low and typical_hot_rc_high), a listed miss.

55. PB loop operating point in range B
======================================

With the new core, gmin and source stepping failed in range B at tt in bench ac, and in bench stab
for the top netlist, and the transient fallback ended short of ready, so neither bench gave figures
at tt. Every retry of the input guesses failed alike. The operating point converged once PB, NB and
the PB follower's drain were given first guesses near their settled levels (0.48 V, 0.82 V and
1.06 V, taken to zero when the supply ramps from 0). Those nodesets are now included by every bench
that uses the harness, and the stab bench's top netlist carries them too. The same nodesets on the
probed copy of bench stab broke its range B operating point at tt, so that copy has none.

In bench leak the nodesets moved the failure instead. With them its operating point at gmin
1e-16 S failed at tt in range A, and without them its first operating point failed at tt in range B.
In both cases the same operating point, solved again from the failed point, converged and was
ready, so bench leak has no nodesets and solves a point short of ready once more, at its first
operating point and at the first one after each cut of gmin. Whole-bench runs at tt, slow_cold and
fast_hot then gave every leak figure (``signoff sim signoff/bielec.toml leak``, extracted core).

56. R_p of the model bench from a false operating point
=======================================================

In the first whole run on the new core the model bench gave R_P of 2333 Ohm at fast_hot and 4387 Ohm
at slow_cold, and model_gm_a and model_agreement failed there. At gmin 1e-21 S the operating points
of its 1 mV and 2 mV steps above the inputs failed, or converged on a false point, at scattered
input levels within a few microvolts. Steps of other sizes converged at fast_hot, but at slow_cold
steps of 0.9 to 1.2 mV gave 1.7e14 to 1.3e15 Ohm, and in the planted fault mo2_half_width the two
gmin values disagreed, so the model bench failed to run there instead of catching the fault. R_P is
now the inverse of the input conductance at 1 uHz at the held operating point, which needs no
difference of two solutions. It gives 3.12e12 Ohm at tt and 7.99e9 Ohm at fast_hot, against 3.11e12
and 7.96e9 Ohm from bench leak, and 8.87e16 Ohm at slow_cold. That is the pfets' conductance at zero
bias, because the held levels come from the operating point at the default gmin, where F sits at
INP; bench leak's settle puts F 168 mV above INP and reads 3.4e14 Ohm there.

57. Model bench loop deck on a transient fallback at slow_cold
==============================================================

With the new core the loop deck of the model bench found no operating point at slow_cold, and its
fallback, a transient of up to 150 ms, left the inputs unsettled and forward-biased the leakage pfets.
The model's input noise there came out 7.29 uV rms, against 6.43 uV rms from bench noise, and the
model bench took about 6 minutes. The loop deck now carries the same first guesses of the PB loop as
the harness benches, converges at every corner, and its noise at slow_cold equals bench noise's
(6.4323 uV rms, ``make records-params``).
