==========================
bielec design review table
==========================

The plan was reviewed before design, again after the first transistor cut, and again after it was
changed. Each finding is listed below with its failing case, its severity, the fix in the design and
the test or run that covers it. Runs are ``signoff run signoff/bielec.toml`` (whole) and
``signoff run signoff/bielec_core.toml``, and the benches they name. Figures are from the amplifier
with the extracted core unless they say schematic.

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
     - Cc from G to F, sized on that loop in range B. Cc is now driven from F through a follower
       (review of the built changes, section 5).
     - Bench stab, pm_cmi and pm_dm in both ranges at every corner.
   * - R4
     - Junctions at INP with their body at VSS drew current through the input bias and opened F to INP.
     - Fails the offset row
     - Range switches in isolated p-wells whose body is their own side's F, drawn so in the core.
     - Project row vfi (ac.vfi_mv within 10 mV at every corner); LVS of the drawn core, which matches
       each switch's body to its F.
   * - R5
     - With R1 at 18.5 kOhm the transfer missed its window at fast_hot.
     - Fails a binding row
     - R1 is res_high_po, 25 strips of W=0.69 um in series, centred on the extracted corners; Ct
       stays 4.00 pF.
     - Row transfer_a at every corner on the extracted core (0.1290 mA/V at tt).
   * - R6
     - Start-up left Ct charged, and the start-up figure could not see it.
     - Weakens the ratio margin; the start-up row could not fail
     - The logic holds both range switches closed until RDY; settle_ms watches each side's F to INP.
     - Bench startup in both ranges at every corner; bench func (live RANGE change).
   * - R7
     - The flow's slack rows cannot fail for clockless logic.
     - The flow rows prove nothing
     - A virtual clock with input and output delays on every port, a 5% derate, the kit's ss and ff
       Liberty as the flow's slow and fast corners, and a flow script that fails when it times no
       endpoint or finds a report missing.
     - Bench flow, rows flow_violations, flow_setup and flow_hold (four output endpoints timed at
       both corners); its fault is the logic fault of bench rtl.
   * - R8
     - Mo1 left saturation at fast_hot full scale.
     - Weakens margin
     - M1 keeps V_GS above 0.28 V at fast_hot (nfet_01v8_lvt, W=100 um, L=2 um at 9 uA).
     - Bench thd prints vds_min_mv of Mo1 and Mo2 at every corner.
   * - R9
     - nfet_01v8 output devices put the flicker noise above the stretch row.
     - Weakens margin
     - Mo1 and Mo2 are nfet_01v8_lvt of 80 um2 each (W=20 um, L=4 um).
     - Bench noise at every corner; row noise_stretch at tt.

2. Second review
================

Two further cases were worked from the plan and each became a project row.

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
     - The release window of L2 and M1 to M5.
     - Bench toneon in both ranges at every corner, rows toneon_offset and toneon_closed.
   * - C2
     - 0.9 pA of leakage into INP alone returns through INP's input bias, which is leakage alone.
     - Fails the offset limit
     - No fix within the specification's input bias (L1). The port leakage limit is stated per
       corner instead.
     - Bench leak, row leak_offset (listed miss) and row leak_port.

3. Review of the first landing
==============================

The findings L1 to L5 came from reading the first transistor cut and running it whole.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The input bias was a replica-biased nfet channel, not the specification's diode-connected
       pfets that carry only leakage.
     - Departs from the specification
     - Anti-parallel diode-connected pfet_01v8 (W=5 um, L=1.6 um) per side, n-well on F. R_p is
       8.0 GOhm at fast_hot. The port limit is stated per corner (4 fA at 27 C, 1.5 pA at 85 C).
     - Bench leak (rows leak_port, leak_gmin, leak_rp; leak_offset listed); bench noise at every
       corner; row fhp.
   * - L2
     - RANGE from B to A at a tone peak stored half the signal, about -5 uA, and the leakage bias
       cannot drain it.
     - Fails the offset limit after a mode change
     - Release window on SOFT after RDY rises and after every change of SELA or SELB.
     - Benches toneon, rangeab and rangeba at every corner, each a row within 1 uA at 20 ms.
   * - L3
     - The loops rang on entering and leaving the output clip.
     - A loop that rings at the edge of its swing
     - Cc driven from F through a follower, and 10 pF on NB (bielec design failures, sections 9 and 10).
     - Bench overrange in each range at every corner, row overrange_ring (at most 0.2 uA).
   * - L4
     - A false operating point gave figures silently.
     - A row can pass on a circuit that is not running
     - Every bench that starts from .op prints RDY, SOFT, SELA and SELB and gives no figure unless
       they are right; the operating point is found with more iterations and a transient fallback
       that runs past the release window (bielec design failures, section 12).
     - Every .op bench; the mismatch rows psrr, offset and ratio_mismatch.
   * - L5
     - transfer_a and pm_cmi had thin margins before extraction.
     - Weakens margin
     - R1 re-centred on the extracted core; pm_cmi raised by the follower.
     - transfer_a 0.1046 to 0.1642 mA/V and pm_cmi 86 to 99 degrees on the extracted core.

4. Review of the changed plan
=============================

The findings M1 to M5 came from the review of the plan with the release window and the restored
leakage bias.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Range B drained at half the rate of range A.
     - Fails the offset limit after a mode change
     - Two equal release channels per side, INP to F and INP to X.
     - toneon in each range and rangeba at every corner.
   * - M2
     - The release timer's state at an operating point rested on picoampere currents.
     - Fails noise and high-pass corner at fast_hot, unseen
     - The timer rests at VDD, where its charge current pushes it and the end-of-window pfet holds it,
       so every timer copy is off, the live comparator reads closed and SOFT is driven to VSS. Every
       .op bench requires SOFT below 0.1 V.
     - Every .op bench; noise and fhp at fast_hot; toneon at fast_hot shows SOFT ending (tclose_ms).
   * - M3
     - A short RANGE pulse moved the switches but opened no window.
     - Fails the offset limit after an input error
     - ctrl latches REQ on any change of SELA or SELB against copies taken at ACK, and clears it only
       when ACK arrives and the copies have caught up.
     - rangeab with RANGE pulses of 100 ns and 1 us; the ngspice test of the control netlist in
       pytest; bench rtl (the logic around the model in Icarus Verilog and Verilator, with 100 ns
       and 1 us pulses, a change while ACK is high and EN dropped while running), its reset test
       (row rtl_reset) and its planted logic fault.
   * - M4
     - ngspice's gmin hid the leakage bias below 85 C.
     - The stated port limit would be a simulator floor
     - The leak bench cuts gmin a thousand times below the pfets' conductance and shows the figure
       moves less than 5% when cut tenfold again.
     - Bench leak at tt and fast_hot, row leak_gmin. At -40 C no operating point converges with gmin
       cut, so those rows are pending (bielec design failures, section 13).
   * - M5
     - The mode-change benches measured inside the window.
     - Weakens margin
     - The channels' conductance follows a falling current through a replica, and the mean output is
       also taken after the window has closed, with 1 kHz and 100 Hz tones.
     - Rows toneon_closed, toneon_closed_100hz, rangeab_closed and rangeba_closed at every corner.

5. Review of the built changes
==============================

The findings N1 and N2 came from reading the release timer as built and running it alone with its
logic. Bench window runs bielec_bias and bielec_ctrl from their netlists, without the amplifier. N4
and N5 came from building the model and the logic bench, which took the timer's delays and the
leakage bias's R_p from transistor runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A change of SELA or SELB in the first few ms of a window was acknowledged at once, because
       the comparator ``full`` was still high, so the timer did not restart. A reset also ended 11 to
       23 mV short of the on level.
     - A change during an open window does not restart it
     - ``full`` is held low while REQ is low, and the acknowledge needs 90% of the on-level current
       (bielec design failures, section 18).
     - Bench window with RANGE changes 1 ms and 3 ms into the first window, rows window_restart (at
       most 10 mV) and window_length (at least 50 ms from the last change) at every corner.
   * - N2
     - The window's length had a sigma of about 10% under mismatch, so fast_hot could fall below
       50 ms.
     - The 50 ms release can be missed on silicon
     - Larger charge mirrors and timer pfets, and a longer nominal window (bielec design failures, section 19).
     - Row window_mismatch, mean less 3 sigma of 30 seeds at fast_hot (61.9 ms, schematic).
   * - N3
     - The architecture still shows Cc with a series Rz and an 80 uA supply budget.
     - The document and the design differ
     - The design keeps the follower-driven Cc of L3, and its supply current is about 112 uA at tt,
       within the specification's 180 uA. The datasheet states both departures.
     - Rows pm_dm, pm_cmi, pm_cmo, overrange_ring and idd.
   * - N4
     - Bench ac reads the range A high-pass corner as 0.326 Hz at tt and 0.278 Hz at slow_cold. The
       model bench, with gmin cut to 1e-22 S, finds R_p of 3181 GOhm at tt, a corner of 0.0123 Hz.
       The bench's figures are set by ngspice's gmin of 1e-12 S on the junctions at INP and X.
     - The high-pass figures below 85 C are the simulator's, not the leakage bias's
     - None in the circuit. Row fhp stays an upper bound, which gmin can only raise, and the
       datasheet gives the corner from the model bench's R_p beside it.
     - Model bench (R_p at every corner, gmin shift under 5%); the model's high-pass record at every
       corner (bielec records, section 5).
   * - N5
     - ACK is a short pulse. On the schematic at tt it reaches about 0.8 V for about 0.2 us before REQ
       falls, because the logic clears REQ as soon as it reads ACK and the timer then drops ACK.
     - Weakens margin: the seen latches are gated by a pulse below half the supply
     - Closed by the four-phase handshake of finding P1 (section 6), in which ACK is a full-swing
       latch held until REQ has stayed low for several microseconds.
     - Bench window (rows window_restart and window_length at every corner), the mode-change rows at
       every corner, and bench rtl for the logic's side of the handshake.

6. Review of the built specification
====================================

The findings P1 to P8 came from reading the landed design in full and running its blocks, and H1 and
H2 from the review of the plan that followed. The table below gives each with its fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The release handshake rested on runt pulses. ACK peaked at 0.73 V on 1.62 V at slow_cold and
       0.95 V on 1.98 V at fast_hot, the request latch's reset lasted 3 to 40 ns, and at fast_hot a
       request re-armed under mismatch depending on the integrator.
     - Weakens margin: a request can be doubled or hang half-way
     - Four-phase handshake. ACK is a full-swing latch set by REQ and the timer's 80% comparator and
       held until REQ has stayed low for the hold delay; REQ is cleared on the level of ACK, and a
       new request waits for ACK to fall (bielec design failures, sections 30, 31 and 46).
     - Rows window_requests, window_ack_peak, window_ack_high and window_latch in eight cases at
       every corner, and their mismatch rows over 30 seeds at slow_cold and fast_hot.
   * - P2
     - The window bench printed figures from runs whose latches ended in the wrong state.
     - A row can pass on a logic that misbehaves
     - Gear with steps of a few ns, under 10 ns, over every edge of REQ, ACK, SELA, SELB and EN, PB
       and NB loaded as in the amplifier, and window_ms and restart_mv printed only from a clean handshake.
     - Bench window, rows window_length, window_restart and window_mismatch beside the validity rows.
   * - P3
     - The leakage rows at -40 C and vfi there rested on gmin.
     - A row is met on the simulator's floor
     - Bench leak settles the inputs at -40 C by a transient of 8.1e4 s started from initial
       conditions, with gmin cut to 1e-19 S and then 1e-20 S, and prints the -40 C port limit of
       5 aA (bielec design failures, sections 41 and 49).
     - Rows leak_gmin_cold (the shift), leak_port_cold and leak_rp_cold at slow_cold; vfi_cold from
       the settle, a listed miss (H1). vfi at tt and fast_hot from an operating point with gmin cut
       to 1e-16 S and 1e-14 S, both ranges.
   * - P4
     - PB sat 32 mV above VSS at slow_cold, the PB follower's sink and the CMFB tails in triode.
     - Weakens margin: a supply droop of 30 mV starves every current source
     - PB sources three times wider, a resistor load on the PB follower, the CMFB pairs' bodies on
       their tails (bielec design failures, sections 34 to 37).
     - Bench headroom, rows headroom_pb, headroom_nb and headroom_margin at every corner; psrr_corners
       at slow_cold and fast_hot.
   * - P5
     - The compensation followers take 36 uA of the 112 uA.
     - Weakens the product
     - Left to the next change, which rebuilds the compensation.
     - Row idd at tt.
   * - P6
     - The flow placed a netlist other than the one ngspice simulated, and the flow passed with REQ
       untimed.
     - The logic that is simulated is not the one that is drawn
     - Bench flow proves the routed netlist equivalent to the simulated one and fails unless it times
       exactly BEN, REQ, SELA and SELB (bielec design failures, section 32).
     - Row flow_equiv and the planted fault flow_places_stale_copy.
   * - P7
     - The logic bench missed its own reset paths.
     - A reset fault reaches silicon
     - Bench rtl also runs the synthesised netlist over the kit's cell models, drops EN while REQ and
       while ACK is high, starts from preset latch states, and counts unknowns at every step (bielec
       design failures, section 33).
     - Rows rtl_icarus, rtl_verilator, rtl_netlist and rtl_reset; planted faults seen_reset_without_en
       and seen_reset_cut_in_netlist.
   * - P8
     - With EN tied high the latches came up unreset on a supply ramp.
     - Weakens margin
     - Every latch of the logic is held reset while EN or RDY is low.
     - Case 7 of bench window (supply ramp of 1 ms with EN high) at every corner; bench rtl.
   * - H1
     - vfi read from a settle misses its row at slow_cold.
     - Fails a row
     - At slow_cold vfi is a row of its own, vfi_cold, read from the settle free of gmin (P3), where
       F sits 162.4 mV (range A) and 173.6 mV (range B) above INP. It is a listed miss. The transfer,
       phase margins and noise at slow_cold were run once from the settled point (bench settled,
       outside CI), and moved by at most 0.7%, 1.5 degrees and 0.5% (bielec design failures,
       section 53).
     - Row vfi_cold, a listed miss in the pending list; bench settled at slow_cold in both ranges.
   * - H2
     - The readiness gate and the gmin rule would block every hold-mode row.
     - Fails a row (every hold row)
     - The hold mode is not built yet. Every bench that starts from .op now also gives no figure where
       its operating point fell back to a transient, because the inputs have not settled there
       (bielec design failures, section 39). The stability bench accepts a fallback only within 1 mV
       of the other copy's true operating point (section 40).
     - Every .op bench; bench stab in range B at tt.
   * - H3
     - transfer_a missed at ff, -40 C and ss, 85 C, each with its passive corner.
     - Fails a row
     - R1 in 25 strips of 0.69 um, Ct in 2 pF units (bielec design failures, section 54).
     - Bench ac, both crossings.
