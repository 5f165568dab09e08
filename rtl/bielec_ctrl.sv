// ----------------------------------------------------------------------------
// bielec_ctrl.sv: range switch and bias enable logic
// ----------------------------------------------------------------------------

module bielec_ctrl (
  input  logic EN,
  input  logic RANGE,
  input  logic RDY,
  output logic BEN,
  output logic SELA,
  output logic SELB
);

  // Both range switches stay closed until the bias is ready, so Ct starts cleared
  assign SELA = !RDY || !RANGE;
  assign SELB = !RDY ||  RANGE;

  assign BEN  = EN;

endmodule
