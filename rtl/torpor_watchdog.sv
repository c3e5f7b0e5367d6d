// -----------------------------------------------------------------------------
// torpor_watchdog.sv    reference loss detector in the div4 domain
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_watchdog (
  input  logic       rst_n,
  input  logic       div4,
  input  logic       ref_toggle,
  output logic [5:0] idle,
  output logic       ref_lost
);

  import torpor_ctrl_pkg::*;

  logic [2:0] toggle_sync;
  logic       toggled;

  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n) toggle_sync <= '0;
    else        toggle_sync <= {toggle_sync[1:0], ref_toggle};

  assign toggled = toggle_sync[2] ^ toggle_sync[1];

  // ---------------------------------------------------------------------------
  // Idle count
  // ---------------------------------------------------------------------------

  // div4 rising edges since the last reference toggle, saturating
  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n)           idle <= '0;
    else if (toggled)     idle <= '0;
    else if (idle != '1)  idle <= idle + 6'd1;

  // ---------------------------------------------------------------------------
  // Loss flag
  // ---------------------------------------------------------------------------

  // The flag is kept for three reference edges after the reference returns,
  // so the reference domain surely samples it once.
  logic [1:0] returned;

  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n) begin
      returned <= '0;
      ref_lost <= 1'b0;
    end else if (toggled) begin
      if (ref_lost) begin
        returned <= returned + 2'd1;
        if (returned == 2'd2) begin
          ref_lost <= 1'b0;
          returned <= '0;
        end
      end
    end else if (idle == 6'(WATCHDOG_DIV4 - 1)) begin
      ref_lost <= 1'b1;
      returned <= '0;
    end

endmodule
