# vco_bias noise: reference filter alone

A .noise estimate of the ring's bias lines at 480 MHz (schematic, bias_gen feeding vco_bias, four stages held at their balanced bias, output Kn·v(vbn) + Kp·v(vbp) with Kn and Kp from 4 mV steps of each line) gave L(1 MHz) = -77.3 dBc/Hz at typical and -80.0 dBc/Hz at slow for the first cut. It is an estimate from .noise and measured sensitivities, not a phase noise simulation. About 88 % of the noise power came from bias_gen's beta-multiplier core (MP1, R1, MP2, MN1), which the ring multiplied through every mirror into the tails.

The first attempt put a 400 k rppd and 5 pF cap_cmim filter between the nref diode and every mirror gate, and gave the fixed current I0 its own PMOS mirror with a filtered gate, apart from the control current. This removed bias_gen, the nref diode and the I0 mirror input, and the estimate at typical fell to -87.7 dBc/Hz, 14 dB short of the -102 dBc/Hz that the ring's own noise leaves for the bias chain. The pair's tail reference (M30, M31) then gave 31 % of the rest, followed by the vbn diode M12, the replica loads M14 and M15 on vbp, and the control mirrors.
