// ============================================================================
// cedstore_ctrl.sv  pump enable and burst framing
// ============================================================================

module cedstore_ctrl (
  input  logic clk,
  input  logic rail_hi,
  input  logic full,
  input  logic test_en,
  output logic run
);

  // request from the detector or the test pin, the store limit over both
  logic request;
  assign request = !full && (rail_hi || test_en);

  // The clock is parked while run is low, so a burst starts on the request
  // itself. Each register is set at once by the request and samples it at
  // one clock edge, so a released request holds run until the edge that ends
  // the phase in progress. A register that goes metastable on that edge has
  // the drivers' break-before-make gap (at least 0.65 us) to settle before a
  // new phase could start.
  logic held_rise;
  logic held_fall;

  always_ff @(posedge clk or posedge request)
    if (request) held_rise <= 1'b1;
    else         held_rise <= 1'b0;

  always_ff @(negedge clk or posedge request)
    if (request) held_fall <= 1'b1;
    else         held_fall <= 1'b0;

  // full stops the pump at once, so the store never gains a part phase past
  // the limit
  assign run = !full && (request || (held_rise && held_fall));

endmodule
