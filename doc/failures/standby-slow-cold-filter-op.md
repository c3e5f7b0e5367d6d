# Filter deck has no operating point at slow process, -40 C

The standby sweep of `make standby` at slow process, 1.14 V and -40 C failed in the model bench's filter deck, which measures R1, C1 and C2 with the core in its locked state. Neither its source-stepping attempt nor its fallback found an operating point: gmin stepping, source stepping and the transient operating point all failed, with ngspice naming node aband0, the band0 driver's output of the core instance. Without the filter values the model cannot be fitted there, so that run printed no relock figures. The model bench failed in the same deck at the slow_cold crossing (ss, 1.14 V, -40 C, wcs passives), and its ring start-up deck failed there as well, with every node at nan and node band0 named.

The hold deck of the same run had finished and gave 1.21 pA into vctrl and 0.91 pA into vcref (band 1 at 0.4347 V), so the leakage at that crossing is known. The sign-off never reaches this crossing, because its slow corner is at 125 C.

## Cause

Copies of the ring deck at slow_cold, each with one block removed, found the divider. Without it the operating point converged at once, and with it every attempt failed, the last one naming a dynamic node of the second stage (xdiv.xtaps.xs2.a). With the ring stopped or held, the divider's clock is static, and several nodes of each TSPC stage are cut off from both rails. Only junction and sub-threshold leakage then defines them, and at ss and -40 C that conductance is too small for the solver. A 1 us transient of the same deck from a supply ramp showed these nodes at 1.34 V and -0.21 V, well outside the rails. Node sets taken from that transient did not help, because the nodes still float in the final solution.

## Repair

The filter deck now leaves the divider off. It loads clk_div only and is three blocks away from vctrl. In the ring start-up deck the divider stays, and an `.ic` holds the seven dynamic nodes of each stage at 0 V for the operating point. They are released when the run starts, 5 ns before kick falls. Neither deck uses a shunt on its nodes.

The following table compares the decks before and after the change on the same netlists (schematic, pump and OTAs extracted). The slow_cold "before" column is from the same decks with `option rshunt=1e12`, because the plain decks do not start there.

| Figure | typical, before | typical, after | fast, before | fast, after | slow_cold, shunt | slow_cold, after |
|---|---|---|---|---|---|---|
| Current into vctrl at 10 MHz with the core, imaginary part (uA) | -146.336 | -146.336 | -132.687 | -132.687 | -160.017 | -160.017 |
| Ring start after kick falls (ns) | 0.74755 | 0.74755 | 0.57650 | 0.57650 | 4.40364 | 4.40364 |

These were run with the slow_cold deck's lock voltage at each corner, as a check of the decks alone. The model bench itself (`signoff sim signoff/torpor_clock.toml model --corner typical`, and slow and fast) then printed every loop, jitter, cold start and relock figure at the three corners exactly as in the clean-clone CI run of c4c02c4. At slow_cold the whole bench now runs to its end.

The standby map at slow and -40 C then ran to its end on commit 536de1c (`signoff sim signoff/standby.toml standby --corner slow --at temp=-40 -j 1`). Its figures are in the standby characterisation, sections 2 and 3.
