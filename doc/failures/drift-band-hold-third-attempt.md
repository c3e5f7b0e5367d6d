# Band hold with an rsil-degenerated ibias_vco

The third attempt at band_temperature_hold changes one device. R7, the degeneration of the replica-overdrive source MT2 in bias_gen, is now 10.0 k of rsil (0.5 um by 715 um) in place of 12.2 k of rppd. rsil rises by about 3100 ppm/K, so ibias_vco now falls with temperature instead of rising. Its value at 125 C stays within 3.4 % of the rppd version at the slow corner and at fast with 125 C, where the band plan is bound. The drift bench at typical (schematic) moved from -21.21 % to -6.13 %, so the row is still missed. The supply step is now the larger part of what is left. The change is not in the landed design, which keeps 12.2 k of rppd, because the model, loop and noise runs were not repeated on it and the drift row at slow is likely to get worse (section 5).

## 1. Bias currents

DC operating points of bias_gen and vco_bias were run with vctrl at vdd/2 and vbn into its own diode without the stages (scratch runs, schematic). The table gives ibias_vco and the current into the vbn diode, which is I0 plus the control current, for both versions of R7.

| Process | Temperature | vdd | ibias_vco, rppd (uA) | ibias_vco, rsil (uA) | vbn current, rppd (uA) | vbn current, rsil (uA) |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.14 V | 18.31 | 26.52 | 690.7 | 909.0 |
| tt | -40 C | 1.26 V | 19.07 | 27.73 | 778.7 | 1036.5 |
| tt | 125 C | 1.14 V | 24.42 | 24.36 | 827.1 | 825.8 |
| tt | 125 C | 1.26 V | 25.35 | 25.29 | 931.7 | 930.2 |
| ss | 125 C | 1.14 V | 22.23 | 21.62 | 730.0 | 716.8 |
| ff | 125 C | 1.26 V | 27.60 | 28.54 | 1039.7 | 1062.4 |
| ff | -40 C | 1.26 V | 20.81 | 31.26 | 890.2 | 1203.2 |
| ss | -40 C | 1.14 V | 16.99 | 19.75 | 606.6 | 684.1 |
| ss | -40 C | 1.26 V | 17.75 | 25.16 | 689.6 | 908.0 |

At typical, ibias_vco falls by 8 % from -40 C to 125 C, against a rise of 1.33 times with rppd. The ratio of ff at 1.26 V to ss at 1.14 V, both at 125 C, grew from 1.24 to 1.32, because the sheet resistance of rsil spreads by 14 % over the corners against 10 % for rppd.

## 2. Drift bench at typical

The drift bench was run at typical on the changed schematic (`signoff sim`, 342 s of CPU). Its margins are given below.

| Target (MHz) | Band | Chosen at | Held at | Margin (%) |
|---|---|---|---|---|
| 320 | 5 | -40 C, 1.26 V | -40 C, 1.14 V | -4.96 |
| 400 | 3 | -40 C, 1.26 V | -40 C, 1.14 V | -2.57 |
| 480 | 2 | -40 C, 1.26 V | -40 C, 1.14 V | -6.13 |

The same run gives band 3 at vdd/2 and ibias_vco at the four ends, next to the figures of the second attempt.

| Condition | ibias_vco, rppd (uA) | ibias_vco, rsil (uA) | Band 3, rppd (MHz) | Band 3, rsil (MHz) |
|---|---|---|---|---|
| -40 C, 1.14 V | 18.31 | 26.52 | 278.3 | 340.6 |
| -40 C, 1.26 V | 19.07 | 27.73 | 317.6 | 393.4 |
| 125 C, 1.14 V | 24.42 | 24.36 | 353.9 | 353.5 |
| 125 C, 1.26 V | 25.35 | 25.29 | 397.8 | 397.3 |

The band now moves 1.17 times over the four ends, against 1.43 before. Temperature accounts for 1.038 at 1.14 V and 1.010 at 1.26 V. Supply accounts for 1.155 at -40 C and 1.124 at 125 C, and every worst case is now a band chosen at 1.26 V and held at 1.14 V. The frequency step follows the vbn current within about 1.5 % (+14.0 % at -40 C and +12.6 % at 125 C), so the ring adds little supply gain of its own at a fixed bias. At a fixed vbn current the ring runs about 1.14 times faster at 125 C than at -40 C.

## 3. Supply step

Longer mirrors were tried in DC operating points at typical and -40 C (scratch runs, schematic), each on top of the rsil R7. Every one left the vbn current's step from 1.14 V to 1.26 V between +13.6 and +14.0 %, so channel-length modulation of the mirrors is not the cause.

| Change | vbn current step, 1.14 V to 1.26 V |
|---|---|
| none | +14.0 % |
| M35 and M36 at 256 um / 1 um | +13.7 % |
| the same, with M29 and M30 at 1 um and twice as wide | +13.9 % |
| the same, with M7 and M8 at 4 um and twice as wide | +13.8 % |
| M4, M6, M23, M27 and M31 at 2 um and twice as wide | +13.6 % |

The cause is the pair tail M29, which works in triode. At typical, -40 C and 1.14 V its source-drain voltage is 0.16 V against a saturation voltage of 0.22 V. The follower shift, the pair's source-gate voltage of 0.58 V and the 0.14 V across the degeneration leave the tail about vdd/2 - 0.41 V. Its drain voltage therefore rises with the supply, by 34 mV for the 0.12 V step at -40 C, and the tail current by 13.6 %. M29 and M30 four times as wide still left the tail at the edge of saturation (0.136 V against 0.139 V) with +10.9 %, because the larger current raises ptail. That is why the wider tail of the second attempt gave the same step.

A supply-compensated ibias_vco was also tried in DC only. A resistor from the source of MT2 to vss draws a current that rises with vdd and is taken from MT2, so ibias_vco falls with supply.

| R7 (rsil, length) | Resistor to vss | vbn step at -40 C | vbn step at 125 C | vbn current, 125 C over -40 C, 1.14 V |
|---|---|---|---|---|
| 715 um | none | +14.0 % | +12.6 % | 0.908 |
| 365 um | 33 k of rppd | +9.3 % | +8.0 % | 0.938 |
| 200 um | 13 k of rppd | +5.3 % | +4.4 % | 0.960 |
| 400 um | 41 k of rhigh | +12.0 % | +7.4 % | 0.806 |

With rppd the supply step shrinks but the temperature part comes back, because the drawn current is flat in temperature and the ring's own 1.14 times then shows again. With rhigh (-2300 ppm/K) the temperature part overshoots, and ibias_vco at ff, 125 C and 1.26 V falls to that at ss, 125 C and 1.14 V (20.4 and 20.6 uA). None of these was run in the drift bench.

## 4. Band rows of the vco bench

The vco bench was run at slow and at fast on the changed schematic (`signoff sim`). The table compares its figures with those of the band plan before this change (schematic in both).

| Figure | slow, rppd | slow, rsil | fast, rppd | fast, rsil |
|---|---|---|---|---|
| band_low (MHz, at most 320) | 141.38 | 139.47 | 220.43 | 282.85 |
| band_high (MHz, at least 480) | 507.62 | 503.13 | 814.71 | 986.15 |
| band_overlap (%, at least 5) | 9.84 | 10.53 | 19.01 | 13.60 |
| dead points | 0 | 0 | 0 | 0 |
| bias_pole (MHz, at least 100) | 235.7 | 232.8 | 339.2 | 433.3 |
| band 0 at vdd/2 (MHz) | 453.67 | 448.80 | 703.22 | 871.15 |

Every row holds at both corners. Band 0 at vdd/2 reaches 427 MHz at slow with 5.1 % to spare, against 6.2 % before. The run at fast printed band 7 at vdd/2 only among the figures that the summary left off, and its folder was overwritten by the next run. From band 7 at vdd/2 + 0.225 V (282.85 MHz) and the ratio of 1.217 between vdd/2 and that point in bands 3 and 4 of the same run, band 7 at vdd/2 is about 344 MHz at fast, under the 360 MHz limit by about 4 %. This is derived, not measured. The cold fast ring now runs 1.24 times faster at vdd/2 than before, because ibias_vco there rose from 20.8 uA to 31.3 uA.

The vco bench was also run at fast with 125 C (`signoff sim ... --at temp=125`), where band 7 at vdd/2 binds the band plan.

| Figure | fast, 125 C, rppd | fast, 125 C, rsil |
|---|---|---|
| band_low (MHz, at most 320) | 287.37 | 292.35 |
| band_high (MHz, at least 480) | 940.14 | 951.86 |
| band_overlap (%, at least 5) | 9.50 | 9.10 |
| dead points | 0 | 0 |
| bias_pole (MHz, at least 100) | 251.0 | 254.9 |
| band 0 at vdd/2 (MHz) | 843.08 | 854.84 |
| band 7 at vdd/2 (MHz) | 339.79 | 344.75 |
| vco current, band 2 at vdd/2 (mA) | 9.510 | 9.694 |

Band 7 at vdd/2 stays under 360 MHz with 4.2 % to spare, against 5.6 % before. The two binding ends of the band plan have given up 1.1 % and 1.4 % of their margin to the wider process spread of rsil. The vco bench was not rerun at typical.

## 5. What is left

- The drift row was run at typical only. Its slow and fast corners were not run on this change.
- At ss, -40 C and 1.14 V, MT2 leaves saturation with the larger cold current (19.75 uA at 1.14 V against 25.16 uA at 1.26 V), so the supply step of ibias_vco there is +27 % against +4.5 % with rppd. The drift row at the slow corner will see it. A wider MT2 or a lower nref voltage must give it back its headroom.
- The next step for the supply part is a pair tail in saturation at the same tail current. The stack under it must be lowered by at least 0.1 V at ss, -40 C and 1.14 V, for example a wider pair or a larger follower shift. This changes the control current and the band plan, and the vco bench (bias pole and band rows) and the bias chain's noise estimate must be rerun on it.
- The bias chain's noise was not rerun. R7 sits ahead of the 80 kHz reference filter and no device was added between ibias_vco and the tails.
