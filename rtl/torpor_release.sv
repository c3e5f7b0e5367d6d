// -----------------------------------------------------------------------------
// torpor_release.sv    divider release aligned to the reference
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_release (
  input  logic div4,
  input  logic ref_clk,
  input  logic request,
  output logic div_rstb
);

  // Every flop is cleared while request is low, so div_rstb falls at once and
  // a stopped div4 cannot leave a stale release behind.

  // ---------------------------------------------------------------------------
  // Request synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] armed;

  always_ff @(posedge div4 or negedge request)
    if (!request) armed <= '0;
    else          armed <= {armed[0], 1'b1};

  // ---------------------------------------------------------------------------
  // Reference samples on both div4 edges
  // ---------------------------------------------------------------------------

  // Samples are used half a cycle or more after capture, which is the
  // settling time of the first flop.
  logic [1:0] rise_sample;
  logic [1:0] fall_sample;

  always_ff @(posedge div4 or negedge request)
    if (!request) rise_sample <= '0;
    else          rise_sample <= {rise_sample[0], ref_clk};

  always_ff @(negedge div4 or negedge request)
    if (!request) fall_sample <= '0;
    else          fall_sample <= {fall_sample[0], ref_clk};

  // ---------------------------------------------------------------------------
  // Release countdown
  // ---------------------------------------------------------------------------

  // A reference rising edge found between a rising and the next falling div4
  // edge is nearest the earlier rising edge, otherwise the later one. The
  // last two divider stages give their first fb edge on the fourth rising
  // div4 edge after release, so release falls four rising edges after the
  // nearest one, and fb arrives two reference periods after the edge found.
  logic [1:0] countdown;
  logic       found;

  always_ff @(posedge div4 or negedge request)
    if (!request) begin
      countdown <= '0;
      found     <= 1'b0;
      div_rstb  <= 1'b0;
    end else if (armed[1] && !found) begin
      if (!rise_sample[1] && fall_sample[1]) begin
        countdown <= 2'd2;
        found     <= 1'b1;
      end else if (!fall_sample[1] && rise_sample[0]) begin
        countdown <= 2'd3;
        found     <= 1'b1;
      end
    end else if (found && !div_rstb) begin
      if (countdown == 2'd1) div_rstb <= 1'b1;
      else                   countdown <= countdown - 2'd1;
    end

endmodule
