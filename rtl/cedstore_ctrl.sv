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
  // itself. Each register is set at once by the request and cleared by the
  // clock edge of its own sense, so a released request holds run until the
  // edge that ends the phase in progress. A register whose set is released
  // on that edge may go metastable, and it has the drivers' break-before-make
  // gap (at least 0.65 us) to settle before a new phase could start.
  //
  // full clears both registers as well. The clock may park with both still
  // set, and without the clear, run would rise with no request when full is
  // released and pump one phase from a rail that the detector has let go.
  logic held_rise;
  logic held_fall;

  always_ff @(posedge clk or posedge request or posedge full)
    if      (full)    held_rise <= 1'b0;
    else if (request) held_rise <= 1'b1;
    else              held_rise <= request;

  always_ff @(negedge clk or posedge request or posedge full)
    if      (full)    held_fall <= 1'b0;
    else if (request) held_fall <= 1'b1;
    else              held_fall <= request;

  // full stops the pump at once, so the store never gains a part phase past
  // the limit
  assign run = !full && (request || (held_rise && held_fall));

endmodule
