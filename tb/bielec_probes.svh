// ----------------------------------------------------------------------------
// bielec_probes.svh: latch probes of the control logic
// ----------------------------------------------------------------------------

// The RTL's latches by name. The cell netlist's own macros, written with it,
// come first on the command line and take their place.
`ifndef BIELEC_CTRL_STATE
`define BIELEC_CTRL_STORED 3
`define BIELEC_CTRL_STATE(p) {p.REQ, p.seen_a_n, p.seen_b_n}
`endif
