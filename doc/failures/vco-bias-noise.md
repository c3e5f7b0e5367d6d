# vco: control path noise above the phase noise budget

A .noise run of vco_bias with four stage loads at the slow corner (schematic) gave 73 pA/√Hz at 1 MHz in one tail current, against a gain of 0.48 mA/V from vctrl to that current.
With the band 0 gain of -339 MHz/V from the vco bench at slow, this is 150 nV/√Hz referred to vctrl and an estimated L(1 MHz) of -89 dBc/Hz, which misses the -103 dBc/Hz budget by 14 dB.
The estimate treats the noise as common to all four tails, and it is not a phase noise simulation.
The tails alone, with vbn from an ideal source, give about -107 dBc/Hz, and filtering the gates of the fixed current sources (nref and ptb) removes only 2.6 dB, so the noise comes from the whole chain of followers, pair and mirrors between vctrl and vbn.
Doubling every current in that chain and making the followers eight times larger gained only 1.1 dB, most likely because the fixed currents I0 and It carry most of the ring current and the flicker noise of their output devices reaches the tails directly.
No fix has been made yet. The candidates are a lower gm/I and much larger areas in the output devices of the fixed current sources, and a lower oscillator gain.
