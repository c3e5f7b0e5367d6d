# First PFD pulse over 5 ns at 20 and 25 MHz

The logic bench's release-phase case (model, typical bands) wakes the locked loop 20 times with the ring's start moved over one div4 period, and records the first PFD pulse after pfd_rst falls. The worst pulses were 6.59 ns at 20 MHz, 5.05 ns at 25 MHz and 4.51 ns at 30 MHz against 5 ns, and 6.11, 5.06 and 4.25 ns in a logic bench run on commit a58ec4d. divider_release found the reference's rising edge between two div4 edges of either polarity and released div_rstb so that fb landed on the div4 rising edge nearest that reference edge, two reference periods later. The fb edge could only fall on a div4 rising edge, so the error was up to half a div4 period (6.25 ns at 20 MHz, 5 ns at 25 MHz, 4.17 ns at 30 MHz) plus the ring's frequency error until the first comparison.

A tap of the divider's first stage alone does not help, because stages 3 and 4 are clocked from div4, so every fb edge still falls on a rising div4 edge. The divider now brings out that tap (div2, buffered by a kit cell) and gives stage 2 a clear of its own (div4_rstb), which the logic drives as vco_en unless it slips div4. The release samples the reference on falling div2 edges, through two flops, and reads those samples on both div4 edges, which brackets the reference edge between two falling div2 edges and so finds the nearest rising div2 edge. Where that edge is a falling div4 edge, a flop on the falling div4 edge and two flops on falling div2 edges hold stage 2 for exactly one div2 period, so that div4 rises there, and div_rstb follows on that rising edge. The error is now at most one ring period (3.125 ns at 20 MHz) plus the frequency error. Four flops run on div2, about 500 MHz in the fast corner's fastest band.

The case now passes, with worst pulses of 2.85 ns at 20 MHz, 2.46 ns at 25 MHz and 2.06 ns at 30 MHz (logic bench, model and RTL).

The slip was also simulated on transistors in a scratch ngspice run that no sign-off bench repeats: divider_taps from the schematic netlists, the four flops and the gating as kit cells (sg13g2_dfrbp_1, sg13g2_nand2b_1, sg13g2_and2_1) with 20 fF on each line to the logic, and the clock through kit inverters. The table gives the time from the start of the hold to the rising div2 edge that it holds, and from its end to the next rising div2 edge. Every run held exactly one rising div2 edge, and div4 gave one period of six clock periods and four elsewhere.

| Clock | tt, 27 C, 1.2 V | ss, 125 C, 1.14 V | ss, -40 C, 1.14 V | ff, -40 C, 1.26 V | ff, 125 C, 1.26 V |
|---|---|---|---|---|---|
| 540 MHz, before / after (ps) | 1366 / 1344 | 1160 / 1131 | 1171 / 1145 | 1501 / 1485 | 1474 / 1454 |
| 1 GHz, before / after (ps) | 524 / 504 | 309 / 295 | 323 / 309 | 661 / 645 | 636 / 621 |

540 MHz is 12.5 % above 480 MHz, the fastest ring that passes calibration, and the slip is used only at a release. The divider bench still simulates the divider subcircuit, in which stage 2 is held by vco_en, so the slip has no sign-off row on transistors.
