# Replica OTA input pair kept whole

The NMOS input pair (MN1 and MN2, 0.3 um by 0.13 um) could not be split into halves for a common-centroid placement. Halves would be 0.15 um wide, the generator's minimum, with dogbone contacts. In an ngspice sweep of the kit's typical model at a drain voltage of 0.5 V, two 0.15 um fingers in parallel carried 1.67 to 2.07 times the current of one 0.3 um finger for gate voltages of 0.3 to 0.7 V, and 1.94 times at 0.45 V, near the pair's bias of 1.25 uA. The narrow-width effect would therefore lower the pair's gate-source voltage, which was raised on purpose to let the output reach the low vbn that the sink needs at high vcref (see the note on the replica OTA output range at high vcref). The same sweep gave 4 to 7 % for the PMOS halves of 2 um and 1 um, and under 1 % for the 0.5 um NMOS halves, all in matched pairs, so those devices are split.

MN1 and MN2 are placed as single fingers side by side on the cell axis, 1.41 um apart centre to centre, with a dummy of the same size at each end. A linear gradient across the pair is therefore not cancelled. The PMOS pair and both mirrors are in ABBA order with dummies, and the tails and bias devices sit inside guard rings.
