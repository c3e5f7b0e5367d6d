# Recalibration lost in standby

A recalibration written in the reference cycle in which standby rose, or during standby, was dropped by the earlier logic. The request was a one-cycle pulse, and the sequencer served it only outside standby, so the wake check passed and no search ran. The logic bench's cases recal_with_standby and recal_in_standby (model, typical bands, 25 MHz) saw no band search after the wake.

The request is now kept pending until a preset or a start has run its course, and a pending request sends the wake to PRESET instead of the wake count. Both cases now run one search after the wake and lock on the nearest band (logic bench, model and RTL).
