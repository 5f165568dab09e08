=========================
bielec design review table
=========================

The plan was reviewed before design, and again later by reading it against the specification. Each
finding is listed below with its failing case, its severity, the fix in the design and the test or run
that covers it. Runs are ``signoff run signoff/bielec.toml`` (whole) and the benches it names; every
figure is from the schematic, since the core is not drawn yet.

1. First review
===============

The table below holds the findings R1 to R9 of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The output current was read as twice the load current, so the transfer and offset read double.
     - Blocks the design
     - i_od is the load current, read by a 0 V source in series with the 10 kOhm load.
     - Benches ac and func; pytest known answer (sinks of 16.76 and 3.24 uA at 50 mV give 0.135 mA/V,
       swapped legs fail).
   * - R2
     - I_F and I_C on one line left the output common-mode loop without authority.
     - Blocks the design
     - I_F sits on the fixed line PB. I_C is 8 uA on PB plus a 2 uA trim, and only the trim is steered by VCMFB.
     - Bench stab (pm_cmo, both ranges, every corner), benches offset and idd.
   * - R3
     - The input common-mode loop in range B could not be held by plain Miller compensation.
     - Blocks the design
     - Cc in series with Rz from G to F, sized on that loop in range B.
     - Bench stab, pm_cmi and pm_dm in both ranges at every corner.
   * - R4
     - Junctions at INP with their body at VSS drew current through the input bias and opened F to INP.
     - Fails the offset row
     - Range switches in isolated p-wells whose body is their own side's F. The input bias is now a
       replica-biased nfet channel of 6 to 10 GOhm (see C2), which also bounds what a junction can do.
     - Project row vfi (ac.vfi_mv within 10 mV at every corner), bench offset; planted fault
       switch_body_vss (switch bodies on VSS) is caught by vfi.
   * - R5
     - With R1 at 18.5 kOhm the transfer missed its window at fast_hot.
     - Fails a binding row
     - R1 is res_high_po W=1.41 um, L=82.7 um (19.3 kOhm at tt) from the three corners' ac runs; Ct stays 4.00 pF.
     - Row transfer_a at every corner, on the schematic. The extracted core is pending.
   * - R6
     - Start-up left Ct charged, and the start-up figure could not see it.
     - Weakens the ratio margin; the start-up row could not fail
     - The logic holds both range switches closed until RDY; settle_ms watches each side's F to INP.
     - Bench startup in both ranges at every corner; bench func (live RANGE change).
   * - R7
     - The flow's slack rows cannot fail for clockless logic.
     - The flow rows prove nothing
     - A virtual clock with input and output delays on every port.
     - Pending. The flow is not run yet.
   * - R8
     - Mo1 left saturation at fast_hot full scale.
     - Weakens margin
     - M1 keeps V_GS at 0.37 V at fast_hot (nfet_01v8_lvt, W=100 um, L=2 um at 9 uA).
     - Bench thd prints vds_min_mv of Mo1 and Mo2 at every corner.
   * - R9
     - nfet_01v8 output devices put the flicker noise above the stretch row.
     - Weakens margin
     - Mo1 and Mo2 are nfet_01v8_lvt of 80 um2 each (W=20 um, L=4 um).
     - Bench noise at every corner; row noise_stretch at tt.

2. Second review
================

Two further cases were worked from the plan. Both held when simulated, and each is now a project row
run at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - EN raised while a full-scale tone is present stores the tone's value on Ct when RDY opens the
       switches, and only the input bias drains it.
     - Fails the offset limit after start-up
     - Not fixed yet. The controlled input bias of C2 shortened the decay to 25 to 40 ms, and the
       output 20 ms after power-up is -1.6 to -2.6 uA. A soft release that boosts the input bias
       after RDY met the row but was withdrawn, because it left the operating point ill-conditioned.
     - Bench toneon at every corner, project row toneon_offset (open).
   * - C2
     - 0.9 pA of leakage into INP alone returns through INP's input bias. With diode-connected
       leakage pfets that is hundreds of GOhm below 85 C, and the offset reached 8.6 uA.
     - Fails the offset limit
     - The input bias is a long nfet channel per side in a p-well on F, gated by a replica fed
       33 nA from PB, so R_p is 5.9 to 10.2 GOhm at every corner. The offset is now 0.25 to 0.48 uA.
     - Bench leak at every corner, project row leak_offset (met).
