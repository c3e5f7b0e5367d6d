# Transistor loop too slow for one run

A 0.3 us run of the whole transistor loop at typical (schematic, about 380 MOS devices) took 195 CPU seconds, 8386 accepted time points at 4.7 ms an iteration. The 8 us that the 2 ns phase error and the 1 % frequency step need would take about 90 CPU minutes at each corner, past the 30 minutes that the specification allows for one run. The loop bench is split as the specification allows. The settling run has a behavioural oscillator and divider fitted to the oscillator points of the same corner, with the PFD, pump, OTAs, preset, filter and bias on transistors. The transistor run has every block on transistors, started in lock, and shows the count and the sign of the correction.
