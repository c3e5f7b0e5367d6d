# The ring's supply pushing

The ring and its bias follow vdd. C1 and C2 of loop_filter return to vdd, so above the loop bandwidth vctrl keeps a fixed offset from vdd while the ring's currents and vref move with the supply. The vco bench measures this in the band that holds 480 MHz at the corner, at the lock point found from its own band sweep. The whole supply (bias_gen, vco_bias, the four stages, out_buffer and the kit buffers) is set 2.5 % below and above the corner's vdd, with vctrl held at the lock point's offset from vdd, and `supply_pushing_mhz_per_v` is the larger of the two half-step slopes. The same runs with vctrl held to ground give `supply_pushing_ground_mhz_per_v`. `ripple_spur_dbc` is the sideband that 5 mV of ripple at a 20 MHz reference gives from the first figure, 20·log10(K·5 mV / (2·20 MHz)). Row `supply_pushing` holds the first figure to at most 60 MHz/V.

Three attempts did not meet the row at every corner, and the third, which comes nearest, loses the band hold. The ring in the tree is therefore unchanged, and the row is missed at every corner.

## 1. Present ring

The figures below are from `signoff sim signoff/torpor_clock.toml vco --corner C` (and `signoff/crossings.toml` at slow_cold) on the netlists of e696e2b, schematic.

| Corner | Band, lock point | supply_pushing (MHz/V) | supply_pushing_ground (MHz/V) | ripple_spur (dBc) |
|---|---|---|---|---|
| typical | 1, 0.656 V | 217.5 | 596.2 | -31.31 |
| slow | 0, 0.587 V | 269.3 | 578.5 | -29.46 |
| fast | 3, 0.715 V | 203.9 | 588.4 | -31.87 |
| slow_cold crossing | 0, 0.461 V | 436.0 | 760.2 | -25.27 |

## 2. Where the gain comes from

Each group of devices was given its own supply in a scratch copy of the vco level, and that supply alone was raised by 15 mV (typical, band 1, vctrl held to ground at 0.656 V, schematic). The groups add up to the whole supply's figure within 1 %.

| Group | MHz/V |
|---|---|
| bias_gen (ibias_vco rises 30 %/V, with bias_gen's core current) | 93.4 |
| I0 mirror (M7, M8) | 101.3 |
| control mirror (M35 to M37) | 55.3 |
| V-to-I followers and pair tail | -1.8 |
| vref divider | 192.6 |
| stages and their replica | 161.1 |
| out_buffer and kit buffers | -0.7 |
| whole supply | 601.9 |

vctrl itself gives about -380 MHz/V (the difference of the two measures), so the vdd/2 divider cancels about half of the current sources' 410 MHz/V when vctrl follows vdd. A reference that follows vdd exactly therefore makes the figure worse until the current sources are mended.

The stages' share is the tail mirror. In a DC sweep at vgs = 0.475 V, one 64 um / 0.5 um sg13_lv_nmos tail rises 42 %/V from 0.40 V to 0.45 V of drain, and the same device at 1 um still rises 31 %/V. The vbn diode has its drain at its gate while every tail's drain follows vdd, so a longer tail helps little. The I0 reference mirror M6 (4 um long, drain at p0) shows the same effect at 25 %/V.

## 3. Attempts

Attempts 1 and 2 and the first runs of attempt 3 were measured on a scratch deck of the vco level on its own bias_gen, whole supply 2.5 % either side, vctrl at the present lock point's offset from vdd (schematic). This deck gives 217.0 MHz/V for the present ring at typical, against 217.5 from the bench.

| Attempt | Change | typical | slow | fast (MHz/V) |
|---|---|---|---|---|
| 1 | vref = vdd - I·R: R1 45.5 um of rppd from vsw to a 1:1 NMOS mirror of nref (M42), R2 removed, C24 returned to vdd | 285.2 | | |
| 2 | attempt 1, with M6 cascoded (M43, gate at 0.61 V from M44 and M45) | 197.0 | | |
| 2 | and the tails, vbn diode and replica tail at 1 um (four times the area) | 172.7 | 198.6 | 150.1 |
| 2 | and M25 cascoded (M46), tails at 1 um | 129.4 | | |
| 3 | M6 and M25 cascoded, tails at 0.5 um, the vbn diode's drain held at the replica tail's node (cascode M47, 256 um / 0.26 um, gate from a level diode M48 on rtail fed by M49) | 46.2 | 118.4 | 86.3 |
| 3 | and M7 and M8 twice as wide (128 um and 1,024 um by 4 um) | | 49.5 | 86.3 |

In attempt 3 the vbn diode carries its current at the tails' drain voltage, so the tail mirror's ratio no longer moves with vdd: the tail current at typical moves 0.8 % in a 30 mV step, against 2.5 % with attempt 1. Its last form has R1 at 41 um, so that vref sits at 0.60 V at typical, and M48 and M49 four times as wide, so that the level on rtail is stiff enough for the bias pole. It was run through the vco bench and the drift bench themselves with its netlist in place of the tree's (schematic).

| Figure | typical | slow | fast |
|---|---|---|---|
| supply_pushing (MHz/V, at most 60) | 68.6 | 55.0 | 99.8 |
| supply_pushing_ground (MHz/V) | 450.5 | 433.3 | 523.1 |
| ripple_spur (dBc) | -41.33 | -43.25 | -38.08 |
| band holding 480 MHz, lock point | 1, 0.503 V | 0, 0.540 V | 2, 0.618 V |
| kvco of that band (MHz/V) | -390.2 | -373.9 | -424.5 |
| band_low, band_high (MHz) | 163.52, 643.02 | 143.15, 552.52 | 211.48, 808.66 |
| band_overlap (%) | 22.20 | 17.84 | 23.56 |
| bias_pole (MHz, at least 100) | 148.5 | 104.3 | 172.7 |
| drift_margin_pct (%, at least 0) | -14.63 | not run | not run |

The drift bench at slow and fast, the vco bench at the slow_cold crossing and the run with 40 fF more on each ring node were not made for attempt 3, as it already misses the row at typical and fast and the band hold at typical.

The bias pole at slow is set by the load on vbn and pc. An AC run of the pole deck at slow gives 147.2 MHz for the present ring and 90.5 MHz for attempt 3 with M48 and M49 at their first size, where the level diode on rtail, loaded by M47's gate, rolled off at about 50 MHz. The same deck gave 110.1 MHz with M8 back at 512 um (but then 140 MHz/V of pushing at slow), 98.7 MHz without M46 and 97.7 MHz with M47 half as wide. A level taken from a PMOS diode below vdd in place of rtail gave 116 MHz but 146 MHz/V at slow, because it does not follow the replica's own tail.

At fast the rest of the gain is split as follows (split-supply runs on attempt 3, band 2 at 0.623 V, vctrl held to ground): bias_gen 47.3, I0 mirror 30.3, control mirror 19.3, followers -22.2, stages and replica 75.9, vref against vctrl -47.0 MHz/V. bias_gen's share is about the same at every corner (41 to 47 MHz/V).

The drift bench holds vctrl at vdd/2 plus an offset, so with vref = vdd - I·R a band's centre moves about 4 % more between 1.14 V and 1.26 V than the supply gain alone gives. I·R also falls with ibias_vco when hot, and the ring then runs faster hot. With attempt 3 at typical, band 3 at vdd/2 ran at 287.5 MHz at -40 C and 1.14 V and at 355.5 MHz at 125 C and 1.14 V (1.24 times, against 1.10 times for the present ring), so the band hold fell from -3.40 % to -14.63 %. A reference resistor with part of its length in rsil would give I·R the opposite slope.

Other changes that were tried and not kept, at typical unless stated:

- M35 and M36 at 1 um, twice as wide: 5 MHz/V lower.
- M16 at the stage pair's current density (48 um): 2 MHz/V lower, and 35 MHz/V higher with attempt 3.
- Tails, vbn diode and replica tail twice as wide at 0.5 um: 41 MHz/V higher, because the weaker inversion raises the tail's output conductance.
- A PMOS cascode on M8 biased from a PMOS diode: M8 left saturation at slow and the ring current fell by 30 %.
- A PMOS cascode on MP2 in bias_gen's core: the core current still rose 0.85 % in a 30 mV step.
- An NMOS cascode on MN2 in bias_gen's core, its gate at 0.43 V from a long diode: the core current rose 0.28 % in a 30 mV step and ibias_vco 0.68 %, but the core fell 18 % at its nominal point, which would move every pump current, so it was not carried on.

A regulated supply for the ring and its bias was not tried. It needs a voltage reference that bias_gen does not have (vmid is vdd/2), and its dropout at ss, -40 C and 1.14 V has not been measured.

## 4. What is left

- bias_gen's core current rises 30 %/V, and ibias_vco with it. In attempt 3 this is 41 to 47 MHz/V at every corner, after the part that vref = vdd - I·R cancels, which is more than the row is missed by at typical (8.6 MHz/V) or fast (39.8 MHz/V). On attempt 3, a cascode on MN2 with its gate at 0.95 V from two long NMOS diodes (MN2's drain then at 0.62 V, the core current within 2 % of today's) gave 57.1 MHz/V at typical and 91.7 MHz/V at fast on the scratch deck, so ibias_vco still rose 0.7 % in a 30 mV step through MK1 and MT2. Those two, and the pump currents that the core also sets, are the next step there.
- The stages and replica still give 76 MHz/V at fast, where the level on rtail tracks the stage tails least well.
- vref's offset from vdd must not fall when hot, or the band hold is lost (section 3).
- band_temperature_hold is unchanged at -3.40, -12.72 and -1.39 % at typical, slow and fast in the tree, because no attempt landed.
