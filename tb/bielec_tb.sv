// ----------------------------------------------------------------------------
// bielec_tb.sv: self-checking bench of the model and its control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "bielec_probes.svh"

module bielec_tb;

  // ------------------------------------------------------------ parameters --

  // amplifier, with the loop gain at the least the transfer allows (100 at
  // 1 kHz) and some conductance at F and OUT, so that every factor shows
  localparam real CM        = 5e-12;
  localparam real R1        = 19.6e3;
  localparam real CT_A      = 4e-12;
  localparam real CT_B      = 4e-12;
  localparam real R_P       = 8e9;
  localparam real COPY      = 1.0;
  localparam real G_F       = 2e-7;
  localparam real G_OUT     = 1e-6;
  localparam real R_LOAD    = 10e3;
  localparam real I_CLIP    = 10e-6;
  localparam real LOOP_DC   = 1e4;
  localparam real LOOP_POLE = 10.0;

  `include "bielec_standin.svh"

  // Steps of 5 us keep the run short and still give 200 samples a period.
  // The instance without release is judged on means alone.
  localparam real STEP      = 5e-6;
  localparam real STEP_HOLD = 25e-6;

  localparam real FREQ      = 1e3;
  localparam real AMPLITUDE = 50e-3;     // V peak, full scale of range A
  localparam real PERIODS   = 10.0;

  // Stimulus edges sit a quarter step after the model's updates and a
  // quarter step before the bench's samples, so that neither races them.
  localparam real OFFSET    = STEP / 4.0;

  // Logic checks wait for the cell netlist's gate delays to pass.
  localparam real SETTLE_NS = 20.0;

  // Each part of the run starts on a whole ms, so the tone's phase repeats,
  // and lasts long enough for the first window to close and a measurement.
  localparam real T_SETTLED = T_READY + T_RESET + T_ACK_OFF + T_WINDOW + 2e-3;

  // The backward-difference microphone current, the leakage corner and the
  // loop filter's step each move the 1 kHz amplitude by less than 1e-4, so
  // 0.1% still catches a lost factor (the load share alone is 0.5%).
  localparam real TOL_GAIN    = 1e-3;

  // A B to A change at the peak stores 3.2 uA. The window drains it by about
  // e^-11 and R_P by e^-2.7 more, which leaves a few pA, so 1 nA is ample
  // for the tone that the closing window stores again.
  localparam real MAX_SETTLED = 1e-9;    // A

  // Held charge without release: the tone's own leakage-corner transient
  // adds about 0.2% to the stored offset.
  localparam real TOL_STORED  = 1e-2;

  localparam real PI          = 3.14159265358979323846;
  localparam real STEP_NS     = STEP * 1e9;
  localparam real LOOP_GAIN   = LOOP_DC / (1.0 + LOOP_DC);
  localparam real LOOP_CORNER = LOOP_POLE * (1.0 + LOOP_DC);
  localparam real LOAD_SHARE  = 1.0 / (1.0 + G_OUT * R_LOAD / 2.0);

  // tone and B to A change of the instance without release
  localparam real T_HOLD_TONE   = 2e-3;
  localparam real T_HOLD_CHANGE = 20.25e-3;

  // ------------------------------------------------------------- instances --

  real  vm, iod, vm_hold, iod_hold;
  logic EN, RANGE, en_hold, range_hold;
  logic BEN, RDY, ACK, SOFT, SELA, SELB, REQ;
  logic ben_hold, rdy_hold, ack_hold, soft_hold, sela_hold, selb_hold, req_hold;

  bielec_model #(
    .CM (CM), .R1 (R1), .CT_A (CT_A), .CT_B (CT_B), .R_P (R_P),
    .COPY (COPY), .G_F (G_F), .G_OUT (G_OUT), .R_LOAD (R_LOAD),
    .I_CLIP (I_CLIP), .I_OS (0.0), .LOOP_DC (LOOP_DC), .LOOP_POLE (LOOP_POLE),
    .VN_DENSITY (0.0), .SEED (1),
    .T_READY (T_READY), .T_RESET (T_RESET), .T_ACK_ON (T_ACK_ON),
    .T_ACK_OFF (T_ACK_OFF), .T_WINDOW (T_WINDOW), .G_RELEASE (G_RELEASE),
    .STEP (STEP)
  ) dut (
    .vm (vm), .EN (EN), .RANGE (RANGE), .iod (iod),
    .BEN (BEN), .RDY (RDY), .ACK (ACK), .SOFT (SOFT),
    .SELA (SELA), .SELB (SELB), .REQ (REQ)
  );

  bielec_model #(
    .CM (CM), .R1 (R1), .CT_A (CT_A), .CT_B (CT_B), .R_P (R_P),
    .COPY (COPY), .G_F (G_F), .G_OUT (G_OUT), .R_LOAD (R_LOAD),
    .I_CLIP (I_CLIP), .I_OS (0.0), .LOOP_DC (LOOP_DC), .LOOP_POLE (LOOP_POLE),
    .VN_DENSITY (0.0), .SEED (1),
    .T_READY (T_READY), .T_RESET (T_RESET), .T_ACK_ON (T_ACK_ON),
    .T_ACK_OFF (T_ACK_OFF), .T_WINDOW (T_WINDOW), .G_RELEASE (0.0),
    .STEP (STEP_HOLD)
  ) hold (
    .vm (vm_hold), .EN (en_hold), .RANGE (range_hold), .iod (iod_hold),
    .BEN (ben_hold), .RDY (rdy_hold), .ACK (ack_hold), .SOFT (soft_hold),
    .SELA (sela_hold), .SELB (selb_hold), .REQ (req_hold)
  );

  // ---------------------------------------------------------------- checks --

  int checks   = 0;
  int failures = 0;

  function automatic real seconds();
    return $realtime * 1e-9;
  endfunction

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 100)
        $display("note: FAIL at %.6f ms: %s", seconds() * 1e3, what);
    end
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic at(input real t);
    if (t > seconds())
      #((t - seconds()) * 1e9);
  endtask

  // amplitude of i_od over v_m at FREQ, from the model's equations
  function automatic real gain(input real ct);
    real omega, leak, reactance, g, p, q, loop;
    omega     = 2.0 * PI * FREQ;
    leak      = 1.0 / R_P;
    reactance = omega * ct;
    g         = 2.0 / R1 + G_F;
    p         = 1.0 + g * leak / (leak * leak + reactance * reactance);
    q         = -g * reactance / (leak * leak + reactance * reactance);
    loop      = LOOP_GAIN / $sqrt(1.0 + (FREQ / LOOP_CORNER) * (FREQ / LOOP_CORNER));
    return COPY * omega * CM * $sqrt(p * p + q * q) * loop * LOAD_SHARE;
  endfunction

  // -------------------------------------------------------------- sampling --

  // The tone runs from time 0. Each sample sets vm half a step after the
  // model's update, reads iod and runs the checks that hold at all times.
  real  phase;
  event sampled;

  // request and window bookkeeping
  real t_request, t_window, t_change;
  bit  request_open, request_from_rest, window_open;

  initial begin
    vm       = 0.0;
    vm_hold  = 0.0;
    phase    = 0.0;
    t_change = -1.0;
    #(STEP_NS / 2.0);
    forever begin
      phase   = 2.0 * PI * FREQ * seconds();
      vm      = AMPLITUDE * $sin(phase);
      vm_hold = seconds() > T_HOLD_TONE
              ? AMPLITUDE * $sin(2.0 * PI * FREQ * (seconds() - T_HOLD_TONE)) : 0.0;
      check_state();
      -> sampled;
      #(STEP_NS);
    end
  end

  task automatic check_state();
    // Icarus 13 reads $isunknown of a concatenation as 1, hence the reduction
    check((^{BEN, RDY, ACK, SOFT, SELA, SELB, REQ}) !== 1'bx, "an output is unknown");
    check((^`BIELEC_CTRL_STATE(dut.ctrl)) !== 1'bx, "a latch is unknown");
    check((^`BIELEC_CTRL_STATE(hold.ctrl)) !== 1'bx, "a latch is unknown without release");
    if (!EN || !RDY)
      check(`BIELEC_CTRL_STATE(dut.ctrl) == 0, "a latch is set while EN or RDY is low");
    check(BEN == EN, "BEN differs from EN");
    if (!EN || !RDY)
      check(SELA && SELB, "a switch is open while EN or RDY is low");
    else
      check(SELA == !RANGE && SELB == RANGE, "the switches do not follow RANGE");
    if (!EN)
      check(!REQ && !RDY && !ACK && !SOFT, "REQ, RDY, ACK or SOFT high while EN is low");
    else if (!RDY)
      check(!REQ, "REQ high before RDY");

    // a request that the timer never answers, a window that never closes
    if (request_open && REQ && seconds() - t_request > T_RESET + 3.0 * STEP) begin
      check(1'b0, "no ACK for the request");
      request_open = 1'b0;
    end
    if (window_open && !REQ && seconds() - t_window > T_WINDOW + 3.0 * STEP) begin
      check(1'b0, "the release window does not close");
      window_open = 1'b0;
    end
  endtask

  // ------------------------------------------------------------- handshake --

  always @(posedge REQ) begin
    t_request         = seconds();
    request_open      = 1'b1;
    request_from_rest = !SOFT;
    window_open       = 1'b0;
    #(STEP_NS + 1.0);
    if (EN)
      check(SOFT, "SOFT did not rise with the request");
  end

  always @(posedge RDY) begin
    #(SETTLE_NS);
    check(REQ, "REQ did not rise with RDY");
  end

  // A change while ACK is high is taken by the seen latches, and the window
  // that starts when ACK falls covers it. Only a change while ACK is low
  // requests.
  always @(SELA or SELB) begin
    if (EN) begin : change
      bit ack_then;
      t_change = seconds();
      ack_then = ACK;
      #(SETTLE_NS);
      if (!ack_then)
        check(REQ, "REQ did not rise with a switch change");
      else
        check(!REQ || !ACK, "a change while ACK is high raised REQ");
    end
  end

  always @(negedge ACK) begin
    if (EN && RDY) begin : released
      real t_fall;
      t_fall = seconds();
      #(SETTLE_NS);
      if (t_change < t_fall)
        check(!REQ, "REQ rose when ACK fell, for a change taken while ACK was high");
    end
  end

  always @(posedge ACK) begin
    real latency;
    latency = seconds() - t_request;
    check(request_open, "ACK without a request");
    if (request_from_rest)
      check(latency > T_RESET - 2.0 * STEP && latency < T_RESET + 2.0 * STEP,
            $sformatf("ACK %.1f us after a request from rest", latency * 1e6));
    else
      check(latency > T_ACK_ON - 2.0 * STEP && latency < T_RESET + 2.0 * STEP,
            $sformatf("ACK %.1f us after a request in a window", latency * 1e6));
    request_open = 1'b0;
  end

  real t_req_fall = 0.0;
  always @(negedge REQ) begin
    check(ACK || !EN || !RDY, "REQ fell while ACK is low");
    t_req_fall = seconds();
  end

  // the window runs from ACK falling, T_ACK_OFF after REQ
  always @(negedge ACK) begin
    if (EN)
      check(magnitude(seconds() - t_req_fall - T_ACK_OFF) < 1e-12,
            $sformatf("ACK fell %.3f us after REQ", (seconds() - t_req_fall) * 1e6));
    if (EN) begin
      t_window    = seconds();
      window_open = 1'b1;
    end
  end

  always @(posedge ACK) begin
    #(SETTLE_NS);
    check(!REQ || !ACK, "REQ still high after ACK");
  end

  always @(negedge EN) begin
    request_open = 1'b0;
    window_open  = 1'b0;
  end

  always @(negedge SOFT) begin
    if (BEN) begin
      check(window_open && !REQ
            && seconds() - t_window > T_WINDOW - 2.0 * STEP
            && seconds() - t_window < T_WINDOW + 2.0 * STEP,
            $sformatf("window of %.3f ms", (seconds() - t_window) * 1e3));
      check(seconds() - t_change > T_WINDOW - 2.0 * STEP,
            "the window closed sooner than T_WINDOW after the last change");
      window_open = 1'b0;
    end
  end

  // ----------------------------------------------------------- measurement --

  task automatic measure(output real amplitude, output real mean);
    real in_phase, quadrature, total;
    int  samples;
    bit  open;
    samples    = $rtoi(PERIODS / (FREQ * STEP) + 0.5);
    in_phase   = 0.0;
    quadrature = 0.0;
    total      = 0.0;
    open       = 1'b0;
    for (int count = 0; count < samples; count++) begin
      @(sampled);
      in_phase   = in_phase   + iod * $sin(phase);
      quadrature = quadrature + iod * $cos(phase);
      total      = total + iod;
      open       = open || SOFT;
    end
    check(!open, "the release window is open during a measurement");
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples / AMPLITUDE;
    mean      = total / samples;
  endtask

  task automatic check_gain(input real measured, input real ct, input string what);
    check(magnitude(measured / gain(ct) - 1.0) <= TOL_GAIN,
          $sformatf("%s transfer %.6f mA/V, expected %.6f", what, measured * 1e3, gain(ct) * 1e3));
  endtask

  // -------------------------------------------------------------- stimulus --

  real gain_a, gain_b, gain_a2, gain_b2, mean_a, mean_b, mean_a2, mean_b2;
  int unsigned random_state;

  // fixed-seed xorshift, identical in both simulators
  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return real'(int'(random_state >> 8)) / 16777216.0;
  endfunction

  // next edge time, kept 20 ns clear of the model's updates and the samples
  function automatic real clear_of_steps(input real t);
    real half, into;
    half = STEP / 2.0;
    into = t - half * $floor(t / half);
    if (into < 20e-9 || into > half - 20e-9)
      return t + 40e-9;
    return t;
  endfunction

  // A bounded wait for a level of ACK, long enough for a power-up. It
  // polls every 10 ns, because a fork with a wait breaks Verilator here.
  task automatic wait_ack(input bit level, input string what);
    real give_up;
    give_up = seconds() + T_READY + T_RESET + 3.0 * STEP;
    while (ACK !== level && seconds() < give_up)
      #10;
    check(ACK === level, what);
  endtask

  function automatic real whole_ms(input real t);
    return 1e-3 * $ceil(t * 1e3 - 1e-6);
  endfunction

  initial begin : scenario
    real t_next, t_last, segment, t_part;

    EN           = 1'b0;
    RANGE        = 1'b0;
    request_open = 1'b0;
    window_open  = 1'b0;
    random_state = 32'h2545F491;
    segment      = whole_ms(0.2e-3 + T_SETTLED + PERIODS / FREQ + 1e-3);

    // power-up in range A under the tone
    at(0.2e-3 + OFFSET);
    EN = 1'b1;
    at(0.2e-3 + T_SETTLED);
    measure(gain_a, mean_a);
    check_gain(gain_a, CT_A, "range A");
    check(magnitude(mean_a) <= MAX_SETTLED,
          $sformatf("mean %.3f nA after power-up in range A", mean_a * 1e9));

    // EN dropped while running, RANGE set while off, power-up in range B
    t_part = segment;
    at(t_part + OFFSET);
    EN = 1'b0;
    #(SETTLE_NS);
    check(!BEN && !RDY && !REQ && !SOFT && SELA && SELB, "EN low does not reset at once");
    at(t_part + 0.5e-3 + OFFSET);
    RANGE = 1'b1;
    at(t_part + 1e-3 + OFFSET);
    EN = 1'b1;
    at(t_part + 1e-3 + T_SETTLED);
    measure(gain_b, mean_b);
    check_gain(gain_b, CT_A + CT_B, "range B");
    check(magnitude(mean_b) <= MAX_SETTLED,
          $sformatf("mean %.3f nA after power-up in range B", mean_b * 1e9));
    check(magnitude((gain_b / gain_a) / (gain(CT_A + CT_B) / gain(CT_A)) - 1.0) <= TOL_GAIN,
          $sformatf("range B to A ratio %.6f, expected %.6f",
                    gain_b / gain_a, gain(CT_A + CT_B) / gain(CT_A)));

    // B to A at a tone peak: the stored half of the signal must drain
    t_part = 2.0 * segment;
    at(t_part + 0.25e-3 + OFFSET);
    RANGE = 1'b0;
    at(t_part + 0.25e-3 + T_SETTLED);
    measure(gain_a2, mean_a2);
    check_gain(gain_a2, CT_A, "range A after B to A");
    check(magnitude(mean_a2) <= MAX_SETTLED,
          $sformatf("mean %.3f nA after B to A at the peak", mean_a2 * 1e9));

    // A to B, then pulses of 1 us and 100 ns inside the open window
    t_part = 3.0 * segment;
    at(t_part + OFFSET);
    RANGE = 1'b1;
    at(t_part + 10.25e-3 + OFFSET);
    RANGE = 1'b0;
    #1000;
    RANGE = 1'b1;
    #(SETTLE_NS);
    check(REQ, "REQ low after the 1 us pulse");
    at(t_part + 20.25e-3 + OFFSET);
    RANGE = 1'b0;
    #100;
    RANGE = 1'b1;
    #(SETTLE_NS);
    check(REQ, "REQ low after the 100 ns pulse");

    // a change while ACK is high, after REQ has fallen: B to A half
    // T_ACK_OFF after ACK rises, covered by the window that follows
    wait_ack(1'b1, "no ACK to stage a change on");
    #(T_ACK_OFF * 0.5e9);
    check(ACK && !REQ, "ACK low or REQ high at the staged change");
    RANGE = 1'b0;

    // EN dropped inside the window and raised again in range A
    at(t_part + 30e-3 + OFFSET);
    EN = 1'b0;
    at(t_part + 31e-3 + OFFSET);
    EN = 1'b1;

    // EN dropped while REQ is high, halfway through the timer's reset
    wait_ack(1'b1, "no ACK after EN rose");
    wait_ack(1'b0, "ACK did not fall");
    at(seconds() + 1e-3 + OFFSET);
    RANGE = 1'b1;
    #(SETTLE_NS);
    check(REQ && !ACK, "no request to drop EN on");
    at(seconds() + T_ACK_ON / 2.0);
    check(REQ && !ACK, "REQ low or ACK high at EN low");
    EN = 1'b0;
    #(SETTLE_NS);
    check(!BEN && !RDY && !REQ && !ACK && !SOFT && SELA && SELB,
          "EN low with REQ high does not reset at once");

    // EN dropped while ACK is high, after REQ has fallen
    at(seconds() + 1e-3 + OFFSET);
    EN = 1'b1;
    wait_ack(1'b1, "no ACK to drop EN on");
    #(T_ACK_OFF * 0.5e9);
    check(ACK && !REQ, "ACK low or REQ high at EN low");
    EN = 1'b0;
    #(SETTLE_NS);
    check(!BEN && !RDY && !REQ && !ACK && !SOFT && SELA && SELB,
          "EN low with ACK high does not reset at once");
    at(seconds() + 1e-3 + OFFSET);
    EN = 1'b1;

    // burst of RANGE changes of 50 ns to 250 us, ending in range B
    wait_ack(1'b1, "no ACK before the burst");
    wait_ack(1'b0, "ACK did not fall before the burst");
    at(whole_ms(seconds() + 1e-3) + OFFSET);
    RANGE = 1'b0;
    t_last = whole_ms(seconds() + 5e-3) + OFFSET;
    at(t_last);
    for (int edge_count = 0; edge_count < 41; edge_count++) begin
      RANGE  = !RANGE;
      t_next = clear_of_steps(seconds() + 50e-9 + 250e-6 * uniform());
      if (edge_count < 40)
        at(t_next);
    end
    t_last = seconds();
    check(RANGE, "the burst did not end in range B");

    at(t_last + T_ACK_OFF + T_ACK_ON + T_WINDOW + 2e-3);
    measure(gain_b2, mean_b2);
    check_gain(gain_b2, CT_A + CT_B, "range B after the burst");
    check(magnitude(mean_b2) <= MAX_SETTLED,
          $sformatf("mean %.3f nA after the pulses and the burst", mean_b2 * 1e9));

    $display("note: range A %.6f, range B %.6f mA/V, ratio %.6f; off the equations by %.2e, %.2e, %.2e",
             gain_a * 1e3, gain_b * 1e3, gain_b / gain_a, gain_a / gain(CT_A) - 1.0,
             gain_b / gain(CT_A + CT_B) - 1.0, (gain_b / gain_a) / (gain(CT_A + CT_B) / gain(CT_A)) - 1.0);
    $display("note: mean after power-up in A %.3f, in B %.3f, after B to A %.3f, after the burst %.3f nA",
             mean_a * 1e9, mean_b * 1e9, mean_a2 * 1e9, mean_b2 * 1e9);
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $display("bench_end = 1");
    $finish;
  end

  // ----------------------------------------------------------- held charge --

  // Without release the charge left by B to A at the peak stays on Ct_A and
  // leaks away through R_P alone.
  initial begin : held
    real offset, tau, first, last, mean;
    int  samples;

    en_hold    = 1'b0;
    range_hold = 1'b1;
    at(0.2e-3 + OFFSET);
    en_hold = 1'b1;

    // Just after the update on the peak, so the next update stores the peak
    at(T_HOLD_CHANGE + OFFSET);
    range_hold = 1'b0;

    first   = T_HOLD_CHANGE + 1e-3;
    last    = first + 4.0 / FREQ;
    samples = $rtoi(4.0 / (FREQ * STEP) + 0.5);
    mean    = 0.0;
    at(first);
    for (int count = 0; count < samples; count++) begin
      @(sampled);
      mean = mean + iod_hold;
    end
    mean = mean / samples;

    tau    = R_P * CT_A;
    offset = -COPY * (2.0 / R1 + G_F) * LOOP_GAIN * LOAD_SHARE
           * CM * CT_B / (CT_A * (CT_A + CT_B)) * AMPLITUDE
           * tau / (last - first)
           * ($exp(-(first - T_HOLD_CHANGE - STEP_HOLD) / tau)
              - $exp(-(last - T_HOLD_CHANGE - STEP_HOLD) / tau));
    check(magnitude(mean / offset - 1.0) <= TOL_STORED,
          $sformatf("held offset %.4f uA, expected %.4f", mean * 1e6, offset * 1e6));
    $display("note: held offset %.4f uA, expected %.4f uA", mean * 1e6, offset * 1e6);
  end

endmodule
