# torpor-clock block benches at the range crossings

The sign-off corners put the slow process hot and the fast process cold, each with its own supply and passives. The specification's ranges also allow the crossings between them, where a block can be slower, faster or worse matched than at any sign-off corner. Each block's shortest bench was therefore run once at four crossings, outside CI, on the netlists that the sign-off simulates. The pump and its two OTAs are extracted from their layouts (capacitance only), and every other block is simulated from its schematic netlist with its estimated wire loads.

## 1. Crossings

The crossings are defined in `signoff/crossings.corners.toml` and are listed in the following table. No HBT is used in the IP, so the hbt corner follows the transistors and changes nothing.

| Crossing | Process | vdd (V) | Temperature (C) | res and cap | hbt |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs | wcs |
| fast_hot_low | ff | 1.14 | 125 | bcs | bcs |
| slow_fast_passives | ss | 1.14 | 125 | bcs | wcs |
| fast_slow_passives | ff | 1.26 | -40 | wcs | bcs |

`signoff/crossings.toml` includes the analog core's configuration and these corners, so its rows are exactly the rows that CI holds at the sign-off corners. `signoff/crossings_pump.toml` does the same for the drawn cells' configuration. `make signoff` skips both files, and `make crossings` runs them with `signoff sim` at the four crossings only. The benches and their blocks are given below.

| Bench | Blocks |
|---|---|
| bias | bias_gen |
| pfd | pfd |
| divider | tspc_div2 |
| vco | vco_stage, vco_bias, out_buffer, with bias_gen |
| pump | pump, ota_replica, ota_follower, preset, loop_filter, with bias_gen |
| pump_alone | pump, ota_replica, ota_follower, with bias_gen |

The loop and drift benches are not block benches and were not run at the crossings. The model bench, which fits the loop model to the blocks, runs at the crossings too (section 8).

## 2. Results

The following table gives every row of these benches at each crossing. All figures come from the three commands that `make crossings` runs, each run once by hand in this order on commit 9560108 with the crossings' configurations added: the blocks run (`signoff sim signoff/crossings.toml bias pfd divider vco pump --samples 0`), the mismatch run (`signoff sim signoff/crossings.toml pump --samples 20`) and the pump_alone run (`signoff sim signoff/crossings_pump.toml pump_alone`), each with `--corner slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives -j 2`. "Schematic" means every block of the bench from its schematic netlist. "Extracted pump" means the pump and both OTAs from their extracted layouts, with the other blocks of the bench from their schematics.

| Row | Figure (unit) | Limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | Source | Run | Result |
|---|---|---|---|---|---|---|---|---|---|
| band_low | vco.band_low_mhz (MHz) | at most 320 | 100.47 | 253.93 | 182.40 | 155.74 | schematic | blocks | pass |
| band_high | vco.band_high_mhz (MHz) | at least 480 | 419.98 | 844.15 | 613.62 | 618.14 | schematic | blocks | miss at slow_cold |
| band_overlap | vco.band_overlap_pct (%) | at least 5 | 24.03 | 10.74 | 8.72 | 20.47 | schematic | blocks | pass |
| bias_pole | vco.bias_pole_mhz (MHz) | at least 100 | 317.4 | 240.4 | 243.5 | 295.7 | schematic | blocks | pass |
| ring_runs | vco.dead_points | at most 0 | 0 | 0 | 0 | 0 | schematic | blocks | pass |
| divider_speed | divider.div_fmax_mhz (MHz) | at least 1100 | 3000 | 4800 | 3300 | 4800 | schematic | blocks | pass |
| div4_in_reset | divider.div4_toggles_reset | at least 1 | 240 | 240 | 240 | 240 | schematic | blocks | pass |
| fb_in_reset | divider.fb_toggles_reset | at most 0 | 0 | 0 | 0 | 0 | schematic | blocks | pass |
| pfd_reset_low | pfd.pfd_reset_ps (ps) | at least 200 | 346.0 | 243.9 | 315.3 | 239.8 | schematic | blocks | pass |
| pfd_reset_high | pfd.pfd_reset_ps (ps) | at most 350 | 346.0 | 243.9 | 315.3 | 239.8 | schematic | blocks | pass |
| bias_standby | bias.standby_core_ua (uA) | at most 20 | 8.533 | 18.75 | 17.98 | 9.501 | schematic | blocks | pass |
| hold_leakage | pump.hold_leak_na (nA) | at most 5 | 0.3257 | 0.3483 | 0.3258 | 0.3739 | extracted pump | blocks | pass |
| phase_error_mismatch | pump.phase_offset_ps, sigma of 20 samples (ps) | at most 20 | 8.95 | 6.16 | 6.06 | 8.56 | extracted pump | mismatch | pass |
| pump_offset | pump_alone.offset_ps (ps) | -25 to 25 | 12.36 | -17.60 | 13.77 | 20.12 | extracted pump | pump_alone | pass |

The hold_leakage row is measured at 125 C at every crossing, as its bench sets that temperature for the standby point. The figures repeated by the mismatch run (the nominal pump run at each crossing) matched the blocks run exactly.

Every block kept working at every crossing. The ring ran at every band and control point from 0.25 V to vdd - 0.25 V, including slow_cold, where the note "Ring stops at slow and cold at the fast end of the window" records a dead point in band 0 found earlier by the drift bench. The PFD reset pulse at slow_cold was 346.0 ps for a limit of 350 ps, where the slow corner gave 340.8 ps in the clean-clone CI run of commit 907704b. The pump_offset figures of this run are from the pump_alone deck of that commit, which held code 2 only, and from the pump before its sink was made W/L 4. At code 0 the drawn pump of bd86726 gave 30.47 ps at fast_slow_passives, a miss, because the pump current is lowest there, so the same charge per cycle reads as a longer time. Section 7 gives the repair and every row again.

## 3. Misses

In the run of section 2, one row missed. At slow_cold the highest band frequency was 419.98 MHz against the 480 MHz that band_high needs, because the ring's current rose with temperature (finding D12 of the design review). The temperature-compensated ring current mended it (section 6).

The ring's own cut then moved the band overlap at slow_fast_passives under its limit: 3.64 % against 5 % (section 6). It is listed as pending.

pump_offset at code 0 missed at two crossings on the netlists of bd86726: 30.47 ps at fast_slow_passives and -25.75 ps at fast_hot_low_slow_passives. The repair is in section 7.

## 4. Figures outside the rows

The following table gives figures that the benches print but no row judges, where they move more at the crossings than a reader might expect. They come from the blocks run, on the same netlists as section 2.

| Figure | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| Pump bias from bias_gen, ibias_pump (uA) | 3.574 | 5.919 | 6.435 | 3.399 |
| Pump up current, band 2 at vdd/2 (uA) | 24.17 | 41.97 | 42.32 | 26.87 |
| Pump current, band 0 and band 7 at vdd/2 (uA) | 17.18, 40.63 | 29.82, 70.65 | 30.06, 71.10 | 19.12, 45.25 |
| ibias_vco (uA) | 17.02 | 26.74 | 27.55 | 16.05 |
| Gated bias outputs in standby (nA) | 0.0003 | 18.5 | 0.766 | 0.021 |
| PFD linear within 10 ps (1 yes) | 1 | 1 | 1 | 1 |
| PFD up and dn skew (ps) | 3.8 | 9.5 | 10.9 | 5.2 |

The pump current follows ibias_pump, which is highest with the bcs resistors and lowest with the wcs ones, and it spreads 1.75 to 1 over the crossings. The loop bandwidth scales with it, but the model bench, which judges the bandwidth and phase margin, was not run at the crossings.

## 5. Runs and CPU time

Each bench prints `bench_cpu_s`, its own CPU seconds and those of every simulation it ran. The following table sums them over the four crossings, with the user and system time of each `signoff sim` command.

| Run | Benches | CPU seconds (benches) | CPU seconds (command) | Wall time |
|---|---|---|---|---|
| blocks | bias 33, pfd 111, divider 782, vco 1504, pump 143 | 2573 | 2582 | 22 min 43 s |
| mismatch | pump, 20 samples and the nominal run at each crossing | 2428 | 2440 | 22 min 42 s |
| pump_alone | pump_alone (deck, no `bench_cpu_s`) | | 911 | 7 min 46 s |
| all | | | 5933 | 53 min 11 s |

The vco bench took 329 to 422 CPU seconds a crossing and the divider bench 161 to 249, against 379 to 408 and 167 to 238 at the sign-off corners in the clean-clone CI run of commit 907704b.

## 6. The ring after its temperature compensation

The ring's current was then made temperature-compensated (failure note "The ring over the whole temperature range"), and two crossings were added to `signoff/crossings.corners.toml`, so that both range crossings that the ring finds hardest, ss with -40 C and ff with 125 C at 1.14 V, are run with the passives at each extreme.

| Crossing | Process | vdd (V) | Temperature (C) | res and cap | hbt |
|---|---|---|---|---|---|
| slow_cold_fast_passives | ss | 1.14 | -40 | bcs | wcs |
| fast_hot_low_slow_passives | ff | 1.14 | 125 | wcs | bcs |

The vco bench alone was run again at all six crossings on the changed schematic before it was committed (`signoff sim signoff/crossings.toml vco --corner slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_cold_fast_passives,fast_hot_low_slow_passives -j 6`). The other benches of `make crossings` were not run again, and their rows in section 2 are from the earlier netlists. bias_gen has changed since (R7 and MW3), so the bias rows of section 2 no longer describe it.

| Row | Limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | slow_cold_fast_passives | fast_hot_low_slow_passives | Result |
|---|---|---|---|---|---|---|---|---|
| band_low (MHz) | at most 320 | 130.69 | 273.05 | 226.25 | 184.70 | 199.23 | 187.01 | pass |
| band_high (MHz) | at least 480 | 517.51 | 892.40 | 716.41 | 715.89 | 699.52 | 675.37 | pass |
| band_overlap (%) | at least 5 | 17.60 | 10.54 | 3.64 | 18.38 | 11.27 | 13.62 | miss at slow_fast_passives |
| bias_pole (MHz) | at least 100 | 232.0 | 165.4 | 164.4 | 245.5 | 278.0 | 143.4 | pass |
| ring_runs (dead points) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |

At slow_fast_passives ibias_vco is 31 uA, against 22 uA at the slow corner with its slow passives, because rsil and the core's rppd both sit at their low ends. At that current the ring's frequency grows only as about the square root of its current, so band 0 tunes over 577.5 to 718.8 MHz (1.25 to 1) and overlaps band 1 by 3.64 %. Before the out_buffer amplifier was doubled, slow_cold_fast_passives also had two dead points in band 0 (0.25 V and 0.345 V): the ring ran at 714 MHz with 0.76 V of swing, and the amplifier gave no edge.

## 7. The pump at its lowest current and the PFD's reset

The steering switches were then made 2u/0.13u, the replica's switches 1u and the follower's pairs and mirrors 1 um long, after pump_offset missed at code 0 (failure note "Pump: switching charge at the lowest current"). The PFD's reset resistor was cut from 5.8 um to 5.5 um, to centre the reset pulse in its 200 to 350 ps window. `make crossings` was then run once, whole, on commit 2717b30, at all six crossings: the blocks run, the mismatch run with 20 samples and the pump_alone run, each with `-j 2`. The same pump_alone deck was run at the three sign-off corners on the same netlists (`signoff sim signoff/crossings_pump.toml pump_alone --corner typical,slow,fast -j 8`). The drawn cells' own sign-off (`signoff run signoff/charge_pump.toml`) passed DRC, LVS, extraction and pump_offset at the three corners before these runs.

| Row | Limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | slow_cold_fast_passives | fast_hot_low_slow_passives | Source | Result |
|---|---|---|---|---|---|---|---|---|---|
| band_low (MHz) | at most 320 | 130.69 | 273.05 | 226.25 | 184.70 | 199.23 | 187.01 | schematic | pass |
| band_high (MHz) | at least 480 | 517.51 | 892.40 | 716.41 | 715.89 | 699.52 | 675.37 | schematic | pass |
| band_overlap (%) | at least 5 | 17.60 | 10.54 | 3.64 | 18.38 | 11.27 | 13.62 | schematic | miss at slow_fast_passives (pending) |
| bias_pole (MHz) | at least 100 | 232.0 | 165.4 | 164.4 | 245.5 | 278.0 | 143.4 | schematic | pass |
| ring_runs (dead points) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic | pass |
| divider_speed (MHz) | at least 1100 | 3000 | 4800 | 3300 | 4800 | 3300 | 4800 | schematic | pass |
| div4_in_reset | at least 1 | 240 | 240 | 240 | 240 | 240 | 240 | schematic | pass |
| fb_in_reset | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic | pass |
| div4_held | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic | pass |
| div4_slip (div2 periods) | 0.95 to 1.05 | 1.0034 | 1.0025 | 1.0036 | 1.0021 | 1.0033 | 1.0023 | schematic | pass |
| pfd_reset_low, pfd_reset_high (ps) | 200 to 350 | 339.07 | 239.16 | 310.26 | 234.32 | 312.66 | 261.40 | schematic | pass |
| bias_standby (uA) | at most 20 | 8.533 | 18.77 | 17.99 | 9.501 | 10.85 | 14.64 | schematic | pass |
| hold_leakage at 125 C (nA) | at most 5 | 0.2130 | 0.1940 | 0.2134 | 0.1996 | 0.2134 | 0.1901 | extracted pump | pass |
| pump_mismatch at -40 C and 125 C (%) | at most 2 | 0.776, 0.592 | 0.822, 0.932 | 0.719, 0.675 | 1.071, 1.535 | 0.719, 0.675 | 0.921, 1.234 | extracted pump | pass |
| phase_error_mismatch, sigma of 20 samples (ps) | at most 20 | 12.87 | 7.05 | 8.52 | 8.17 | 11.23 | 7.48 | extracted pump | pass |
| pump_offset (ps) | -25 to 25 | -10.22 | -15.37 | -16.79 | 12.39 | -10.80 | -16.16 | extracted pump | pass |

The PFD's reset pulse is 211.62 ps at fast, 263.08 ps at typical and 334.58 ps at slow (pfd deck on the same netlist, `signoff sim signoff/crossings.toml pfd --corner typical,slow,fast`), so over the corners and crossings it lies between 211.62 and 339.07 ps, 11.6 ps above its least and 10.9 ps under its most.

pump_offset is the worst of nine points at each corner: codes 2, 0 and 7, each at vdd/2 - 0.225 V, vdd/2 and vdd/2 + 0.225 V. Every point is given in the following table, in ps.

| Corner or crossing | Code 2 | Code 0 | Code 7 |
|---|---|---|---|
| typical | -0.10, -8.56, -12.30 | 1.78, -8.33, -11.43 | -1.96, -7.66, -10.95 |
| slow | -10.07, -15.25, -15.79 | -14.29, -15.24, -14.32 | 6.37, -6.77, -13.62 |
| fast | 5.63, -1.59, -6.58 | 9.38, -0.95, -7.71 | 2.08, -1.31, -4.87 |
| slow_cold | -2.19, -7.04, -7.56 | -0.01, -4.76, -7.15 | -4.51, -6.56, -10.22 |
| fast_hot_low | -0.04, -6.12, -12.90 | -1.04, -6.47, -15.37 | 6.00, -4.52, -10.87 |
| slow_fast_passives | -4.24, -13.47, -16.66 | -12.04, -15.69, -16.79 | 13.24, 0.82, -11.33 |
| fast_slow_passives | 7.76, -1.14, -7.32 | 12.39, 0.10, -8.00 | 3.38, -1.62, -5.18 |
| slow_cold_fast_passives | -3.47, -7.59, -10.34 | -2.13, -7.21, -8.88 | -2.84, -6.64, -10.80 |
| fast_hot_low_slow_passives | -1.12, -6.24, -13.67 | -0.52, -6.27, -16.16 | 2.75, -5.43, -10.89 |

The spread of the offset over the mismatch samples grew with the narrower switches: at typical the pump bench's sigma is 8.71 ps (`signoff sim signoff/torpor_clock.toml pump --corner typical`), against 8.20 ps in the clean-clone CI run of 730dbd3, and at slow_cold it is 12.87 ps against 8.95 ps in section 2.

`make crossings` exited with status 1, because the blocks run printed the band_overlap miss at slow_fast_passives, which is listed as pending. Every other row held at every crossing. The blocks and mismatch runs printed 2,760 bench CPU seconds together; the whole `make crossings` took 42 minutes of wall time on 8 cores, beside other work on the machine.

## 8. The loop model at the crossings

The model bench measures every block of the core at the crossing, fits the linear loop and the real-number model to those runs, and prints the loop's bandwidth and phase margin at every band and lock point from 320 to 480 MHz, the noise budget at 480 MHz, the cold start and the relock after standby. Its filter deck and ring start-up deck first found no operating point at slow_cold (failure note "Filter deck has no operating point at slow process, -40 C"). After that repair the bench was run at all six crossings on commit 536de1c with the command that `make crossings` now runs, `signoff sim signoff/crossings.toml model --corner slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_cold_fast_passives,fast_hot_low_slow_passives -j 2`. Every figure below comes from the model (linear loop and real-number model) fitted to schematic blocks, with the pump and both OTAs from their extracted layouts. The jitter is an estimate from .noise and the ring's impulse sensitivity. The relock rows are judged at 125 C, so they come from the bench's run at the crossing's process, supply and passives at 125 C, which is the crossing's own run where it is already at 125 C.

| Row | Figure (unit) | Limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | slow_cold_fast_passives | fast_hot_low_slow_passives | Result |
|---|---|---|---|---|---|---|---|---|---|
| bandwidth_low | model.bandwidth_min_mhz (MHz) | at least 0.7 | 0.697 | 1.509 | 0.857 | 1.085 | 0.750 | 1.194 | miss at slow_cold |
| bandwidth_high | model.bandwidth_max_mhz (MHz) | at most 2.0 | 0.943 | 1.752 | 1.333 | 1.308 | 1.175 | 1.408 | pass |
| phase_margin | model.phase_margin_deg (deg) | at least 50 | 59.05 | 51.04 | 55.69 | 54.68 | 56.40 | 52.63 | pass |
| jitter | model.jitter_rms_ps (ps) | at most 15 | 12.368 | 6.906 | 8.125 | 8.790 | 9.456 | 9.115 | pass |
| jitter_stretch | model.jitter_rms_ps (ps) | stretch, at most 10 | 12.368 | 6.906 | 8.125 | 8.790 | 9.456 | 9.115 | missed at slow_cold |
| cold_start | model.cold_start_us (us) | at most 20 | 16.475 | 12.375 | 15.225 | 15.075 | 14.625 | 15.625 | pass |
| relock | model.relock_us at 125 C (us) | at most 6 | 4.875 | 4.825 | 4.825 | 4.825 | 4.825 | 4.625 | pass |
| relock_without_search | model.relock_band_searches at 125 C | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |

The least bandwidth at slow_cold is at band 1 with a 26 MHz reference, where vctrl sits at 0.357 V near the window's low end and the ring's gain has fallen to 241.8 MHz/V. At that crossing the pump takes 17.05 uA at code 0, against 24.0 uA at the slow corner, because ibias_pump rises with temperature and falls with the wcs resistors, and both ends meet at ss and -40 C. The least phase margin, 51.04 degrees at fast_hot_low, is at band 6 with a 20 MHz reference, where the half-period sampling delay is longest, and the greatest bandwidth of any crossing, 1.752 MHz, is at band 3 with a 27 MHz reference.

The bench's runs at 125 C also give the loop's bandwidth and phase margin at points that no row judges, because those rows hold at each corner's own temperature. The following table gives them. They lie inside the specification's ranges, and two of them have less than 50 degrees of margin.

| Process, vdd, passives at 125 C | Run | Least bandwidth (MHz) | Greatest bandwidth (MHz) | Least phase margin (deg) | At |
|---|---|---|---|---|---|
| tt, 1.2 V, typical | typical at 125 C | 1.263 | 1.488 | 53.02 | band 3, 21 MHz |
| ff, 1.26 V, bcs | fast at 125 C | 1.699 | 1.949 | 48.74 | band 7, 20 MHz |
| ff, 1.26 V, wcs | fast_slow_passives at 125 C | 1.305 | 1.549 | 49.87 | band 3, 20 MHz |
| ss, 1.14 V, bcs | slow_cold_fast_passives at 125 C | 0.857 | 1.333 | 55.69 | band 4, 20 MHz |

The typical and fast rows come from `signoff sim signoff/torpor_clock.toml model --corner typical` (and fast) on the same commit and netlists. At the three sign-off corners the bench printed every row as in the clean-clone CI run of c4c02c4. The bench took 171 to 269 CPU seconds at a crossing and 98 to 116 in each run at 125 C, which leaves out the noise budget.

## 9. The loop after its flatter pump current

The pump's unit current was then given a share of rsil in its degeneration, so that it moves less with temperature, and C1 was raised from seven to nine cap_cmim units (failure note "Loop bandwidth and margin at the range crossings"). The model bench was run again at the six crossings and at the three sign-off corners, each with its run at 125 C, on netlists made from the changed xschem files before they were committed: `signoff sim` of the model bench with `--corner slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_cold_fast_passives,fast_hot_low_slow_passives -j 2`, and with `--corner typical`, `slow` and `fast`, on a copy of the crossings and sign-off configurations whose schematic netlists were those files. The devices and values are those of commit e22cb7b. Every figure is from the model fitted to schematic blocks, with the pump and both OTAs extracted, and the jitter is an estimate from .noise and the ring's impulse sensitivity.

| Row | Limit | slow_cold | fast_hot_low | slow_fast_passives | fast_slow_passives | slow_cold_fast_passives | fast_hot_low_slow_passives | Result |
|---|---|---|---|---|---|---|---|---|
| bandwidth_low (MHz) | at least 0.7 | 0.722 | 1.458 | 0.821 | 1.131 | 0.778 | 1.138 | pass |
| bandwidth_high (MHz) | at most 2.0 | 0.981 | 1.700 | 1.288 | 1.363 | 1.236 | 1.344 | pass |
| phase_margin (deg) | at least 50 | 61.05 | 53.58 | 58.66 | 55.53 | 58.72 | 55.19 | pass |
| jitter (ps) | at most 15 | 12.362 | 7.060 | 8.443 | 8.732 | 9.343 | 9.445 | pass |
| jitter_stretch (ps) | stretch, at most 10 | 12.362 | 7.060 | 8.443 | 8.732 | 9.343 | 9.445 | missed at slow_cold |
| cold_start (us) | at most 20 | 16.975 | 12.375 | 15.275 | 15.075 | 14.825 | 15.925 | pass |
| relock at 125 C (us) | at most 6 | 4.925 | 4.825 | 4.825 | 4.875 | 4.825 | 4.675 | pass |
| relock_without_search at 125 C | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | pass |

The bench's runs at 125 C that no row judges now give at least 51.17 degrees (ff, 1.26 V, bcs, band 7 at 20 MHz) and at most 1.891 MHz, and the sign-off corners give 0.854 to 1.747 MHz and at least 53.34 degrees. The failure note holds every figure against the first run.

## 10. Run on the final netlists

`make crossings` was run again on a clean clone of commit 6672263, which holds the flatter pump current and the larger C1 of section 9, the supply-pushing row of the vco bench and the noise budget with the supply as a source. The table below gives the rows nearest their limits. It exited with status 1 because of the two misses, which are listed as pending. Every other row held at every crossing.

| Row | Limit | Worst crossing | Figure |
|---|---|---|---|
| band_high (MHz) | at least 480 | slow_cold | 517.51 |
| band_overlap (%) | at least 5 | slow_fast_passives | 3.64 (miss) |
| supply_pushing (MHz/V) | at most 60 | slow_fast_passives | 473 (miss, 132.5 to 473 over the six) |
| bias_pole (MHz) | at least 100 | fast_hot_low_slow_passives | 143.4 |
| pfd_reset_low, pfd_reset_high (ps) | 200 to 350 | fast_slow_passives, slow_cold | 234.32, 339.07 |
| pump_offset (ps) | within +-25 | slow_fast_passives | -16.80 (greatest 11.75) |
| pump_mismatch at 125 C (%) | at most 2 | fast_slow_passives | 1.633 |
| bias_standby (uA) | at most 20 | fast_hot_low | 18.77 |
| bandwidth_low (MHz) | at least 0.7 | slow_cold | 0.722 |
| bandwidth_high (MHz) | at most 2.0 | fast_hot_low | 1.700 |
| phase_margin (deg) | at least 50 | fast_hot_low | 53.58 |
| jitter (ps) | at most 15, stretch 10 | slow_cold | 12.562 (stretch missed) |
| cold_start (us) | at most 20 | slow_cold | 16.975 |
| relock at 125 C (us), searches | at most 6, none | slow_cold | 4.925, none |

The jitter at slow_cold rose from 12.362 to 12.562 ps with the supply noise of 10 nV/sqrt(Hz) in the budget. Blocks and loop rows are from the schematic with the pump and OTAs extracted, and the loop rows from the model fitted to those runs.

## 11. Wiring margin of the ring

The ring's wiring is expected to add about 40 fF to each of its eight nodes once it is drawn. The vco bench therefore runs the top band's fastest window point a second time with the kit's wire load (`cparasitic`, C=40f) on r1p to r4n and prints that frequency as `wiring_top_mhz` and its margin over 480 MHz as `wiring_margin_pct`. The load follows the capacitance corner, so it is 44 fF with the slow passives and 36 fF with the fast ones. No row judges these figures.

The following table gives them beside band_high. They come from `signoff sim signoff/torpor_clock.toml vco --corner C` at the three corners and `signoff sim signoff/crossings.toml vco --corner C --samples 0` at the six crossings, on commit a70197c (schematic, no extracted layout). At every corner and crossing the top band is band 0 at vdd/2 - 0.225 V.

| Corner or crossing | band_high (MHz) | Top band with 40 fF a node (MHz) | Margin over 480 MHz (%) |
|---|---|---|---|
| typical | 691.68 | 614.91 | 28.11 |
| slow | 536.56 | 475.10 | -1.02 |
| fast | 949.97 | 849.95 | 77.07 |
| slow_cold | 501.39 | 442.75 | -7.76 |
| fast_hot_low | 890.93 | 799.09 | 66.48 |
| slow_fast_passives | 702.31 | 627.48 | 30.72 |
| fast_slow_passives | 703.36 | 623.65 | 29.93 |
| slow_cold_fast_passives | 679.34 | 605.32 | 26.11 |
| fast_hot_low_slow_passives | 674.89 | 599.89 | 24.98 |

With the wiring, the top band misses 480 MHz by 37.3 MHz at slow_cold and by 4.9 MHz at the slow corner. The same runs gave a band overlap of 5.56 % at slow_fast_passives, where ac3fa02 gave 3.42 %, so band_overlap now holds at every crossing. Every other row of the vco bench held, except supply_pushing, which is listed as pending. A band plan that was tried on ac3fa02 for both the wiring margin and the overlap is recorded in the note "Band plan for the ring's wiring margin". The extra ring run took 3.2 to 3.8 CPU seconds at each corner, against 165 to 195 for the whole bench.

## 12. Run after the wake's repair

`make crossings` was run again on a clean clone of commit 952aa9a, whose vco_bias has the short I0 filter resistor, the eight-fold C18, the kick boost and I0 at 32 ibias, and whose model carries the ring's error after a wake. The table below gives the rows nearest their limits from the blocks, mismatch and model runs (schematic, pump and OTAs extracted, loop rows from the model fitted to those runs). Every row held at every crossing except supply_pushing, which is listed as pending, and the jitter stretch.

| Row | Limit | Worst crossing | Figure |
|---|---|---|---|
| band_low (MHz) | at most 320 | fast_hot_low | 272.23 |
| band_high (MHz) | at least 480 | slow_cold | 501.39 |
| band_overlap (%) | at least 5 | slow_fast_passives | 5.56 |
| supply_pushing (MHz/V) | at most 60 | slow_fast_passives | 484 (miss, 135.6 to 484 over the six) |
| bias_pole (MHz) | at least 100 | fast_hot_low_slow_passives | 142.9 |
| pfd_reset_low, pfd_reset_high (ps) | 200 to 350 | fast_slow_passives, slow_cold | 234.32, 339.07 |
| hold_leakage at 125 C (nA) | at most 5 | slow_fast_passives | 0.2134 |
| pump_offset (ps) | within +-25 | slow_fast_passives | -16.80 (greatest 11.75) |
| pump_mismatch at 125 C (%) | at most 2 | fast_slow_passives | 1.633 |
| phase_error_mismatch, sigma of 20 samples (ps) | at most 20 | slow_cold | 9.97 |
| bias_standby (uA) | at most 20 | fast_hot_low | 18.77 |
| bandwidth_low (MHz) | at least 0.7 | slow_cold | 0.724 |
| bandwidth_high (MHz) | at most 2.0 | fast_hot_low | 1.714 |
| phase_margin (deg) | at least 50 | fast_hot_low | 53.55 |
| jitter (ps) | at most 15, stretch 10 | slow_cold | 13.492 (stretch missed at two crossings) |
| cold_start (us) | at most 20 | slow_cold | 16.525 |
| relock at 125 C (us), searches | at most 6, none | slow_cold | 4.875, none |

The band overlap at slow_fast_passives is met for the first time, because with I0 at 32 ibias the ring runs at a lower current, where its frequency follows the current more closely. The jitter at slow_cold rose from 12.562 to 13.492 ps, as it did at the sign-off corners (9.267 / 11.469 / 6.847 ps against 8.852 / 11.021 / 6.118 ps in the clean-clone CI runs of 952aa9a and 6672263). The pump_alone run gave pump_offset from -16.80 ps (slow_fast_passives) to 11.75 ps, within its +-25 ps. `make crossings` exited with status 1 because of the supply_pushing miss alone.
