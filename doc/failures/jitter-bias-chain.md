# Jitter estimate far above the limit, set by the ring's bias chain

The noise budget (torpor/noise.py on the schematic netlists at 480 MHz) estimates 56.6 ps rms from 10 kHz to 10 MHz at typical and 69.8 ps at slow, against 15 ps. These are estimates from .noise and the ring's impulse sensitivity, not a noise simulation of the loop. The loop in these runs has R1 = 12 kΩ, C1 = 55 pF and C2 = 0.8 pF, with the oscillator gain and pump current at each lock point, as the table shows.

| Corner | Lock point | Oscillator gain | Pump current | Unity gain | Jitter |
|---|---|---|---|---|---|
| typical | band 2, 0.599 V | 459 MHz/V | 32.5 µA | 1.76 MHz | 56.6 ps |
| slow | band 1, 0.456 V | 184 MHz/V | 29.2 µA | 0.67 MHz | 69.8 ps |

The bias chain gives 98.8 % of the phase power at typical and 94.0 % at slow. The open-loop ring reaches L(1 MHz) = -77.2 dBc/Hz at typical, of which the bias chain is -77.3 and the ring's own device noise -98.5. At slow these are -82.0 and -95.2 dBc/Hz. vbp falls as vbn rises, because the replica sets vbp from vbn, while the frequency rises with vbn (Kn = 1627 MHz/V at typical) and falls with vbp (Kp = -929 MHz/V), so the noise of the two lines adds.

The device contributions of the same .noise run split the bias chain's L(1 MHz) as the table shows. The beta-multiplier core of bias_gen (MP1, R1, MP2, MN1 and MN2) gives 84 % of it at typical, and its noise reaches the ring through ibias_vco. A scratch run with an ideal 20.0 µA source in place of bias_gen gave -86.1 dBc/Hz at typical, the same as the vco_bias part below. The redesign of vco_bias (design review, finding F1) must therefore also quieten or filter ibias_vco.

| Part of the bias chain | typical | slow |
|---|---|---|
| bias_gen | -77.9 dBc/Hz | -83.4 dBc/Hz |
| vco_bias | -86.1 dBc/Hz | -87.7 dBc/Hz |
| Stage loads | -157.9 dBc/Hz | -158.8 dBc/Hz |

The ring's own noise is mostly flicker at 1 MHz. The noise current into a ring node has its flicker corner near 30 MHz with the minimum-length loads and input pair, and the white part alone would be -103.7 dBc/Hz at typical and -102.4 at slow. The -103 dBc/Hz budgeted for the whole ring at slow (torpor-clock architecture, section 5) therefore also needs longer devices in the stages.

No fix has been made in this change.
