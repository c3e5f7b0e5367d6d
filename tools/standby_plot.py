# ------------------------------------------------------------------------------
# standby_plot.py    relock against hold time, table and plot
# ------------------------------------------------------------------------------
#
# Usage: python3 tools/standby_plot.py RUN_FOLDER PLOT
# RUN_FOLDER is the spec folder of a standby sweep (build/standby/sweep/spec),
# which holds standby/<corner>_temp_<T>/standby.json.

import json
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["typical", "slow", "fast"]
STYLES  = {-40.0: ("tab:blue", "-40 C"), 125.0: ("tab:red", "125 C")}
MARKERS = {"typical": "o", "slow": "s", "fast": "^"}


def load(runs):
    """Every finished run's record, keyed by corner and temperature, and the folders of runs that left none."""
    found, missing = {}, []
    for folder in sorted((runs / "standby").glob("*_temp_*")):
        record = folder / "standby.json"
        if not record.is_file():
            missing.append(folder)
            continue
        data = json.loads(record.read_text())
        printed = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", (folder / "command.log").read_text()))
        data["leak_sides"] = [float(printed[f"leak_total_{side}_pa"]) * 1e-12 for side in ("minus50mv", "plus50mv")]
        found[data["corner"], float(data["temp"])] = data
    if not found:
        raise SystemExit(f"no finished standby runs under {runs}")
    return found, missing


def in_order(found):
    for corner in CORNERS:
        for temp in sorted(STYLES):
            if (corner, temp) in found:
                yield corner, temp, found[corner, temp]


def table(found):
    lines = ["| Corner | Temperature (C) | Hold | Droop (mV) | Wake error (%) | Wake count | Band searches | Relock (us) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, temp, data in in_order(found):
        for row in data["rows"]:
            lines.append(f"| {corner} | {temp:g} | {hold_text(row['hold_us'])} | {row['droop_mv']:.3f} | "
                         f"{row['wake_error_pct']:.3f} | {row['wake_check_count']:.0f} | "
                         f"{row['relock_band_searches']:.0f} | {row['relock_us']:.3f} |")
    return "\n".join(lines)


def hold_text(hold_us):
    for unit, scale in (("s", 1e6), ("ms", 1e3)):
        if hold_us >= scale:
            return f"{hold_us / scale:.4g} {unit}"
    return f"{hold_us:.4g} us"


def summary(found):
    lines = ["| Corner | Temperature (C) | Band | vctrl (V) | Leakage into vctrl (pA) | into vcref (pA) | "
             "C1 + C2 (pF) | Droop (mV/s) | Hold at first search |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, temp, data in in_order(found):
        search = "none run" if data["search_hold_us"] is None else hold_text(data["search_hold_us"])
        lines.append(f"| {corner} | {temp:g} | {data['band']} | {data['vctrl']:.4f} | "
                     f"{data['leak_vctrl'] * 1e12:.3f} | {data['leak_vcref'] * 1e12:.3f} | "
                     f"{(data['c1'] + data['c2_core']) * 1e12:.2f} | {data['droop_rate_v_per_s'] * 1e3:.4g} | "
                     f"{search} |")
    return "\n".join(lines)


# The model holds the leakage constant. A parabola through the leakage at the
# lock voltage and 50 mV either side gives the hold for the same droop with the
# leakage following vctrl, as a ratio to the constant-current hold.
def varying_ratio(data, droop):
    offsets = np.array([-0.05, 0.0, 0.05])
    currents = np.array([data["leak_sides"][0], data["leak_vctrl"] + data["leak_vcref"], data["leak_sides"][1]])
    curve = np.polyfit(offsets, currents, 2)
    steps = np.linspace(0.0, droop, 2001)
    inverse = 1 / np.polyval(curve, steps)
    if np.any(inverse <= 0):
        raise SystemExit(f"{data['corner']} {data['temp']:g} C: the fitted leakage changes sign before {droop * 1e3:.1f} mV")
    return float(np.trapezoid(inverse, steps) / (droop / currents[1]))


def searches(found):
    lines = ["| Corner | Temperature (C) | Hold at first search, constant leakage | Droop (mV) | Wake error (%) | "
             "Relock (us) | Leakage-following estimate |",
             "|---|---|---|---|---|---|---|"]
    for corner, temp, data in in_order(found):
        if data["search_hold_us"] is None:
            lines.append(f"| {corner} | {temp:g} | none up to {hold_text(data['rows'][-1]['hold_us'])} | | | | |")
            continue
        row = next(row for row in data["rows"] if row["hold_us"] == data["search_hold_us"])
        ratio = varying_ratio(data, row["droop_mv"] * 1e-3)
        lines.append(f"| {corner} | {temp:g} | {hold_text(row['hold_us'])} | {row['droop_mv']:.2f} | "
                     f"{row['wake_error_pct']:.2f} | {row['relock_us']:.3f} | "
                     f"{hold_text(row['hold_us'] * ratio)} |")
    return "\n".join(lines)


def plot(found, output):
    # matplotlib is installed by the standby target alone, so the tests import this file without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (relocks, errors) = plt.subplots(1, 2, figsize=(10, 3.8))
    for (corner, temp), data in sorted(found.items()):
        colour, label = STYLES.get(temp, ("tab:grey", f"{temp:g} C"))
        holds = [row["hold_us"] for row in data["rows"]]
        style = dict(color=colour, marker=MARKERS.get(corner, "x"), markersize=4,
                     linestyle="-" if corner == "typical" else ":", label=f"{corner}, {label}")
        relocks.plot(holds, [row["relock_us"] for row in data["rows"]], **style)
        errors.plot(holds, [row["wake_error_pct"] for row in data["rows"]], **style)
    relocks.axhline(6, color="black", linewidth=0.8, linestyle="--")
    relocks.set_ylim(0, 20)
    relocks.set_ylabel("relock time at 20 MHz (us)")
    errors.axhline(-7 / 2.56, color="black", linewidth=0.8, linestyle="--")
    errors.set_ylabel("ring frequency error at the wake (%)")
    for axis in (relocks, errors):
        axis.set_xscale("log")
        axis.set_xlabel("hold time in standby (us)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Real-number model on block figures (pump and OTAs extracted), make standby", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: standby_plot.py RUN_FOLDER PLOT")
    found, missing = load(Path(sys.argv[1]))
    print(summary(found))
    print()
    print(searches(found))
    print()
    print(table(found))
    plot(found, Path(sys.argv[2]))

    # a failed run stays out of the tables and the plot, and fails the target
    for folder in missing:
        print(f"listed miss: {folder.name} left no standby.json, so that run failed (see {folder / 'command.log'})")
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
