# ------------------------------------------------------------------------------
# standby.py    hold leakage and relock against hold time
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop as loop_bench                                    # noqa: E402
import wake as wake_bench                                    # noqa: E402
from torpor import blocks, measure, model, oscillator        # noqa: E402
from torpor.spice import Corner, SimulationError, netlist_source, run  # noqa: E402

REFERENCE      = wake_bench.REFERENCE
HOLDS_US       = [mantissa * 10 ** exponent for exponent in range(1, 13) for mantissa in (1, 3)]
LONGEST_RUN_US = 10000
BISECTIONS     = 8
LEAK_OFFSETS   = [-0.05, 0.05]
BLOCKS         = netlist_source(os.environ.get("SIGNOFF_NETLIST"))
RUNNER         = "model (SystemVerilog real-number model)"
WAKE_HOLD_US   = 100
TRANSISTORS    = "schematic (whole transistor core), with pump, ota_replica and ota_follower extracted"
RELOCK_NAMES   = ["relock_us", "relock_band_searches", "wake_check_count", "droop_mv", "wake_vctrl",
                  "wake_error_pct"]


def figure(name, value, digits, source):
    print(f"{name} = {value:.{digits}f}")
    print(f"{name}: {source}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def write_scaled(corner, found, scale, path):
    """Parameter file with both leakage currents multiplied by scale."""
    values, ups, dns = model.from_blocks(found, corner.vdd, REFERENCE)
    values.update(leak_vctrl=found["leak_vctrl"] * scale, leak_vcref=found["leak_vcref"] * scale)
    model.write_parameters(path, values, found["controls"], found["table"], ups, dns,
                           f"written by benches/standby.py from the blocks ({BLOCKS}) at {corner.name}, "
                           f"{corner.temp:g} C, leakage times {scale:.6g}")


# ------------------------------------------------------------------------------
# Leakage in standby
# ------------------------------------------------------------------------------

def leakage(corner, found):
    """Leakage at the 320 MHz lock voltage and either side of it, every block on the filter in standby."""
    band, vctrl = found["band_320"], found["vctrl_320"]
    capacitance = found["c1"] + found["c2_core"]
    total = found["leak_vctrl"] + found["leak_vcref"]
    figure("hold_band", band, 0, "schematic")
    figure("hold_vctrl_v", vctrl, 4, "schematic")
    figure("leak_vctrl_pa", found["leak_vctrl"] * 1e12, 3, BLOCKS)
    figure("leak_vcref_pa", found["leak_vcref"] * 1e12, 3, BLOCKS)
    figure("leak_total_pa", total * 1e12, 3, BLOCKS)
    figure("filter_c_pf", capacitance * 1e12, 3, "schematic")
    figure("droop_rate_mv_per_ms", total / capacitance * 1e3 * 1e-3, 6, BLOCKS)
    seconds = 0.0
    for offset in LEAK_OFFSETS:
        into_vctrl, into_vcref, spent = blocks.hold_leakage(corner, band, vctrl + offset)
        seconds += spent
        label = f"{'minus' if offset < 0 else 'plus'}{abs(offset) * 1e3:.0f}mv"
        figure(f"leak_total_{label}_pa", (into_vctrl + into_vcref) * 1e12, 3, BLOCKS)
    return total / capacitance, seconds


# ------------------------------------------------------------------------------
# Relock against hold time
# ------------------------------------------------------------------------------

# Holds past LONGEST_RUN_US run for that long with the leakage scaled up by the
# ratio, because the reference keeps toggling through standby and a hold of
# seconds would cost hours of model time. The filter integrates a constant
# current in standby, so the droop at wake is the same.
def relock(corner, found, hold_us, folder):
    simulated = min(hold_us, LONGEST_RUN_US)
    scale = hold_us / simulated
    path = folder / f"standby_{hold_us:.6g}us.params"
    write_scaled(corner, found, scale, path)
    result, seconds = model.run(path, "relock", RELOCK_NAMES, fref=REFERENCE, standby_us=float(simulated))
    result.update(hold_us=hold_us, simulated_us=simulated, searched=result["relock_band_searches"] > 0)
    return result, seconds


def sweep(corner, found):
    rows, seconds = [], 0.0
    for hold_us in HOLDS_US:
        row, spent = relock(corner, found, hold_us, corner.folder)
        rows.append(row)
        seconds += spent
        if row["searched"]:
            break

    # hold at which the wake check first searches, between the last two holds
    threshold = None
    if rows[-1]["searched"] and len(rows) > 1:
        low, high = rows[-2]["hold_us"], rows[-1]["hold_us"]
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            row, spent = relock(corner, found, middle, corner.folder)
            seconds += spent
            low, high = (low, middle) if row["searched"] else (middle, high)
            rows.append(row)
        threshold = high
    return sorted(rows, key=lambda row: row["hold_us"]), threshold, seconds


def sweep_figures(rows, threshold):
    table = [f"{'hold_us':>12} {'run_us':>8} {'droop_mv':>10} {'wake_error_pct':>15} {'wake_count':>11} "
             f"{'searches':>9} {'relock_us':>10}"]
    for row in rows:
        table.append(f"{row['hold_us']:12.6g} {row['simulated_us']:8.6g} {row['droop_mv']:10.4f} "
                     f"{row['wake_error_pct']:15.4f} {row['wake_check_count']:11.0f} {row['relock_band_searches']:9.0f} "
                     f"{row['relock_us']:10.3f}")
    print("\n".join(table), file=sys.stderr)
    for index, hold_us in enumerate(HOLDS_US):
        row = next((row for row in rows if row["hold_us"] == hold_us), None)
        if row is None:
            break
        figure(f"hold{index}_us", hold_us, 3, RUNNER)
        figure(f"hold{index}_droop_mv", row["droop_mv"], 4, RUNNER)
        figure(f"hold{index}_wake_error_pct", row["wake_error_pct"], 4, RUNNER)
        figure(f"hold{index}_wake_count", row["wake_check_count"], 0, RUNNER)
        figure(f"hold{index}_band_searches", row["relock_band_searches"], 0, RUNNER)
        figure(f"hold{index}_relock_us", row["relock_us"], 3, RUNNER)
    if threshold is None:
        print(f"listed miss: no band search up to {rows[-1]['hold_us']:.6g} us of hold, the longest hold run",
              file=sys.stderr)
        return
    figure("search_hold_us", threshold, 1, RUNNER)
    searched = next(row for row in rows if row["hold_us"] == threshold)
    figure("search_droop_mv", searched["droop_mv"], 3, RUNNER)
    figure("search_wake_error_pct", searched["wake_error_pct"], 3, RUNNER)
    figure("search_relock_us", searched["relock_us"], 3, RUNNER)


# ------------------------------------------------------------------------------
# Wake on transistors
# ------------------------------------------------------------------------------

# The wake takes the wake bench's timing of torpor_ctrl and counts both div4
# edges over WINDOW reference cycles.
WINDOW = 32
SWING  = 0.03


def wake_deck(corner, band, vctrl, vcref, plan):
    lines = [f"* wake from standby at {corner.name}, {corner.temp:g} C",
             corner.includes("vco", "divider", "charge_pump", "pll_core", stdcells=True), "",
             "vdd vdd 0 {vdd}", "",
             *loop_bench.stimulus(corner, loop_bench.clock_edges(list(plan["rising"]), wake_bench.PERIOD),
                                  wake_bench.levels(plan, band)), "",
             "xcore ref_clk clk_out band0 band1 band2 bias_en vco_en kick pump_en preset presetb hold",
             "+ pfd_rst div_rstb div4_rstb up dn div2 div4 fb vdd 0 pll_core",
             "xload clk_out 0 cap_cmim w=11.5u l=11.5u",
             *loop_bench.CORE_LOADS,
             "xd2load div2_n div2 vio 0 sg13g2_inv_1", "",
             "* the filter as the model leaves it at the wake",
             f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vcref)={vcref:.6f}", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap",
             f"tran 40p {plan['stop']:.6e} 0 40p",
             "wrdata wake.txt v(ref_clk) v(div4) v(xcore.clk_div) v(xcore.vctrl)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def wake_run(corner, found):
    """The 100 us relock in the model, then the same wake on the transistor core with the model's droop."""
    row, _ = relock(corner, found, WAKE_HOLD_US, corner.folder)
    figure("model_wake_hold_us", WAKE_HOLD_US, 0, RUNNER)
    figure("model_wake_vctrl_v", row["wake_vctrl"], 6, RUNNER)
    figure("model_wake_error_pct", row["wake_error_pct"], 4, RUNNER)
    figure("model_wake_count", row["wake_check_count"], 0, RUNNER)
    figure("model_relock_us", row["relock_us"], 3, RUNNER)

    # The model's table is a chord through three points, so the ring's own lock
    # voltage is found from three points around the model's, and the wake
    # starts from it with the model's droop. vcref has settled onto vctrl
    # through R1 long before the wake.
    band, guess = found["band_320"], found["vctrl_320"]
    target = blocks.DIVIDE * REFERENCE
    around = [guess - SWING, guess, guess + SWING]
    frequencies = oscillator.points(corner, "lock", [(band, vctrl) for vctrl in around])
    curve = np.polyfit(np.array(around) - guess, np.array(frequencies) - target, 2)
    roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12 and abs(root.real) <= 2 * SWING]
    if not roots:
        raise SimulationError(f"band {band} does not reach {target / 1e6:g} MHz within {2 * SWING} V of {guess:.4f} V")
    locked = guess + min(roots, key=abs)
    vctrl = locked + row["droop_mv"] * 1e-3
    figure("points_lock_vctrl_v", locked, 6, "schematic (vco level on its own bias_gen)")
    figure("transistor_wake_start_vctrl_v", vctrl, 6, "schematic")
    plan = wake_bench.plan(WINDOW, tail=0.2)
    _, seconds = run(corner.folder, "wake", wake_deck(corner, band, vctrl, vctrl, plan), minutes=90)
    time, wave = measure.read_wrdata(corner.folder / "wake.txt",
                                     ["v(ref_clk)", "v(div4)", "v(xcore.clk_div)", "v(xcore.vctrl)"])
    half = corner.vdd / 2
    reference = measure.crossings(time, wave["v(ref_clk)"], half)
    if reference.size < plan["rising"].size - 1:
        raise SimulationError(f"{reference.size} reference edges through the buffer, {plan['rising'].size} driven")
    delay = float(np.mean(reference - plan["rising"][:reference.size]))
    opened, closed = plan["opened"] + delay, plan["closed"] + delay
    quarters = np.concatenate((measure.crossings(time, wave["v(div4)"], half),
                               measure.crossings(time, wave["v(div4)"], half, rising=False)))
    count = int(np.count_nonzero((quarters > opened) & (quarters <= closed)))
    ring = measure.frequency(time, wave["v(xcore.clk_div)"], half, opened, closed)
    figure("transistor_wake_band", band, 0, TRANSISTORS)
    figure("transistor_wake_ring_mhz", ring / 1e6, 3, TRANSISTORS)
    figure("transistor_wake_error_pct", (ring / (blocks.DIVIDE * REFERENCE) - 1) * 100, 4, TRANSISTORS)
    figure("transistor_wake_count", count, 0, TRANSISTORS)
    figure("transistor_wake_vctrl_v", measure.average(time, wave["v(xcore.vctrl)"], opened, closed), 6, TRANSISTORS)
    figure("model_table_ring_mhz", blocks.interpolate(found["controls"], found["table"][band], vctrl) / 1e6, 3,
           "schematic (points deck of the band table)")
    figure("transistor_wake_cpu_s", seconds, 0, TRANSISTORS)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wake", action="store_true", help="the 100 us wake on the transistor core alone")
    wake = parser.parse_args().wake
    corner = Corner()
    found = blocks.measure_all(corner)
    (corner.folder / "blocks.json").write_text(json.dumps(found, indent=1, default=float))
    if wake:
        wake_run(corner, found)
        figure("bench_cpu_s", model.child_seconds() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]), 0, BLOCKS)
        return
    rate, leak_seconds = leakage(corner, found)
    rows, threshold, model_seconds = sweep(corner, found)
    (corner.folder / "standby.json").write_text(json.dumps(
        dict(corner=corner.name, temp=corner.temp, vdd=corner.vdd, droop_rate_v_per_s=rate, search_hold_us=threshold,
             leak_vctrl=found["leak_vctrl"], leak_vcref=found["leak_vcref"], c1=found["c1"], c2_core=found["c2_core"],
             band=found["band_320"], vctrl=found["vctrl_320"], rows=rows), indent=1, default=float))
    sweep_figures(rows, threshold)
    figure("model_cpu_s", model_seconds, 1, RUNNER)
    figure("bench_cpu_s", model.child_seconds() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]), 0, BLOCKS)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, blocks.BlockError, model.ModelError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
