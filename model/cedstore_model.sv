// ============================================================================
// cedstore_model.sv  real-number model of the store charger
// ============================================================================

`timescale 1ns / 1ps

module cedstore_model #(
  // harvester and rail
  parameter real C_HARVEST     = 100e-12,
  parameter real C_DECAP       = 340e-12,
  parameter real R_SHUNT       = 20e6,
  parameter real V_LIMITER     = 1.9,

  // rail detector and store limit
  parameter real VH            = 1.75,
  parameter real VL            = 1.50,
  parameter real VLIM          = 9.25,
  parameter real VLIM_RELEASE  = 9.25,

  // clock and overhead
  parameter real F_CLK         = 20e3,
  parameter real I_IDLE        = 13e-9,
  parameter real I_CLOCKED     = 22e-9,

  // pump
  parameter real V_RAIL_REF    = 1.6,
  parameter real VOC           = 9.5,
  parameter real VOC_PER_VRAIL = 13.35,
  parameter real ROUT          = 81e6,
  parameter real I_RUN         = 130e-9,
  parameter real RAIL_PER_OUT  = 14.0,

  // store and integration
  parameter real C_STORE       = 100e-12,
  parameter real V_RAIL_START  = 0.0,
  parameter real V_STORE_START = 0.0,
  parameter real STEP          = 1e-6
) (
  input  logic test_en,
  input  real  i_harvest,
  input  real  i_load,
  input  real  i_rail_extra,
  output real  v_rail,
  output real  v_store,
  output logic rail_hi,
  output logic full,
  output logic clk,
  output logic run
);

  localparam real C_RAIL    = C_HARVEST + C_DECAP;
  localparam real STEP_NS   = STEP * 1e9;
  localparam real HALF_NS   = 0.5e9 / F_CLK;

  real v_open;
  real i_out;
  real i_pump_rail;
  real i_overhead;
  real i_rail;

  // --------------------------------------------------------------------------
  // Control law, from the logic itself
  // --------------------------------------------------------------------------

  cedstore_ctrl u_ctrl (.clk(clk), .rail_hi(rail_hi), .full(full), .test_en(test_en), .run(run));

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  // The ring runs while run is anything but low. An unknown run starts it,
  // as an unreset register could in the circuit.
  initial clk = 1'b0;

  always begin : oscillator
    wait (run !== 1'b0);
    fork
      forever #(HALF_NS) clk = ~clk;
      wait (run === 1'b0);
    join_any
    disable fork;
    clk = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Rail, store and comparators
  // --------------------------------------------------------------------------

  initial begin
    v_rail  = V_RAIL_START;
    v_store = V_STORE_START;
    rail_hi = 1'b0;
    full    = V_STORE_START >= VLIM;
    i_out   = 0.0;
  end

  always #(STEP_NS) begin
    // pump: open-circuit voltage linear in the rail, behind ROUT
    v_open = VOC + VOC_PER_VRAIL * (v_rail - V_RAIL_REF);
    i_out  = 0.0;
    if (run === 1'b1 && v_open > v_store)
      i_out = (v_open - v_store) / ROUT;
    i_pump_rail = (run === 1'b1) ? I_RUN + RAIL_PER_OUT * i_out : 0.0;

    // the ring draws its own current whenever it runs
    i_overhead = (run !== 1'b0) ? I_CLOCKED : I_IDLE;

    i_rail = i_harvest - v_rail / R_SHUNT - i_overhead - i_pump_rail - i_rail_extra;
    v_rail = v_rail + i_rail * STEP / C_RAIL;
    if (v_rail > V_LIMITER)  v_rail = V_LIMITER;
    if (v_rail < 0.0)        v_rail = 0.0;

    v_store = v_store + (i_out - i_load) * STEP / C_STORE;
    if (v_store < 0.0) v_store = 0.0;

    // hysteretic detector and store limit
    if (v_rail >= VH)                 rail_hi = 1'b1;
    else if (v_rail <= VL)            rail_hi = 1'b0;

    if (v_store >= VLIM)              full = 1'b1;
    else if (v_store < VLIM_RELEASE)  full = 1'b0;
  end

endmodule
