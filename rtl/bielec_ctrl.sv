// ----------------------------------------------------------------------------
// bielec_ctrl.sv: range switch, release request and bias enable logic
// ----------------------------------------------------------------------------

module bielec_ctrl (
  input  logic EN,
  input  logic RANGE,
  input  logic RDY,
  input  logic ACK,
  output logic BEN,
  output logic SELA,
  output logic SELB,
  output logic REQ
);

  // Both range switches stay closed until the bias is ready, so Ct starts cleared
  assign SELA = !RDY || !RANGE;
  assign SELB = !RDY ||  RANGE;

  assign BEN  = EN;

  // placeholder until the release request latch is written
  assign REQ  = RDY && !ACK;

endmodule
