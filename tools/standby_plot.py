# ------------------------------------------------------------------------------
# standby_plot.py    relock against hold time, table and plot
# ------------------------------------------------------------------------------
#
# Usage: python3 tools/standby_plot.py RUN_FOLDER PLOT
# RUN_FOLDER is the spec folder of a standby sweep (build/standby/sweep/spec),
# which holds standby/<corner>_temp_<T>/standby.json.

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
STYLES  = {-40.0: ("tab:blue", "-40 C"), 125.0: ("tab:red", "125 C")}
MARKERS = {"typical": "o", "slow": "s", "fast": "^"}


def load(runs):
    """Every run's record, keyed by corner and temperature; a run folder without its record fails."""
    found = {}
    for folder in sorted((runs / "standby").glob("*_temp_*")):
        record = folder / "standby.json"
        if not record.is_file():
            raise SystemExit(f"{record} is missing, so that run failed or did not finish")
        data = json.loads(record.read_text())
        found[data["corner"], float(data["temp"])] = data
    if not found:
        raise SystemExit(f"no standby runs under {runs}")
    return found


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


def plot(found, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for (corner, temp), data in sorted(found.items()):
        colour, label = STYLES.get(temp, ("tab:grey", f"{temp:g} C"))
        rows = data["rows"]
        holds = [row["hold_us"] for row in rows]
        relocks = [row["relock_us"] for row in rows]
        axis.plot(holds, relocks, color=colour, marker=MARKERS.get(corner, "x"), markersize=4,
                  linestyle="-" if corner == "typical" else ":", label=f"{corner}, {label}")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.axhline(6, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("hold time in standby (us)")
    axis.set_ylabel("relock time at 20 MHz (us)")
    axis.set_title("Relock against hold (model, blocks with pump and OTAs extracted)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: standby_plot.py RUN_FOLDER PLOT")
    found = load(Path(sys.argv[1]))
    print(summary(found))
    print()
    print(table(found))
    plot(found, Path(sys.argv[2]))


if __name__ == "__main__":
    main()
