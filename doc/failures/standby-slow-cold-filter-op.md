# Filter deck has no operating point at slow process, -40 C

The standby sweep of `make standby` at slow process, 1.14 V and -40 C failed in the model bench's filter deck, which measures R1, C1 and C2 with the core in its locked state. Neither its source-stepping attempt nor its fallback found an operating point: gmin stepping, source stepping and the transient operating point all failed, with ngspice naming node aband0, the band0 driver's output of the core instance. Without the filter values the model cannot be fitted there, so that run printed no relock figures.

The hold deck of the same run had finished and gave 1.21 pA into vctrl and 0.91 pA into vcref (band 1 at 0.4347 V), so the leakage at that crossing is known. The sign-off never reaches this crossing, because its slow corner is at 125 C.

No fix has been made. The deck holds the ring's stages at a balanced bias with the ring enabled, and a held-kick state or an operating point from a short transient are the candidates to try. Until then, slow at -40 C is a listed miss of the standby characterisation.
