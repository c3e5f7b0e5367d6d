# vco_bias input switch starved the bias mirror

An operating point of the drift bench at slow (schematic, ring fed by bias_gen) gave 19.3 uA into vco_bias against 23.9 uA in the bias bench. The enable switch in series with the ibias diode of vco_bias was 2 um wide and dropped 0.44 V, which left 0.13 V across bias_gen's output mirror, so the mirror ran in triode. The bias bench missed it because its receiver is a bare diode. The switch is now 8 um in two fingers.
