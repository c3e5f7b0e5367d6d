# vco bench past its time limit at the cold crossing

The vco bench at ss, -40 °C and 1.14 V (sign-off command, schematic) was stopped by its 20-minute limit in band 7, with bands 0 to 6 measured. At the cold end the slowest control point runs near 95 MHz while the fastest runs near 380 MHz, and each band's transient holds its five points with the step of the fastest one over nine periods of the slowest, so a band there takes two to three times the CPU of one at typical. At typical the bench took 819 CPU seconds. The bench's limit is now 45 minutes.
