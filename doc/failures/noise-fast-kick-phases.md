# Impulse-sensitivity kicks at fast leave part of the cycle unsampled

The model bench at fast (sign-off command, schematic, band 3 at 0.6611 V) stopped in the noise budget with "the kicks leave 0.75 rad of the cycle unsampled", against at most three kick steps (0.589 rad).
In that run the quiet copy of the ring ran at 481.31 MHz from 20 to 40 ns, 481.11 MHz from 100 to 200 ns and 480.86 MHz from 300 ns to the end.
The kicks are spaced from the lock deck's frequency, so over 32 kicks of five periods each the 0.06 % drift pushes the last phases about 0.55 rad short of a full turn.
With the lock deck at its full 60 ns (481.27 MHz from 30 to 60 ns) the same quiet waveform leaves 0.661 rad, so the stop does not depend on the lock deck's length.
No jitter figure exists at fast for the second-cut ring.

The ring's own drift over a few hundred nanoseconds at fast was the cause. Its source is the fall of the 2 ns start kick, which the copies used to start: it opens the bypasses of vco_bias's filters and leaves a small charge step on each, which then decays with the filters' microsecond time constants (vco-bias-wake-settling).
The noise decks now start each copy from unequal first-stage outputs (an initial condition) with kick held low, so the filters stay at their operating point.
Run again at fast on band 3 at 0.6611 V (tools/noise_budget.py with a 500 MHz/V gain, schematic, second cut before the band plan changed), the budget finished and gave 8.05 ps rms (estimate from .noise and the impulse sensitivity).
