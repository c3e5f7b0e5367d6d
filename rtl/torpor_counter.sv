// -----------------------------------------------------------------------------
// torpor_counter.sv    div4 edge counter for band search and wake
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_counter (
  input  logic       rst_n,
  input  logic       div4,
  input  logic       window,
  input  logic [5:0] idle,
  output logic [9:0] count,
  output logic [5:0] longest,
  output logic       done
);

  function automatic logic [9:0] step(input logic [9:0] value);
    return (value == 10'd1023) ? value : value + 10'd1;
  endfunction

  // ---------------------------------------------------------------------------
  // Window into each div4 polarity
  // ---------------------------------------------------------------------------

  // Each polarity has its own synchroniser, so the window opens and closes
  // at half-period resolution and odd counts occur. With one polarity only,
  // counts are even and the wake limit moves by a whole count.
  logic [3:0] rise_window;
  logic [2:0] fall_window;

  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n) rise_window <= '0;
    else        rise_window <= {rise_window[2:0], window};

  always_ff @(negedge div4 or negedge rst_n)
    if (!rst_n) fall_window <= '0;
    else        fall_window <= {fall_window[1:0], window};

  // ---------------------------------------------------------------------------
  // Edge counts
  // ---------------------------------------------------------------------------

  logic [9:0] rise_count, fall_count;

  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n)              rise_count <= '0;
    else if (rise_window[1]) rise_count <= rise_window[2] ? step(rise_count) : 10'd1;

  always_ff @(negedge div4 or negedge rst_n)
    if (!rst_n)              fall_count <= '0;
    else if (fall_window[1]) fall_count <= fall_window[2] ? step(fall_count) : 10'd1;

  logic [10:0] total;
  assign total = rise_count + fall_count;
  assign count = total[10] ? 10'd1023 : total[9:0];

  // ---------------------------------------------------------------------------
  // Longest wait for a reference toggle
  // ---------------------------------------------------------------------------

  // A reference that stops during the window stretches it, which shows as a
  // long gap between toggles against the count's own rate.
  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n)              longest <= '0;
    else if (rise_window[1]) longest <= (rise_window[2] && longest > idle) ? longest : idle;

  // ---------------------------------------------------------------------------
  // Done flag
  // ---------------------------------------------------------------------------

  // Raised one rising edge after the window closes, so the falling-edge count
  // has closed too. Both counts are held until the next window.
  always_ff @(posedge div4 or negedge rst_n)
    if (!rst_n)                                done <= 1'b0;
    else if (rise_window[1])                   done <= 1'b0;
    else if (rise_window[3] && !rise_window[2]) done <= 1'b1;

endmodule
