// ----------------------------------------------------------------------------
// bielec_standin.svh: bias stand-in delays measured on the transistors
// ----------------------------------------------------------------------------

// Measured at tt on the schematic with the deck of bench window (bias block
// and control logic from their netlists). T_READY, T_RESET and T_ACK_OFF come
// from a copy of the deck with EN raised at 0.2 ms, T_ACK_ON from RANGE
// changed 1 ms after power-up, T_WINDOW from the deck as run (no change), and
// G_RELEASE from one release channel unit at the gate voltage that SOFT has
// at the on level. ACK peaks near 0.8 V before REQ falls, so its edges were
// taken at a quarter of VDD. REQ falling to ACK falling took under 1 ns, and
// 1 ns stands in so that ACK stays visible after REQ has fallen.
localparam real T_READY   = 122.3e-6;   // s
localparam real T_RESET   = 627.5e-6;   // s
localparam real T_ACK_ON  = 65.0e-6;    // s
localparam real T_ACK_OFF = 1e-9;       // s
localparam real T_WINDOW  = 87.40e-3;   // s
localparam real G_RELEASE = 1.56e-9;    // S
