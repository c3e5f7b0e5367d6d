# Ring held in a common-mode latch at ss and -40 C

With the second-cut vco_bias, the ring at ss, -40 °C and 1.14 V (points of the shared oscillator module, schematic, bias_gen feeding the ring) gave no clk_out edge in band 0 at 0.25 V and at vdd/2 - 0.225 V, and ran at 320 MHz at vdd/2. With a temperature-compensated ibias_vco, which gives 19 µA there instead of 12.9 µA, four of five points in bands 0 and 7 gave no edge.

The operating point of a dead ring showed the stage outputs alternating between 0.56 V and 1.11 V around the ring. A stage's output common mode is vdd less the load's source-gate voltage at half the tail current, and at ss and -40 °C it fell below the input pair's gate-source voltage plus the tail's saturation voltage. The next stage's tail then starved and its outputs rose, so the four stages held each other in a static common-mode state instead of oscillating.

The symmetric loads are now 28 µm / 0.26 µm and the replica loads 56 µm / 0.26 µm. The longer channel has a lower threshold in this process, which raises the output common mode at the same current. With it every point in bands 0 and 7 from 0.25 V to vdd - 0.25 V ran at ss, -40 °C and 1.14 V, at 377.6 MHz at 0.25 V and 88.3 MHz at vdd - 0.25 V. An input pair of 24 µm / 0.26 µm had the same effect but slowed the ring more.
