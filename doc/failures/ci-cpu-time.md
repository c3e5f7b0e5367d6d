# Sign-off past its CPU and wall-time budget

A clean-clone CI run of the drawn pump took 111 of CI's 120 minutes on 8 cores and about 25,000 CPU seconds, so a 2-core machine could not finish. Runs of single benches at the typical corner (`signoff sim`, the machine shared with other runs) showed where the time went.

- The loop bench's eight oscillator points ran as eight rings in one transient and took about 440 seconds of wall time, while one ring alone took 24 CPU seconds. Free-running rings in one transient hold each other's time step at every edge, so a step cost about 25 times that of one ring. Every oscillator point now has a transient of its own. The vco bench went from 960 to 312 CPU seconds with identical band figures.
- The ring was started by a 2 ns kick from a biased operating point, whose fall disturbs vco_bias's filters by 0.1 to 0.3 % for microseconds. The points now start from unequal first-stage outputs with kick low, as the transistor run already did, and read 0.3 to 0.4 % lower. The fit of the settling run then matches the ring in the core within 0.11 %.
- The noise budget's impulse sensitivity took 13 minutes of wall time with 32 kicks five cycles apart and a 10 ps step. Sixteen kicks four cycles apart with a 20 ps step gave 11.22 against 11.24 ps of jitter at typical for 30 % of the CPU time. Its four bias-line steps now run one ring each, and the unused unstepped ring is gone.
- The pump bench's locked transient was limited to 20 ps steps and took 110 to 165 CPU seconds a sample. Between the pulses' breakpoints a 100 ps limit read the offset within 0.07 ps, and the last two of four cycles give the offset of the last two of six within 0.15 ps. The pump_alone deck holds vctrl on a source, so its current spikes at every switch edge, and 100 ps steps moved its offsets by up to 3 ps there. It keeps 20 ps.
- The settling run acquired from a 2 ns phase error over 110 cycles and then ran 170 cycles after the frequency step, on which lock was judged. Lock is now judged on the last 16 cycles of the acquisition, which had settled to within 0.5 ps of their final phase error (2.6 and 3.6 ps of spread at typical in two runs, against 1.26 ps after the step in the earlier CI run), and the frequency step runs 48 cycles, past its peak and nine tenths of its decay, for the model comparison.
- The loop bench's runs now go side by side from two threads, so each run's CPU time is taken from its own ngspice process. Merging ngspice's standard error into its log for that first broke the bench, because a gmin-stepping note landed inside an echoed line of pump currents. Standard output and standard error are now written apart and joined after the run, as before.
- The transistor run took three release probes and 30 cycles. It now takes one or two probes and the specification's ten cycles, and runs beside the settling run.
- The follower OTA's extraction held 193 transistors for 25 schematic devices. Its multi-finger redraw holds 131, because its two tails keep 64 fingers to hold their currents.
- Smaller steps followed: the model's PFD reset on 10 ns clock edges (267.7, 339.1 and 215.4 ps at typical, slow and fast against 268.2, 339.9 and 215.6 ps on 33 ns edges), its start-up deck at 2.5 ns steps, band-table steps up to 100 ps where 50 a cycle allow, the divider's speed sweep doubling from 1.2 GHz, the drift survey's steps for rings up to 1.1 GHz, and no noise budget in the model bench's relock runs at 125 C.

The clean-clone CI run of commit 907704b then took 37 minutes of wall time and 13,271 CPU seconds for `make signoff` on 8 cores, against 111 minutes and about 25,000 CPU seconds. It is inside the 45 minutes, and still 1,271 CPU seconds over the 12,000 that lets a 2-core machine finish inside CI's 120 minutes. The loop bench (4,301 CPU seconds over three corners) and the model bench (2,657, and about 1,650 more in the phase-margin fault) are where the rest must come from. Each extracted charge-pump deck still pays for the follower's 64 tail fingers, and the transistor run for about 45 CPU seconds a reference cycle.

## Second pass

Each deck's log now ends with its own CPU seconds, which showed where the model and loop benches spend theirs. A band-table deck of the model bench takes 20 to 30 seconds for three points, the noise budget's kick transient 95 to 135, the loop bench's settling run 520 to 580, its probe 80 to 130 and its locked run 390 to 460 (typical, with other runs on the machine). Device evaluation dominates: KLU in place of the default solver made 0.6 us of the settling run 51.3 against 50.0 seconds, and replacing the extracted follower by its schematic made the model's PFD deck 15 % cheaper.

Kept:
- The model bench's band table takes seven periods from 10 ns instead of nine from 12 ns. In the typical table every point read within 0.05 % of the longer window, and the model's figures moved by at most 0.02 % in frequency and 0.001 MHz in bandwidth. A band deck holds 884 instead of 1,114 time points.
- The loop bench fits its oscillator from three tuning points on one time step of about 55 a cycle, as the core's ring runs in the transistor run, instead of two points at 20 ps beside a centre at 20 ps. The probe then read 479.745 instead of 479.418 MHz for a 480 MHz target, and the tuning deck took 31.9 against 45.5 CPU seconds.
- The vco bench takes seven periods from 10 ns. Every figure at the three corners stayed within 0.07 % in frequency and 0.3 % in gain, and band overlap at slow read 9.96 against 9.89 %. The bench took 269 to 274 against 405 to 442 CPU seconds a corner.
- The model bench runs two decks at a time, and the noise budget runs its kick transient and node noise beside its bias-line steps and pump deck. Its figures are unchanged to the last digit, and its typical and 125 C runs took 4 minutes 16 seconds of wall time side by side. With three faults signoff gives each fault two slots, so the phase-margin fault runs its three corners on two of them.

Tried and not kept:
- Releasing the transistor run after one reference cycle instead of two saved about 120 CPU seconds at typical, but the spur went from -60.1 to -52.8 dBc and the transistor run's lock spread from 12.8 to 26.6 ps, because vco_bias's filters are still settling from the start.
- A 0.5 ns step limit in the settling run saved 17 % of its CPU time, but moved the phase error during acquisition by up to 25 ps, which the model comparison would follow. At 1 ns the run stopped with a time step too small.
- `itl1 = 1000` for the pump deck's operating points made it 55 against 18 seconds, since each still fell back to gmin stepping.
- pump_alone over reference cycles 3 and 4 instead of 5 and 6 moved its offsets by up to 2.9 ps at slow, so it keeps its 220 ns.
- The follower's tails on wider fingers are ruled out. Each tail is a 1:32 ratio to a one-finger bias diode, so matched finger widths fix its 32 fingers, and wider fingers move its current through the narrow-width effect.

The noise budget cannot become a bench of its own, as the design review proposes, because the locked rows read it as `model.jitter_rms_ps` beside `model.phase_margin_deg`, so the phase-margin fault reruns it.

The clean-clone CI run of commit d6fdbb9, with the flow bench and a third fault added since the first pass, took 2,345 seconds of wall time and 13,186 CPU seconds, and a second run of commit 3158208, with the same figures in every row, 2,410 seconds and 13,636 CPU seconds. Both are inside the 45 minutes and 1,186 to 1,636 CPU seconds over the 12,000. The loop bench (4,086 to 4,330 CPU seconds over three corners) and the model bench (2,346 to 2,595, and its rerun in the phase-margin fault) remain the bulk, and neither has a cut left that keeps its figures.
A third run, of commit c85b860, printed the same figures once more and took 2,823 seconds of wall time and 15,345 CPU seconds, every bench's CPU time about 15 % above the run of d6fdbb9 for the same decks. The wall time of this work on 8 cores therefore spreads from 39 to 47 minutes between runs, around the 45-minute aim.

## Third pass

Magic writes one transistor for each finger of the kit's multi-finger devices, and the three drawn cells held 255 for 87 schematic devices. Their extracted netlists are now rewritten by `tools/merge_fingers.py` during `make layout`, with the fingers of one device (same four nets, model, w and l) as a single instance with m and the mean of their junction areas and perimeters. The kit's model passes m on as its multiplier and scales its mismatch by the whole area, and every parasitic capacitor is kept, so the cells hold 94 devices for the same circuit. The configurations name these netlists as the project's own extraction, and LVS still runs on the layout: the pump's layout fault is caught as before, now rebuilt with `make gds`, because the extraction refuses a layout that does not match.

Single runs at typical (`signoff sim`, with one other bench on the machine) against the clean-clone CI run of commit c85b860, which ran on a fully loaded machine:

| Run | Before (CPU s) | Merged fingers (CPU s) | Figures |
|---|---|---|---|
| A 1.5 us cut of the loop's settling deck, the same deck and machine | 107.4 | 61.5 | phase error within 0.03 ps past the first cycles |
| Loop bench, settling run | 714 | 256 | static phase error -0.35 to -0.34 ps, lock spread 3.49 to 3.10 ps, model steps 5.84 and 1.37 to 5.84 and 1.32 % |
| Loop bench, locked run | 519 | 263 | spur -60.3 to -60.6 dBc, power 9.60 mW |
| Loop bench, whole | 1,346 (d6fdbb9) | 710 | |
| Model bench, typical and its 125 C relock run | 767 (d6fdbb9) | 524 | every block parameter within 2 % (hold leakage onto vcref -2.96 to -3.01 pA), cold start 15.225 to 15.325 us and relock 4.825 to 4.875 us, the model's lock detect moving by whole reference cycles |
| Pump bench, one mismatch sample | 29 | 13 | nominal figures identical, sigma of the phase offset 7.19 to 6.89 ps on other random draws |

The clean-clone CI run of commit 1bbe067 then took 1,522 seconds of wall time and 8,900 CPU seconds for `make signoff` (8,821 user and 79 system), and about 32 minutes for the whole of `.ci/run`, with 145 tests passed, the drawn cells' configuration at SIGNOFF PASS, the analog core at SIGNOFF OPEN with only the pending band_temperature_hold failing, and every fault caught. The loop bench took 2,368 CPU seconds over three corners against 4,086 in the run of d6fdbb9, the model bench 1,904 against 2,346 and the pump bench 382 against 700. That is inside both the 45 minutes and the 12,000 CPU seconds.

## With the wake bench and the pump at codes 0 and 7

The clean-clone CI run of commit 238a67e, which adds the wake bench (six runs, each with the ring's restart at 40 ps steps), the pump_mismatch row at -40 C and 125 C and pump_alone over codes 2, 0 and 7, passed (exit 0, 150 tests, the drawn cells' configuration at SIGNOFF PASS, the analog core at SIGNOFF OPEN with 41 of 42 items and only the pending band_temperature_hold failing, every fault caught) in 2,445 seconds of wall time but 14,531 CPU seconds, over the 12,000. The benches took 10,928 of them: wake 2,329, loop 2,830, model 2,208, vco 1,050, drift 1,019, pump 931, flow 486 and logic 75, every older bench 15 to 20 % above the run of 1bbe067 for the same decks. The three pump_alone corners took about 800 seconds of wall time each and the faults 515 seconds. Not yet done: the ring's restart in the wake bench (about 300 CPU seconds a run) is to move to a characterisation run outside CI, since the wake_step row needs only the held run of about 60 seconds, and pump_alone's 20 ps steps are to be measured against coarser ones.

## Fourth pass

The wake bench spent about 85 % of its CPU time on the ring's restart at 40 ps steps, which the `wake_step` row does not read. In `signoff sim` runs at typical, -40 C and 125 C on the machine of the run below, each run took 150 and 152 CPU seconds, 114 and 118 of them in the restart. The restart now runs only in the bench `wake_ring` of the standby characterisation (`make standby-ring`), and the sign-off bench stops at the hand-over with the same held-wake deck. In the same `signoff sim` runs its figures were identical to the last digit (wake_step_mv 0.0427 and 0.0399), and each run took 23 CPU seconds. The wake plan and control levels that the standby bench had written again beside the wake bench are now taken from the wake bench.

One further cut was measured and not kept. pump_alone (extracted, typical, on copies of the deck that signoff wrote) at a 40 ps and a 30 ps step limit read code 2's offset at vdd/2 - 0.225 V as 10.06 and 9.32 ps against 7.94 ps at 20 ps, so its 20 ps limit stays. The drift bench was not cut, because the repair of the ring over temperature changes what it runs, and the noise budget stays inside the model bench for the reason given in the second pass.

The clean-clone CI run of commit d6b83c1 then took 930 seconds of wall time and 5,815 CPU seconds for `make signoff` (5,753 user and 62 system) and 933 seconds for the whole of `.ci/run`, with 150 tests passed, the drawn cells' configuration at SIGNOFF PASS, the analog core at SIGNOFF OPEN with 41 of 42 items and only the pending band_temperature_hold failing, and every fault caught. The wake bench took 232 CPU seconds over its six runs. Bench CPU seconds at typical, slow and fast: loop 416, 384 and 476; model 199, 195 and 213 with 402 in its runs at 125 C; vco 149, 145 and 146; drift 166, 128 and 180; pump 18, 15 and 19 with 401 in its samples and temperature ends; flow 209; logic 43. The same decks before this pass took 14,531 CPU seconds on the machine of the run of commit 238a67e and 6,688 in the design review's run, so a CPU second differs by about 2.2 times between machines of this kind. On a machine as slow as the first, this run would come to about 12,600 CPU seconds. A second clean-clone CI run, of commit 177931c, printed the same figure in every row and took 891 seconds of wall time and 5,598 CPU seconds (5,539 user and 59 system), 895 seconds for the whole of `.ci/run`.
