// -----------------------------------------------------------------------------
// torpor_toggle_model.sv    divide-by-2 stage of the divider model
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_toggle_model (
  input  logic clock,
  input  logic clear_n,
  output logic q
);

  always @(posedge clock or negedge clear_n)
    if (!clear_n) q <= 1'b0;
    else          q <= !q;

  initial q = 1'b0;

endmodule
