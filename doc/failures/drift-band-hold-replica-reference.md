# Band hold with the replica-overdrive ibias_vco

With the band plan of the second-cut ring (ibias_vco from the replica overdrive, larger band bank, 0.3 k degeneration in vco_bias), the drift bench at typical (schematic) still misses band_temperature_hold. Its worst margin rose from -53.8 % to -21.21 %. Every target is chosen at one end of temperature and supply and lost at the opposite end, as the table shows.

| Target (MHz) | Band | Chosen at | Held at | Margin (%) |
|---|---|---|---|---|
| 320 | 2 | -40 C, 1.14 V | 125 C, 1.26 V | -20.45 |
| 400 | 3 | 125 C, 1.26 V | -40 C, 1.14 V | -18.27 |
| 480 | 2 | 125 C, 1.26 V | -40 C, 1.14 V | -21.21 |

The same run gives band 3 at vdd/2 and the reference current at the four ends.

| Condition | ibias_vco (uA) | Band 3 at vdd/2 (MHz) |
|---|---|---|
| -40 C, 1.14 V | 18.31 | 278.3 |
| -40 C, 1.26 V | 19.07 | 317.6 |
| 125 C, 1.14 V | 24.42 | 353.9 |
| 125 C, 1.26 V | 25.35 | 397.8 |

The band moves 1.43 times between the cold low-supply end and the hot high-supply end, while it tunes about 1.4 times over the whole control window. Temperature accounts for 1.27 of the move and supply for 1.14.

The reference current still rises 1.33 times from -40 C to 125 C, and the ring runs faster hot at a fixed current. The supply step reaches the ring through channel-length modulation of the PMOS sources hung from vdd. A DC operating point of vco_bias at -40 C with vctrl at vdd/2 (scratch run, schematic) gave, for vdd from 1.14 V to 1.26 V, +4.1 % of ibias_vco, +7.6 % of I0 through M8, +10.3 % of the pair tail M29 and +16.6 % of the control mirror output M36. A pair tail four times wider (with its diode) gave the same supply step in the same DC runs, so the tail's headroom is not the cause.

The next step is a reference current that falls with temperature by about a quarter over the range, and less supply gain in the control mirror and I0 (longer M36, or a cascode where the headroom at ss and -40 C allows it). Both change the bias pole and the bias chain's noise, and the vco and model benches must be rerun on them.
