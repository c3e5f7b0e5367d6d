# Impulse-sensitivity kicks at fast leave part of the cycle unsampled

The model bench at fast (sign-off command, schematic, band 3 at 0.6611 V) stopped in the noise budget with "the kicks leave 0.75 rad of the cycle unsampled", against at most three kick steps (0.589 rad).
In that run the quiet copy of the ring ran at 481.31 MHz from 20 to 40 ns, 481.11 MHz from 100 to 200 ns and 480.86 MHz from 300 ns to the end.
The kicks are spaced from the lock deck's frequency, so over 32 kicks of five periods each the 0.06 % drift pushes the last phases about 0.55 rad short of a full turn.
With the lock deck at its full 60 ns (481.27 MHz from 30 to 60 ns) the same quiet waveform leaves 0.661 rad, so the stop does not depend on the lock deck's length.
No jitter figure exists at fast for the second-cut ring.

The ring's own drift over a few hundred nanoseconds at fast is the cause, and its source (vco_bias filters or bias_gen) was not traced.
The next step is to find that slow pole, or to space the kicks from the period that the quiet copy shows once it has settled.
