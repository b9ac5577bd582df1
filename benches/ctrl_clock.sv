// ============================================================================
// ctrl_clock.sv  oscillator stand-in for the logic testbenches
// ============================================================================

`timescale 1ns / 1ps

// Like cedstore_osc, the clock parks low while run is low and starts with a
// rising edge after run rises. It also runs while run is unknown, as the
// ring can at power-up. Edges fall on whole multiples of the 10 ns tick, so
// a testbench that moves its inputs off the tick never races an edge. clk
// starts low by its declaration, so power-up holds no edge.
module ctrl_clock #(
  parameter int HALF_TICKS  = 1250,   // 12.5 us, 40 kHz
  parameter int START_TICKS = 300,    // 3 us from run to the first edge
  parameter int PARK_TICKS  = 20      // 0.2 us from run low to clk low
) (
  input  logic run,
  output logic clk = 1'b0
);

  int since_edge = 0;
  int parking    = 0;
  bit started    = 0;

  always #10 begin
    if (run === 1'b0) begin
      since_edge = 0;
      started    = 0;
      if (clk) begin
        parking = parking + 1;
        if (parking >= PARK_TICKS) begin
          clk     = 1'b0;
          parking = 0;
        end
      end
    end else begin
      parking    = 0;
      since_edge = since_edge + 1;
      if (since_edge >= (started ? HALF_TICKS : START_TICKS)) begin
        clk        = !clk;
        since_edge = 0;
        started    = 1;
      end
    end
  end

endmodule
