# Band hold with the second-cut ring

The drift bench at typical (sign-off command, schematic, second-cut ring with bias_gen's first-cut core) was stopped by its 20-minute limit while it measured the tuning ends. Every band is chosen at one of the four conditions for one of the three targets, so each condition's run of tuning ends holds sixteen rings, which took over 12 minutes each on a loaded machine. The bench's limit is now 90 minutes. The survey of every band at vdd/2 did finish, and it shows that the row is still far from met.

The table below gives the survey's frequency of each band at vdd/2 (MHz) and ibias_vco at each condition.

| Band | -40 C, 1.14 V | -40 C, 1.26 V | 125 C, 1.14 V | 125 C, 1.26 V |
|---|---|---|---|---|
| 0 | 429.6 | 488.7 | 667.9 | 745.7 |
| 3 | 312.4 | 355.6 | 496.4 | 554.6 |
| 7 | 227.0 | 258.6 | 363.8 | 406.7 |
| ibias_vco (µA) | 15.00 | 15.65 | 27.56 | 28.57 |

A band's frequency at vdd/2 moves by a factor of 1.74 to 1.79 over the four conditions, against about 1.08 that a band's tuning can absorb. The reference is still nearly PTAT, because the compensated reference (vco-reference-temperature) cost the band_high row at slow and the ring's headroom at ss and -40 °C. The supply alone moves a band by 13 to 14 % between 1.14 V and 1.26 V at either temperature.
