// ============================================================================
// ctrl_tb.sv  self-checking testbench of the control logic
// ============================================================================

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real HALF_NS = 12500.0;

  // --------------------------------------------------------------------------
  // Logic alone, with the oscillator stand-in
  // --------------------------------------------------------------------------

  logic clk;
  logic rail_hi = 1'b0;
  logic full    = 1'b0;
  logic test_en = 1'b0;
  wire  run;

  cedstore_ctrl dut   (.clk(clk), .rail_hi(rail_hi), .full(full), .test_en(test_en), .run(run));
  ctrl_clock    osc   (.run(run), .clk(clk));
  ctrl_check    check (.clk(clk), .rail_hi(rail_hi), .full(full), .test_en(test_en), .run(run));

  // --------------------------------------------------------------------------
  // Logic inside the model of the whole IP
  // --------------------------------------------------------------------------

  // Bursts under the detector from the harvester, a rail that collapses under
  // a burst, and test_en past the detector. The model updates its comparators
  // every 1 us, so some releases share a time step with a clock edge.
  logic burst_test_en   = 1'b0;
  real  burst_harvest   = 300e-9;
  real  burst_load      = 4e-9;
  real  burst_extra     = 0.0;
  real  burst_rail;
  real  burst_store;
  logic burst_rail_hi;
  logic burst_full;
  logic burst_clk;
  logic burst_run;

  cedstore_model #(.F_CLK(40e3), .V_STORE_START(5.0)) burst_model (
    .test_en(burst_test_en), .i_harvest(burst_harvest), .i_load(burst_load),
    .i_rail_extra(burst_extra), .v_rail(burst_rail), .v_store(burst_store),
    .rail_hi(burst_rail_hi), .full(burst_full), .clk(burst_clk), .run(burst_run));
  ctrl_check burst_check (.clk(burst_clk), .rail_hi(burst_rail_hi), .full(burst_full),
                          .test_en(burst_test_en), .run(burst_run));

  // The store starts just under its limit with a 10 mV release and a 1 nA
  // load, so full cuts bursts under the detector and under test_en again and
  // again.
  logic limit_test_en   = 1'b0;
  real  limit_harvest   = 300e-9;
  real  limit_load      = 1e-9;
  real  limit_extra     = 0.0;
  real  limit_rail;
  real  limit_store;
  logic limit_rail_hi;
  logic limit_full;
  logic limit_clk;
  logic limit_run;

  cedstore_model #(.F_CLK(40e3), .V_STORE_START(9.2), .V_RAIL_START(1.6),
                   .VLIM_RELEASE(9.24)) limit_model (
    .test_en(limit_test_en), .i_harvest(limit_harvest), .i_load(limit_load),
    .i_rail_extra(limit_extra), .v_rail(limit_rail), .v_store(limit_store),
    .rail_hi(limit_rail_hi), .full(limit_full), .clk(limit_clk), .run(limit_run));
  ctrl_check limit_check (.clk(limit_clk), .rail_hi(limit_rail_hi), .full(limit_full),
                          .test_en(limit_test_en), .run(limit_run));

  bit   model_done = 0;
  int   collapses  = 0;
  int   full_cuts  = 0;

  always @(posedge limit_full) full_cuts = full_cuts + 1;

  initial begin
    // detector bursts, then a collapse under each of three bursts
    #8e6;
    repeat (3) begin
      wait (burst_run === 1'b1);
      #(7300.0 + 4100.0 * collapses);
      burst_extra = 5e-6;
      #30e3;
      burst_extra = 0.0;
      collapses = collapses + 1;
      #1e6;
    end

    // harvester gone, then test_en past the detector
    burst_harvest = 0.0;
    #6e6;
    if (burst_rail_hi !== 1'b0) fail("model rail still above VL with no harvest");
    burst_test_en = 1'b1;
    #2e6;
    burst_test_en = 1'b0;
    #1e6;
    model_done = 1;
  end

  initial begin
    // limit cycles under the detector, then with test_en as well
    #10e6;
    limit_test_en = 1'b1;
    #10e6;
    limit_test_en = 1'b0;
  end

  task automatic fail(input string what);
    check.fail(what);
  endtask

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
    check.checks = check.checks + 1;
    if (check.last_edge > start + 250.0) fail({what, ": clock edge while idle"});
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
    check.checks = check.checks + 1;
    if (run !== 1'b0) fail("run not low after power-up");
    quiet(4.0 * HALF_NS, "power-up");

    // bursts under the detector, released early, midway and late in p2 and in p1
    for (int pass = 0; pass < 4; pass++) begin
      real offset;
      offset = (pass == 0) ? 3.0 : (pass == 1) ? 503.0 : (pass == 2) ? 6003.0 : 12403.0;
      #3;
      set_rail(1'b1);
      #1;
      check.checks = check.checks + 1;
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
        check.checks = check.checks + 1;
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

    wait (model_done);

    // every part of the run must have been reached
    check.checks = check.checks + 1;
    if (check.bursts < 20 || check.edge_ends < 10)
      fail($sformatf("stand-in: %0d bursts, %0d ended at an edge", check.bursts, check.edge_ends));
    if (burst_check.bursts < 10 || burst_check.edge_ends < 10 || collapses < 3)
      fail($sformatf("model: %0d bursts, %0d ended at an edge", burst_check.bursts, burst_check.edge_ends));
    if (full_cuts < 5 || limit_check.bursts < 5)
      fail($sformatf("model at the limit: %0d trips, %0d bursts", full_cuts, limit_check.bursts));

    $display("bursts_standin = %0d", check.bursts);
    $display("bursts_model = %0d", burst_check.bursts);
    $display("bursts_limit = %0d", limit_check.bursts);
    $display("limit_trips = %0d", full_cuts);
    $display("checks = %0d", check.checks + burst_check.checks + limit_check.checks);
    $display("failures = %0d", check.failures + burst_check.failures + limit_check.failures);
    $finish;
  end

endmodule
