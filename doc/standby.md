# torpor-clock standby characterisation

In standby torpor_ctrl lowers bias_en, vco_en and pump_en and raises hold, so
the ring stops and the pump's sources are switched off. The band code stays in
the logic, and the filter's charge stays on C1 (vcref) and C2 (vctrl), which
float. Whatever leaks from the blocks on those two nodes moves vctrl while the
PLL sleeps. At the wake the logic counts the ring with the loop open, and a
count 7 or more away from 256 starts a preset and a band search. Otherwise the
divider is released and the loop closes at once.

The figures below come from `make standby`, which runs the `standby`,
`standby_wake` and `wake_ring` benches of `signoff/standby.toml` through
`signoff sim`. That
configuration is never run by `make signoff`. Every block is simulated from its
schematic netlist except the pump, ota_replica and ota_follower, which are
simulated from their extracted layouts (capacitance only), as in the sign-off
benches. Relock figures come from the real-number model, fitted at each corner
and temperature to block runs on those netlists.

## 1. Wake sequence

The wake takes the following steps, counted in reference cycles after standby
falls. Relock time is measured from standby's fall to lock, at 20 MHz.

| Step | Reference cycles |
|---|---|
| standby through the logic's synchroniser | 2 to 3 |
| bias, ring and pump enabled, kick high while the ring's bias filters charge | 24 |
| count settles after kick falls | 8 |
| both div4 edges counted (256 at the target frequency) | 32 |
| count result through its synchroniser | about 3 |
| divider released, loop closed, 16 cycles without a wide pulse to lock | about 20 |

A relock with no search therefore takes about 92 cycles (4.6 us at 20 MHz),
and a relock with a search about 17 us. The specification's relock row asks
for 6 us after 100 us of standby at 125 C with no search.

## 2. Leakage onto the filter

Leakage is taken from an operating point of the whole core in the standby
state (bias_gen, pfd, the charge_pump level with pump, OTAs and preset,
loop_filter, the vco level with vco_bias and the stages, the divider, and
clk_out's load), with vctrl and vcref held by sources at the 320 MHz lock
voltage of the band that the search picks. It is the same deck as the model
bench's. The following table gives the current into each node (positive raises
the node) and the droop rate of C1 + C2 at typical process and 1.2 V.

| Temperature (C) | Band | vctrl (V) | Into vctrl (pA) | Into vcref (pA) | C1 + C2 (pF) | Droop (mV/ms) |
|---|---|---|---|---|---|---|
| -40 | 3 | 0.5053 | 4.745 | 1.809 | 57.53 | 0.114 |
| 125 | 4 | 0.6384 | 247.0 | 99.43 | 57.57 | 6.02 |

The leakage depends on vctrl. At typical, 125 C, it reads 383.9 pA at 50 mV
below the lock voltage and 309.0 pA at 50 mV above it, and at -40 C 8.46 pA
and 4.77 pA. The current is positive at every point, so vctrl rises in standby
and, because the ring's gain is negative, the ring wakes slow. The slow and
fast corners, run at their own process and supply (ss at 1.14 V, ff at 1.26 V),
give the following figures. The band is the one that the search picks for 320
MHz at that corner and temperature.

| Corner | Temperature (C) | Band | vctrl (V) | Into vctrl (pA) | Into vcref (pA) | 50 mV below, total (pA) | 50 mV above, total (pA) | C1 + C2 (pF) | Droop (mV/ms) |
|---|---|---|---|---|---|---|---|---|---|
| slow | -40 | 2 | 0.4804 | 0.920 | 1.470 | 2.951 | 1.865 | 63.27 | 0.0378 |
| slow | 125 | 2 | 0.5107 | 247.5 | 116.0 | 393.4 | 333.8 | 63.32 | 5.74 |
| fast | -40 | 5 | 0.6746 | 11.54 | -6.81 | 11.82 | -2.32 | 51.81 | 0.091 |
| fast | 125 | 7 | 0.7010 | 300.9 | 47.75 | 412.6 | 284.7 | 51.85 | 6.72 |

The slow run at -40 C first failed in its filter deck, which found no
operating point (failure note "Filter deck has no operating point at slow
process, -40 C"). Its row comes from a run on commit 536de1c, after that
repair, made alone with `signoff sim signoff/standby.toml standby --corner slow
--at temp=-40 -j 1` on the same kind of netlists (schematic, pump and OTAs
extracted). The search picks band 2 there, where the failed run's hold deck
had band 1 at 0.4347 V with 1.21 and 0.91 pA. At fast, -40 C, the total leakage changes sign about 30 mV above the
lock voltage, so the filter drifts towards a balance point just beyond the
droop that forces a search.

## 3. Relock against hold time

The model runs a cold start at 20 MHz, locks, enters standby for the hold time
and wakes. Holds up to 10 ms are simulated in full. A longer hold is simulated
for 10 ms with both leakage currents scaled by the ratio of the two times,
because the reference keeps running through standby and seconds of it would
cost hours of model time. The filter integrates a constant current in standby,
so the droop at the wake is unchanged. At typical, 125 C, a 3 ms hold run in
full gave 17.408 mV, and an earlier run of the same bench that scaled every
hold past 1 ms gave 17.412 mV for it. The holds from 10 us rise in steps of 1 and 3 per decade until the wake
check searches, and the hold at which it first searches is then bisected eight
times between the last two steps.

The droop in these tables is vctrl at the wake less vctrl two reference cycles
into standby, as the model bench reports it. It holds a small part that does
not grow with the hold, about -0.64 mV at typical, 125 C, and +0.02 mV at
-40 C, from the filter's state in the first cycles of standby. That part was
not traced further.

The following table gives the typical runs at both temperature ends.

| Temperature (C) | Hold | Droop (mV) | Wake error (%) | Wake count | Band searches | Relock (us) |
|---|---|---|---|---|---|---|
| -40 | 10 us | 0.021 | -0.003 | 256 | 0 | 4.875 |
| -40 | 100 us | 0.032 | -0.004 | 256 | 0 | 4.875 |
| -40 | 1 ms | 0.134 | -0.011 | 256 | 0 | 4.875 |
| -40 | 10 ms | 1.160 | -0.085 | 256 | 0 | 4.625 |
| -40 | 30 ms | 3.438 | -0.249 | 255 | 0 | 4.975 |
| -40 | 100 ms | 11.413 | -0.822 | 254 | 0 | 4.625 |
| -40 | 300 ms | 34.198 | -2.461 | 250 | 0 | 5.525 |
| -40 | 320.4 ms | 36.524 | -2.628 | 250 | 0 | 5.375 |
| -40 | 321.9 ms | 36.696 | -2.641 | 249 | 1 | 17.675 |
| -40 | 1 s | 113.944 | -8.572 | 235 | 1 | 17.725 |
| 125 | 10 us | -0.584 | 0.014 | 256 | 0 | 4.825 |
| 125 | 30 us | -0.463 | 0.005 | 256 | 0 | 4.825 |
| 125 | 100 us | -0.042 | -0.027 | 256 | 0 | 4.625 |
| 125 | 300 us | 1.161 | -0.117 | 255 | 0 | 4.675 |
| 125 | 1 ms | 5.373 | -0.433 | 254 | 0 | 4.925 |
| 125 | 3 ms | 17.408 | -1.337 | 253 | 0 | 4.625 |
| 125 | 5.823 ms | 34.391 | -2.613 | 250 | 0 | 5.075 |
| 125 | 5.85 ms | 34.556 | -2.625 | 249 | 1 | 17.025 |
| 125 | 10 ms | 59.527 | -4.501 | 244 | 1 | 17.025 |

The -40 C runs also took 30 us, 300 us and 3 ms, which read as their
neighbours (4.825 to 4.875 us, no search), and the bisection's other holds,
which the plot shows.

![Relock time and wake error against hold time](plots/relock_hold.png)

The plot comes from the `make standby` run of the model on block figures with
the pump and OTAs extracted. Relock time stays between 4.6 and 5.7 us, inside
the 6 us row, up to the hold at which the wake check searches, and then jumps
to 14.6 to 17.8 us. The following table gives, for every corner that ran, the
first hold at which a search happens.

| Corner | Temperature (C) | First hold with a search | Droop (mV) | Wake error (%) | Relock (us) | Leakage-following estimate |
|---|---|---|---|---|---|---|
| typical | -40 | 321.9 ms | 36.70 | -2.64 | 17.675 | 359.9 ms |
| typical | 125 | 5.85 ms | 34.56 | -2.63 | 17.025 | 6.08 ms |
| slow | -40 | 995.3 ms | 37.65 | -2.63 | 18.175 | 1.09 s |
| slow | 125 | 8.643 ms | 49.73 | -2.62 | 17.725 | 9.016 ms |
| fast | -40 | 308.6 ms | 28.05 | -2.62 | 17.025 | 668.9 ms |
| fast | 125 | 5.4 ms | 35.89 | -2.62 | 14.725 | 5.791 ms |

The longest relock without a search is 5.925 us (slow, -40 C, 927.5 ms of
hold). The slow run at -40 C held 963.1 to 990.6 ms with relocks of 5.725 to
5.825 us and no search, and searched first at 995.3 ms.

The model holds the leakage at its value at the lock voltage. The last column
of that table estimates the same hold with the leakage following vctrl, from a
parabola through the three measured points of section 2. It is an estimate from
the leakage figures, not a model run. Because the leakage falls as vctrl rises,
the search comes later, by 4 % at 125 C and 12 % at -40 C at typical, and at
fast, -40 C, more than twice as late, where the estimate rests on a parabola
that nearly reaches zero current.

## 4. Frequency error at the wake

The wake error is the ring's frequency at the wake's vctrl, from the model's
band table, against 320 MHz. The wake check first searches at a count of 249,
which the model reaches between -2.62 % and -2.64 % at every corner that ran.
A count of 250 still passes, so the wake check acts at about 2.6 % rather than
at 3 %. The following table gives the error at both temperature ends at
typical.

| Hold | Wake error at -40 C (%) | Wake error at 125 C (%) |
|---|---|---|
| 10 us | -0.003 | 0.014 |
| 100 us | -0.004 | -0.027 |
| 1 ms | -0.011 | -0.433 |
| 10 ms | -0.085 | -4.501 (searched) |
| 100 ms | -0.822 | |
| 1 s | -8.572 (searched) | |

At 125 C the error passes 1 % after about 2.3 ms of hold, and at -40 C after
about 120 ms. At typical a wake needs no search for holds up to 5.8 ms at 125 C
and 320 ms at -40 C.

## 5. Wake on the transistor core

The `standby_wake` bench checks one point on transistors, at typical and
125 C after a 100 us hold. The model's droop for that hold is applied to the
ring's own lock voltage, found from three points of the vco level around the
model's, because the model's band table is a chord through three control
points and puts the lock 4 mV low. The whole transistor core (pll_core with
every block) then starts in the standby state with the filter at that voltage
and is driven through the wake by the logic's timing: bias, ring and pump
enabled, kick for 24 cycles, then 8 cycles of settling and the 32-cycle count.
The reference comes through a kit buffer and the controls through 2 k of rppd,
as in the loop bench. The following table sets the transistor wake beside the
model's.

| Figure | Model | Transistors |
|---|---|---|
| vctrl at the wake (V) | 0.638778 | 0.642376 |
| Ring in the count window (MHz) | 319.915 | 320.684 |
| Frequency error over the count window (%) | -0.027 | +0.213 |
| Wake count | 256 | 256 |
| Band searches | 0 | none started, since the count is 256 |
| Relock (us) | 4.625 | not run |

The count agrees. The transistor ring runs 0.24 % faster than the model's over
the window, because vco_bias's filters are still recovering from kick's fall:
the ring reads 320.99 MHz in the first quarter microsecond after kick falls
and 320.51 MHz in the last, still falling by about 0.03 % every 250 ns. The
model has only the bias pole and does not show this tail. A ring that wakes
fast by 0.2 % needs that much more droop before its count reaches 249, so the
model's search holds are early by roughly 8 % at 125 C (an estimate from the
droop rate), on top of the leakage estimate of section 3. As the pump and
OTAs come up, vctrl rises by 0.6 mV and falls to 1.9 mV below its standby value
within 100 ns of the wake, and it is back within 0.1 mV of that value 500 ns
after the wake.

The relock time itself was not run on transistors. After the count the logic
releases the divider at a moment set by the ring's own phase, so a transistor
run of the release and the acquisition needs the loop bench's probes of the
ring before the release. The wake deck cost about 520 CPU seconds per
simulated microsecond, so the whole relock of about 4.6 us would take about
40 CPU minutes besides those probes, which did not fit in the time of this
characterisation.

## 6. Ring restart after the held wake

The sign-off `wake` bench holds the filter at vdd/2 in band 3 and stops where
kick is about to fall, because its row reads vctrl and vcref 1 us after the
wake. The `wake_ring` bench of `signoff/standby.toml` (`make standby-ring`)
runs the same wake and hands every node voltage, 20 ns before kick falls, to a
run at 40 ps steps in which the ring starts. It compares the ring over two
reference cycles from the eighth after kick falls with a points deck of the
same ring free-running at the held voltage. The following table gives the
figures of `make standby-ring` on the benches of commit d6b83c1, at the
sign-off corners and both temperature ends (schematic, pump and OTAs
extracted).

| Corner | Temperature (C) | Held vctrl (V) | Ring before standby (MHz) | Ring after the wake (MHz) | Error (%) | wake_step_mv |
|---|---|---|---|---|---|---|
| typical | -40 | 0.60 | 298.48 | 299.30 | 0.273 | 0.0427 |
| typical | 125 | 0.60 | 376.78 | 377.66 | 0.233 | 0.0399 |
| slow | -40 | 0.57 | 208.48 | 208.93 | 0.219 | 0.0818 |
| slow | 125 | 0.57 | 267.74 | 267.98 | 0.090 | 0.0758 |
| fast | -40 | 0.63 | 424.79 | 426.18 | 0.327 | 0.0016 |
| fast | 125 | 0.63 | 516.68 | 520.73 | 0.783 | 0.0128 |

Every ring wakes fast, by 0.09 to 0.78 %, as vco_bias's filters recover from
kick's fall (section 5). The largest error, 0.78 % at fast and 125 C, would
read as a count of about 258 if it held over the whole count window, inside
the wake check's band of 250 to 262. The held voltages are the same to the last
digit as the wake bench's in the clean-clone CI run of commit d6b83c1.

## 7. Runs and CPU time

The first two benches were run as `make standby-sweep` and `make standby-wake`
side by side, one core each, and the tables and plot were then written by
`python3 tools/standby_plot.py build/standby/sweep/spec doc/plots/relock_hold.png`,
which are the steps of `make standby`. In that run the slow corner at -40 C
failed, so the plot tool listed it as a miss and exited 1. Its figures in
sections 2 and 3 come from the later run of that corner alone, and the plot
does not hold it.
The following table gives the CPU seconds that each run printed in
`bench_cpu_s`.

| Run | Corner | Temperature (C) | CPU (s) | Of which the model (s) |
|---|---|---|---|---|
| standby | typical | -40 | 375 | 16.0 |
| standby | typical | 125 | 312 | 5.3 |
| standby | slow | -40 | 218 | 6.2 |
| standby | slow | 125 | 293 | 7.5 |
| standby | fast | -40 | 312 | 10.2 |
| standby | fast | 125 | 252 | 5.1 |
| standby_wake | typical | 125 | 2113 | 1748 in the transistor wake deck |
| wake_ring | typical | -40 | 140 | 107 in the restart |
| wake_ring | typical | 125 | 147 | 113 in the restart |
| wake_ring | slow | -40 | 129 | 97 in the restart |
| wake_ring | slow | 125 | 131 | 99 in the restart |
| wake_ring | fast | -40 | 176 | 142 in the restart |
| wake_ring | fast | 125 | 178 | 130 in the restart |

Nearly all of a standby run is the block measurements that fit the model. The
model itself runs about 7.5 ms of simulated time per CPU second.

## 8. Run on the loop's flatter pump current

`make standby` was run again on a clean clone of commit 6672263, after bias_gen's degeneration took its rsil share and C1 grew to 71 pF, on the same netlists as that commit's CI run (schematic, pump and OTAs extracted). Every corner and temperature pair up to 300 us of hold relocked in 4.6 to 4.9 us with no band search and a wake count of 256. The transistor wake at typical, 125 C and 100 us gave a count of 259 and a frequency error of +1.41 % (model: 256 and -0.064 %), and the ring restart over the wake check's 32 cycles gave the figures below.

| Corner | wake_ring_error_pct at -40 C | at 125 C |
|---|---|---|
| typical | +1.127 | +1.514 |
| slow | +0.584 | +0.607 |
| fast | +1.942 | +3.587 |

The fast corner at 125 C wakes about 3.6 % fast, which a wake check reads as a count near 265, past its 7 counts, so that wake would search again. This is listed in `signoff/pending` (wake_ring_error). The target then stopped in `tools/standby_plot.py`, because at fast and -40 C the leakage fitted through vctrl and 50 mV either side changes sign before the 32.4 mV of droop at the model's first search, so the leakage-following estimate of that hold is not defined there. The plot of relock against hold time in the datasheet is therefore still the one of the earlier run.

## 9. Run after the wake's repair

`make standby` was run again on a clean clone of commit 952aa9a, whose vco_bias has the short I0 filter resistor, the eight-fold C18 and the kick boost, with I0 at 32 ibias (failure note "Ring fast after a wake while the bias filters recover", sections 6 and 7; schematic, pump and OTAs extracted). The model now carries the ring's error after a wake that its bench measures at each corner. Every corner and temperature pair up to 300 us of hold relocked in 4.625 to 4.875 us with no band search and a wake count of 256 to 258. The transistor wake at typical, 125 C and 100 us gave a count of 256 and a frequency error of +0.150 % (model: 257 and +0.031 %), and the ring restart over the wake check's 32 cycles gave the figures below.

| Corner | wake_ring_error_pct at -40 C | at 125 C |
|---|---|---|
| typical | +0.042 | -0.003 |
| slow | -0.027 | -0.105 |
| fast | +0.167 | +0.282 |

The worst, +0.282 % at fast and 125 C, is a count about 0.7 above 256, well inside the wake check's 7 counts. The plot step passed this time, so the plot of relock against hold time in the datasheet is from this run. The ring restarts took 487 to 739 CPU seconds each.

## 10. Relock of the whole IP on transistors

The whole IP was taken through lock, standby, the wake check and the relock
with `make top-relock`, which runs bench `top_relock` of `signoff/top.toml`
(`benches/top.py relock`) as `signoff sim signoff/top.toml top_relock --corner
typical,fast --at temp=125 -j 2 --out build/top_relock`. pll_core is
simulated on transistors from its schematic netlists with the pump,
ota_replica and ota_follower extracted (capacitance only), and torpor_ctrl is
its routed netlist on the kit's cell models, co-simulated in Icarus through
d_cosim as in `make top`.

The reference runs at 30 MHz from the start. rst_n rises at 200 ns, the IP
searches and locks, and standby rises on the falling reference edge 8 cycles
after lock. Standby is held for 150 cycles (5 us) and falls on a falling edge.
The register port reads the status, band and count registers in turn, one a
cycle, except in standby, when the address stays at the status register so
that the clock gate shuts as it would with the port idle. The run stops 20
cycles after lock rises again, and gives up 660 cycles after the wake
otherwise. The step limit is 50 ps throughout. The model's relock was run in
the same bench at the same corner, with the same reference and standby time,
on parameters fitted to that corner's block runs. The model enters standby 32
cycles after its lock. Both take the droop from the second reference edge in
standby to the wake.

The runs were made in a clone at commit b4c0f11, which carries this bench on
commit 4bf1f05 (both vco_bias repairs), the same circuits and decks as main's
240308d. The following table gives the figures of both corners at 125 C.
Relock is timed from standby's fall to lock.

| Figure | fast, transistor top level | fast, model | typical, transistor top level | typical, model |
|---|---|---|---|---|
| Lock from rst_n (us) | 10.218 | 10.117 | 11.418 | 11.317 |
| Band | 4 | 4 | 2 | 2 |
| Wake count | 256 | 257 | 256 | 256 |
| Band search after the wake | none | none | none | none |
| vctrl droop over the hold (mV) | +2.249 | +1.037 | +2.759 | +1.523 |
| Relock (us) | 3.085 | 3.117 | 3.285 | 3.083 |
| Static phase error over the 19 cycles after relock (ps) | 31.8 | | -45.7 | |
| CPU of the transistor run (s) | 6987 | | 7423 | |

At both corners every control of the core changed on the edge that the logic
sets. bias_en, vco_en and pump_en fell, hold rose and lock fell on the third
reference edge after standby rose, and the status register read the standby
state. After the wake bias_en, vco_en and pump_en rose and hold fell on the
third edge, kick fell 24 edges later, and the divider was released on edge 74
at fast. The wake check counted 256 at both corners and the loop closed
without a band search, so the relocks of 3.085 us (fast) and 3.285 us
(typical) meet the 6 us limit, within 7 % of the model's. In standby vcref and vctrl move towards each other through R1 (vcref
-1.546 mV, vctrl +2.249 mV at fast, -1.272 and +2.759 mV at typical), because the loop was still settling when
standby rose: the static phase error over the 7 cycles before standby was
526 ps at fast and 604 ps at typical, against 31.8 ps over the 19 cycles after
the relock. The model holds the filter without that settling, so its droop is
smaller. With the reference running, pll_core drew 139.4 uA in standby at fast
and 106.4 uA at typical, both at 125 C. At typical the register reads also
gave a fourth search count of 23, a read that took the count's low byte
before the register changed and its high byte after, between the true counts
279 and 236.

The CPU time of the fast run splits into 4761 s to the first lock, 802 s for
8 locked cycles and the 5 us of standby, 1651 s from the wake to lock and
499 s for the last 20 cycles. The typical run took 4937, 883, 1806 and 519 s.
