# Bias bench's zero state after ibias_vco moved to the replica

Once ibias_vco came from a PMOS on the replica gate rep instead of the core's output mirror (vco-band-plan), the bias bench stopped at slow with "the core was not held in the zero state". Holding only the core gates pg and ng at their zero state left 1.57 uA in ibias_vco at the start of the restart run, 7 % of its 22.4 uA, because rep is a node of its own that the initial condition did not reach (bias bench at slow, schematic). Typical and fast happened to pass.

The restart run now also holds rep at vdd, which turns the ibias_vco branch off, so it shows that the core and the replica branch both leave the zero state. ibias_vco then restarted in 0.11 us at slow, 0.023 us at typical and 0.073 us at fast (bias bench, schematic).
