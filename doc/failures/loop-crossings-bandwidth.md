# Loop bandwidth and margin at the range crossings

The model bench's first run at the six crossings (commit 536de1c, block benches at the range crossings, section 8) gave a least bandwidth of 0.697 MHz at slow_cold, against the specification's 0.7 MHz, and a least phase margin of 51.04 degrees at fast_hot_low. The same bench's runs at 125 C, which serve the relock rows, showed that ff at 1.26 V and 125 C is worse than any crossing on the list: 48.74 degrees with the bcs passives (the fast corner at 125 C) and 49.87 degrees with the wcs passives (fast_slow_passives at 125 C), with up to 1.949 MHz of bandwidth. The phase margin row is judged at each corner's own temperature, so no row printed these two, but both points lie inside the specification's ranges.

## Cause

Both ends come from the pump's unit current, which rises with temperature. At code 0 the pump takes 17.05 uA at slow_cold and 24.0 uA at slow (ss, 1.14 V, wcs, -40 C against 125 C), and 23.8 uA at fast against 31.7 uA at fast at 125 C. The ring's gain at 480 MHz moves the other way by only 5 to 13 % over the same range, so the loop gain follows the pump current. At the sign-off corners the temperature and the process and passives offset each other (23.1, 24.0 and 23.8 uA at typical, slow and fast), which is why the corners did not show it. The least margin is always at a 20 MHz reference, where the half-period sampling delay is longest, and at ff and 125 C the vco_bias pole also falls to 162 to 177 MHz.

A change of the pump current alone cannot hold both ends. Computed with the loop module on the 18 runs of the first crossings run and the sign-off corners (every crossing and corner with its run at 125 C), 3 % more pump current brings slow_cold to 0.716 MHz and takes the fast corner at 125 C to 48.07 degrees and 2.002 MHz. R1 moves the bandwidth in the same way and costs a little more margin. A larger C1 sets the zero lower and adds margin everywhere with almost no change of bandwidth (about 0.8 degrees at fast for 10 % more C1).

## Attempt 1: a flatter pump current and a larger C1

Two blocks were changed.

| Block | Change | Reason |
|---|---|---|
| bias_gen | R2, the degeneration of the pump's unit current, from 211 squares of rppd (54.9 k) to 147.7 squares of rppd in series with R8, 2351 squares of rsil (1175.6 by 0.5 um, 16.5 k) | rsil rises about 3100 ppm/K and rppd 170 ppm/K, so ibias_pump moves 4 to 7 % less over temperature with its value at 27 C kept |
| loop_filter | C1 from seven to nine 75 by 70 um cap_cmim (55.2 to 71.0 pF at typical) | the zero at a lower frequency gives the margin at ff and 125 C |

ibias_pump from bias_gen alone, each output on a diode-connected load, changed as the following table gives (operating points, schematic).

| Process, passives, vdd | -40 C before (uA) | -40 C after | 125 C before | 125 C after |
|---|---|---|---|---|
| ss, wcs, 1.14 V | 3.574 | 3.749 | 4.978 | 4.655 |
| ff, bcs, 1.26 V | 4.422 | 4.713 | 6.113 | 5.847 |
| tt, typical, 1.2 V, 27 C | 4.543 | 4.571 | | |

The rsil share was chosen from 0.2, 0.3 and 0.4 of R2, and C1 from seven, eight and nine units, with the loop module on the 18 runs. A share of 0.3 with nine units gave a least bandwidth of 0.726 MHz, a greatest of 1.879 MHz and a least margin of 51.34 degrees over all of them. Eight units left 50.62 degrees at the fast corner at 125 C. The real-number model rerun on the same runs' parameters with the pump currents and C1 scaled gave a cold start of at most 17.025 us and relocks of at most 4.925 us with no search.

The model bench was then run on the changed netlists at the three sign-off corners and the six crossings, each with its run at 125 C, with a copy of the sign-off configuration whose schematic netlists came from the changed xschem files. The following table gives every figure against the first run. Bandwidths are in MHz and margins in degrees (model fitted to schematic blocks, pump and OTAs extracted).

| Corner or crossing | Least bandwidth, before / after | Greatest bandwidth | Least phase margin | Jitter (ps) | Cold start (us) | Relock at 125 C (us) |
|---|---|---|---|---|---|---|
| typical | 1.126 / 1.133 | 1.355 / 1.366 | 54.80 / 56.62 | 8.680 / 8.784 | 14.625 / 14.825 | 4.625 / 4.625 |
| slow | 0.901 / 0.854 | 1.132 / 1.078 | 56.55 / 59.20 | 10.417 / 10.927 | 15.825 / 16.025 | 4.875 / 4.925 |
| fast | 1.422 / 1.498 | 1.654 / 1.747 | 52.42 / 53.34 | 6.158 / 6.068 | 12.875 / 12.925 | 4.825 / 4.825 |
| slow_cold | 0.697 / 0.722 | 0.943 / 0.981 | 59.05 / 61.05 | 12.368 / 12.362 | 16.475 / 16.975 | 4.875 / 4.925 |
| fast_hot_low | 1.509 / 1.458 | 1.752 / 1.700 | 51.04 / 53.58 | 6.906 / 7.060 | 12.375 / 12.375 | 4.825 / 4.825 |
| slow_fast_passives | 0.857 / 0.821 | 1.333 / 1.288 | 55.69 / 58.66 | 8.125 / 8.443 | 15.225 / 15.275 | 4.825 / 4.825 |
| fast_slow_passives | 1.085 / 1.131 | 1.308 / 1.363 | 54.68 / 55.53 | 8.790 / 8.732 | 15.075 / 15.075 | 4.825 / 4.875 |
| slow_cold_fast_passives | 0.750 / 0.778 | 1.175 / 1.236 | 56.40 / 58.72 | 9.456 / 9.343 | 14.625 / 14.825 | 4.825 / 4.825 |
| fast_hot_low_slow_passives | 1.194 / 1.138 | 1.408 / 1.344 | 52.63 / 55.19 | 9.115 / 9.445 | 15.625 / 15.925 | 4.625 / 4.675 |

The runs at 125 C, which no bandwidth or margin row judges, gave the following.

| Run at 125 C | Least bandwidth, before / after | Greatest bandwidth | Least phase margin |
|---|---|---|---|
| typical | 1.263 / 1.208 | 1.488 / 1.428 | 53.02 / 55.60 |
| fast (ff, 1.26 V, bcs) | 1.699 / 1.646 | 1.949 / 1.891 | 48.74 / 51.17 |
| fast_slow_passives (ff, 1.26 V, wcs) | 1.305 / 1.242 | 1.549 / 1.480 | 49.87 / 52.39 |
| slow_cold_fast_passives (ss, 1.14 V, bcs) | 0.857 / 0.821 | 1.333 / 1.288 | 55.69 / 58.66 |

Every row of the model bench now holds at every corner, crossing and run at 125 C. The least bandwidth over all of them is 0.722 MHz (slow_cold), the greatest 1.891 MHz and the least margin 51.17 degrees (both ff, 1.26 V, 125 C). The jitter stretch row is still missed at slow_cold (12.362 ps) and slow (10.927 ps, against 10.417 ps before), because the bandwidth there is lower.

The pump's own rows and the loop bench were run at the three sign-off corners on the same netlists (`signoff sim` of the pump bench with `--samples 20`, of pump_alone in a copy of the drawn cells' configuration, and of the loop bench, each with `--corner typical,slow,fast`). The following table gives their rows against the clean-clone CI run of c4c02c4 (schematic, pump and OTAs extracted).

| Row | Limit | Typical, before / after | Slow | Fast |
|---|---|---|---|---|
| pump_offset, worst of nine points (ps) | -25 to 25 | -12.30 / -12.35 | -15.79 / -15.63 | 9.38 / 8.14 |
| hold_leakage at 125 C (nA) | at most 5 | 0.2302 / 0.2302 | 0.2130 / 0.2130 | 0.2039 / 0.2040 |
| pump_mismatch at -40 C (%) | at most 2 | 0.754 / 0.744 | 0.776 / 0.767 | 0.871 / 0.838 |
| pump_mismatch at 125 C (%) | at most 2 | 0.673 / 0.695 | 0.592 / 0.602 | 1.092 / 1.139 |
| phase_error_mismatch, sigma of 20 samples (ps) | at most 20 | 8.71 / 4.97 | - / 6.28 | - / 4.45 |
| phase_error_loop, settling run (ps) | -60 to 60 | -4.33 / -8.50 | -12.54 / -19.82 | -0.92 / -2.88 |
| lock spread, last 16 cycles (ps) | at most 20 | 3.30 / 5.57 | 4.31 / 6.98 | 1.02 / 3.06 |
| reference_spur (dBc) | at most -35 | -59.2 / -59.9 | -64.5 / -67.1 | -61.3 / -63.7 |
| power (mW) | at most 24 (typical) | 9.71 / 9.71 | 7.96 / 7.95 | 14.54 / 14.55 |
| model against transistors, phase step (%) | at most 20 | 5.78 / 5.94 | 7.12 / 7.13 | 4.41 / 4.38 |
| model against transistors, frequency step (%) | at most 20 | 1.97 / 1.94 | 2.05 / 1.95 | 1.51 / 1.30 |

Every row holds. The nominal pump's phase offset is unchanged (-7.083 against -7.074 ps at typical), but the mismatch samples are not the same draws: the new devices take draws of their own, so every later device of a sample draws differently. The change touches only the current that feeds up and down alike and a capacitor with no mismatch of its own in this bench, so 4.97 ps against 8.71 ps is read as another set of samples of the same spread, not as a better pump. The static phase error and lock spread of the settling run grew, because the zero at a lower frequency settles the last part of the acquisition more slowly inside the run's fixed 110 cycles. The whole transistor loop, started in lock, gave 11.15, 13.03 and 15.22 ps of static phase error against 10.76, 12.38 and 15.67 ps.

On the same netlists the bias bench gave the same standby figures as before at the three corners (bias_standby 12.004 to 13.936 uA), and the wake bench's wake_step stayed at most 0.685 mV at -40 C and 125 C at every corner. The standby map at slow and -40 C (the standby bench in a copy of its configuration) first searched after 1.255 s of hold, against 995.3 ms before, because C1 holds more charge, and its longest relock without a search was 5.975 us at 1.229 s.
