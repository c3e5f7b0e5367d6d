# Relock droop of the model moves with the last digits of the band table

When the model bench's band runs were shortened, relock_droop_mv at typical went from -1.143 to -1.188 mV (real-number model, fitted to the schematic band table), while every band frequency moved by 0.03 % or less.
Replaying the relock with one group of parameters changed at a time put nearly all of the change on the band table (-1.185 mV with only the table changed).
Random changes of 5e-5 rms on every frequency of the typical table, about what moving the settled window of a band run changes, gave droops from -0.73 to -1.21 mV and cold starts of either 14.525 or 14.725 µs.
The relock time, the band searches and the wake count did not move.

The path from the table to the droop was not traced further.
The droop cannot be held to 1 % across any change of the band runs, so a comparison of two runs must allow for that spread.
No change has been made to the figure.
