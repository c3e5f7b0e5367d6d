# Second cut of the ring's bias

The second cut of vco_bias and vco_stage was first drawn and measured on its own (vco, bias and noise estimates, schematic) and is now the ring in the loop. Every start and wake holds kick until its bias filters have charged (vco-bias-wake-settling), and the band plan, the control current and ibias_vco were changed after it (vco-band-plan). The attempts are recorded below. The noise figures are .noise estimates of the bias lines alone at 480 MHz, through the measured sensitivities of the frequency to vbn and vbp (Kn·v(vbn) + Kp·v(vbp)), with bias_gen feeding vco_bias and the four stages held at their balanced bias. They are not phase-noise simulations of the loop.

| Attempt | Change | Bias chain L(1 MHz), typical | slow |
|---|---|---|---|
| First cut | landed | -77.3 dBc/Hz | -80.0 dBc/Hz |
| 1 | 400 k rppd and 5 pF cap_cmim between the nref diode and every mirror gate, I0 from its own filtered PMOS mirror | -87.7 | |
| 2 | the same filter on the pair's tail gate, 40 um cap_cmim on vref, the vbn diode, I0, the pair and the control mirrors doubled, a whole-stage replica | -92.5 | -92.9 |
| 3 | the chain doubled again (I0 of 16 ibias from 256 um / 2 um, pair tail of 44 ibias), followers at 4 ibias to keep the pole above 200 MHz, ring loads at 28 um / 0.26 um and replica loads at 56 um / 0.26 um | -97.3 | -98.8 |

After the third attempt the bias chain is still 3.2 dB short of the -102 dBc/Hz that the ring's own noise leaves for it at slow. What is left there is the vbn diode (20 %), the control mirrors (36 %) and the replica loads (20 %). Fewer mirrors between the control pair and vbn and less control current gain are the next step. The vco level then draws 7.15 mA at typical in band 2 at vdd/2 with out_buffer, against 4.0 mA.

Two failures of the second cut were mended on the way. At ss, -40 C and 1.14 V the stages held each other in a static common-mode state (outputs alternating between 0.56 V and 1.11 V), because the output common mode fell below what the next pair and tail need. The loads at 0.26 um, whose longer channel has a lower threshold here, raised it, and every point in bands 0 and 7 from 0.25 V to vdd - 0.25 V then ran at that crossing. The larger vbn chain also took a quarter of the old start step, so some points started only after 17 ns. A kick input on the first stage, a 4 um NMOS holding outp low while kick is high, gave the first edge within 1.3 ns of kick's fall at typical.

A temperature-compensated ibias_vco (a Vgs-over-R current, 0.79 of its cold value at 125 C and flat in supply within 1 %) was tried for the band hold over temperature. It cost band_high at slow (band 0 reached 466.4 MHz against 480 MHz), because the process spread of the ring was partly carried by the PTAT reference, which gives the hot slow corner more current, and with the first-cut loads the ring stopped at four of five points at ss and -40 C. bias_gen keeps its first-cut core, and ibias_vco now comes from the replica overdrive instead (vco-band-plan). A band's frequency at vdd/2 still moves by 1.74 to 1.79 times over the four temperature and supply ends (drift survey at typical, second-cut ring).

With the second cut alone, before the band plan changed, the loop's arithmetic (loop module on the vco and bias bench figures, R1 12 k, C1 55 pF, C2 0.8 pF) still spread from 0.62 MHz at slow to 2.74 MHz at fast.
