// -----------------------------------------------------------------------------
// torpor_bias_model.sv    bias_gen start-up
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_bias_model (
  input  logic bias_en,
  output logic bias_ready
);

  import torpor_model_pkg::*;

  // The core of bias_gen stays on in standby, so only the first start after
  // power-up takes bias_start.
  bit started = 0;

  initial begin
    bias_ready = 1'b0;
    forever begin
      wait (bias_en);
      if (!(started || steps_mode)) #(in_fs(bias_start));
      if (bias_en) begin
        started    = 1;
        bias_ready = 1'b1;
      end
      wait (!bias_en);
      bias_ready = 1'b0;
    end
  end

  task automatic power_down();
    started    = 0;
    bias_ready = 1'b0;
  endtask

endmodule
