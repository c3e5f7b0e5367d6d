// -----------------------------------------------------------------------------
// torpor_pfd_model.sv    phase-frequency detector with its reset pulse
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_pfd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic dn
);

  import torpor_model_pkg::*;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk) if (!rst) up = 1'b1;
  always @(posedge fb)      if (!rst) dn = 1'b1;

  always @(posedge rst) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // both set: cleared together after the reset delay
  always @(up or dn)
    if (up && dn) begin
      #(in_fs(pfd_reset));
      up = 1'b0;
      dn = 1'b0;
    end

  // ---------------------------------------------------------------------------
  // First comparison after release, for the release-phase sweep
  // ---------------------------------------------------------------------------

  real first_ref, first_fb, first_pulse;
  bit  first_done = 0;

  initial begin
    first_ref   = -1;
    first_fb    = -1;
    first_pulse = -1;
  end

  always @(negedge rst) begin
    first_ref  = -1;
    first_fb   = -1;
    first_done = 0;
  end

  always @(posedge ref_clk)
    if (!rst && first_ref < 0) first_ref = now_s();

  always @(posedge fb)
    if (!rst && first_fb < 0) first_fb = now_s();

  always @(first_ref or first_fb)
    if (!first_done && first_ref >= 0 && first_fb >= 0) begin
      first_pulse = (first_ref > first_fb) ? first_ref - first_fb : first_fb - first_ref;
      first_done  = 1;
    end

endmodule
