# The ring over the whole temperature range

At ss, -40 C and 1.14 V the top band reached only 419.98 MHz (vco bench at the slow_cold crossing, schematic; see vco-slow-cold-top-band.md). The cause was ibias_vco, which rose 1.33 times from -40 C to 125 C, so the ring was slowest cold. The same cause left band_temperature_hold at -21.2, -23.6 and -22.8 % at typical, slow and fast. This cut makes the ring's current temperature-compensated, and it is the fourth recorded attempt at the band hold. It covers 320 to 480 MHz at every temperature and supply end of every corner. The band hold is still missed.

## 1. Changes

| Block | Change | Reason |
|---|---|---|
| bias_gen | R7, which degenerates MT2, is 10 k of rsil (0.5 um by 715 um) in place of 12.2 k of rppd | rsil rises about 3100 ppm/K, so ibias_vco falls 8 % from -40 C to 125 C at typical, where it rose 1.33 times |
| bias_gen | MW3 from 2 um to 8 um | with rsil alone, MT2 left saturation at ss, -40 C and 1.14 V (0.032 V across it against 0.136 V needed) and ibias_vco there was 19.75 uA against 25.16 uA at 1.26 V |
| vco_bias | the reference diode M4 and its mirrors M6, M23, M27 and M31 16 times larger in area (4 um long, 8 um fingers) | lowers nref, which gives MT2 its headroom, and cuts the supply step of I0: with a 1 um M6, whose drain follows vdd, I0 rose about 5 % more than ibias_vco from 1.14 V to 1.26 V |
| vco_bias | M28's drain into a new NMOS mirror (M40, M41) that takes its current out of vbn; tail 22 ibias in place of 44; I0 34 ibias in place of 16; degeneration 0.55 k a side in place of 0.3 k | vbn now carries I0 + I(M11) - I(M28), which is I0 at the centre of the window whatever the tail carries. The tail works near triode, so its current rose with the supply, and its noise reached vbn; both cancel at the centre now |
| vco_bias | M24 and M25 at 128 um / 1 um, M7 and M8 at 64 um / 4 um and 512 um / 4 um, C18 at 80 um square | flicker of the control mirrors and of I0, and R6's noise (finding D11) |
| vco_bias, vco_stage | the vbn diode M12, the replica tail M17 and every stage tail M3 twice as wide; the stage's input pair M1 and M2 at 24 um | with the first-cut stage, the larger cold current left the ring at ss, -40 C and 1.14 V in a common-mode state for 10 to 15 ns after kick, with a tail node of 0.13 V |
| vco_stage | Cu 6 % larger (band capacitors 7.17 um and 14.34 um sides) | band 7 at vdd/2 must stay under 360 MHz at ff, 125 C and 1.26 V, where the search's limit of 32 counts in 256 ends in cal_fail |
| out_buffer | the self-biased amplifier (M1 to M6) twice as wide | at ss, -40 C and 1.14 V with the fast passives the ring ran at 714 MHz with 0.76 V of swing in band 0 at 0.25 V, and the first-cut amplifier gave no edge, so the vco bench found two dead points there |
| flow | div2 period 1.9 ns at fast and 3.2 ns at slow, from 2.2 and 3.5 ns | the fastest band rose from 813 to 967 MHz at fast and from 507 to 550 MHz at slow |

## 2. Results

Every figure below is from `signoff sim signoff/torpor_clock.toml BENCH --corner C` on the changed schematic (the pump and its OTAs extracted where the bench uses them), before it was committed and before the out_buffer amplifier was doubled. The vco bench run again after that change moved no row by more than 0.6 %. The README and the datasheet give the figures of the CI run of the landed commit. The figures of the landed design before this change are from the clean-clone CI run of d6b83c1.

| Figure | typical | slow | fast | before (typical / slow / fast) |
|---|---|---|---|---|
| band_low (MHz, at most 320) | 193.00 | 153.74 | 276.23 | 168.77 / 141.38 / 220.43 |
| band_high (MHz, at least 480) | 709.89 | 551.41 | 971.39 | 637.30 / 507.39 / 813.26 |
| band_overlap (%, at least 5) | 14.69 | 9.46 | 14.77 | |
| bias_pole (MHz, at least 100) | 209.4 | 147.2 | 285.7 | 285.4 / 235.7 / 339.2 |
| drift_cover_margin_pct (%, at least 0) | 8.30 | 3.34 | 7.57 | |
| drift_margin_pct (%, at least 0) | -3.15 | -12.55 | -1.19 | -21.24 / -23.61 / -22.84 |
| bandwidth (MHz, 0.7 to 2.0) | 1.138 to 1.366 | 0.911 to 1.145 | 1.436 to 1.670 | 0.936 to 1.510 / 0.756 to 1.220 / 1.163 to 1.709 |
| phase margin (deg, at least 50) | 54.60 | 56.35 | 52.18 | 53.16 / 55.35 / 52.43 |
| jitter (ps, at most 15) | 8.661 | 10.369 | 6.135 | 11.294 / 12.298 / 9.302 |
| share of the bias chain in that jitter, as ps | 7.338 | 8.622 | 5.244 | / 10.572 / |
| cold start (us, at most 20) | 14.825 | 15.675 | 12.925 | 15.225 / 15.975 / 15.275 |
| relock at 125 C (us, at most 6) | 4.625 | 4.825 | 4.625 | 4.625 / 4.625 / 4.625 |

The jitter at slow now has 3.2 dB of margin to 15 ps, against 1.7 dB before. The 10 ps stretch is met at typical and fast, and missed at slow by 0.37 ps. The loop bench at typical and slow met every row (lock, counts, correction, spur, power, standby current and the model's agreement).

A band's frequency at vdd/2 at the four temperature and supply ends of the drift bench (MHz, schematic):

| Corner | Band | -40 C, 1.14 V | -40 C, 1.26 V | 125 C, 1.14 V | 125 C, 1.26 V |
|---|---|---|---|---|---|
| typical | 3 | 343.8 | 385.8 | 377.3 | 408.5 |
| slow | 0 | 445.9 | 505.9 | 486.5 | 532.8 |
| fast | 7 | 301.5 | 334.4 | 322.3 | 345.7 |

Band 3 at typical now moves 1.19 times over the four ends, against 1.43 before. The supply accounts for 1.12 at -40 C and 1.08 at 125 C, and the temperature for 1.10 at 1.14 V: ibias_vco falls 8 % from -40 C to 125 C, but the ring at a fixed current still runs faster hot. The new row `band_cover_ends` (drift bench) holds at every corner, and its slow corner includes ss, -40 C and 1.14 V with the slow passives.

## 3. Tried and not kept

These were scratch runs: DC operating points of bias_gen and vco_bias over twelve process, temperature and supply points, and the drift and vco benches run by a script on edited copies of the netlists, all on the schematic.

- The pair's drain straight into vbn, with no mirror. M11 left saturation at the fast end of the window, where vgate is lowest, and the control current collapsed there (DC).
- The tail and vbn diode at 1 um (4 times the area), and M35 and M36 at 1 um. The bias pole fell to 72 MHz at slow. With M35 and M36 at 1 um alone it was 94 MHz. Both are under the 100 MHz of bias_pole, so pc keeps its 0.5 um mirror.
- The degeneration at 0.46 k a side (7 um). The fast corner's phase margin was 49.18 deg, and at ff, 125 C and 1.26 V band 7 at vdd/2 ran at 365.89 MHz, so the model's cold start at 320 MHz ended in cal_fail.
- M6 drawn as two wide fingers against M4's single finger. PSP's narrow-width effect moved I0 by 5 % between drawings of the same ratio, so every mirror off nref now has 8 um fingers.

The logic bench's band tables were made again from the vco bench (`tools/band_cases.py --log` on the runs above). Two cases then failed. One was a fault of the logic, mended in the note "The ring-stopped check fires in lock". The other, `registers`, forced the searched band's faster neighbour and expected lock there. At 25 MHz and typical the searched band is band 2 (423 MHz at vdd/2), and its faster neighbour reaches 400 MHz only past the lock window, so the loop went beyond the pump's compliance. The case now forces the faster neighbour where it holds the target inside the lock window and the slower one otherwise, which is what its own comment assumed, and it fails if neither does.

## 4. What is left

- band_temperature_hold is still missed at every corner: -3.40 % at typical, -12.72 % at slow and -1.39 % at fast in the clean-clone CI run that the README names (-3.15, -12.55 and -1.19 % in the runs of section 2). The worst case at slow is a band chosen at 125 C and 1.26 V and held at -40 C and 1.14 V. The supply step, about 12 %, is now the larger part: about 4 % is ibias_vco's own step, and the rest comes from mirrors whose drains follow vdd. The ring at a fixed current still runs about 10 % faster hot at typical. A regulated supply for the ring, or cascoded I0 and ibias_vco mirrors, is the next step for the supply part. A larger share of rsil in R7 is the next step for the temperature part.
- The band overlap at the slow_fast_passives crossing (ss, 125 C, 1.14 V, fast passives) is 3.64 % against 5 % ("torpor-clock block benches at the range crossings", section 6). ibias_vco there is 31 uA, and the ring's frequency grows only as about the square root of its current. Loads 1.5 times as wide gave 6.88 % in a scratch run but raised band 7 at ff, 125 C and 1.26 V by 5 %, past the 360 MHz that the search allows; a narrower spread of ibias_vco over the passives is the better repair.
