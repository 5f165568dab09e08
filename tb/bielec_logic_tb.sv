// ----------------------------------------------------------------------------
// bielec_logic_tb.sv: control logic against the four-phase handshake
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "bielec_probes.svh"

module bielec_logic_tb;

  // ------------------------------------------------------------ parameters --

  // One input changes at most once a step, and every check is made 1 ns
  // before the next change, once the cell netlist's gate delays have passed.
  localparam real STEP_NS       = 10.0;
  localparam int  RANDOM_STEPS  = 20000;

  // bias environment, in steps
  localparam int  READY_MIN     = 2;
  localparam int  READY_SPAN    = 30;
  localparam int  ACK_MIN       = 1;
  localparam int  ACK_SPAN      = 20;
  localparam int  LAG_SPAN      = 4;

  // ------------------------------------------------------------- instance --

  logic EN, RANGE, RDY, ACK;
  wire  BEN, SELA, SELB, REQ;

  bielec_ctrl ctrl (
    .EN (EN), .RANGE (RANGE), .RDY (RDY), .ACK (ACK),
    .BEN (BEN), .SELA (SELA), .SELB (SELB), .REQ (REQ)
  );

  // ------------------------------------------------------------ reference --

  // The handshake as specified, the seen state stored inverted like the
  // logic's own: 1 is an open switch.
  logic expect_req, expect_seen_a, expect_seen_b;

  function automatic void settle();
    logic sela, selb, changed;
    for (int pass = 0; pass < 4; pass++) begin
      sela = !RDY || !RANGE;
      selb = !RDY ||  RANGE;
      if (!(EN && RDY)) begin
        expect_req    = 1'b0;
        expect_seen_a = 1'b0;
        expect_seen_b = 1'b0;
      end else begin
        if (ACK) begin
          expect_seen_a = !sela;
          expect_seen_b = !selb;
        end
        changed = (expect_seen_a != !sela) || (expect_seen_b != !selb);
        if (ACK && !changed)
          expect_req = 1'b0;
        else if (changed && !ACK)
          expect_req = 1'b1;
      end
    end
  endfunction

  // ---------------------------------------------------------------- checks --

  int checks   = 0;
  int failures = 0;
  int unknowns = 0;
  int steps    = 0;
  string scene = "start";

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 100)
        $display("note: FAIL at %.0f ns (%s): %s; EN %b RANGE %b RDY %b ACK %b, REQ %b, latches %b",
                 $realtime, scene, what, EN, RANGE, RDY, ACK, REQ, `BIELEC_CTRL_STATE(ctrl));
    end
  endtask

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count = 0;
    for (int index = 0; index < width; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        count++;
    return count;
  endfunction

  // Every step: unknowns on each output and latch, then the reference
  logic req_before = 1'b0;
  logic en_before  = 1'b0;
  logic ack_before = 1'b0;
  logic [1:0] switches_before = 2'b11;

  // coverage of the cases that matter most
  int requests       = 0;
  int drops_with_req = 0;
  int drops_with_ack = 0;
  int taken_changes  = 0;

  task automatic judge();
    int missing;
    logic live;
    missing  = unknown_bits(16'({BEN, SELA, SELB, REQ}), 4)
             + unknown_bits(16'(`BIELEC_CTRL_STATE(ctrl)), `BIELEC_CTRL_STORED);
    unknowns = unknowns + missing;
    check(missing == 0, $sformatf("%0d unknown outputs or latches", missing));

    live = EN && RDY;
    settle();
    check(BEN === EN, "BEN differs from EN");
    check(SELA === (!RDY || !RANGE) && SELB === (!RDY || RANGE), "the switches differ from the decode");
    check(REQ === expect_req, $sformatf("REQ is %b, the handshake gives %b", REQ, expect_req));
    check(ctrl.seen_a_n === expect_seen_a && ctrl.seen_b_n === expect_seen_b,
          $sformatf("seen latches %b%b, the handshake gives %b%b",
                    ctrl.seen_a_n, ctrl.seen_b_n, expect_seen_a, expect_seen_b));
    if (!live)
      check(`BIELEC_CTRL_STATE(ctrl) === 0, "a latch is not reset while EN or RDY is low");
    if (ACK === 1'b1 && req_before === 1'b0)
      check(REQ !== 1'b1, "REQ rose while ACK is high");
    if (ACK === 1'b0 && req_before === 1'b1 && live)
      check(REQ !== 1'b0, "REQ fell while ACK is low");
    if (en_before && !EN && req_before === 1'b1)
      drops_with_req++;
    if (en_before && !EN && ack_before)
      drops_with_ack++;
    if (REQ === 1'b1 && req_before === 1'b0)
      requests++;
    if (ack_before && ACK && live && {SELA, SELB} !== switches_before)
      taken_changes++;
    req_before      = REQ;
    en_before       = EN;
    ack_before      = ACK;
    switches_before = {SELA, SELB};
    steps = steps + 1;
  endtask

  task automatic tick();
    #(STEP_NS - 1.0);
    judge();
    #1.0;
  endtask

  task automatic hold(input int count);
    repeat (count) tick();
  endtask

  // --------------------------------------------------------------- random --

  // fixed-seed xorshift, identical in both simulators
  int unsigned random_state;

  function automatic int unsigned draw();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic int below(input int limit);
    return int'(draw() % limit);
  endfunction

  // ------------------------------------------------------------- directed --

  task automatic ack_cycle(input int delay);
    hold(delay);
    ACK = 1'b1;
    tick();
    check(REQ === 1'b0, "REQ did not fall on ACK");
    hold(delay);
    ACK = 1'b0;
    tick();
  endtask

  task automatic directed();
    // supply ramp with EN tied high: nothing before RDY
    scene = "EN high before RDY";
    hold(5);
    check(REQ === 1'b0, "REQ before RDY");
    RDY = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on RDY rising");
    ack_cycle(3);

    // a change while ACK is high is taken with the acknowledge, and only a
    // change after ACK has fallen requests again
    scene = "change while ACK is high";
    RANGE = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on a change");
    hold(3);
    ACK = 1'b1;
    tick();
    RANGE = 1'b0;
    hold(3);
    check(REQ === 1'b0, "a change while ACK is high requested at once");
    ACK = 1'b0;
    tick();
    check(REQ === 1'b0, "a change while ACK is high requested after ACK fell");
    hold(2);
    RANGE = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on a change after ACK fell");
    hold(2);
    ACK = 1'b1;
    tick();
    check(REQ === 1'b0, "REQ did not fall on ACK");
    RANGE = 1'b0;
    tick();
    ACK = 1'b0;
    tick();
    check(REQ === 1'b0, "a change in the last step of ACK requested after ACK fell");

    // EN falls while REQ is high; RDY follows two steps later
    scene = "EN low with REQ high";
    RANGE = 1'b1;
    tick();
    check(REQ === 1'b1, "no request to drop EN on");
    EN = 1'b0;
    tick();
    check(REQ === 1'b0, "EN low with REQ high kept the request");
    hold(1);
    RDY = 1'b0;
    hold(3);
    EN = 1'b1;
    hold(5);
    RDY = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on RDY rising after EN");
    ack_cycle(3);

    // EN falls while ACK is high, after REQ has fallen; ACK and RDY linger
    scene = "EN low with ACK high";
    RANGE = 1'b0;
    tick();
    hold(2);
    ACK = 1'b1;
    tick();
    EN = 1'b0;
    hold(3);
    ACK = 1'b0;
    tick();
    RDY = 1'b0;
    hold(2);
    EN = 1'b1;
    hold(4);
    RDY = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on RDY rising after EN with ACK high");
    ack_cycle(2);

    // EN low and back while RDY stays high: the seen state is cleared, so
    // EN rising requests a release as RDY rising does
    scene = "EN low with RDY high";
    EN = 1'b0;
    hold(10);
    EN = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on EN rising with RDY high");
    ack_cycle(2);

    // RDY falls while EN is high and REQ is high
    scene = "RDY low with REQ high";
    RANGE = 1'b1;
    tick();
    RDY = 1'b0;
    tick();
    check(REQ === 1'b0, "RDY low kept the request");
    hold(5);
    RDY = 1'b1;
    tick();
    check(REQ === 1'b1, "no request on RDY rising again");
    ack_cycle(2);

    // a pulse of one step while REQ is high, and one while all is quiet
    scene = "short pulses";
    RANGE = 1'b0;
    tick();
    RANGE = 1'b1;
    tick();
    check(REQ === 1'b1, "a pulse during a request was lost");
    RANGE = 1'b0;
    hold(2);
    ack_cycle(1);
    RANGE = 1'b1;
    tick();
    RANGE = 1'b0;
    tick();
    check(REQ === 1'b1, "a quiet pulse was lost");
    ack_cycle(1);
  endtask

  // --------------------------------------------------------------- random --

  // The environment keeps to the handshake: ACK rises only under a request
  // and falls only once REQ has fallen or EN is low, and RDY follows EN.
  // EN, RANGE and brief RDY losses come at random.
  task automatic random_run();
    int ready_wait, ack_wait, lag;
    bit ready_lost;
    ready_wait = 0;
    ack_wait   = 0;
    lag        = 0;
    ready_lost = 1'b0;
    scene      = "random";
    for (int count = 0; count < RANDOM_STEPS; count++) begin
      if (!EN && (RDY || ACK)) begin
        // RDY and ACK may lag EN by a few steps
        if (lag == 0)
          lag = 1 + below(LAG_SPAN);
        lag = lag - 1;
        if (lag == 0) begin
          if (ACK && below(2) == 0)
            ACK = 1'b0;
          else if (RDY)
            RDY = 1'b0;
          else
            ACK = 1'b0;
        end
      end else if (EN && !RDY && !ready_lost) begin
        if (ready_wait == 0)
          ready_wait = READY_MIN + below(READY_SPAN);
        ready_wait = ready_wait - 1;
        if (ready_wait == 0)
          RDY = 1'b1;
      end else if (EN && REQ === 1'b1 && !ACK) begin
        if (ack_wait == 0)
          ack_wait = ACK_MIN + below(ACK_SPAN);
        ack_wait = ack_wait - 1;
        if (ack_wait == 0)
          ACK = 1'b1;
        else if (below(8) == 0)
          RANGE = !RANGE;
        else if (below(200) == 0)
          EN = 1'b0;
      end else if (ACK && REQ === 1'b0) begin
        if (ack_wait == 0)
          ack_wait = ACK_MIN + below(ACK_SPAN);
        ack_wait = ack_wait - 1;
        if (ack_wait == 0)
          ACK = 1'b0;
        else if (below(4) == 0)
          RANGE = !RANGE;
        else if (below(50) == 0)
          EN = 1'b0;
      end else begin
        case (below(40))
          0:       EN = !EN;
          1:       if (EN && RDY) begin
                     RDY        = 1'b0;
                     ready_lost = 1'b1;
                   end
          2, 3:    ready_lost = 1'b0;
          4, 5, 6: RANGE = !RANGE;
          default: ;
        endcase
      end
      tick();
    end
  endtask

  // -------------------------------------------------------------- run --

  int seed;
  logic [`BIELEC_CTRL_STORED-1:0] start_state;

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    random_state = 32'h9E3779B9 ^ (seed * 32'h85EBCA6B);
    void'(draw());
    start_state = (`BIELEC_CTRL_STORED)'(draw());

    EN    = 1'b1;
    RANGE = 1'b0;
    RDY   = 1'b0;
    ACK   = 1'b0;

    // random latch states at power-up, where the netlist lets them be set
`ifdef BIELEC_CTRL_PRESET
    `BIELEC_CTRL_PRESET(ctrl, start_state)
    #1.0;
    `BIELEC_CTRL_RELEASE(ctrl)
    #(STEP_NS - 2.0);
`else
    #(STEP_NS - 1.0);
`endif
    judge();
    #1.0;

    directed();
    random_run();

`ifdef BIELEC_CTRL_PRESET
    $display("note: seed %0d, latches preset to %b at power-up", seed, start_state);
`endif
    $display("note: seed %0d, %0d steps, %0d unknown bits, %0d requests, EN dropped %0d times with REQ high and %0d with ACK high, %0d changes taken while ACK was high",
             seed, steps, unknowns, requests, drops_with_req, drops_with_ack, taken_changes);
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $display("bench_end = 1");
    $finish;
  end

endmodule
