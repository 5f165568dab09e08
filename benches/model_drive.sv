// ----------------------------------------------------------------------------
// model_drive.sv: tone into the model, samples to a file
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_drive #(
  parameter real CM         = 5e-12,
  parameter real R1         = 19.6e3,
  parameter real CT_A       = 4e-12,
  parameter real CT_B       = 4e-12,
  parameter real R_P        = 8e9,
  parameter real COPY       = 1.0,
  parameter real G_F        = 0.0,
  parameter real G_OUT      = 0.0,
  parameter real R_LOAD     = 10e3,
  parameter real I_CLIP     = 10e-6,
  parameter real I_OS       = 0.0,
  parameter real LOOP_DC    = 1e5,
  parameter real LOOP_POLE  = 10.0,
  parameter real VN_DENSITY = 0.0,
  parameter int  SEED       = 1,
  parameter real STEP       = 1e-6
);

  // The release window only delays the record, so it is cut short. Every
  // sample from the tone's first step on must find the window closed.
  localparam real T_WINDOW = 0.2e-3;
  localparam real STEP_NS  = STEP * 1e9;
  localparam real T_ENABLE = 10e-6;

  real  vm, iod;
  logic EN, RANGE;
  logic BEN, RDY, ACK, SOFT, SELA, SELB, REQ;

  bielec_model #(
    .CM (CM), .R1 (R1), .CT_A (CT_A), .CT_B (CT_B), .R_P (R_P),
    .COPY (COPY), .G_F (G_F), .G_OUT (G_OUT), .R_LOAD (R_LOAD),
    .I_CLIP (I_CLIP), .I_OS (I_OS), .LOOP_DC (LOOP_DC), .LOOP_POLE (LOOP_POLE),
    .VN_DENSITY (VN_DENSITY), .SEED (SEED), .T_WINDOW (T_WINDOW), .STEP (STEP)
  ) dut (
    .vm (vm), .EN (EN), .RANGE (RANGE), .iod (iod),
    .BEN (BEN), .RDY (RDY), .ACK (ACK), .SOFT (SOFT),
    .SELA (SELA), .SELB (SELB), .REQ (REQ)
  );

  // run settings
  real    freq, amplitude, phase;
  int     range_b;
  longint tone_step, first_step, samples;
  string  out_name;

  // The tone advances by whole steps from its first sample, so the record's
  // phase is exact however long it runs.
  real    omega;
  longint tick, last_step;
  int     out_file, written, bad_steps;
  logic   missing;

  initial begin
    missing = 1'b0;
    if (!$value$plusargs("FREQ=%f", freq))           missing = 1'b1;
    if (!$value$plusargs("AMPLITUDE=%f", amplitude)) missing = 1'b1;
    if (!$value$plusargs("PHASE=%f", phase))         missing = 1'b1;
    if (!$value$plusargs("RANGE=%d", range_b))       missing = 1'b1;
    if (!$value$plusargs("TONE=%d", tone_step))      missing = 1'b1;
    if (!$value$plusargs("FIRST=%d", first_step))    missing = 1'b1;
    if (!$value$plusargs("SAMPLES=%d", samples))     missing = 1'b1;
    if (!$value$plusargs("OUT=%s", out_name))        missing = 1'b1;
    if (missing || tone_step < 1 || first_step <= tone_step || samples < 1)
      $fatal(1, "model_drive: needs +FREQ +AMPLITUDE +PHASE +RANGE +TONE +FIRST +SAMPLES +OUT, with 0 < TONE < FIRST");

    out_file = $fopen(out_name, "w");
    if (out_file == 0)
      $fatal(1, "model_drive: cannot open %s", out_name);

    omega     = 2.0 * 3.14159265358979323846 * freq * STEP;
    last_step = first_step + samples - 1;
    written   = 0;
    bad_steps = 0;
    vm        = 0.0;
    EN        = 1'b0;
    RANGE     = (range_b != 0);

    // half a step off the model's updates, so no update races the source
    #(STEP_NS / 2.0);
    for (tick = 0; tick <= last_step; tick = tick + 1) begin

      // update number tick has used vm from the tick before
      if (tick >= tone_step + 1) begin
        if (!RDY || SOFT || (RANGE ? (SELA || !SELB) : (!SELA || SELB)))
          bad_steps = bad_steps + 1;
      end
      if (tick >= first_step) begin
        $fwrite(out_file, "%.15e %.15e\n", vm, iod);
        written = written + 1;
      end

      // source for the next update
      EN = (tick * STEP >= T_ENABLE);
      vm = (tick >= tone_step) ? amplitude * $sin(omega * (tick - tone_step) + phase) : 0.0;
      #(STEP_NS);
    end

    $fclose(out_file);
    $display("samples_written = %0d", written);
    $display("steps_not_ready = %0d", bad_steps);
    $display("model_drive: done");
    $finish;
  end

endmodule
