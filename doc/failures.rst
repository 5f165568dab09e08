==============================
bielec design failures
==============================

Each failure met while building the first transistor cut is listed with its cause and the fix that
went into the design. Figures are schematic simulations at the corner named.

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

Raising EN while a full-scale 1 kHz tone is present stores the tone's value at the instant RDY opens
the range switches on Ct. The stored charge drains only through R_p, with a time constant of 25 to
40 ms since the input bias was made controlled (item 8), so the mean output current 20 ms after
power-up is -1.6 to -2.6 uA (bench toneon) against the offset limit of 1 uA. With the earlier leakage
pfets it was -4.7 to -5.5 uA in the fifth ms and decayed over seconds.

A soft release was tried. When RDY rose, a pfet on a slow line SOFT added about 10 uA to each side's
replica current, which moved the high-pass corner to about 1.5 kHz, and a weak-inversion lift stack
raised SOFT to VDD within about 3 ms, so the corner fell back exponentially. It brought toneon to
-0.07 to -0.33 uA and held every other row. It was withdrawn because the operating point became
ill-conditioned. SOFT ends on tens of MOhm of lift stack, and Newton with gmin stepping failed in
one to five of every 30 mismatch samples of ac, offset and psrr. ngspice then fell back to a
transient that ends before the ready delay, so those samples were judged in the cleared state, with
RDY low. Nodesets on RDY, SOFT, SOFTN and the replica gates, a smaller gmin, a tighter abstol, KLU,
noopiter and a regenerative pull-up on SOFT each moved the failures to other samples or made them
worse (KLU and noopiter converged some samples to a wrong state, with ratio_ba far from 0.5). Not
fixed yet; listed as open. A release line that is strongly driven at the end of the release is
needed.

8. One-sided input leakage
==========================

0.9 pA into INP alone, within the port table's 1 pA, can return only through INP's input bias. With
anti-parallel diode-connected hvt pfets that resistance was pure leakage, hundreds of GOhm below 85 C,
so F_P moved by up to 180 mV and the output offset was 7.7 uA at tt and 8.6 uA at slow_cold (bench
leak) against the offset limit of 1 uA. The input bias is now a long nfet channel per side in an
isolated p-well on F, whose gate comes from a diode-connected replica fed about 33 nA from PB. Both run
in weak inversion, so R_p follows the replica current and lies between 5.9 and 10.2 GOhm at every
corner. The leak bench now gives 0.25 to 0.48 uA.

Three steps failed on the way.

- A pfet channel with a pfet replica needs its gate 0.65 to 0.86 V below F (regular and hvt), and F
  sits at only 0.36 to 0.49 V, so the gate would fall below VSS. An lvt pfet fits, but its R_p spread
  about three times across the corners. Nfets in a p-well on F fit the headroom.
- With ten nfet units of W=0.42 um and L=8 um, and the old pfet pair kept beside them, R_p at fast_hot
  was only 4.2 GOhm against the 6 GOhm that the noise budget needs. The pair and the core's own
  leakage sat in parallel, and the L=8 um units lost resistance when hot. The pair was removed.
- Eleven L=8 um units without the pair still gave 4.97 GOhm at fast_hot. The units are now L=16 um,
  whose resistance rises with temperature, and the replica is denser (L=0.5 um). Eight units give
  6.55 GOhm at fast_hot.
