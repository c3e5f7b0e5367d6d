// -----------------------------------------------------------------------------
// torpor_sync.sv    two-flop synchronisers
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= '0;
      out   <= '0;
    end else begin
      first <= in;
      out   <= first;
    end

endmodule

// ---------------------------------------------------------------------------
// Asynchronous assertion, release on the second clock edge
// ---------------------------------------------------------------------------

// out_n falls as soon as in_n falls, with no clock, and rises two edges
// after in_n has risen.
module torpor_reset_sync (
  input  logic clk,
  input  logic in_n,
  output logic out_n
);

  logic first;

  always_ff @(posedge clk or negedge in_n)
    if (!in_n) begin
      first <= 1'b0;
      out_n <= 1'b0;
    end else begin
      first <= 1'b1;
      out_n <= first;
    end

endmodule
