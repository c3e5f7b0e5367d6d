# Replica OTA wiring capacitance

The schematic carried 22 fF of estimated wire load on the replica OTA (10 fF on out and 2 fF on each of enb, tn, tp, pb, d1 and e1). The first drawn cell, with every net brought to a Metal2 spine at the cell's left or right edge, extracted 141.3 fF of wiring (`signoff run signoff/charge_pump.toml --only drc,lvs,pex`), with 20 to 27 fF on pb, enb, out, e1, ibias and d1 and 7.2 fF between inp and inm. The long Metal3 tracks out to the edges made most of it. Each net now has a Metal4 spine placed near the middle of its own terminals, so the tracks only span the terminals they join, and the extraction gives 77.3 fF. The largest parts are pb to vdd (10.3 fF) and ibias to vss (9.9 fF), on the gates of the mirrors, and out carries 13.8 fF in all.

The pump bench at the typical corner (`signoff sim signoff/torpor_clock.toml pump --corner typical --samples 0`) was run once on the schematic with the estimated loads and once with the extracted replica OTA. The table below compares the two runs.

| Figure | Schematic | Extracted replica OTA |
|---|---|---|
| Phase offset (ps) | -2.044 | -2.066 |
| Up and down current, middle of the window (uA) | 32.291, 32.248 | 32.293, 32.248 |
| Mismatch at the low, middle and high end (%) | 0.275, -0.134, -0.617 | 0.250, -0.140, -0.623 |
| Hold leakage (nA) | 0.3584 | 0.3594 |

The other cells of that bench were simulated from their schematics. Mismatch samples were not run, and gradients across the input pairs are not part of the extraction.
