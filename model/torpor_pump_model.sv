// -----------------------------------------------------------------------------
// torpor_pump_model.sv    pump, OTAs, preset and loop filter
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] band,
  input  logic       pump_en,
  input  logic       hold,
  input  logic       preset,
  input  logic       bias_ready
);

  import torpor_model_pkg::*;

  // up sinks from vctrl, because the ring's gain is negative. In standby the
  // filter floats and only the measured leakage flows.
  always @(up or dn or band or pump_en or hold or preset or bias_ready)
    if (loaded) begin
      real current;
      current = 0;
      if (pump_en && !hold) begin
        if (up) current -= icp_up[band];
        if (dn) current += icp_dn[band];
      end
      if (hold) filter.drive(current + leak_vctrl, leak_vcref, preset && bias_ready);
      else      filter.drive(current, 0, preset && bias_ready);
    end

endmodule
