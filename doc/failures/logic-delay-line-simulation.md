# Lock window stuck wide in Verilator

The first closed-loop runs of the model (typical bands, 20 and 30 MHz) never declared lock, although the ring sat at the target with PFD pulses of 270 ps. The behavioural delay line of the lock window, written as one delayed assignment for each edge, lost its falling edge when the PFD model cleared up and dn together, so the window flop kept reading a wide pulse. An isolated test of the same line in Verilator 5.046 did not show it. The line is now one process that delays both edges, and every model delay is a whole number of femtoseconds, because Verilator rounds a delay to whole time units. The synthesised line is the chain of kit delay cells and is not affected.
