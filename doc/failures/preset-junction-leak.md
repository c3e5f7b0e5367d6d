# Preset leakage onto vcref

The first preset drew its inner transmission gate with a 32 um PMOS, and the pump bench's standby run gave a hold leakage of 2.3 nA at typical and 2.6 nA at fast (125 C, schematic), half of the budget for every block on the filter. A run of the preset alone showed that the open T-switch leaked the same with vdump exactly at vcref, so the follower's offset was not the cause. The leakage is the PMOS drain junction on vcref, about 70 pA per um of width at 125 C, while the NMOS junction adds almost nothing. The inner gate is now a 24 um NMOS with a 2 um PMOS, which gives 0.33 to 0.36 nA at the three corners, and C1 still presets from vdd to within 2 mV of vmid in 0.48 us at slow.
