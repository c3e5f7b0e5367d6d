# Model bench stops in the cold start at slow

The model bench at the slow corner (sign-off command, band table and pump from the schematic) fitted the second-cut ring and then stopped in the real-number model's cold start at 20 MHz.
The model's compliance assertion fired at 13.99 µs with vctrl at 0.160 V and the loop closed, and the bench exited before the relock and the noise budget.
The search picked band 5, whose fitted gain at its 320 MHz lock point (0.4595 V) is only -89.5 MHz/V.
The same stop came back with every band frequency changed at random by 5e-5 or 3e-4 rms, so it belongs to the fitted blocks and not to the length of the band runs.

The next step is to follow vctrl through that acquisition in the model and to check band 5's table at slow against the vco bench.
Until then the slow corner gives no cold start, relock or jitter figure from this bench.

With the band plan of vco-band-plan (larger band bank, linear control current, C2 doubled) the same bench at slow locked in its cold start at 20 MHz in 14.575 µs and relocked with no band search (model, fitted to the schematic).
