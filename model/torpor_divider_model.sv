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

  always @(posedge ring_clk or negedge vco_en)
    if (!vco_en) q1 <= 1'b0;
    else         q1 <= !q1;

  always @(posedge q1 or negedge vco_en)
    if (!vco_en) div4 <= 1'b0;
    else         div4 <= !div4;

  always @(posedge div4 or negedge div_rstb)
    if (!div_rstb) q3 <= 1'b0;
    else           q3 <= !q3;

  always @(negedge q3 or negedge div_rstb)
    if (!div_rstb) q4 <= 1'b0;
    else           q4 <= !q4;

  assign fb = !q4;

  // The settling run's divider gives its first fb edge one whole fb period
  // after release, so the first two stages start from that phase there (q1
  // set, which sets div4). The ring itself waits for the release.
  initial begin
    wait (loaded);
    if (steps_mode) begin
      wait (vco_en);
      q1 <= 1'b1;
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

  initial begin
    q1   = 1'b0;
    div4 = 1'b0;
    q3   = 1'b0;
    q4   = 1'b0;
  end

endmodule
