// ----------------------------------------------------------------------------
// bielec_reset_tb.sv: unknown outputs and latches from power-up on
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "bielec_probes.svh"

module bielec_reset_tb;

  // bias stand-in as measured, model steps as in bielec_tb.sv
  `include "bielec_standin.svh"
  localparam real STEP          = 5e-6;

  localparam real T_RESET_CHECK = 20e-6;
  localparam real T_ENABLE      = 50e-6;
  localparam real T_GIVE_UP     = 5e-3;

  real  vm;
  logic EN;
  logic range_a, range_b;
  real  iod_a, iod_b;
  logic [6:0] outputs_a, outputs_b;

  // one instance in each range, EN low from time 0
  bielec_model #(
    .T_READY (T_READY), .T_RESET (T_RESET), .T_ACK_ON (T_ACK_ON),
    .T_ACK_OFF (T_ACK_OFF), .T_WINDOW (T_WINDOW), .G_RELEASE (G_RELEASE),
    .STEP (STEP)
  ) in_a (
    .vm (vm), .EN (EN), .RANGE (range_a), .iod (iod_a),
    .BEN (outputs_a[0]), .RDY (outputs_a[1]), .ACK (outputs_a[2]), .SOFT (outputs_a[3]),
    .SELA (outputs_a[4]), .SELB (outputs_a[5]), .REQ (outputs_a[6])
  );

  bielec_model #(
    .T_READY (T_READY), .T_RESET (T_RESET), .T_ACK_ON (T_ACK_ON),
    .T_ACK_OFF (T_ACK_OFF), .T_WINDOW (T_WINDOW), .G_RELEASE (G_RELEASE),
    .STEP (STEP)
  ) in_b (
    .vm (vm), .EN (EN), .RANGE (range_b), .iod (iod_b),
    .BEN (outputs_b[0]), .RDY (outputs_b[1]), .ACK (outputs_b[2]), .SOFT (outputs_b[3]),
    .SELA (outputs_b[4]), .SELB (outputs_b[5]), .REQ (outputs_b[6])
  );

  function automatic int unknown(input logic [15:0] value, input int width);
    int count = 0;
    for (int bit_index = 0; bit_index < width; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        count++;
    return count;
  endfunction

  function automatic int unknown_now();
    return unknown(outputs_a, 7) + unknown(outputs_b, 7)
         + unknown(`BIELEC_CTRL_STATE(in_a.ctrl), `BIELEC_CTRL_STORED)
         + unknown(`BIELEC_CTRL_STATE(in_b.ctrl), `BIELEC_CTRL_STORED);
  endfunction

  // acknowledged: ACK has risen and REQ has fallen behind it
  logic answered_a = 1'b0;
  logic answered_b = 1'b0;
  always @(negedge outputs_a[6]) if (outputs_a[2] === 1'b1) answered_a = 1'b1;
  always @(negedge outputs_b[6]) if (outputs_b[2] === 1'b1) answered_b = 1'b1;

  // unknown bits on every output and latch, half a step after each update
  int every_step = 0;
  bit sampling   = 1'b1;
  initial begin
    #(STEP * 0.5e9);
    while (sampling) begin
      every_step = every_step + unknown_now();
      #(STEP * 1e9);
    end
  end

  initial begin
    int after_reset, after_ack;

    EN      = 1'b0;
    range_a = 1'b0;
    range_b = 1'b1;
    vm      = 0.0;

    #(T_RESET_CHECK * 1e9);
    after_reset = unknown_now();
    $display("note: reset test, after reset: A %b, B %b (REQ SELB SELA SOFT ACK RDY BEN), latches %b %b",
             outputs_a, outputs_b, `BIELEC_CTRL_STATE(in_a.ctrl), `BIELEC_CTRL_STATE(in_b.ctrl));

    #((T_ENABLE - T_RESET_CHECK) * 1e9);
    EN = 1'b1;

    // Bounded wait for both first acknowledges. Without one the count is
    // taken at the give-up time.
    while (!(answered_a && answered_b) && $realtime < T_GIVE_UP * 1e9)
      #(STEP * 1e9);
    #(10.0 * STEP * 1e9);
    after_ack = unknown_now();
    sampling  = 1'b0;
    $display("note: reset test, after the first acknowledge: A %b, B %b, latches %b %b",
             outputs_a, outputs_b, `BIELEC_CTRL_STATE(in_a.ctrl), `BIELEC_CTRL_STATE(in_b.ctrl));
    $display("note: reset test, unknown bits: %0d after reset, %0d after the acknowledge, %0d over every step",
             after_reset, after_ack, every_step);

    $display("reset_unknown = %0d", after_reset + after_ack + every_step);
    $display("reset_acknowledged = %0d", answered_a && answered_b);
    $display("reset_end = 1");
    $finish;
  end

endmodule
