// -----------------------------------------------------------------------------
// torpor_vco_model.sv    banded ring with the vco_bias pole
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_vco_model (
  input  logic       vco_en,
  input  logic       kick,
  input  logic       bias_ready,
  input  logic [2:0] band,
  input  logic       div_rstb,
  output logic       ring_clk,
  output logic       running
);

  import torpor_model_pkg::*;

  localparam real PI = 3.14159265358979;

  int  epoch = 0;
  real frequency_now = 0;

  always @(vco_en or bias_ready) epoch++;

  // The frequency is taken once a period from vctrl through the vco_bias
  // pole. Where the table gives 0 Hz the ring stops and no edge comes.
  initial begin
    int  started_epoch;
    real last_time, target, settled_weight, kicked;

    ring_clk = 1'b0;
    running  = 1'b0;
    wait (loaded);
    forever begin
      if (!(vco_en && bias_ready)) begin
        running  = 1'b0;
        ring_clk = 1'b0;
        wait (vco_en && bias_ready);
        continue;
      end

      // start-up
      started_epoch = epoch;
      // In the settling run's drive the ring's first rising edge comes a
      // whole period after release.
      if (steps_mode) begin
        wait (div_rstb);
        #(in_fs(0.5 / (ring_scale * frequency(band, filter.vctrl_now()))));
      end
      else begin
        // kick rises with vco_en and holds the first stage until it falls
        #1;
        wait (!kick || !(vco_en && bias_ready));
        kicked = now_s();
        #(in_fs(ring_start + ring_delay));
      end
      if (epoch != started_epoch && !steps_mode) continue;

      frequency_now = -1;
      last_time     = now_s();
      while (vco_en && bias_ready) begin
        target = ring_scale * frequency(band, filter.vctrl_now());
        if (!steps_mode && now_s() - kicked < wake_hold) target *= 1 + wake_error;
        if (target <= 0) begin
          running       = 1'b0;
          frequency_now = -1;
          #(in_fs(10e-9));
          continue;
        end
        running = 1'b1;
        if (frequency_now < 0) frequency_now = target;
        else begin
          settled_weight = $exp(-(now_s() - last_time) * 2 * PI * bias_pole);
          frequency_now  = target + (frequency_now - target) * settled_weight;
        end
        last_time = now_s();

        #(in_fs(0.5 / frequency_now)) ring_clk = 1'b1;
        #(in_fs(0.5 / frequency_now)) ring_clk = 1'b0;
      end
      running = 1'b0;
    end
  end

endmodule
