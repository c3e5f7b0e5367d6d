# Logic: reset or enable with standby held passed through the start state

With standby held high, a release of rst_n or a write of enable sent the sequencer from off into start for one or two reference edges, before it saw standby and went to the standby state. bias_en and preset rose, and preset then stayed high through standby, although the core in standby must have bias_en low and preset as it was. Two things let this happen. The off state started on its first edge without looking at standby, so an enable written in standby started the core at once. After a reset, the standby synchroniser was itself held in reset, so it read low for the first two edges out of reset whatever the pin's level.

## Fix

- The off state waits while the sequencer sees standby, with the core at its standby levels (bias_en, preset, vco_en, kick and pump_en low, presetb and hold high). The start begins on the third rising reference edge after standby falls, as a wake does, and runs a normal cold start with a band search.
- The standby synchroniser has no reset, so a standby held through rst_n is seen on the first edge out of reset. With standby low, the start still comes on the third rising edge after rst_n rises.
- The clock gate shuts in off with standby high, as it does in the standby state.

## Cases

The following logic bench cases cover it (model and RTL, typical bands, 25 MHz).

| Case | What it runs |
|---|---|
| reset_in_standby | rst_n released with standby high, then standby held for 1, 2, 3, 4, 6 and 125 edges. No rise of the core's controls with standby high, the gate shut over 2 us of the long hold, start on the third edge after standby falls, lock within 20 us with one search. |
| enable_in_standby | Disable while locked and then standby, or standby from lock and then disable, followed by a write of enable with standby high. The same checks, with the gate shut for 3 us after the enable. |

On the earlier logic both cases fail, with bias_en and preset rising and the sequencer in the standby state when standby falls. Both now pass, and so do the other 65 cases of the logic bench.
