# torpor-clock reference-rate supply ripple

The analog core (pll_core) runs from one vdd pin. It feeds bias_gen, the PFD,
the pump with its two OTAs and the preset switch, the loop filter's return
(C1 and C2 are placed between vcref or vctrl and vdd), vco_bias, the four ring
stages, out_buffer and the divider. The ring's frequency follows that supply
(row supply_pushing, unmet), so ripple on vdd at the reference frequency
modulates the output and raises the reference spur. This document gives that
spur on the closed transistor loop at 480 MHz and compares it with the figure
predicted from the vco bench's supply gain.

## 1. Testbench

`make ripple` runs `benches/loop.py --ripple` through
`signoff sim signoff/loop_long.toml loop_ripple --corner typical`, outside CI.
The bench fits the band and control voltage as the loop bench does, then
probes and trims the ring in the core once. From that one trimmed start the
whole core is run twice on transistors, as `make loop-long` runs it: 60
reference cycles in lock, a window of 24 cycles, then the 100 ps phase step.
The reference is 30 MHz and the output 480 MHz in band 1.

| Run | Supply of the core |
|---|---|
| quiet | 1.2 V through a series sine source of zero amplitude |
| ripple | 1.2 V plus 5 mV (amplitude) at 30 MHz from the same series source |

The sine starts from zero on the first driven reference edge, so its rising
zero crossings stay on the driven reference edges for the whole run. The
ripple reaches every block of pll_core listed above. The reference buffer,
the control sources and the load inverters on up, dn, div4 and fb sit on a
separate supply (vio) and see no ripple. The netlist is the schematic with the
pump and both OTAs extracted (capacitance only).

Over the window the bench takes the spur from the spectrum of clk_out (the
larger of the two sidebands at 480 ± 30 MHz), the frequency modulation of
clk_out at 30 MHz from the timing of its rising edges, and the 30 MHz tone of
vdd, vctrl, vref (the vdd/2 divider inside vco_bias) and vbn. The ripple's own
part of each is the difference of the two runs' complex tones. Two further runs
hold the ring and bias_gen alone, much as the vco bench's supply points do,
at the trimmed control voltage with the same ripple, once with vctrl held against
vdd and once against ground.

## 2. Results

The following table gives the spur at typical with and without the ripple,
beside the spur predicted from the vco bench's gain.

| Figure | Value (dBc) | Run |
|---|---|---|
| Reference spur with 5 mV of ripple at 30 MHz | -35.8 | `make ripple` (loop_ripple), typical, schematic with the pump and OTAs extracted |
| Reference spur on the quiet supply, same start and length | -85.7 | `make ripple` (loop_ripple), typical, schematic with the pump and OTAs extracted |
| Predicted: 216.6 MHz/V, 5 mV, 30 MHz reference | -34.87 | `signoff sim signoff/torpor_clock.toml vco --corner typical`, schematic, with `torpor/supply.py` `ripple_spur_dbc` |
| Printed by the vco bench (`ripple_spur_dbc`, 20 MHz reference) | -31.35 | `signoff sim signoff/torpor_clock.toml vco --corner typical`, schematic |

Both commands were run in a clone at commit 952aa9a with no local changes. The vco bench
exits 1 there because its supply_pushing row is missed. The ripple run settled like the quiet one: its
phase error at release was -10.3 ps (quiet -6.1 ps), and over the window its
static phase error was -8.30 ps with a spread of 7.34 ps (quiet -6.65 and
4.66 ps).

The vco bench prints its spur for a 20 MHz reference, but 480 MHz is reached
from a 30 MHz reference, so the prediction for this run is 3.5 dB lower. The
transistor loop then gives a spur 0.9 dB below that prediction, and 0.8 dB
inside the specification's -35 dBc at 5 mV of ripple. Slow and fast were not
run.

## 3. Prediction against the transistor loop

The magnitudes agree within 1 dB, but the mechanism is not the one that the
vco bench's static gain describes. The following table gives the gain of the
ring's frequency to vdd in each case, with its phase against the vdd ripple
(0 deg when the frequency rises with vdd). The figures come from the two runs
of section 2, at typical. The ring alone and the vco bench are schematic, and
the loop is schematic with the pump and OTAs extracted.

| Case | Gain (MHz/V) | Phase (deg) | Spur at 30 MHz (dBc) |
|---|---|---|---|
| vco bench, static, vctrl held against vdd | 216.6 | 0 | -34.87 |
| vco bench, static, vctrl held against ground | 595.9 | 0 | -26.08 |
| Ring alone, 30 MHz, vctrl held against vdd | 197.3 | 128.1 | -35.68 |
| Ring alone, 30 MHz, vctrl held against ground | 243.0 | 9.0 | -33.87 |
| Ring alone, weighed by the loop's vctrl share | 186.8 | 124.2 | -36.15 |
| Transistor loop, ripple's own FM | 179.6 | 126.6 | -36.50 |

The static figure with vctrl held against vdd is the difference of two large
terms. The ring rises by 595.9 MHz/V with vctrl held against ground, and the
control gain of band 1 (about 377 MHz/V, falling with vctrl) takes most of it
back when vctrl follows vdd. At 30 MHz the first term falls to 243 MHz/V
while the second does not, so the ring's frequency falls as vdd rises. Part of
the fall is vref, which vco_bias compares with vctrl. Its divider is filtered
by a capacitor to ground, so vref carries 13.4 % of the ripple at -70 deg
instead of half. At the control gain of 377 MHz/V that path moves the ring by
about 51 MHz/V at 30 MHz against 189 MHz/V when static. The rest of the fall
was not split further. The bias nodes behind vco_bias's filters (nfilt, p0f
and ptbf) are the likely paths.

In the loop, vctrl carries 95.7 % of the ripple at -0.7 deg, not all of it.
C1 and C2 return to vdd, and the shortfall is most likely the rest of
vctrl's capacitance, which returns to ground. The ring alone, weighed by that share, gives 186.8 MHz/V at 124 deg
against the loop's 179.6 MHz/V at 127 deg (0.34 dB). The PFD, pump and
divider on the rippled supply therefore add little of their own. Because the
loop's gain is the difference of the two terms, each percent of vctrl share
moves it by about 3 MHz/V (0.14 dB).

The spectrum reads 0.7 dB above the ripple's FM (-35.8 against -36.50 dBc).
out_buffer swings between ground and the rippled vdd, so clk_out also carries
amplitude modulation of about -53.6 dBc each side. It adds to one sideband
and takes from the other, and the spectrum's figure is the larger sideband.

Note that the static gain and the gain at 30 MHz come from different paths
here, so a lower static supply pushing does not by itself mean a lower spur. A
change aimed at the spur must be judged by `make ripple`.

## 4. Runs and CPU time

The following table gives the CPU seconds of each run on 952aa9a.

| Run | CPU (s) | Of which |
|---|---|---|
| `make ripple`, typical | 1715 | quiet run and probe 765, ripple run 741, ring alone 176 |
| vco bench, typical | 176 | supply points 44.0 |
