# Loop bench and model bench after the new band plan

A clean-clone CI run of eb1aedb, the first on the new band plan, stopped the loop bench at every corner, and the model bench at fast with 125 C.

- At typical and fast the loop bench failed with "the pump sweep needs evenly spaced control points". The model bench's pump deck had become one dc sweep per band and state, which needs an even step, and the loop bench asks for its five control points, which are not evenly spaced. The sweep now runs on a millivolt grid that holds every control point (5 mV at slow) and picks them out.
- At slow the loop bench's band survey gave band 5 only 6 rising edges in its settled window, against 7. The new plan puts the slowest bands near 170 MHz at vdd/2 at slow, and the window was half of a 60 ns run. The survey now runs 80 ns and measures from 16 ns.
- At fast with 125 C the real-number model's cold start stopped on its compliance assertion, with vctrl at 1.119 V while the loop pulled in on band 7, which takes about 75 uA. Runs of the model binary on that run's parameters kept vctrl inside the compliance range from a C2 of 1.9 pF up, and not at 1.8 pF (1.011 V). C2 is now 38 um square, about 2.06 pF at fast with its loads; the loop module then gave at least 52.5 degrees of phase margin at the three corners.

The clean-clone CI run of 609e0b4 ran both benches to the end at every corner and condition.
