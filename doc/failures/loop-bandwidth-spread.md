# Loop bandwidth spread over corners

The model bench's first runs (schematic blocks, linear loop with the half-period sampling delay and the measured vco_bias pole) gave the figures below over every band and lock point from 320 to 480 MHz at 20 to 30 MHz references.

| Corner | Bandwidth (MHz) | Phase margin (deg) | Kvco at 480 MHz (MHz/V) | fu at 480 MHz (MHz) |
|---|---|---|---|---|
| typical | 1.091 to 2.075 | 58.76 | -439.5 | 1.684 |
| slow | 0.640 to 1.556 | 63.39 | -176.2 | 0.699 |
| fast | 1.804 to 2.785 | 52.12 | -554.5 | 2.457 |

The specification's 0.7 to 2.0 MHz allows a spread of 2.86 to 1, and the measured spread is 4.35 to 1. Two causes add up. The pump current hardly moves over corners (band 0 gives 23.2, 24.1 and 23.9 uA at typical, slow and fast), so the replica-derived Iu does not cancel the ring's corner shift. Within one corner the ring's gain is far from the planned 0.67 f per volt, because it flattens toward the low end of the window (at slow, band 1 falls from -450 to -112 MHz/V across the window).

No single change of the pump unit current, R1, C1 or C2 brings every lock point inside the range. Computed with the loop module on the measured values of all three corners, Iu times 0.88 or R1 times 0.87 centres the spread at 0.57 to 2.46 MHz with at least 55 degrees of margin. C1 only moves the zero, and a larger C2 costs margin (36 degrees at five times C2) before it narrows the spread. The spread itself needs a ring gain that varies less with vctrl and a pump current that falls at the fast corner.

The band table was then cut to the control window's ends and middle, because it took three quarters of the bench's CPU time and the sign-off run measures it at six conditions. The local gain is then the slope of a parabola through those three points, which reads the spread a little wider: 1.23 to 2.23 MHz at typical, 0.61 to 1.66 MHz at slow and 2.13 to 2.90 MHz at fast, with at least 51.1 degrees of margin (model bench, schematic blocks).
