# Pump layout: extracted offset and its spread

The pump bench was run once on each netlist at the typical corner (`signoff sim signoff/torpor_clock.toml pump --corner typical`), first on the schematic without its estimated wire loads and then on the extracted layout through the pump's layout key. Both runs used 20 mismatch samples with the default seed. The drawn pump's own check had passed DRC, LVS and extraction (771.6 fF of wiring) before these runs. Their figures are given in the following table.

| Figure | Schematic | Extracted layout |
|---|---|---|
| Phase offset, nominal (ps) | 0.22 | -2.133 |
| Phase offset, sigma of 20 samples (ps) | 7.08 | 1.43 |
| Phase offset, range of 20 samples (ps) | -9.96 to 15.12 | -7.13 to -0.89 |
| Up current, mid window (uA) | 32.291 | 32.291 |
| Down current, mid window (uA) | 32.248 | 32.248 |
| Band 0 and band 7 currents (uA) | 22.978, 54.358 | 22.978, 54.358 |
| Up-down mismatch, low, mid and high (%) | 0.275, -0.134, -0.617 | 0.275, -0.134, -0.617 |
| Up-down mismatch at mid, sigma (%) | 2.09 | 1.37 |
| Hold leakage at 125 C (nA) | 0.3584 | 0.358 |

The static figures agree to the last digit, so the drawn device sizes and connections carry the schematic's operating point. The nominal offset moved by 2.35 ps toward a leading feedback edge. The extracted wiring is far above the 2 fF estimates that the schematic carried: 80.5 fF on xsrc, 47 fF on each of vctrl and vdump, and 45 to 57 fF on each of the four switch gate lines, most of it on the Metal3 tracks that run from the rows to the trunks. The slower switch edges and the charge shared at xsrc at each steering edge are the likely cause, which was not separated by a further run. The offset stays well inside the ±25 ps limit of the pump_offset row.

The spread of the offset fell by a factor of five. Part of this is expected, because the layout draws MPS, MPD, MRPS, MNK, MRNK and the band legs as separate unit devices, and the kit's mismatch model draws its width and length deviations once per instance without scaling them by area, so the 30 PMOS units average deviations that the schematic applies to three devices whole. That accounts for the drop of the static current spread (sigma of the mid mismatch from 2.09 % to 1.37 %) but not for the offset's. The next step is to run the bench's locked transient on both netlists with the same device draws, one block's mismatch at a time, before the extracted spread is quoted in the datasheet.

## Redrawn pump

The pump was later redrawn with each switch's drivers beside it and the PMOS pair's drivers doubled (see the note on the pump's switch gate lines). The pump bench on the redrawn pump and both drawn OTAs (`signoff sim signoff/torpor_clock.toml pump --corner C -j 1`, commit 8b01e98 at typical and slow, the same pump on its own branch at fast) gave an offset sigma over 20 samples of 6.55, 6.25 and 7.37 ps at typical, slow and fast, close to the schematic's 7.33 ps at typical. The fivefold drop of the first layout therefore did not come from the unit devices alone. It went away with the first layout's slow gate lines, and no run separated the two further.
