# Noise budget without the supply, and ring flicker from the kicks' mean

The noise budget integrates the phase noise of each source through the fitted loop from 10 kHz to 10 MHz at 480 MHz. The ring's own device noise is weighed by its impulse sensitivity from sixteen charge kicks, the bias chain by .noise through the measured gains to vbn and vbp, and the pump, R1 and the reference through their own transfers. Every figure below is an estimate from simulated sensitivities and .noise device densities, because ngspice has no periodic noise analysis and its devices are silent in transient.

## 1. Cause

The budget had no supply source. C1 and C2 of loop_filter return to vdd, so above the loop bandwidth vctrl keeps its offset from vdd and the ring's frequency moves with the supply at about 210 MHz/V (The ring's supply pushing, section 1). Noise on vdd reaches the output through the same high-pass transfer as the ring's own noise, and none of it was counted.

The budget also took the cycle mean of Gamma, which sets the flicker upconversion, from the mean of the sixteen kicks. The kicks' Gamma swings from about -0.7 to +0.8 over the cycle, and its mean is a remainder of near 0.015 at typical. At typical the eight kicks at every other phase give a mean of 0.012 and the other eight 0.018, so the sampled mean moves by about 20 % with where the kicks fall.

## 2. Change

The budget now runs four short decks of the vco level on its own bias_gen at the lock point, beside its bias-line steps. Two set the whole supply 10 mV above and below the corner's vdd, with vctrl stepped by the same amount. The other two put a DC current of +10 µA and -10 µA into the kicked ring node. The supply gain is the central difference of the first pair. The cycle mean of Gamma is 2π·q_max·Δf/ΔI from the second pair, with q_max from the kicks.

The supply is taken as 10 nV/√Hz white, a clean on-chip 1.2 V analog supply, because no supply noise is specified. Its open-loop phase noise is (K·e_n)²/(2f²), and the supply's jitter scales with the density. The flicker term keeps the kicks' Gamma over the cycle with its mean replaced by the DC injection's, since a flicker current is slow and the ring follows it as it follows a DC current. White noise is still weighed by the kicks' rms. The bench prints the supply as `jitter_supply_ps` and `jitter_share_supply_pct`, and both means as `isf_kick_mean` and `isf_dc_mean`.

A scratch copy of these decks at typical (band 1, 0.6556 V, schematic) checked that both measures are linear. The supply gain was 210.7, 210.4 and 210.5 MHz/V for steps of 5, 10 and 20 mV. The injection gave 14.86, 14.89 and 14.93 kHz/µA for currents of 5, 10 and 20 µA.

## 3. Figures

The figures are from `signoff sim signoff/torpor_clock.toml model --corner C` at typical, slow and fast (model, noise budget on the schematic netlists of c0454fa with pump, ota_replica and ota_follower extracted), before and after the change. The jitter is rms from 10 kHz to 10 MHz at 480 MHz, against the specification's limit of at most 15 ps and its stretch of 10 ps.

| Figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| jitter_rms_ps | 8.680 | 8.751 | 10.417 | 10.512 | 6.158 | 6.213 |
| jitter_vco_ring_ps | 3.648 | 3.701 | 4.896 | 4.944 | 2.499 | 2.493 |
| jitter_vco_bias_ps | 7.368 | 7.368 | 8.664 | 8.664 | 5.278 | 5.278 |
| jitter_supply_ps | | 0.920 | | 1.225 | | 0.842 |
| jitter_pump_ps | 1.683 | 1.683 | 1.911 | 1.911 | 1.250 | 1.250 |
| jitter_resistor_ps | 2.179 | 2.179 | 2.391 | 2.391 | 1.438 | 1.438 |
| jitter_reference_ps | 0.407 | 0.407 | 0.357 | 0.357 | 0.442 | 0.442 |

The shares of the phase power after the change are given in the next table, in percent.

| Source | typical | slow | fast |
|---|---|---|---|
| vco_ring | 17.89 | 22.12 | 16.10 |
| vco_bias | 70.89 | 67.92 | 72.15 |
| supply | 1.11 | 1.36 | 1.84 |
| pump | 3.70 | 3.31 | 4.04 |
| resistor | 6.20 | 5.17 | 5.36 |
| reference | 0.22 | 0.12 | 0.51 |

The supply gain and the two means of Gamma from the same runs are given below. `ring_flicker_injection_db` is the change in the ring's device flicker at 1 MHz that the injected mean makes against the kicks' own weighting. `ring_flicker_stationary_db` is the same flicker with the injected mean and the node noise taken as stationary, which leaves out how the noise follows the cycle.

| Figure | typical | slow | fast |
|---|---|---|---|
| supply_gain_mhz_per_v | 210.4 | 253.1 | 205.6 |
| isf_kick_mean | 0.015 | 0.030 | 0.014 |
| isf_dc_mean | 0.022 | 0.034 | 0.013 |
| ring_flicker_injection_db | 1.01 | 0.44 | -0.17 |
| ring_flicker_stationary_db | -7.33 | -6.93 | -9.92 |

The supply gain agrees with the vco bench's supply_pushing_mhz_per_v (217.5, 269.3 and 203.9 MHz/V) within 7 %. The bench takes the larger of two 30 mV half-steps, and the budget the slope over ±10 mV. The DC injection gives 1.46 times the kicks' mean at typical, 1.15 times at slow and 0.94 times at fast. The node's flicker is larger over the part of the cycle where Gamma is positive. In the typical run the cycle mean of Gamma times the flicker amplitude at 1 MHz is 3.7 times the product of the two means, so the flicker term is set mostly by how the two vary together, and the changed mean moves the ring's device flicker by 1.0 dB or less. Every corner stays within the limit and the stretch, with 4.49 ps of margin to 15 ps at slow.
