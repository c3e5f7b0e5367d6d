# vco: tail current source in triode

With a 6 µm / 0.18 µm input pair the on-side device needed about 0.9 V of gate drive at the peak of the swing, so the tail node stayed between 0.17 and 0.29 V at typical and lower at slow (transient of the ring alone, schematic).
The tail mirror then acted as a resistor, and the stage current moved by only ±13 % when its vbn diode current moved by ±25 %, which cut the oscillator gain.
Widening the pair to 16 µm at minimum length raised the band 0 gain at typical from 0.50 to 0.62 f per volt, and the slow corner from 0.67 to 0.74 of the typical frequency (vco bench, runs `v4` and `v5`, schematic).
The pair is now 12 µm at minimum length and the tails are 32 µm / 0.5 µm at four times the vbn diode.
