# Noise budget decks without the stage's kick input

The model bench at typical (sign-off command, schematic) stopped in the noise budget with "no net for port kick" while it wrote the bias chain deck, so it printed no jitter figure.
The ring's stage gained a kick input in its second cut, and that deck connects the stages by port name.
The node noise deck has the same gap in another form. It copies the vco level's stage lines as they are, so the first stage's kick net had no driver there, and ngspice settled it at 0.446 V at typical (operating point of that deck, schematic).
That leaves the stage's 4 µm kick pulldown partly on while the node noise is taken.

Both decks now hold kick at 0 V, as in a running ring.
With that fix the noise budget at typical gives 11.04 ps rms from 10 kHz to 10 MHz at 480 MHz (model, estimate from .noise and the impulse sensitivity on the schematic, run on the block figures of the model bench's typical run).
No run before the fix gave a jitter figure for this ring.
