// ============================================================================
// cedstore_model_tb.sv  model runs for the model testbench
// ============================================================================

`timescale 1ns / 1ps

module cedstore_model_tb;

  // Written by scripts/cedstore_model.py into the run folder: every model
  // parameter from the block simulations, and the run's own scenario
  // (TEST_EN, I_HARVEST, I_LOAD, T_STOP, T_AFTER_FULL, RECORD_EVERY).
  `include "model_params.svh"

  logic test_en;
  real  i_harvest;
  real  i_load;
  real  i_rail_extra;
  real  v_rail;
  real  v_store;
  logic rail_hi;
  logic full;
  logic clk;
  logic run;

  cedstore_model #(
    .C_HARVEST     (C_HARVEST),
    .C_DECAP       (C_DECAP),
    .R_SHUNT       (R_SHUNT),
    .V_LIMITER     (V_LIMITER),
    .VH            (VH),
    .VL            (VL),
    .VLIM          (VLIM),
    .VLIM_RELEASE  (VLIM_RELEASE),
    .F_CLK         (F_CLK),
    .I_IDLE        (I_IDLE),
    .I_CLOCKED     (I_CLOCKED),
    .V_RAIL_REF    (V_RAIL_REF),
    .VOC           (VOC),
    .VOC_PER_VRAIL (VOC_PER_VRAIL),
    .ROUT          (ROUT),
    .I_RUN         (I_RUN),
    .RAIL_PER_OUT  (RAIL_PER_OUT),
    .C_STORE       (C_STORE),
    .V_RAIL_START  (V_RAIL_START),
    .V_STORE_START (V_STORE_START),
    .STEP          (STEP)
  ) dut (
    .test_en      (test_en),
    .i_harvest    (i_harvest),
    .i_load       (i_load),
    .i_rail_extra (i_rail_extra),
    .v_rail       (v_rail),
    .v_store      (v_store),
    .rail_hi      (rail_hi),
    .full         (full),
    .clk          (clk),
    .run          (run)
  );

  integer trace;
  integer steps;
  real    t_full;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // --------------------------------------------------------------------------
  // Stimulus and stop
  // --------------------------------------------------------------------------

  initial begin
    test_en      = TEST_EN ? 1'b1 : 1'b0;
    i_harvest    = I_HARVEST;
    i_load       = I_LOAD;
    i_rail_extra = 0.0;
    t_full       = -1.0;
    steps        = 0;
    trace = $fopen("model_trace.csv", "w");
    if (trace == 0) $fatal(1, "model: cannot write model_trace.csv");
    $fdisplay(trace, "time_s,v_rail,v_store,run,rail_hi,full");
    #(T_STOP * 1e9);
    $display("model_stop_s = %.9e", now_s());
    $fclose(trace);
    $finish;
  end

  always @(posedge full) if (T_AFTER_FULL > 0.0 && t_full < 0.0) begin
    t_full = now_s();
    #(T_AFTER_FULL * 1e9);
    $display("model_stop_s = %.9e", now_s());
    $fclose(trace);
    $finish;
  end

  // --------------------------------------------------------------------------
  // Trace and edges
  // --------------------------------------------------------------------------

  // Rows are taken half a step after each update, so every row shows a
  // settled step.
  initial begin
    #(STEP * 0.5e9);
    forever begin
      if (steps % RECORD_EVERY == 0)
        $fdisplay(trace, "%.9e,%.6f,%.6f,%0d,%0d,%0d", now_s(), v_rail, v_store,
                  run === 1'b1, rail_hi === 1'b1, full === 1'b1);
      steps = steps + 1;
      #(STEP * 1e9);
    end
  end

  always @(rail_hi)
    $display("edge rail_hi %0d time_s=%.9e v_rail=%.6f v_store=%.6f", rail_hi, now_s(), v_rail, v_store);

  always @(full)
    $display("edge full %0d time_s=%.9e v_rail=%.6f v_store=%.6f", full, now_s(), v_rail, v_store);

endmodule
