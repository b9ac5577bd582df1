// ============================================================================
// ctrl_check.sv  burst rules of the control logic, checked on its ports
// ============================================================================

`timescale 1ns / 1ps

module ctrl_check #(
  parameter real SKEW_NS = 5.0        // run against its clock edge, gates included
) (
  input logic clk,
  input logic rail_hi,
  input logic full,
  input logic test_en,
  input logic run
);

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
  real  last_full = -1.0e9;
  real  released_at = -1.0e9;
  int   bursts = 0;
  int   edge_ends = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL %m at %0.1f ns: %s", $realtime, what);
  endtask

  always @(clk) begin
    last_edge = $realtime;
    if ($realtime > 0.0) powered = 1;
  end

  always @(negedge request) released_at = $realtime;
  always @(posedge full) last_full = $realtime;

  // A release in the time step of a clock edge may end the burst at that
  // edge or at the next, as a register released at its edge may resolve
  // either way. The sampled comparison skips such a phase.
  bit either = 0;

  always @(clk) begin
    either = (released_at == $realtime);
  end

  always @(negedge request) if (last_edge == $realtime) either = 1;
  always @(posedge request) either = 0;

  // run follows the reference wherever the reference is known, sampled
  // 5 ns after each tick
  initial begin
    #5;
    forever begin
      if (powered) begin
        checks = checks + 1;
        if ($isunknown(run)) fail("run unknown after the first clock edge");
        else if (held !== 1'bx && !either && run !== expected)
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

endmodule
