# vco_bias noise: second cut, still short of the budget

The third attempt, which is the second cut of vco_bias, doubled the chain once more: a vbn diode of one whole tail (32 µm / 0.5 µm), I0 of 16 ibias from a 256 µm / 2 µm PMOS with a filtered gate, a pair tail of 44 ibias, control mirrors of 64 µm and 128 µm, and a replica of two stages. The followers that shift vctrl and vref run at 4 ibias, because at 1 ibias they could not drive the wider pair's gates and the pole from vctrl to the ring current fell to 100 MHz at slow. The ring's reference is now the temperature-compensated current of bias_gen.

The .noise estimate of the bias lines at 480 MHz (schematic, method as in the first attempt) gave -95.9 dBc/Hz at typical and -96.0 dBc/Hz at slow with the first-cut loads, where the replica loads M14 and M15 still gave 42 % at slow. With the ring's loads at 28 µm / 0.26 µm and the replica's at 56 µm / 0.26 µm (vco-slow-cold-common-mode), which gives the replica four times the gate area, the estimate is -97.3 dBc/Hz at typical and -98.8 dBc/Hz at slow, against -77.3 and -80.0 dBc/Hz for the first cut. That is still 3.2 dB short of -102 dBc/Hz at slow. There the vbn diode M12 gives 20 % of what is left, the control mirrors M24, M25, M35 and M36 36 % and the replica loads 20 %. The vco level draws 7.15 mA at typical in band 2 at vdd/2 with out_buffer (vco bench), against 4.0 mA for the first cut.

What is left needs fewer mirrors between the pair and vbn (an input pair that drives one mirror into vbn), and less current gain in the control path, which a lower oscillator gain also gives.
