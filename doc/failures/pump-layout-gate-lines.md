# Pump layout: switch gates that did not swing at the fast corner

## 1. What was seen

The pump_offset row of the charge_pump configuration (bench pump_alone, extracted pump and OTAs) failed at the fast corner on the first drawn pump. Its worst offsets are given in the following table, as charge per cycle over the pump current at vdd/2 - 0.225 V, vdd/2 and vdd/2 + 0.225 V.

| Netlist | Typical (ps) | Slow (ps) | Fast (ps) |
|---|---|---|---|
| First extracted layout | -4.6 / -1.9 / -1.3 | 0.31 / 0.24 / 0.16 | -206 / -188 / -165 |
| Schematic, worst point | -19.9 | -19.5 | -12.3 |

A transient probe of the extracted pump at the fast corner (ff, 1.26 V, -40 C, bcs), built from the bench's own deck, showed that during the 250 ps dn pulse gctrl_p fell only from 1.26 V to 0.59 V and gdump_p rose only to 0.99 V. With xsrc at 0.70 V, a gate at 0.59 V never turned MSPC on, so the source's charge never reached vctrl. The pump's own enb bounced by -0.25 V and +0.23 V at each pulse, and en by 45 mV.

## 2. Cause

The extraction of the first layout (`signoff extract`) put 47.6, 57.4, 50.0 and 44.8 fF of wiring on gctrl_p, gdump_p, gctrl_n and gdump_n. Every gate line, like every other net, ran on Metal3 tracks from its row to a Metal4 trunk east of all rows, so each line was 30 to 45 µm long in three or four tracks. The two-high NAND and NOR drivers (1 µm and 0.5 µm devices) could not charge that within the pulse. The same layout put 80.5 fF on xsrc and 42 to 48 fF on each of up, upb, dn and dnb. The input tracks ran side by side with the enable lines (17.9 fF between dn and en, 16.7 fF between dnb and enb, 16.5 fF between upb and enb), and enb had 2.65 fF to gctrl_p alone.

## 3. Fix

The switch rows were redrawn. The NMOS switches moved out of the sink row into the NMOS driver row, each switch beside the halves of its own drivers, and the PMOS row keeps the same order above it. Each gate line is joined by a Metal4 jumper beside its drivers, west of the switch terminals that start vctrl and vdump, so no gate line has a trunk and none crosses vctrl or vdump. The switches drive vctrl and vdump from their east terminals, and both tracks run side by side between vss shields to their trunks. The pulse inputs have no trunk either. They are joined by jumpers just west of the rows, with the rising pair (up, dn) and the falling pair (upb, dnb) on either side of a vss track. vss tracks part the gate lines from the inputs and the inputs from en and enb, and a vss trunk parts en and enb from the band lines. xsrc rises on a jumper beside the PMOS switches instead of its trunk, with an empty track slot either side in the source rows, and xsnk is joined by a jumper beside MSNC.

The redrawn layout alone brought the gates to the rails at the fast corner but failed the row at the slow corner, as given in the following table (`signoff run signoff/charge_pump.toml`, extracted layout, values at the three control points).

| Corner | Offset (ps) |
|---|---|
| Typical | -8.46 / -14.59 / -15.17 |
| Slow | -27.09 / -38.07 / -22.86 |
| Fast | 3.31 / -1.24 / -10.17 |

All but one offset were negative, so the NMOS sink's window was the longer. The likely cause is that the PMOS switches turn at a gate voltage about one threshold below xsrc (0.69 V at slow), which the gate reaches late on its falling edge and leaves early on its rising edge, and at ss and 125 C the slower edges make that loss larger than the NMOS pair's. Scratch runs of the bench's deck at the slow corner and the middle control point, on the extracted netlist with the driver widths scaled, gave the figures in the following table.

| Drivers scaled | Slow, vdd/2 (ps) |
|---|---|
| None | -38.1 |
| Both pairs x2 | -18.7 |
| Both pairs x3 | -15.4 |
| NMOS switch pair x2 | -53.6 |
| PMOS switch pair x2 | -6.6 |
| PMOS switch pair x3 | -4.4 |

The PMOS pair's eight driver devices were doubled in the schematic and the layout (Mgctrl_p_na, Mgctrl_p_nb, Mgctrl_p_pa and Mgctrl_p_pb to 2 µm, Mgdump_p_pa and Mgdump_p_pb to 4 µm, Mgdump_p_na and Mgdump_p_nb to 1 µm). The whole pair was scaled, so its make-before-break skew is kept. The same scaled deck then gave -5.2 ps at typical and 5.5 ps at fast.

## 4. Result

The following table gives the wiring capacitance of the redrawn pump (`signoff extract signoff/charge_pump.toml pump`, extracted layout).

| Net | First layout (fF) | Redrawn (fF) |
|---|---|---|
| gctrl_p | 47.6 | 10.9 |
| gdump_p | 57.4 | 10.1 |
| gctrl_n | 50.0 | 7.9 |
| gdump_n | 44.8 | 7.9 |
| xsrc | 80.5 | 28.4 |
| xsnk | 11.2 | 12.0 |
| up, upb | 48.4, 48.4 | 11.5, 11.3 |
| dn, dnb | 46.1, 41.7 | 14.2, 14.9 |

The pump's wiring totals 603.0 fF. The couplings from en and enb to every gate line and pulse input are now below 1 fF each. The two PMOS gate lines are about 1 fF above the 10 fF aimed at, because their drivers are taller after doubling.

The probe deck, run on the extracted cells at each corner, gave the gate swings in the following table. Times are from dn crossing vdd/2, and dn stays above vdd/2 for 282 to 286 ps.

| Corner | gctrl_p low | gdump_p high | gctrl_n high | gdump_n low | Last gate within 50 mV |
|---|---|---|---|---|---|
| Typical | -0.043 V | 1.264 V | 1.252 V | -0.046 V | 152 ps |
| Slow | -0.039 V | 1.197 V | 1.182 V | -0.037 V | 207 ps |
| Fast | -0.045 V | 1.328 V | 1.313 V | -0.049 V | 94 ps |

In the same runs enb moved by -15 mV and +10 mV at each pulse and en by 5 mV, against -0.25 V, +0.23 V and 45 mV before.

The whole configuration then passed (`signoff run signoff/charge_pump.toml`: drc, lvs, pex and pump_offset at the three corners, extracted layout), with the offsets in the following table against the limit of ±25 ps. The worst is -16.1 ps at typical and vdd/2 + 0.225 V, within the schematic's own -19.9 ps.

| Corner | Offset at the three control points (ps) | Worst (ps) |
|---|---|---|
| Typical | 8.24 / -6.20 / -16.10 | -16.10 |
| Slow | 8.36 / -8.72 / -10.34 | -10.34 |
| Fast | 15.49 / 4.58 / -9.18 | 15.49 |

The offset still moves by about 24 ps across the control range at each corner. The schematic has not been rerun with the doubled drivers.

The pump bench of the product configuration was run once at the fast corner on the drawn cells (`signoff sim signoff/torpor_clock.toml pump --corner fast`, 20 mismatch samples with the default seed, only the preset and loop filter from their schematics). Its figures are given in the following table.

| Figure | Nominal | 20 samples |
|---|---|---|
| Phase offset (ps) | 3.162 | -14.28 to 16.41, sigma 7.37 |
| Up current, mid window (uA) | 34.097 | sigma 1.02 |
| Down current, mid window (uA) | 34.036 | sigma 0.847 |
| Band 0 and band 7 currents (uA) | 24.235, 57.42 | sigma 0.607, 1.31 |
| Up-down mismatch, low, mid and high (%) | 0.154, -0.181, -1.156 | mid sigma 2.44 |
| Hold leakage (nA) | 0.3719 | 0.3704 to 0.373 |

The bench was not run at typical or slow after the rework.
