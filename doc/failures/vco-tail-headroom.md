# vco: tail current source in triode

With a 6 µm / 0.18 µm input pair the on-side device needed about 0.9 V of gate drive at the peak of the swing, so the tail node stayed between 0.17 and 0.29 V at typical and lower at slow (transient of the ring alone, schematic).
The tail mirror then acted as a resistor, and the stage current moved by only ±13 % when its vbn diode current moved by ±25 %, which halved the oscillator gain.
The pair is now 12 µm at minimum length, which lifts the tail node by more than 0.2 V, and the tails are 32 µm / 0.5 µm at four times the vbn diode.
