// ============================================================================
// ctrl_tb.sv  self-checking testbench of the control logic
// ============================================================================

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real HALF_NS = 12500.0;
  localparam real SKEW_NS = 5.0;      // run against its clock edge, gates included

  logic clk;
  logic rail_hi = 1'b0;
  logic full    = 1'b0;
  logic test_en = 1'b0;
  wire  run;

  cedstore_ctrl dut (.clk(clk), .rail_hi(rail_hi), .full(full), .test_en(test_en), .run(run));
  ctrl_clock    osc (.run(run), .clk(clk));

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------

  // A burst holds from the request until the first clock edge of either sense
  // after its release. full ends it at once and forgets it.
  wire  request = !full && (rail_hi || test_en);
  logic held    = 1'bx;
  wire  expected = !full && (request || held);

  always @(request or full)
    if (full)         held = 1'b0;
    else if (request) held = 1'b1;

  always @(clk)
    if (!request) held = 1'b0;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int   failures = 0;
  int   checks   = 0;
  bit   powered  = 0;
  real  last_edge = -1.0e9;
  real  last_rise = -1.0e9;
  real  last_full = -1.0e9;
  real  released_at = -1.0e9;
  int   bursts = 0;
  int   edge_ends = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL %0.1f ns: %s", $realtime, what);
  endtask

  always @(clk) begin
    last_edge = $realtime;
    if (clk === 1'b1) last_rise = $realtime;
    if ($realtime > 0.0) powered = 1;
  end

  always @(negedge request) released_at = $realtime;
  always @(posedge full) last_full = $realtime;

  // run follows the reference wherever the reference is known, sampled
  // 5 ns after each tick
  initial begin
    #5;
    forever begin
      if (powered) begin
        checks = checks + 1;
        if ($isunknown(run)) fail("run unknown after the first clock edge");
        else if (held !== 1'bx && run !== expected)
          fail($sformatf("run %b against %b (rail_hi %b, test_en %b, full %b)",
                         run, expected, rail_hi, test_en, full));
      end
      #10;
    end
  end

  // A burst ends at the first clock edge after the release, or at full.
  always @(negedge run) if (powered && !$isunknown(run)) begin
    checks = checks + 1;
    if (full) begin
      if ($realtime - last_full > SKEW_NS) fail("run fell long after full");
    end else begin
      edge_ends = edge_ends + 1;
      if ($realtime - last_edge > SKEW_NS) fail("burst ended between clock edges");
      else if (last_edge < released_at) fail("burst ended at an edge before its release");
      else if (request) fail("burst ended with the request still high");
    end
  end

  // a burst starts only on a request
  always @(posedge run) if (powered) begin
    bursts = bursts + 1;
    checks = checks + 1;
    #1;
    if (!request) fail("run rose without a request");
  end

  // After a burst no phase follows: only the park edge may fall.
  always @(posedge clk) if (powered) begin
    checks = checks + 1;
    if (run === 1'b0) fail("rising clock edge with run low");
  end

  // full stops the pump at once
  always @(posedge full) begin
    #(SKEW_NS);
    checks = checks + 1;
    if (run !== 1'b0) fail("run still high after full");
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // wait for clk to reach a level, then move that far into the phase
  task automatic into_phase(input logic level, input real offset);
    wait (clk === level);
    #(offset);
  endtask

  task automatic quiet(input real time_ns, input string what);
    real start;
    start = $realtime;
    #(time_ns);
    checks = checks + 1;
    if (last_edge > start + 250.0) fail({what, ": clock edge while idle"});
  endtask

  // Inputs move 3 ns after a tick, so they never share a time step with a
  // clock edge and the reference cannot race the registers.
  task automatic tick_align();
    int wait_ns;
    wait_ns = 3 - int'($time % 10);
    if (wait_ns <= 0) wait_ns = wait_ns + 10;
    #(wait_ns);
  endtask

  task automatic set_rail(input logic level);  tick_align(); rail_hi = level; endtask
  task automatic set_test(input logic level);  tick_align(); test_en = level; endtask
  task automatic set_full(input logic level);  tick_align(); full    = level; endtask

  int seed = 20261222;

  initial begin
    // power-up with every input low: the first edge clears the registers
    #(5.0 * HALF_NS);
    checks = checks + 1;
    if (run !== 1'b0) fail("run not low after power-up");
    quiet(4.0 * HALF_NS, "power-up");

    // bursts under the detector, released in p2, in p1 and at once
    for (int pass = 0; pass < 4; pass++) begin
      real offset;
      offset = (pass == 0) ? 3.0 : (pass == 1) ? 503.0 : (pass == 2) ? 6003.0 : 12403.0;
      #3;
      set_rail(1'b1);
      #1;
      checks = checks + 1;
      if (run !== 1'b1) fail("run did not follow rail_hi");
      into_phase(1'b1, 2.0 * HALF_NS + offset);
      set_rail(1'b0);
      #(2.0 * HALF_NS);
      quiet(4.0 * HALF_NS, "release in p2");

      set_rail(1'b1);
      into_phase(1'b0, offset);
      into_phase(1'b0, offset);
      set_rail(1'b0);
      #(2.0 * HALF_NS);
      quiet(4.0 * HALF_NS, "release in p1");
    end

    // released before the first edge
    set_rail(1'b1);
    #1503;
    set_rail(1'b0);
    #(2.0 * HALF_NS);
    quiet(4.0 * HALF_NS, "release before the first edge");

    // a rail that collapses and recovers within one phase keeps the burst
    set_rail(1'b1);
    into_phase(1'b1, 2003.0);
    set_rail(1'b0);
    #4003;
    set_rail(1'b1);
    into_phase(1'b0, 1003.0);
    set_rail(1'b0);
    #3;
    set_rail(1'b1);
    #(3.0 * HALF_NS);
    set_rail(1'b0);
    #(2.0 * HALF_NS);
    quiet(4.0 * HALF_NS, "collapse");

    // test_en past the detector, released in either phase
    set_test(1'b1);
    #(6.0 * HALF_NS + 7003.0);
    set_test(1'b0);
    #(2.0 * HALF_NS);
    quiet(4.0 * HALF_NS, "test_en");
    set_test(1'b1);
    into_phase(1'b0, 9003.0);
    set_test(1'b0);
    #(2.0 * HALF_NS);

    // test_en handed to the detector and back keeps one burst
    set_test(1'b1);
    into_phase(1'b1, 1003.0);
    set_rail(1'b1);
    #(2.0 * HALF_NS);
    set_test(1'b0);
    #(3.0 * HALF_NS);
    set_test(1'b1);
    set_rail(1'b0);
    #(2.0 * HALF_NS);
    set_test(1'b0);
    #(2.0 * HALF_NS);
    quiet(4.0 * HALF_NS, "hand-over");

    // full stops a burst in either phase and in either mode
    for (int mode = 0; mode < 2; mode++) begin
      for (int phase = 0; phase < 2; phase++) begin
        if (mode == 0) set_rail(1'b1); else set_test(1'b1);
        into_phase(phase[0], 4003.0);
        set_full(1'b1);
        #(3.0 * HALF_NS);
        set_full(1'b0);
        #1;
        checks = checks + 1;
        if (run !== 1'b1) fail("run did not return when full fell");
        #(2.0 * HALF_NS);
        set_rail(1'b0);
        set_test(1'b0);
        #(2.0 * HALF_NS);
      end
    end

    // full holds the pump off whatever the request does
    set_full(1'b1);
    #1003;
    for (int step = 0; step < 8; step++) begin
      tick_align();
      {rail_hi, test_en} = step[1:0];
      #4173;
    end
    set_rail(1'b0);
    set_test(1'b0);
    quiet(4.0 * HALF_NS, "full");
    set_full(1'b0);
    #(2.0 * HALF_NS);

    // a request that leaves while full is high starts nothing when full falls
    for (int phase = 0; phase < 2; phase++) begin
      set_rail(1'b1);
      into_phase(phase[0], 3003.0);
      set_full(1'b1);
      #(HALF_NS);
      set_rail(1'b0);
      #(HALF_NS);
      set_full(1'b0);
      quiet(4.0 * HALF_NS, "full released with no request");
    end

    // random traffic, fixed seed
    for (int step = 0; step < 3000; step++) begin
      int pick;
      pick = $unsigned($random(seed)) % 10;
      case (pick)
        0, 1, 2, 3: set_rail(!rail_hi);
        4, 5:       set_test(!test_en);
        6:          set_full(!full);
        default:    ;
      endcase
      #(10 * ($unsigned($random(seed)) % 4000));
    end
    set_rail(1'b0);
    set_test(1'b0);
    set_full(1'b0);
    #(2.0 * HALF_NS);
    quiet(4.0 * HALF_NS, "end");

    checks = checks + 1;
    if (bursts < 20 || edge_ends < 10) fail($sformatf("only %0d bursts, %0d ended at an edge", bursts, edge_ends));
    $display("bursts = %0d", bursts);
    $display("edge_ends = %0d", edge_ends);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
