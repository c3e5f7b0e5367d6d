# Ring fast after a wake while the bias filters recover

vco_bias filters three gates, each through rppd onto cap_cmim: the reference (nref to nfilt, R5 and C17), the I0 mirror (p0 to p0f, R6 and C18) and the pair tail (ptb to ptbf, R7 and C22). kick closes an NMOS bypass across each resistor while it is high, and every filtered node is pulled to its rail in standby. After a wake the ring ran fast and came back to its held frequency only over several microseconds. In the wake check's count window this was 3.6 % at fast and 125 C, about 265 counts against the 7 that the check allows, so the wake would search again and the relock row would be missed on transistors.

## 1. Cause

The figures below are from `signoff sim signoff/standby.toml wake_ring --corner C --at temp=125` on the netlists of c0454fa (schematic, pump and OTAs extracted), with every vco_bias node written out and the ring's run carried on to 40 cycles after kick falls. "Held" is the ring free-running at the held voltage (the bench's reference), "kick end" is 20 ns before kick falls and "window end" is the last edge of the 32-cycle count.

| Node | typical, held (V) | kick end (mV from held) | window end (mV from held) | fast, held (V) | kick end (mV from held) | window end (mV from held) |
|---|---|---|---|---|---|---|
| nref | 0.2817 | 0.0 | 0.0 | 0.2611 | 0.0 | -0.2 |
| nfilt | 0.2815 | +0.2 | -0.1 | 0.2605 | +0.6 | +0.2 |
| p0 | 0.4342 | -0.5 | +0.1 | 0.5099 | -1.5 | -0.6 |
| p0f | 0.4409 | -7.1 | -6.1 | 0.5270 | -18.6 | -15.3 |
| ptb | 0.6748 | -0.3 | 0.0 | 0.7676 | -0.8 | -0.4 |
| ptbf | 0.6757 | -1.2 | -1.1 | 0.7718 | -5.0 | -3.5 |

The diode nodes are back within 1.5 mV, but each filtered node sits apart from its diode in the held ring (p0f 6.7 mV above p0 at typical and 17.1 mV at fast). A DC current flows through each filter resistor into the large mirror gates behind it (M8 alone has 2,048 um² of gate, and M6, M23, M27 and M31 have 1,184 um² on nfilt), about 17 nA through R6 at typical and 43 nA at fast. The ring's error is nearly as large at -40 C (section 2), which points to gate current rather than junction leakage. The bypass shorts that offset for the whole kick, so p0f wakes low, M8 carries more than its settled I0, and the offset returns only with R6·C18 (about 5 us). ptbf and nfilt add to the error in the same direction. Because the offset is I·R, the longer filters of the second cut made the tail far larger than the first cut's.

## 2. Attempt 1: short filter resistors

R5 and R6 were cut from 770 um to 96 um (about 400 k to 50 k) and R7 from 1,540 um to 192 um (about 800 k to 100 k). The capacitors are unchanged, so the poles move from 30 to 80 kHz to about 250 to 640 kHz, still below the loop bandwidth. The offset that the bypass clears falls by the same factor of eight, and R6·C18 falls from about 5 us to 0.65 us.

The wake bench's ring run now counts over the wake check's own 32 cycles from the eighth after kick falls. The table below gives wake_ring_error_pct from `signoff sim signoff/standby.toml wake_ring --corner C --at temp=T` (schematic, pump and OTAs extracted). The figures before the change are over two cycles from the eighth, except where a 32-cycle figure is given in parentheses.

| Corner | -40 C, before | -40 C, after | 125 C, before | 125 C, after |
|---|---|---|---|---|
| typical | +1.21 | -0.06 | +1.63 (+1.51) | -0.05 |
| slow | +0.63 | -0.06 | +0.65 | -0.07 |
| fast | +2.11 | -0.09 | +3.90 (+3.57) | -0.01 |

The held ring itself runs faster, because p0f now sits closer to p0: at 125 C it is 398.27 MHz at typical (392.13 before) and 547.19 MHz at fast (527.66 before), band 3 at vdd/2.

## 3. Rows that hold vco_bias

The following figures are from `signoff sim signoff/torpor_clock.toml BENCH --corner C` on the netlists of c0454fa with this change (schematic, pump and OTAs extracted where the bench uses them). The figures before the change are those of the clean-clone CI run of c4c02c4, whose schematics are those of c0454fa, and for supply_pushing those of The ring's supply pushing, section 1.

| Row | Limit | typical, before | typical, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|---|
| band_low (MHz) | at most 320 | 192.65 | 196.22 | 153.60 | 154.90 | 275.63 | 283.00 |
| band_high (MHz) | at least 480 | 707.39 | 714.84 | 549.74 | 552.36 | 967.37 | 982.82 |
| band_overlap (%) | at least 5 | 14.77 | 14.05 | 9.52 | 9.16 | 14.86 | 13.84 |
| bias_pole (MHz) | at least 100 | 209.4 | 210.3 | 147.2 | 147.5 | 285.7 | 287.7 |
| ring_runs | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| supply_pushing (MHz/V, missed) | at most 60 | 217.5 | 220.9 | 269.3 | 270.9 | 203.9 | 213.7 |
| band_temperature_hold (%, missed) | at least 0 | -3.40 | -2.52 | -12.72 | -12.19 | -1.39 | -3.78 |
| band_cover_ends (%) | at least 0 | 8.15 | 3.76 | 3.06 | 3.61 | 7.75 | 3.69 |
| wake_step at -40 C (mV) | at most 5 | 0.3343 | 0.3343 | 0.1426 | 0.1426 | 0.5647 | 0.5647 |
| wake_step at 125 C (mV) | at most 5 | 0.5589 | 0.5588 | 0.3235 | 0.3232 | 0.8718 | 0.8715 |

The band hold's worst corner (slow) improves, but at fast it moves from -1.39 to -3.78 %, and band_cover_ends keeps about half of its margin at typical and fast. The worst hold at fast is a band chosen at -40 C and 1.14 V and held at 125 C and 1.26 V. The leakage offset probably took I0 down most at the hot, high-supply end, so without it the hot ring runs faster against the cold one.

No standby path passes through the filter resistors, since every filtered node and its diode are pulled to the same rail, so the standby current of vco_bias does not change. The whole core's supply current in the wake bench's standby operating point at 125 C moved from 38.854 to 38.861 uA at typical and from 67.632 to 67.599 uA at fast. The loop bench's standby_current_ua and the model bench's jitter were not run on this change. The higher filter poles let more of the bias chain's noise between 80 kHz and the loop bandwidth reach the ring, so the jitter estimate must be run again.

## 4. Attempt 2: R6 alone

To split the two effects, R6 alone was cut to 96 um, with R5 and R7 as in the tree (fast, schematic, pump and OTAs extracted). The table below compares it with attempt 1.

| Figure | tree | attempt 1 | attempt 2 |
|---|---|---|---|
| wake_ring_error_pct at 125 C, 32 cycles (%) | +3.57 | -0.01 | +0.26 |
| band_temperature_hold (%) | -1.39 | -3.78 | -3.42 |
| band_cover_ends (%) | 7.75 | 3.69 | 4.02 |

p0f carries nearly all of both the wake error and the change of the band hold, and the two cannot be traded apart with the filter resistors alone. Every wake error removed by a shorter R6 takes the same leakage offset out of the held ring, which moves its temperature behaviour. Attempt 1 was first kept, because it held every row of the vco, drift and wake benches and met the wake check's window at every corner. A filter that wakes at its settled voltage and keeps the leakage offset (a capacitor isolated through standby and kick) could keep the present band hold, but the wake bench starts from the standby operating point, where an isolated capacitor holds no defined charge, so that cut needs a bench that runs the ring before standby.

## 5. Attempt 1 withdrawn: the jitter row

The model bench then ran on attempt 1 with the rest of the core as committed (`signoff sim signoff/torpor_clock.toml model --corner slow,typical` on a clean clone of 2aedeb7, schematic with the pump and OTAs extracted). The noise budget gave 16.216 ps at typical and 19.216 ps at slow against at most 15 ps (8.75 and 10.51 ps with the filter resistors as before), because the filters' poles, now at 250 to 640 kHz, pass the bias chain's noise up to the loop bandwidth. The filter resistors are therefore back at 770 and 1540 um, and the wake error stays as before (+3.57 % over 32 cycles at fast and 125 C). A repair must keep the filters' poles where they were: an isolated capacitor that keeps its charge through standby and kick, or a smaller leakage offset from shorter mirror gates. The wake bench keeps its 32-cycle window.

## 6. Repair: a short R6 with eight times C18, and a kick boost

R6 is cut to 96 um (about 50 k) and C18 is eight 80 um squares (about 100 pF), so the I0 filter keeps its 30 kHz pole and its noise while the leakage offset that kick clears falls eightfold. R5 and R7 are as before. Alone, this woke the ring 13 % slow at typical and 125 C and 35 % slow at slow, because C18 had not slewed from vdd by the time kick fell: M6 sinks about 100 uA and the 4 um bypass dropped 0.3 V. The bypass is now 32 um, and while kick is high M42 and M44 (three more M6 and M7) run beside the reference diode, so C18 slews four times faster to the same p0. A first cut of the boost woke the ring 0.70 % slow at slow and -40 C, because M42's drain sat one switch drop below M6's and p0 ended kick 1.7 mV high. M46, a third of M43 and always on, now gives M6 the same drain drop.

The table below gives wake_ring_error_pct over the wake check's 32 cycles from `signoff sim signoff/standby.toml wake_ring --corner C --at temp=T` on the working tree of this repair (schematic, pump and OTAs extracted), against the tree before it.

| Corner, temperature | before (%) | short R6 and boost (%) |
|---|---|---|
| typical, 125 C | +1.51 | +0.004 |
| slow, -40 C | +0.63 (two cycles) | -0.028 |
| fast, -40 C | +2.11 (two cycles) | +0.173 |
| fast, 125 C | +3.57 | +0.095 (boost without M46) |

The drift bench at typical gave band_temperature_hold -4.64 % (-3.40 % before) and band_cover_ends 5.24 % (8.15 % before), because the held ring no longer carries the offset that slowed I0 most at the hot, high-supply end (section 3). The band hold stays pending.

The wake bench of sign-off now restarts the ring and counts the first two cycles of the wake check's count (`signoff sim signoff/torpor_clock.toml wake --corner fast --at temp=125`, the same tree): +0.45 % against at most 1 %, at 175 CPU seconds for the bench.

## 7. I0 back down at the fast corner

The model bench at fast and 125 C then stopped its cold start with vctrl at 1.026 V, outside the pump's compliance, right after the release (`signoff sim signoff/torpor_clock.toml model --corner fast` on the tree of section 6, schematic). Its lowest band, 7, counted 286 against 256 at vmid, against 277 on the clean-clone CI run of 6672263. The gate leakage through the long R6 had taken 3.7 % off the ring at fast and 125 C and 1.5 % at typical, because the leakier fast devices set the larger offset, so the offset had held the fast end of the range down. Scaling that run's band table showed that band 7 acquires from a count of 280 and stops the model from 283. M6 is now 128 um (16 fingers), so I0 is 32 ibias instead of 34, and M42 is three times M6 again. At slow the vco bench then gave band_high 536.56 MHz and band_overlap 11.46 % (549.74 MHz and 9.52 % in the clean-clone CI run of 6672263).

