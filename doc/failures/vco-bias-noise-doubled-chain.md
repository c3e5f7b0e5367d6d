# vco_bias noise: pair tail filter and a larger chain

The second attempt kept the reference filter and added a filter of the same kind on the gate of the pair's tail source, a 40 µm cap_cmim on vref with the vref divider at 2 x 29 µm of rppd, and doubled the current and width of the vbn diode, I0, the pair and the control mirrors. The replica was made one whole stage. The .noise estimate of the bias lines at 480 MHz (schematic, method as in the first attempt) gave -92.5 dBc/Hz at typical and -92.9 dBc/Hz at slow, still about 9 dB short of -102 dBc/Hz.

At slow the replica loads M14 and M15 gave 43 % of the noise and the vbn diode 15 %, because the frequency is more sensitive to vbp than to vbn there (Kp = -1212 MHz/V against Kn = 876 MHz/V). A diode-connected load's flicker voltage depends on its gate area only, so the replica gains only 3 dB for each doubling.
