// ----------------------------------------------------------------------------
// bielec_ctrl.sv: range switches and four-phase release request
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

  logic live, sela_n, selb_n, seen_a_n, seen_b_n;
  logic changed, capture, arm, clear_n;

  // Both range switches stay closed until the bias is ready, so Ct starts cleared
  assign SELA = !RDY || !RANGE;
  assign SELB = !RDY ||  RANGE;

  assign BEN  = EN;
  assign live = EN && RDY;

  // Switch state at the last acknowledge, stored inverted. Every latch is held
  // reset while EN or RDY is low, so the seen state is then the cleared one
  // (both switches closed) and RDY rising is the first change.
  assign sela_n  = !SELA;
  assign selb_n  = !SELB;
  assign changed = (sela_n != seen_a_n) || (selb_n != seen_b_n);

  // Four-phase handshake with the release timer. The seen latches follow the
  // switches for the whole of ACK, REQ falls on the level of ACK once they
  // have caught up, and a new request waits for ACK to fall. A change while
  // ACK is high is taken into the seen state and covered by the window that
  // starts when ACK falls, so it raises no request of its own.
  assign capture = ACK;
  assign arm     = changed && !ACK;
  assign clear_n = live && !(ACK && !changed);

`ifdef SYNTHESIS
  // Kit latches with an asynchronous reset are placed by hand, because Yosys
  // infers none. A switch change at the fall of ACK is either taken by the
  // seen latches, and the window starting there covers it, or missed and
  // requested afresh once ACK is low. Either outcome is a correct handshake.
  sky130_fd_sc_hd__dlrtp_1 seen_a_latch  (.D(sela_n), .GATE(capture), .RESET_B(live),    .Q(seen_a_n));
  sky130_fd_sc_hd__dlrtp_1 seen_b_latch  (.D(selb_n), .GATE(capture), .RESET_B(live),    .Q(seen_b_n));
  sky130_fd_sc_hd__dlrtp_1 request_latch (.D(EN),     .GATE(arm),     .RESET_B(clear_n), .Q(REQ));
`else
  always_latch begin
    if (!live) begin
      seen_a_n = 1'b0;
      seen_b_n = 1'b0;
    end else if (capture) begin
      seen_a_n = sela_n;
      seen_b_n = selb_n;
    end
  end

  always_latch begin
    if (!clear_n)
      REQ = 1'b0;
    else if (arm)
      REQ = EN;
  end
`endif

endmodule
