// ----------------------------------------------------------------------------
// bielec_model.sv: real-number model of the bielec preamplifier
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bielec_model #(
  // feedback network and microphone
  parameter real CM          = 5e-12,    // F, microphone
  parameter real R1          = 19.6e3,   // Ohm, FP to FN
  parameter real CT_A        = 4e-12,    // F per side, range A
  parameter real CT_B        = 4e-12,    // F per side, added in range B
  parameter real R_P         = 8e9,      // Ohm per side, leakage pfets

  // output stage and next stage
  parameter real COPY        = 1.0,      // Mo2 over Mo1
  parameter real G_F         = 0.0,      // S per side at F, besides R1
  parameter real G_OUT       = 0.0,      // S per side at OUT, besides the load
  parameter real R_LOAD      = 10e3,     // Ohm, OUTP to OUTN
  parameter real I_CLIP      = 10e-6,    // A, output bias of Mo2
  parameter real I_OS        = 0.0,      // A, load current with quiet inputs

  // differential loop gain, T = LOOP_DC / (1 + j f / LOOP_POLE)
  parameter real LOOP_DC     = 1e5,
  parameter real LOOP_POLE   = 10.0,     // Hz

  // input noise, white, referred to v_m
  parameter real VN_DENSITY  = 0.0,      // V/sqrt(Hz)
  parameter int  SEED        = 1,

  // bias block stand-in
  parameter real T_READY     = 100e-6,   // s, BEN rising to RDY
  parameter real T_RESET     = 0.5e-3,   // s, timer from rest to its on level
  parameter real T_ACK_ON    = 0.0,      // s, REQ rising to ACK rising at the on level
  parameter real T_ACK_OFF   = 1e-6,     // s, REQ falling to ACK falling, at least 1 us
  parameter real T_WINDOW    = 88e-3,    // s, release window after ACK falls
  parameter real G_RELEASE   = 1e-9,     // S per channel at the on level

  parameter real STEP        = 1e-6      // s, update interval
) (
  input  real  vm,          // V, microphone source
  input  logic EN,
  input  logic RANGE,
  output real  iod,         // A, load current, positive from OUTN to OUTP
  output logic BEN,
  output logic RDY,
  output logic ACK,
  output logic SOFT,
  output logic SELA,
  output logic SELB,
  output logic REQ
);

  localparam real PI      = 3.14159265358979323846;
  localparam real STEP_NS = STEP * 1e9;

  // ---------------------------------------------------------------- control --

  bielec_ctrl ctrl (
    .EN    (EN),
    .RANGE (RANGE),
    .RDY   (RDY),
    .ACK   (ACK),
    .BEN   (BEN),
    .SELA  (SELA),
    .SELB  (SELB),
    .REQ   (REQ)
  );

  // -------------------------------------------------------- bias stand-in --

  // Timer position: 0 at the on level, 1 at rest (channels off). A request
  // drives it to the on level, it stays there while ACK is high, and it runs
  // back to rest over the window once ACK has fallen.
  real timer, enabled_for, requested_for;
  logic at_on, ready, answered;

  initial begin
    timer         = 1.0;
    enabled_for   = 0.0;
    requested_for = 0.0;
    at_on         = 1'b0;
    ready         = 1'b0;
    answered      = 1'b0;
  end

  // Four-phase acknowledge: up at the first update that finds the timer at
  // its on level with the request T_ACK_ON old, down T_ACK_OFF after REQ
  // falls. A request that rises between updates counts from its own edge.
  always @(posedge REQ) requested_for = 0.0;
  always @(negedge REQ) begin
    #(T_ACK_OFF * 1e9);
    if (!REQ) answered = 1'b0;
  end
  always @(negedge BEN) answered = 1'b0;

  // BEN low drops RDY and ACK at once, as the bias block's output gates do
  assign RDY  = BEN && ready;
  assign ACK  = BEN && answered;
  assign SOFT = BEN && (timer < 1.0);

  // ------------------------------------------------------------- amplifier --

  // Per side, v_a is F less INP on Ct_A and v_b is X less INP on Ct_B.
  real v_a, v_b;
  real v_in, v_in_last;
  real i_mic, i_ideal, i_loop, g_release;
  logic sela_last, selb_last;

  // loop gain as a single pole, closed loop T / (1 + T)
  localparam real LOOP_GAIN   = LOOP_DC / (1.0 + LOOP_DC);
  localparam real LOOP_CORNER = 2.0 * PI * LOOP_POLE * (1.0 + LOOP_DC);
  localparam real LOOP_ALPHA  = 1.0 - $exp(-LOOP_CORNER * STEP);

  // the load takes i_od less what each side's own conductance keeps
  localparam real LOAD_SHARE  = 1.0 / (1.0 + G_OUT * R_LOAD / 2.0);

  // white noise: a sample's sigma for the given one-sided density
  localparam real VN_SIGMA    = VN_DENSITY * $sqrt(0.5 / STEP);

  // xorshift64 with Box-Muller, so both simulators draw the same numbers
  longint unsigned noise_state;

  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 7);
    noise_state = noise_state ^ (noise_state << 17);
    return (real'(noise_state >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  initial begin
    noise_state = 64'h9E3779B97F4A7C15 ^ longint'(SEED);
    v_a         = 0.0;
    v_b         = 0.0;
    v_in_last   = 0.0;
    i_loop      = 0.0;
    iod         = 0.0;
    sela_last   = 1'b1;
    selb_last   = 1'b1;
  end

  // one update a step
  always #(STEP_NS) begin

    // ready delay
    enabled_for = BEN ? enabled_for + STEP : 0.0;
    ready       = enabled_for > T_READY - 0.5 * STEP;

    // timer
    if (!BEN)
      timer = 1.0;
    else if (REQ)
      timer = (timer > STEP / T_RESET) ? timer - STEP / T_RESET : 0.0;
    else if (!ACK)
      timer = (timer < 1.0 - STEP / T_WINDOW) ? timer + STEP / T_WINDOW : 1.0;
    // the acknowledge comparator takes T_ACK_ON even from the on level
    requested_for = (BEN && REQ) ? requested_for + STEP : 0.0;
    at_on = BEN && REQ && (timer == 0.0) && (requested_for > T_ACK_ON - 0.5 * STEP);
    if (at_on)
      answered = 1'b1;

    // the channels' conductance falls as the square of the timer's ramp
    g_release = SOFT ? G_RELEASE * (1.0 - timer) * (1.0 - timer) : 0.0;

    // microphone current, with the input noise
    v_in      = vm + VN_SIGMA * gaussian();
    i_mic     = CM * (v_in - v_in_last) / STEP;
    v_in_last = v_in;

    // X joined to F shares the charge of both capacitors; X joined to
    // INP empties Ct_B and leaves Ct_A as it was
    if (SELB && !SELA && !(selb_last && !sela_last)) begin
      v_a = (CT_A * v_a + CT_B * v_b) / (CT_A + CT_B);
      v_b = v_a;
    end
    sela_last = SELA;
    selb_last = SELB;

    // charge on Ct, drained by the leakage pfets and the release channels
    if (SELA && SELB) begin
      v_a = 0.0;
      v_b = 0.0;
    end else if (SELB) begin
      v_a = (v_a + STEP * i_mic / (CT_A + CT_B))
          / (1.0 + STEP * (1.0 / R_P + 2.0 * g_release) / (CT_A + CT_B));
      v_b = v_a;
    end else begin
      v_a = (v_a + STEP * i_mic / CT_A)
          / (1.0 + STEP * (1.0 / R_P + g_release) / CT_A);
      v_b = SELA ? 0.0 : v_b / (1.0 + STEP * g_release / CT_B);
    end

    // Mo1 carries the microphone current and the currents out of both F
    // nodes, Mo2 copies it, and the class-A output clips at its bias
    i_ideal = COPY * (i_mic + v_a * (2.0 / R1 + G_F));
    if (i_ideal >  I_CLIP) i_ideal =  I_CLIP;
    if (i_ideal < -I_CLIP) i_ideal = -I_CLIP;

    // finite loop gain, then the load's share
    i_loop = i_loop + LOOP_ALPHA * (LOOP_GAIN * i_ideal - i_loop);
    iod    = BEN ? i_loop * LOAD_SHARE + I_OS : 0.0;
    if (!BEN)
      i_loop = 0.0;
  end

endmodule
