// ============================================================================
// ctrl_reset.sv  unknown outputs of the control logic after power-up
// ============================================================================

`timescale 1ns / 1ps

module ctrl_reset;

  localparam int COPIES = 8;

  // Every copy powers up with its registers unknown and its own clock
  // stand-in, which runs while run is unknown. Power-up ends at the first
  // clock edge, 3 us in, or at once where an input sets or clears both
  // registers.
  localparam real POWER_UP_NS = 3000.0 + 100.0;

  logic [COPIES-1:0] rail_hi;
  logic [COPIES-1:0] full;
  logic [COPIES-1:0] test_en;
  wire  [COPIES-1:0] clk;
  wire  [COPIES-1:0] run;

  for (genvar i = 0; i < COPIES; i++) begin : copy
    cedstore_ctrl dut (.clk(clk[i]), .rail_hi(rail_hi[i]), .full(full[i]),
                       .test_en(test_en[i]), .run(run[i]));
    ctrl_clock    osc (.run(run[i]), .clk(clk[i]));
  end

  // each copy holds one of the eight input states through power-up
  initial for (int i = 0; i < COPIES; i++) {rail_hi[i], full[i], test_en[i]} = 3'(i);

  int unknowns = 0;
  int samples  = 0;

  initial begin
    #(POWER_UP_NS);
    repeat (20000) begin
      samples = samples + COPIES;
      for (int i = 0; i < COPIES; i++)
        if ($isunknown(run[i])) begin
          if (unknowns < 10) $display("unknown run in copy %0d at %0.1f ns", i, $realtime);
          unknowns = unknowns + 1;
        end
      #10;
    end
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  // then every copy walks through the other states, off the clock's ticks
  initial begin
    #(POWER_UP_NS + 3.0);
    for (int step = 1; step < 16; step++) begin
      #(9000 + 1000 * step);
      for (int i = 0; i < COPIES; i++) {rail_hi[i], full[i], test_en[i]} = 3'(i + step);
    end
  end

endmodule
