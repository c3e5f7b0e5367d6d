// -----------------------------------------------------------------------------
// torpor_core_model.sv    pll_core as real-number block models
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_core_model (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic       kick,
  input  logic       pump_en,
  input  logic       preset,
  input  logic       hold,
  input  logic       pfd_rst,
  input  logic       div_rstb,
  input  logic       div4_rstb,
  output logic       up,
  output logic       dn,
  output logic       div2,
  output logic       div4,
  output logic       fb
);

  import torpor_model_pkg::*;

  logic bias_ready, ring_clk, running;

  torpor_bias_model    bias    (.bias_en, .bias_ready);
  torpor_pfd_model     pfd     (.ref_clk, .fb, .rst(pfd_rst), .up, .dn);
  torpor_pump_model    pump    (.up, .dn, .band, .pump_en, .hold, .preset, .bias_ready);
  torpor_vco_model     vco     (.vco_en, .kick, .bias_ready, .band, .div_rstb, .ring_clk, .running);
  torpor_divider_model divider (.ring_clk, .vco_en, .div4_rstb, .div_rstb, .div2, .div4, .fb);

  // ===========================================================================
  // Assertions
  // ===========================================================================

  localparam real COMPLIANCE = 0.25;

  logic closed;
  assign closed = pump_en && !pfd_rst && !preset && !hold;

  // compliance, sampled every 20 ns while the loop is closed
  initial forever begin
    wait (closed && loaded);
    while (closed) begin
      real vctrl;
      vctrl = filter.vctrl_now();
      if (vctrl < COMPLIANCE || vctrl > vdd - COMPLIANCE)
        violation($sformatf("vctrl = %0.3f V outside the pump's compliance with the loop closed", vctrl));
      #(in_fs(20e-9));
    end
  end

  always @(band)
    if (!pfd_rst && $realtime > 0) violation("band changed with the loop closed");

  always @(posedge vco_en)
    if (!bias_en) violation("ring enabled without bias");

  always @(negedge pfd_rst)
    if (preset) violation("PFD released with the preset closed");

  always @(negedge pfd_rst)
    if (!div_rstb) violation("PFD released with the divider held");

  // ---------------------------------------------------------------------------
  // Power-up state
  // ---------------------------------------------------------------------------

  // The capacitors hold no charge at power-up, so both nodes start at vdd.
  task automatic power_up(real vctrl, real vcref);
    filter.start(vctrl, vcref);
    bias.power_down();
  endtask

endmodule
