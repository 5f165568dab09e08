// ----------------------------------------------------------------------------
// bielec_standin.svh: bias stand-in delays for the logic benches
// ----------------------------------------------------------------------------

// Delays of bielec_bias at tt, schematic, from the window bench. Every
// logic bench reads them from here alone, so a new measurement changes
// this table and nothing else.
//
//   T_READY    EN rising to RDY rising
//   T_RESET    REQ rising to ACK rising, timer from rest
//   T_ACK_ON   REQ rising to ACK rising, timer already at its on level
//   T_ACK_OFF  REQ falling to ACK falling (at least 1 us in the handshake)
//   T_WINDOW   ACK falling to SOFT off
//   G_RELEASE  one release channel unit at the on level of SOFT
//
// T_READY, T_RESET, T_ACK_ON and T_ACK_OFF are the window bench's ready_us,
// reset_us, ack_on_us (RANGE changed 1 ms after power-up) and ack_off_us at
// tt. T_WINDOW is its window_ms after RDY rising less reset_us and
// ack_off_us. G_RELEASE comes from a DC sweep of one channel unit.
localparam real T_READY   = 114.83e-6;  // s
localparam real T_RESET   = 577.20e-6;  // s
localparam real T_ACK_ON  = 53.18e-6;   // s
localparam real T_ACK_OFF = 8.168e-6;   // s
localparam real T_WINDOW  = 84.93e-3;   // s
localparam real G_RELEASE = 1.56e-9;    // S
