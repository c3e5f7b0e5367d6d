# ------------------------------------------------------------------------------
# model.py    block fits, loop rows and model runs at one corner
# ------------------------------------------------------------------------------

import json
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from torpor import blocks, measure, model, noise             # noqa: E402
from torpor.loop import Loop, LoopError                      # noqa: E402
from torpor.spice import Corner, SimulationError, netlist_source  # noqa: E402

REFERENCE_LOW  = 20e6
REFERENCE_HIGH = 30e6
STANDBY_US     = 100
SCHEMATIC      = "schematic"
BLOCKS         = netlist_source(os.environ.get("SIGNOFF_NETLIST"))
LOOP           = f"model (linear loop on the block figures, {BLOCKS})"
RUNNER         = "model (SystemVerilog real-number model)"
NOISE          = f"model (noise budget: an estimate from .noise and the ring's impulse sensitivity, {BLOCKS})"


def figure(name, value, digits, source):
    print(f"{name} = {value:.{digits}f}")
    print(f"{name}: {source}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Pump current at a lock point
# ------------------------------------------------------------------------------

def pump_current(found, band, vctrl):
    up = blocks.interpolate(found["controls"], found["icp_up"][band], vctrl)
    dn = blocks.interpolate(found["controls"], found["icp_dn"][band], vctrl)
    return up, dn


# ------------------------------------------------------------------------------
# Loop rows
# ------------------------------------------------------------------------------

def loop_at(found, fref, band, vctrl, slope):
    up, dn = pump_current(found, band, vctrl)
    loop = Loop((up + dn) / 2, found["r1"], found["c1"], found["c2_core"], abs(slope), blocks.DIVIDE, fref,
                delay=True, pole=found["bias_pole"])
    return loop.unity_gain_hz(), loop.phase_margin_deg()


def loop_rows(found, vdd, folder):
    points = blocks.lock_points(found["controls"], found["table"], vdd)
    if not points:
        print("listed miss: no band holds any output from 320 to 480 MHz inside the control window, "
              "so no bandwidth or phase margin is computed", file=sys.stderr)
        return
    rows = [(fref, band, vctrl, *loop_at(found, fref, band, vctrl, slope)) for fref, band, vctrl, slope in points]
    lines = [f"{'fref_mhz':>9} {'band':>5} {'vctrl_v':>8} {'kvco_mhz_per_v':>15} {'fu_mhz':>8} {'margin_deg':>11}"]
    lines += [f"{fref / 1e6:9.1f} {band:5d} {vctrl:8.4f} {slope / 1e6:15.1f} {fu / 1e6:8.3f} {margin:11.2f}"
              for (fref, band, vctrl, fu, margin), (_, _, _, slope) in zip(rows, points)]
    (folder / "lock_points.txt").write_text("\n".join(lines) + "\n")
    bandwidths = [row[3] for row in rows]
    margins = [row[4] for row in rows]
    widest = rows[int(np.argmax(bandwidths))]
    narrowest = rows[int(np.argmin(bandwidths))]
    figure("lock_points", len(rows), 0, LOOP)
    figure("bandwidth_min_mhz", min(bandwidths) / 1e6, 3, LOOP)
    figure("bandwidth_max_mhz", max(bandwidths) / 1e6, 3, LOOP)
    figure("phase_margin_deg", min(margins), 2, LOOP)
    figure("bandwidth_max_band", widest[1], 0, LOOP)
    figure("bandwidth_max_fref_mhz", widest[0] / 1e6, 0, LOOP)
    figure("bandwidth_min_band", narrowest[1], 0, LOOP)
    figure("bandwidth_min_fref_mhz", narrowest[0] / 1e6, 0, LOOP)


def named_cases(found):
    for fref, label in ((REFERENCE_HIGH, "480"), (REFERENCE_LOW, "320")):
        band = found[f"band_{label}"]
        vctrl = found[f"lock_{label}"]
        figure(f"band_{label}", band, 0, SCHEMATIC)
        if vctrl is None:
            print(f"listed miss: band {band}, which the search picks, does not hold {label} MHz inside the compliance "
                  f"range, so bandwidth_{label}_mhz and phase_margin_{label}_deg are not computed", file=sys.stderr)
            continue
        slope = blocks.local_slope(found["controls"], found["table"][band], vctrl)
        bandwidth, margin = loop_at(found, fref, band, vctrl, slope)
        figure(f"vctrl_{label}_v", vctrl, 4, SCHEMATIC)
        figure(f"kvco_{label}_mhz_per_v", slope / 1e6, 1, SCHEMATIC)
        figure(f"bandwidth_{label}_mhz", bandwidth / 1e6, 3, LOOP)
        figure(f"phase_margin_{label}_deg", margin, 2, LOOP)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def block_figures(found, ups, dns):
    for band in blocks.BANDS:
        for index, vctrl in enumerate(found["controls"]):
            figure(f"freq_band{band}_point{index}_mhz", found["table"][band][index] / 1e6, 2, SCHEMATIC)
    for band in blocks.BANDS:
        figure(f"icp_up_band{band}_ua", ups[band] * 1e6, 3, BLOCKS)
        figure(f"icp_dn_band{band}_ua", dns[band] * 1e6, 3, BLOCKS)
    figure("pfd_reset_ps", found["pfd_reset"] * 1e12, 1, SCHEMATIC)
    figure("leak_vctrl_na", found["leak_vctrl"] * 1e9, 4, BLOCKS)
    figure("leak_vcref_na", found["leak_vcref"] * 1e9, 4, BLOCKS)
    figure("bias_pole_mhz", found["bias_pole"] / 1e6, 1, SCHEMATIC)
    figure("bias_start_ns", found["bias_start"] * 1e9, 1, SCHEMATIC)
    figure("ring_start_ns", found["ring_start"] * 1e9, 2, SCHEMATIC)
    figure("wake_error_pct", found["wake_error"] * 100, 3, SCHEMATIC)
    figure("preset_tau_ns", found["preset_tau"] * 1e9, 1, SCHEMATIC)
    figure("vmid_v", found["vmid"], 4, SCHEMATIC)
    figure("r1_kohm", found["r1"] / 1e3, 3, SCHEMATIC)
    figure("c1_pf", found["c1"] * 1e12, 2, SCHEMATIC)
    figure("c2_pf", found["c2"] * 1e12, 4, SCHEMATIC)
    figure("c2_loaded_pf", found["c2_core"] * 1e12, 4, SCHEMATIC)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_runs(parameters):
    cold, cold_seconds = model.run(parameters, "cold_start", ["band", "band_searches", "cal_fail"], fref=REFERENCE_LOW)
    figure("cold_start_band", cold["band"], 0, RUNNER)
    figure("cold_start_band_searches", cold["band_searches"], 0, RUNNER)
    figure("cold_start_cal_fail", cold["cal_fail"], 0, RUNNER)
    if cold["cal_fail"] or "cold_start_us" not in cold:
        print("listed miss: the cold start at 20 MHz ended in cal_fail, so cold_start_us is not measured and "
              "the relock after standby, which starts from that lock, is not run", file=sys.stderr)
        figure("model_cpu_s", cold_seconds, 2, RUNNER)
        return
    figure("cold_start_us", cold["cold_start_us"], 3, RUNNER)

    relock, relock_seconds = model.run(parameters, "relock", ["relock_us", "relock_band_searches", "wake_count", "droop_mv"],
                                       fref=REFERENCE_LOW, standby_us=STANDBY_US)
    figure("relock_us", relock["relock_us"], 3, RUNNER)
    figure("relock_band_searches", relock["relock_band_searches"], 0, RUNNER)
    figure("relock_wake_count", relock["wake_count"], 0, RUNNER)
    figure("relock_droop_mv", relock["droop_mv"], 3, RUNNER)
    figure("model_cpu_s", cold_seconds + relock_seconds, 2, RUNNER)


# ------------------------------------------------------------------------------
# Noise budget at 480 MHz
# ------------------------------------------------------------------------------

def own_condition(corner):
    """False for a run at an `at` condition, even one that repeats the corner's own temperature and supply.

    The sign-off command names an `at` run's folder after the corner and the
    condition (slow_temp_125), and the corner's own run after the corner alone.
    """
    if corner.folder.name != corner.name:
        return False
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff/torpor_clock.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry.get("name") == corner.name:
            return abs(entry["temp"] - corner.temp) < 0.5 and abs(entry["vdd"] - corner.vdd) < 1e-3
    return True


def jitter(corner, found):
    # The jitter rows are judged at each corner's own temperature and supply, and
    # the budget costs a quarter of the bench, so runs at an `at` condition skip it.
    if not own_condition(corner):
        print(f"noise budget not run in {corner.folder.name}, a run at {corner.temp:g} C and {corner.vdd:g} V for the "
              "relock rows; the jitter rows are judged in the corner's own run", file=sys.stderr)
        return
    band, vctrl = found["band_480"], found["lock_480"]
    if vctrl is None:
        print(f"listed miss: band {band}, which the search picks, does not hold 480 MHz inside the control window, "
              "so no noise budget is computed", file=sys.stderr)
        return
    slope = blocks.local_slope(found["controls"], found["table"][band], vctrl)
    up, dn = pump_current(found, band, vctrl)
    loop = Loop((up + dn) / 2, found["r1"], found["c1"], found["c2_core"], abs(slope), blocks.DIVIDE, REFERENCE_HIGH,
                delay=True, pole=found["bias_pole"])
    for name, value in noise.budget(corner, band, vctrl, loop, reset_width=found["pfd_reset"]).items():
        figure(name, value, 3, NOISE)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = Corner()
    found = blocks.measure_all(corner)
    (corner.folder / "blocks.json").write_text(json.dumps(found, indent=1, default=float))
    values, ups, dns = model.from_blocks(found, corner.vdd, REFERENCE_LOW)
    block_figures(found, ups, dns)
    figure("blocks_cpu_s", model.child_seconds(), 0, BLOCKS)
    loop_rows(found, corner.vdd, corner.folder)
    named_cases(found)

    parameters = corner.folder / "torpor_model.params"
    model.write_parameters(parameters, values, found["controls"], found["table"], ups, dns,
                           f"written by benches/model.py from the blocks ({BLOCKS}) at {corner.name}, {corner.temp:g} C")
    model_runs(parameters)
    jitter(corner, found)
    figure("bench_cpu_s", model.child_seconds() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2]), 0, BLOCKS)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, blocks.BlockError, LoopError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
