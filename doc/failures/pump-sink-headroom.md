# Pump sink headroom at the low end of the window

## 1. Design

The pump's sink MNK takes its gate voltage vbn from the replica OTA, which holds vrep at vcref through the half-scale replica branch (MRPS, MRSP, MRSN and MRNK). While the OTA regulates, the sink carries twice the replica's current at any vctrl, so the up and dn currents match. The OTA's output range depends on vcref. At a low vcref its NMOS half starves, and vbn can rise only to about vcref plus the gate-source voltage of the PMOS pair. At a high vcref its PMOS half starves, and vbn can fall only to about vcref less the gate-source voltage of the NMOS pair. The sink must be sized so that the vbn it needs stays inside that range at every code, corner and point of the lock window (vdd/2 - 0.225 V to vdd/2 + 0.225 V).

## 2. What was seen

At code 7 the pump runs 12 units of the bias_gen current, which gives about 71 uA at ff and 125 C (5.92 uA a unit against 3.57 uA at ss and -40 C). The pump benches had run code 2 alone, so the following was not seen by any row. In a DC scratch deck (extracted pump and OTAs on bias_gen, ideal up and dn levels, an ngspice run outside the sign-off command) at ff, 125 C and 1.14 V, the sink at W/L 2 (6u/3u) needed more than 0.75 V on vbn at vctrl = vcref = 0.345 V. The OTA's output stopped at 0.743 V with vrep 64 mV above vcref, and the up current fell 8.4 % under the dn current, and 27.6 % at 0.25 V.

## 3. Fix

The sink was widened to W/L 4, drawn as two 6u/3u units either side of the replica unit MRNK, which is now 6u/3u as well, so the 2:1 replica ratio and the dummy, MNK, MRNK, MNK, dummy row inside its tap ring are kept. In the same scratch deck on the schematic netlists (tt at 27 C, ss and ff at -40 and 125 C, 1.14 and 1.26 V), vbn then stays between 0.36 and 0.58 V over the window at codes 0 and 7.

W/L 6 (18u/3u) was tried first in the same scratch deck with schematic netlists. It fixed the low end but moved the failure to the high end, where code 0 at ff and 125 C needed vbn near 0.31 V, below what the NMOS half can reach. vrep then sat 55 and 79 mV under vcref at 0.795 V (1.14 V) and 0.855 V (1.26 V), and the difference grew to 1.34 % and 1.69 %. W/L 4 leaves margin at both ends.

Every mV between vrep and vcref moves the sink current by 0.013 to 0.037 % over the window at codes 0 and 7 (scratch deck at typical and at ff, 125 C and 1.26 V, schematic, 5 mV in series with the OTA's input), so the replica pair's offset costs about 0.2 to 0.4 % of mismatch for each 10 mV.

## 4. Runs

The pump bench now prints the up and dn currents and their difference at codes 0 and 7 over the lock window, and the `pump_mismatch` row holds the largest of them to 2 % at -40 C and 125 C of each corner. The following table gives its figures before the fix (a copy of commit 6befc5c with the new bench and row) and after it, both from `signoff sim signoff/torpor_clock.toml pump --corner C --samples 0 -j 1`, with the pump and OTAs extracted. Each worst point is given signed, with its code and window end, and a negative difference means the up (sink) current is the smaller one. The compliance ends (0.25 V and vdd - 0.25 V) are printed beside the figure and are not part of it.

| Corner | Temperature (C) | pump_mismatch, before (%) | pump_mismatch, after (%) | Compliance ends, before (%) | Compliance ends, after (%) |
|---|---|---|---|---|---|
| typical | -40 | 0.566 (code 0, high) | 0.772 (code 0, high) | -0.585, 1.254 | -0.127, 2.194 |
| typical | 125 | -3.745 (code 7, low) | 0.652 (code 0, high) | -25.340, 0.979 | -3.181, 2.404 |
| slow | -40 | 0.570 (code 0, high) | 0.786 (code 0, high) | -0.356, 0.773 | -0.078, 1.083 |
| slow | 125 | -4.966 (code 7, low) | 0.551 (code 0, high) | -21.860, 0.593 | -2.298, 1.161 |
| fast | -40 | 0.522 (code 0, high) | 0.905 (code 0, high) | -0.907, 3.057 | -0.171, 4.682 |
| fast | 125 | -2.924 (code 7, low) | 1.129 (code 0, high) | -29.039, 2.047 | -4.276, 4.067 |

The point where the fault was found, ff at 125 C and 1.14 V, lies between the corners, so it was run as well with `--corner fast --at vdd=1.14` on both trees. There the figure went from 8.386 % (code 7 at 0.345 V, -8.386 %) to 0.921 % (code 0 at 0.795 V), and the code 7 compliance end at 0.25 V from -27.635 % to -4.015 %. At -40 C and 1.14 V it reads 0.580 % before and 0.857 % after.

The wider sink costs a few tenths of a percent at the high end of the window, where the OTA now pulls vbn lower. At the compliance ends the low end improved at every corner, while the high end grew at typical and fast, up to 4.68 % at fast and -40 C (code 0 at 1.01 V), because the NMOS half of the OTA runs out of range there.

The pump_alone deck now runs codes 2, 0 and 7, and its worst offset covers all nine points. The following table gives its offsets at vdd/2 - 0.225 V, vdd/2 and vdd/2 + 0.225 V on the extracted pump and OTAs, before the fix (`signoff sim signoff/charge_pump.toml pump_alone -j 1` on the same copy of commit 6befc5c) and after it (`signoff run signoff/charge_pump.toml -j 2`, which printed SIGNOFF PASS). The slow corner of that configuration is ss at 125 C, where the old sink lost its headroom at code 7, and its fast corner is ff at -40 C.

| Corner | Code | Before (ps) | After (ps) |
|---|---|---|---|
| typical | 2 | 8.85 / -6.15 / -16.35 | 7.94 / -6.13 / -15.17 |
| typical | 0 | 11.73 / -5.55 / -18.61 | 12.00 / -5.60 / -16.23 |
| typical | 7 | 6.51 / -4.90 / -12.50 | 3.13 / -5.36 / -13.05 |
| slow | 2 | 10.57 / -7.90 / -12.43 | 2.89 / -7.21 / -8.18 |
| slow | 0 | 6.04 / -9.37 / -16.79 | 3.12 / -6.79 / -8.94 |
| slow | 7 | 29.50 / 5.69 / 0.87 | 8.60 / -3.32 / -9.18 |
| fast | 2 | 15.92 / 3.87 / -9.06 | 16.45 / 3.60 / -10.24 |
| fast | 0 | 23.91 / 6.22 / -10.21 | 24.23 / 4.04 / -13.72 |
| fast | 7 | 8.13 / 1.65 / -5.94 | 8.24 / 0.88 / -6.81 |

Before the fix the pump_offset row would have failed at slow (29.50 ps at code 7). After it the worst offsets are -16.23, -9.18 and 24.23 ps against the limit of ±25 ps. The fast corner's 24.23 ps at code 0 and vdd/2 - 0.225 V was 23.91 ps on the old sink, so that small margin comes from the pump's switching at the lowest current and not from the sink.

The sigma of the phase offset over 20 mismatch samples (`signoff sim signoff/torpor_clock.toml pump --corner typical --samples 20 -j 1`, extracted pump and OTAs) is 8.20 ps against the limit of 20 ps, and was 6.89 ps in the clean-clone CI run of commit 1bbe067 on the old sink. The estimate of a sigma from 20 samples is uncertain by about 16 %, so the two do not differ by much more than that. Hold leakage at 125 C reads 0.3622, 0.3256 and 0.3754 nA at typical, slow and fast (limit 5 nA).
