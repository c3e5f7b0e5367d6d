# ------------------------------------------------------------------------------
# plots.py    datasheet plots from sign-off run folders
# ------------------------------------------------------------------------------
#
# Usage: python3 tools/plots.py RUN_FOLDER OUTPUT_FOLDER
# RUN_FOLDER is a signoff spec folder (build/signoff/torpor_clock/spec) that
# holds loop/<corner>/settling.txt, vco/<corner>/command.log and
# model/<corner>/phase_noise.txt.

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from torpor import measure  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
VDD     = {"typical": 1.2, "slow": 1.14, "fast": 1.26}
WINDOW  = 0.225


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log.read_text())}


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def tuning(runs, output):
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = runs / "vco" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no vco run at {corner}: {log}")
        values = figures(log)
        middle = VDD[corner] / 2
        for band in range(8):
            points = [values[f"band{band}_fmax_mhz"], values[f"band{band}_fmid_mhz"], values[f"band{band}_fmin_mhz"]]
            axis.plot([middle - WINDOW, middle, middle + WINDOW], points, marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(320, 480, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7, loc="upper right")
    fig.suptitle("Tuning curves, vco bench (schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(output / "tuning_curves.png", dpi=90)


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def lock(runs, output, corner="typical"):
    path = runs / "loop" / corner / "settling.txt"
    time, wave = measure.read_wrdata(path, ["v(ref_clk)", "v(fb)", "v(vctrl)"])
    half = VDD[corner] / 2
    reference = measure.crossings(time, wave["v(ref_clk)"], half)
    feedback = measure.crossings(time, wave["v(fb)"], half)
    start = feedback[0] - 1e-9
    reference = reference[reference > start]
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        pairs.append((edge, nearest - edge))
    pairs = np.array(pairs)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    upper.plot(time * 1e6, wave["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot(pairs[:, 0] * 1e6, pairs[:, 1] * 1e12, marker=".", markersize=2, linewidth=0.6)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.set_yscale("symlog", linthresh=20)
    fig.suptitle(f"Lock from a 2 ns phase error, then a 1 % reference step ({corner}, loop bench settling run)", fontsize=9)
    fig.tight_layout()
    fig.savefig(output / "lock_transient.png", dpi=90)


# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------

def read_phase_noise(path):
    with open(path) as handle:
        header = [line for line in handle if line.startswith("#")]
    if len(header) < 2:
        raise SystemExit(f"{path} has no column names")
    names = header[-1].lstrip("# ").split()
    data = np.loadtxt(path, comments="#")
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "frequency_hz":
        raise SystemExit(f"{path} is garbled: {data.shape} against {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def phase_noise(runs, output):
    found = [(corner, runs / "model" / corner / "phase_noise.txt") for corner in CORNERS]
    found = [(corner, path) for corner, path in found if path.is_file()]
    if not found:
        raise SystemExit(f"no phase noise from the model bench under {runs / 'model'}")
    fig, axes = plt.subplots(1, len(found), figsize=(max(5.0, 3.6 * len(found)), 3.8), sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], found):
        columns = read_phase_noise(path)
        frequency = columns.pop("frequency_hz")
        columns.pop("ring_open_loop", None)
        for name, level in columns.items():
            style = dict(color="black", linewidth=1.4) if name == "total" else dict(linewidth=0.9)
            axis.semilogx(frequency, level, label=name.replace("_", " "), **style)
        axis.set_title(corner)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("L (dBc/Hz)")
    axes[0][-1].legend(fontsize=7, loc="lower left")
    fig.suptitle("Output phase noise at 480 MHz by source (model bench, schematic with the pump and OTAs extracted)\n"
                 "estimate from .noise and the ring's impulse sensitivity", fontsize=8)
    fig.tight_layout()
    fig.savefig(output / "phase_noise.png", dpi=90)


def main():
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    tuning(runs, output)
    lock(runs, output)
    phase_noise(runs, output)


if __name__ == "__main__":
    main()
