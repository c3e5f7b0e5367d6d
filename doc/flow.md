# torpor_ctrl through the stock OpenROAD flow

## 1. Flow

The control logic, torpor_ctrl, is placed and routed by the kit's stock OpenROAD-flow-scripts (the Makefile under `$FLOW_HOME`, platform ihp-sg13g2). `flow/run.sh` (also `make flow`) empties `build/flow`, runs the flow there with `WORK_HOME` set to that folder, and then times the routed block in one OpenROAD session for each library corner. Nothing is written under `$FLOW_HOME` or `$PDK_ROOT`. The flow stops after the finish step's report and netlist (6_final.odb, 6_final.v, 6_final.spef), so the merged GDS is not made. The RTL is read by the slang front end with SYNTHESIS defined.

The flow bench (`benches/flow.py`, bench `flow` of `signoff/torpor_clock.toml`) runs the script and prints the detailed router's last violation count and the worst setup and hold slack over both corners. It fails when the script fails, when a figure cannot be read, when no path was timed, or when the final database does not hold all ten lock window cells with dont_touch.

## 2. Settings

The flow's settings that differ from the platform's defaults are listed below (`flow/config.mk`).

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both library corners at once |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | repair aims 0.05 ns past zero |
| LAYER_PARASITICS_FILE | `flow/derate.tcl` | platform RC, then the derates that write_sdc leaves out |
| ABC_CLOCK_PERIOD_IN_PS | 2200 | synthesis aims at div2, the fastest clock |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | pin access; detailed routing fell from 465 to 286 CPU seconds |
| MAKE_TRACKS | `flow/tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's fanout limit of 8 holds on clock nets |
| CTS_ARGS | the stock arguments with `-no_insertion_delay` | no delay buffers to balance the free reference clock against the gated one; they run through standby |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decaps; placed before detailed routing (`flow/fill.tcl`) |
| PRE_FLOORPLAN_TCL | `flow/keep.tcl` | dont_touch on the lock window cells |
| NUM_CORES | 1 | |
| SKIP_REPORT_METRICS | 1 | no metric reports |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | no IR drop analysis |

The lock window's ten sg13g2_dlygate4sd3_1 cells are instances in `rtl/torpor_delay_line.sv` marked (* keep *), which Yosys keeps through flatten and optimisation. `flow/keep.tcl` checks that all ten reach the floorplan and sets dont_touch on each cell and on the net it drives, so that buffer removal and repair leave them alone. All ten are in 1_2_yosys.v and 6_final.v.

The sequencer's clock passes one kit clock gate, sg13g2_lgcp_1, instantiated in `rtl/torpor_clock_gate.sv` and marked (* keep *). It is shut in standby (failure note "Logic: the reference clock ran every flop through standby"). Clock tree synthesis builds one tree from ref_clk to the gate and the twelve flops that stay on the free clock, and one from the gate's output to the rest. OpenSTA times the gate's enable against its clock through the library's clock-gating attribute.

## 3. Constraints

The clocks are given in the following table (`flow/constraint.sdc`). div2 is half the ring, and the ring shares the die with the logic, so div2 is bounded at each corner by that corner's fastest band in the vco bench (967 MHz at fast and 550 MHz at slow, band 0 at the 0.25 V compliance end, schematic), with 8 % and 12 % to spare. The ring's temperature-compensated current raised these from 813 and 507 MHz, and the periods were cut from 2.2 and 3.5 ns to match (section 4). The flow's own session loads both corners and uses the fast bound for both. The corner script sets `LIBRARY_CORNER` and reads the committed file.

| Clock | Port | Period at slow (ns) | Period at fast (ns) | Note |
|---|---|---|---|---|
| ref_clk | ref_clk | 33.333 | 33.333 | 30 MHz, the top of the reference range |
| div2 | div2 | 3.2 | 1.9 | four release flops on its falling edge |
| div4 | div4 | 6.4 | 3.8 | source latency 0 to 0.25 ns after div2 |

Every clock has 0.10 ns of setup and 0.05 ns of hold uncertainty, and every cell and net is derated by 0.95 early and 1.05 late. The register port and the reference-domain outputs to pll_core get 20 % of the reference period outside the block. div_rstb and div4_rstb get a fixed 0.4 ns for the divider's reset setup and the wire, since div4_rstb must settle within half a div2 period of the falling edge that launches it. rst_n and standby pass two flops and are bounded at 6.7 ns with no hold check.

Crossings between the reference domain and the divider domains all pass two-flop synchronisers, or are counts held still until a synchronised flag is seen. They are bounded by one div2 period into the divider domains and one div4 period back, with set_max_delay -ignore_clock_latency and no hold check. The two lock window flops are clocked by the delayed copies of up and dn, so they have no clock in the constraints. Their outputs enter the reference domain through a two-flop synchroniser. fb is not read by the logic.

## 4. Results

After the timing at each library corner, `flow/power.tcl` reports the routed block's power at the typical library (sg13g2_stdcell_typ_1p20V_25C) with the SPEF of the finish step. In standby the ring is stopped, so every input but ref_clk is given an activity of 0, and the clock gate's output GCLK is given an activity of 0, which the gated tree and its flops take from it. The flow bench prints `logic_standby_power_20mhz_uw` and `logic_standby_power_30mhz_uw`, the same as currents at 1.2 V, and the power with GCLK at the reference's own activity (`logic_ungated_power_*`), for ref_clk at 20 and 30 MHz.

The corner script then gives the lock window's width at each library. A clock on each of up and dn times the check of its lock window flop, whose clock is the pulse's copy through the five delay cells, with the constraints' derates taken off; the slack of that check less half the probe's period is the widest pulse read as narrow (`lock_window_up_slow_ns` and the like). The kit's Verilog models give the delay cells no delay, so the window cannot be read from a gate-level simulation.

Last, the flow bench runs the RTL's reset test (`tests/logic/torpor_reset_tb.sv`) in Icarus on 6_final.v with the kit's cell models, and prints `routed_reset_unknown_outputs`, which the project row `routed_reset_unknowns` holds at 0. `make build/spice/torpor_ctrl_routed.spice` writes the routed netlist as a SPICE subcircuit of kit cells (`tools/routed_spice.py`), which the IP's top level, `spice/torpor_clock.spice`, instantiates beside pll_core.

The figures below were printed by `signoff sim signoff/torpor_clock.toml flow --corner typical -j 1` on commit 809e2b3, run with an empty HOME. Timing uses the extracted parasitics of the finish step (the platform's single RCX rule set at both corners).

| Figure | Slow | Fast | Bench figure |
|---|---|---|---|
| Detailed routing violations | | | 0 |
| Worst setup slack (ns) | 0.331 | 0.210 | 0.210 |
| Worst hold slack (ns) | 0.201 | 0.052 | 0.052 |
| Lock window cells with dont_touch | 10 | 10 | 10 |

With div2 at 3.2 and 1.9 ns and the ring-stopped check on bit 3 of the div4 count, the flow bench in the clean-clone CI run of commit 730dbd3 printed no routing violation, worst setup slack 0.173 ns at slow and 0.056 ns at fast, and worst hold slack 0.210 ns at slow and 0.058 ns at fast, with all ten lock window cells kept. The table above is from the run before the periods were cut.

The block holds 1,500 standard cells, 200 of them flops, on a 282 um square die at 39 % utilisation. The same run took 404 CPU seconds and 411 seconds of wall time. Detailed routing took 286 CPU seconds over four iterations (323, 108, 102 and 0 violations), global routing with its repair 50, clock tree synthesis 11, and the rest under 30 together.
