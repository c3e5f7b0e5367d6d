# Bias filters too slow to settle at a wake

The second-cut vco_bias filters its reference, its I0 mirror gate and its pair tail gate through about 400 k to 800 k of rppd and 5 pF of cap_cmim, and kick bypasses each filter while it is high. In standby every filtered node is pulled to its rail, so each start and each wake charges all three again.

Scratch decks of bias_gen, vco_bias and the four stages held at their balanced bias (schematic, vctrl at vdd/2, band 3) stepped en and kick together and watched the ring's supply current. With the first-cut bypasses (1 um switches, PMOS on the two PMOS-side filters) a 1 us kick left the current 9 % low at slow (ss, 125 C, 1.14 V), and the error then decayed with the filters' own 2 to 4 us time constants. A 100 ns kick, as two reference cycles gave, left the tails nearly off for several microseconds at typical. The wake check would have counted a ring that was still drifting.

Two causes were found in the node voltages. The filtered nodes sit near 0.5 V, where a PMOS switch with its gate at 0 V has almost no overdrive at ss and 125 C, so the PMOS bypasses barely conducted. And each diode charges its 5 pF at the current of its own branch (13 to 27 uA), which takes a few hundred nanoseconds.

The bypasses are now 4 um NMOS switches with kick on their gates. The same decks then settled within 0.1 % of the final current after a kick of 600 ns at typical and slow, and within 0.4 % at fast (ff, -40 C, 1.26 V), where ibias is lowest. The logic holds kick for 24 reference cycles (0.8 us at 30 MHz, 1.2 us at 20 MHz), and the frequency count's settling time starts only when kick falls, because the ring is held while kick is high.

The longer kick costs time at every start and wake. Run on the fitted parameters of the last whole sign-off run at slow and 125 C (first-cut ring, model), the cold start at 20 MHz went from 14.0 to 15.0 us and the relock after 100 us of standby from 3.7 to 4.8 us, against 6 us. Holding the filtered nodes on their capacitors through standby, with the branches they drive cut by switches, would remove most of that cost. It is not built, because each held node then sees an open switch's leakage on 5 pF for 100 us at 125 C, which nothing here has measured yet.
