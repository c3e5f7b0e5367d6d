// -----------------------------------------------------------------------------
// torpor_release.sv    divider release aligned to the reference
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_release (
  input  logic div2,
  input  logic div4,
  input  logic ref_clk,
  input  logic request,
  output logic hold_div4,
  output logic div_rstb
);

  // Every flop is cleared while request is low, so div_rstb falls at once and
  // a stopped divider cannot leave a stale release behind. The four flops on
  // div2 run at half the ring's rate, about 410 MHz in the fast corner's
  // fastest band, so no other logic may be clocked there.

  // ---------------------------------------------------------------------------
  // Reference samples on falling div2 edges
  // ---------------------------------------------------------------------------

  // The second flop gives the first a whole div2 period to settle. On the div4
  // edge at rising div2 edge k the second flop holds the sample of k - 1.5.
  logic [1:0] half_sample;

  always_ff @(negedge div2 or negedge request)
    if (!request) half_sample <= '0;
    else          half_sample <= {half_sample[0], ref_clk};

  // ---------------------------------------------------------------------------
  // Request synchroniser and samples on both div4 edges
  // ---------------------------------------------------------------------------

  // Three edges pass before the samples are read, so none of them is a
  // cleared value.
  logic [2:0] armed;
  logic [1:0] rise_sample;
  logic [1:0] fall_sample;

  always_ff @(posedge div4 or negedge request)
    if (!request) begin
      armed       <= '0;
      rise_sample <= '0;
    end else begin
      armed       <= {armed[1:0], 1'b1};
      rise_sample <= {rise_sample[0], half_sample[1]};
    end

  always_ff @(negedge div4 or negedge request)
    if (!request) fall_sample <= '0;
    else          fall_sample <= {fall_sample[0], half_sample[1]};

  // ---------------------------------------------------------------------------
  // Release countdown
  // ---------------------------------------------------------------------------

  // Each pair of samples brackets one rising div2 edge, the one nearest the
  // reference edge. The last two divider stages give their first fb edge on
  // the fourth rising div4 edge after release, so release rises four div4
  // periods after the nearest edge, and fb arrives two reference periods after
  // the reference edge found. Where the nearest edge is a falling div4 edge,
  // div4 first slips by one div2 period, so that it rises there.
  logic [1:0] countdown;
  logic       found;
  logic       late;

  always_ff @(posedge div4 or negedge request)
    if (!request) begin
      countdown <= '0;
      found     <= 1'b0;
      late      <= 1'b0;
      div_rstb  <= 1'b0;
    end else if (armed[2] && !found) begin
      if (!rise_sample[1] && fall_sample[1]) begin
        countdown <= 2'd1;
        found     <= 1'b1;
        late      <= 1'b1;
      end else if (!fall_sample[1] && rise_sample[0]) begin
        countdown <= 2'd2;
        found     <= 1'b1;
      end
    end else if (found && !div_rstb) begin
      if (countdown == 2'd1) div_rstb <= 1'b1;
      else                   countdown <= countdown - 2'd1;
    end

  // ---------------------------------------------------------------------------
  // Slip of div4
  // ---------------------------------------------------------------------------

  // The request passes a falling div4 edge first, so the hold starts on a
  // falling div2 edge with div4 already low. It spans exactly one rising div2
  // edge, which would have raised div4.
  logic       slip_request;
  logic [1:0] slip_stage;

  always_ff @(negedge div4 or negedge request)
    if (!request) slip_request <= 1'b0;
    else          slip_request <= late;

  always_ff @(negedge div2 or negedge request)
    if (!request) slip_stage <= '0;
    else          slip_stage <= {slip_stage[0], slip_request};

  assign hold_div4 = slip_stage[0] && !slip_stage[1];

endmodule
