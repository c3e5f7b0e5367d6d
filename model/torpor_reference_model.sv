// -----------------------------------------------------------------------------
// torpor_reference_model.sv    reference clock source for the testbenches
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_reference_model (
  output logic ref_clk
);

  import torpor_model_pkg::*;

  real period_s   = 50e-9;
  bit  stopped    = 0;
  real last_edge  = 0;
  int  edge_count = 0;

  initial begin
    ref_clk = 1'b0;
    forever begin
      if (stopped) begin
        ref_clk = 1'b0;
        wait (!stopped);
      end
      #(in_fs(period_s * 0.5)) ref_clk = 1'b1;
      last_edge = now_s();
      edge_count++;
      #(in_fs(period_s * 0.5)) ref_clk = 1'b0;
    end
  end

  task automatic set_frequency(real hertz);
    period_s = 1.0 / hertz;
  endtask

  task automatic stop();
    stopped = 1;
  endtask

  task automatic restart();
    stopped = 0;
  endtask

endmodule
