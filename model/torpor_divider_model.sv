// -----------------------------------------------------------------------------
// torpor_divider_model.sv    divide-by-16 with the div4 tap
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_divider_model (
  input  logic ring_clk,
  input  logic vco_en,
  input  logic div_rstb,
  output logic div4,
  output logic fb
);

  import torpor_model_pkg::*;

  // Stages 1 and 2 are held only while the ring is stopped. Stage 4 is
  // clocked by qb3 and fb is its qb, so fb idles high and first rises on the
  // fourth div4 rising edge after release.
  logic q1, q3, q4;

  torpor_toggle_model stage1 (.clock(ring_clk), .clear_n(vco_en),   .q(q1));
  torpor_toggle_model stage2 (.clock(q1),       .clear_n(vco_en),   .q(div4));
  torpor_toggle_model stage3 (.clock(div4),     .clear_n(div_rstb), .q(q3));
  torpor_toggle_model stage4 (.clock(!q3),      .clear_n(div_rstb), .q(q4));

  assign fb = !q4;

  // The settling run's divider gives its first fb edge one whole fb period
  // after release, so the first two stages start from that phase there (q1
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
