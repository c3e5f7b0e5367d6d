# Band plan for the ring's wiring margin

The drawn ring is expected to add about 40 fF to each of its eight nodes. With that load on the schematic of ac3fa02 (the kit's `cparasitic`, which follows the capacitance corner) the top band at slow_cold reached only 457.69 MHz at the window's end, 4.65 % under the 480 MHz of band_high, and band_overlap at slow_fast_passives was 3.42 % against 5 % (vco bench, schematic). One band plan was tried on ac3fa02 for both. It held every row of the vco bench at the three corners and the six crossings, except supply_pushing, which ac3fa02 misses at each of them as well, but it made the band hold over temperature worse and failed one case of the logic bench, so it was not landed.

## 1. Plan tried

The changes are listed in the following table. Capacitances are the cap_cmim values at the typical corner.

| Block | Devices | Before | Tried |
|---|---|---|---|
| vco_stage | loads M5 to M8 | 28 um / 0.26 um, 8 fingers | 42 um / 0.26 um, 12 fingers |
| vco_bias | replica loads M14, M15 | 56 um / 0.26 um, 16 fingers | 84 um / 0.26 um, 24 fingers |
| vco_stage | fixed capacitors C12, C19 | 10.257 x 12.821 um (199 fF) | 10.257 x 11.380 um (177 fF) |
| vco_stage | bit 0 capacitors C13, C20, switches 2 um | 7.170 x 7.170 um (78 fF) | unchanged |
| vco_stage | bit 1 capacitors C15, C22 and switches | 7.170 x 14.340 um (156 fF), 4 um | 7.170 x 15.490 um (168 fF), 4.32 um |
| vco_stage | bit 2 capacitors C17, C24 and switches | 14.340 x 14.340 um (311 fF), 8 um | 14.340 x 16.930 um (367 fF), 9.44 um |

The wider loads widen each band's tuning at high ring current. Alone, in scratch runs on the netlists of 529052d, they raised the overlap at slow_fast_passives from 3.64 to 6.94 %, but they also raised band 7 at vdd/2 at ff, 125 C and 1.26 V from 344.1 to 360.46 MHz, past the 360 MHz above which the search's limit of 32 counts in 256 ends in cal_fail. The smaller fixed capacitor raises the top band by about 7 % at slow_cold. The larger bit 1 and bit 2 capacitors bring band 7 back under 360 MHz, and they were sized so that the steps from band 1 to 2 and from band 3 to 4 match the step from band 0 to 1, which sets the overlap at slow_fast_passives. The sizes were found with the oscillator module on edited copies of the netlists (scratch runs, schematic) at the binding conditions, then run in the benches below.

## 2. Results

The vco bench was run on the plan's netlists, built from the edited schematics on top of ac3fa02, with `signoff sim signoff/torpor_clock.toml vco --corner C` at the three corners, with `--corner fast --at temp=125` for ff, 125 C and 1.26 V, and with `signoff sim signoff/crossings.toml vco --corner C --samples 0` at the six crossings. Every figure is from the schematic. The wired top band is the bench's `wiring_top_mhz`, and band 7 at vdd/2 is `band7_fmid_mhz`.

| Corner or crossing | band_low (MHz) | band_high (MHz) | band_overlap (%) | Wired top band (MHz) | Margin over 480 MHz (%) | Band 7 at vdd/2 (MHz) | bias_pole (MHz) | Dead points |
|---|---|---|---|---|---|---|---|---|
| typical | 191.89 | 752.27 | 15.20 | 670.24 | 39.63 | 233.27 | 212.8 | 0 |
| slow | 153.15 | 591.99 | 10.56 | 524.94 | 9.36 | 182.24 | 150.3 | 0 |
| fast | 275.35 | 1021.12 | 15.12 | 916.39 | 90.91 | 332.35 | 290.3 | 0 |
| fast at 125 C | 304.75 | 1031.86 | 9.13 | 929.38 | 93.62 | 354.69 | 176.1 | 0 |
| slow_cold | 127.45 | 548.42 | 18.65 | 484.66 | 0.97 | 160.25 | 235.2 | 0 |
| fast_hot_low | 283.37 | 965.24 | 9.56 | 868.97 | 81.04 | 330.78 | 167.6 | 0 |
| slow_fast_passives | 225.85 | 768.69 | 5.59 | 688.93 | 43.53 | 260.34 | 169.0 | 0 |
| fast_slow_passives | 184.70 | 765.82 | 18.24 | 679.98 | 41.66 | 229.23 | 249.8 | 0 |
| slow_cold_fast_passives | 194.57 | 736.00 | 13.03 | 657.31 | 36.94 | 235.82 | 281.2 | 0 |
| fast_hot_low_slow_passives | 195.11 | 741.14 | 12.51 | 660.15 | 37.53 | 233.34 | 145.8 | 0 |

The other benches that hold the ring were run once on the same netlists with `signoff sim signoff/torpor_clock.toml BENCH --corner C`. Their figures are given below, with the jitter an estimate from .noise and the ring's impulse sensitivity.

| Bench and corner | Figure | Plan tried | Limit |
|---|---|---|---|
| drift, typical | band_cover_ends (%) | 9.34 | at least 0 |
| drift, typical | band_temperature_hold (%) | -12.24 | at least 0 (listed miss) |
| wake, typical | wake_step at 125 C (mV) | 0.4392 | at most 5 |
| wake, typical | wake_ring_error at -40 C (%) | 0.13 | -1 to 1 |
| model, slow | jitter (ps, estimate) | 11.241 | at most 15 |
| model, slow | bandwidth (MHz) | 0.949 to 1.147 | 0.7 to 2.0 |
| model, slow | phase margin (deg) | 58.78 | at least 50 |
| logic, typical | failures, with the band tables made from the runs above | 1 | at most 0 |

## 3. Why it was not landed

On ac3fa02 as it stands, the drift bench at typical gives band_temperature_hold at -4.64 % (`signoff sim signoff/torpor_clock.toml drift --corner typical`, schematic), so the plan moves that listed miss 7.6 points further from its limit. Its worst target is 400 MHz, which the search now puts in band 4 at 125 C and 1.26 V and which must still be held at -40 C and 1.14 V. The plan holds the wired top band at slow_cold and band 7 at ff and 125 C only by a wider span, and with the overlap at slow_fast_passives bound as well, the extra span goes into the middle steps. At vdd/2 at typical the ratio from band 3 to band 4 grew from 1.144 to 1.216 and the one from band 1 to band 2 from 1.188 to 1.215 (vco bench at typical on ac3fa02 and on the plan), while each band still tunes about 1.40 to 1 over the window on ac3fa02 and 1.41 to 1 on the plan. A target that lands near a band's edge at one end of the temperature and supply range is then held with less room at the other end.

The logic case that failed, `jump_30mhz_plus_10`, is a 10 % step of a 30 MHz reference in lock. With the new band tables vctrl reached 0.242 V, under the pump's compliance of 0.25 V, and six model assertions fired. The same bench passes all 67 cases with the band tables of ac3fa02 (`signoff sim signoff/torpor_clock.toml logic --corner typical`).

The margins that the plan does reach are small as well: 0.97 % for the wired top band at slow_cold and 1.5 % under 360 MHz for band 7 at ff, 125 C and 1.26 V, with an overlap of 5.59 % at slow_fast_passives.

## 4. What is left

On a70197c, with I0 at 32 ibias, the overlap at slow_fast_passives is 5.56 % and holds, while the wired top band reaches 442.75 MHz at slow_cold and 475.10 MHz at the slow corner ("torpor-clock block benches at the range crossings", section 11). What the plan lacks is tuning per band at high ring current, or a narrower spread between the two ends that bind the span. Loads twice as wide (56 um, with 112 um replica loads, on top of the plan, scratch runs) raised the overlap at slow_fast_passives to 7.29 % and at typical from 15.20 to 16.98 %, but they raised band 7 at ff, 125 C and 1.26 V to 362.56 MHz and lowered the top band by about 3 %, which the span would have to make up again. A narrower spread of ibias_vco over the passives was not tried. It would move both binding ends toward each other, because slow_cold has the slow passives and ff at 125 C the fast ones. It would also lower the current at slow_fast_passives, where the tuning narrows. In the scratch runs ibias_vco was 24.3 uA at slow_cold, 28.7 uA at ff, 125 C and 1.26 V, and 30.8 uA at slow_fast_passives.
