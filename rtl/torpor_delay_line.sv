// -----------------------------------------------------------------------------
// torpor_delay_line.sv    lock window delay, about 2 ns
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_delay_line (
  input  logic in,
  output logic out
);

`ifdef SYNTHESIS

  // Five kit delay cells of about 0.4 ns each at typical. The flow must keep
  // them (dont_touch), because they carry no timing path of their own.
  logic [5:0] tap;
  assign tap[0] = in;

  for (genvar stage = 0; stage < 5; stage++) begin : chain
    (* keep *) sg13g2_dlygate4sd3_1 delay_cell (.A(tap[stage]), .X(tap[stage + 1]));
  end

  assign out = tap[5];

`else

  // One process carries both edges. With a delayed assignment for each edge,
  // falling edges of this line were lost in the closed loop under Verilator
  // 5.046, so the lock window stuck wide. The unit is 1 fs, because delays
  // are rounded to whole units there.
  parameter longint DELAY_FS = 2_000_000;

  longint fell_at;

  always @(negedge in) fell_at = $time;

  initial begin
    longint fell;
    out = 1'b0;
    forever begin
      @(posedge in);
      #(DELAY_FS);
      out = 1'b1;
      if (in) begin
        @(negedge in);
        fell = $time;
      end else begin
        fell = fell_at;
      end
      #(fell + DELAY_FS - $time);
      out = 1'b0;
    end
  end

`endif

endmodule
