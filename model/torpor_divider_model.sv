// -----------------------------------------------------------------------------
// torpor_divider_model.sv    divide-by-16 with the div2 and div4 taps
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_divider_model (
  input  logic ring_clk,
  input  logic vco_en,
  input  logic div4_rstb,
  input  logic div_rstb,
  output logic div2,
  output logic div4,
  output logic fb
);

  import torpor_model_pkg::*;

  // Stage 1 is held only while the ring is stopped, and stage 2 also while
  // the logic slips div4 by one div2 period. Stage 4 is clocked by qb3 and fb
  // is its qb, so fb idles high and first rises on the fourth div4 rising
  // edge after release.
  logic q3, q4;

  torpor_toggle_model stage1 (.clock(ring_clk), .clear_n(vco_en),    .q(div2));
  torpor_toggle_model stage2 (.clock(div2),     .clear_n(div4_rstb), .q(div4));
  torpor_toggle_model stage3 (.clock(div4),     .clear_n(div_rstb),  .q(q3));
  torpor_toggle_model stage4 (.clock(!q3),      .clear_n(div_rstb),  .q(q4));

  assign fb = !q4;

  // The settling run's divider gives its first fb edge one whole fb period
  // after release, so the first two stages start from that phase there (div2
  // set, which sets div4). The ring itself waits for the release.
  initial begin
    wait (loaded);
    if (steps_mode) begin
      wait (vco_en);
      stage1.q <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Assertion
  // ---------------------------------------------------------------------------

  realtime held_since = 0;

  always @(negedge div_rstb) held_since = $realtime;

  always @(fb)
    if (!div_rstb && $realtime > held_since && $realtime > 0)
      violation("fb edge while div_rstb is low");

endmodule
