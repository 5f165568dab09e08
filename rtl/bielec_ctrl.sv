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

  logic sela_n, selb_n, seen_a_n, seen_b_n;
  logic changed, keep;

  // Both range switches stay closed until the bias is ready, so Ct starts cleared
  assign SELA = !RDY || !RANGE;
  assign SELB = !RDY ||  RANGE;

  assign BEN  = EN;

  // Switch state at the last acknowledge, stored inverted. The seen latches
  // follow SELA and SELB while ACK is high and return to the cleared state
  // (both closed) while EN is low, so RDY rising is the first change. No
  // request can then start before the bias is ready.
  assign sela_n  = !SELA;
  assign selb_n  = !SELB;
  assign changed = (sela_n != seen_a_n) || (selb_n != seen_b_n);

  // REQ clears only once the timer acknowledges and the seen state has caught
  // up, so a change that arrives while ACK is high is never lost.
  assign keep = EN && !(ACK && !changed);

`ifdef SYNTHESIS
  // Kit latches with an asynchronous reset are placed by hand, because Yosys
  // infers none. A plain latch with a decoded enable would race at the end of
  // a short RANGE pulse, where its enable and data fall together.
  sky130_fd_sc_hd__dlrtp_1 seen_a_latch  (.D(sela_n), .GATE(ACK),     .RESET_B(EN),   .Q(seen_a_n));
  sky130_fd_sc_hd__dlrtp_1 seen_b_latch  (.D(selb_n), .GATE(ACK),     .RESET_B(EN),   .Q(seen_b_n));
  sky130_fd_sc_hd__dlrtp_1 request_latch (.D(EN),     .GATE(changed), .RESET_B(keep), .Q(REQ));
`else
  always_latch begin
    if (!EN) begin
      seen_a_n = 1'b0;
      seen_b_n = 1'b0;
    end else if (ACK) begin
      seen_a_n = sela_n;
      seen_b_n = selb_n;
    end
  end

  always_latch begin
    if (!keep)
      REQ = 1'b0;
    else if (changed)
      REQ = 1'b1;
  end
`endif

endmodule
