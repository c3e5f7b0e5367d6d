# ------------------------------------------------------------------------------
# oscillator.py    frequency of the product's ring at set control points
# ------------------------------------------------------------------------------
#
# Each point is a whole vco level fed by its own bias_gen, so the ring sees the
# product's fixed current at the corner's temperature and supply. The frequency
# is taken once the amplitude has settled, and a window whose period still
# drifts is refused.

import numpy as np

from torpor import measure
from torpor.spice import SimulationError, run

SETTLED = 0.5
STEADY  = 0.003


def points(corner, name, points, stop=60e-9, step=20e-12):
    """Frequencies of (band, vctrl) points, each with its own bias_gen and 200 fF on clk_out."""
    lines = [f"* oscillator points at {corner.name}", corner.includes("vco"), "", "vdd vdd 0 {vdd}"]
    names = []
    for index, (band, vctrl) in enumerate(points):
        bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))
        lines += [f"xbias{index} vdd ib_pump{index} ib_rep{index} ib_fol{index} ib_vco{index} vmid{index} vdd 0 bias_gen",
                  f"vctrl{index} vctrl{index} 0 {vctrl:.4f}",
                  f"vkick{index} kick{index} 0 pwl(0 {corner.vdd} 2n {corner.vdd} 2.2n 0)",
                  f"xvco{index} vctrl{index} {bits} vdd kick{index} ib_vco{index} div{index} out{index} vdd 0 vco",
                  f"xload{index} out{index} 0 cap_cmim w=11.5u l=11.5u"]
        names.append(f"v(out{index})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt {' '.join(names)}", ".endc", ".end", ""]
    run(corner.folder, name, "\n".join(lines))
    time, columns = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    return [settled_frequency(time, columns[column], corner.vdd / 2, SETTLED * stop, stop, f"{name} point {index}")
            for index, column in enumerate(names)]


def settled_frequency(time, value, level, start, stop, label):
    """Mean frequency over the window, refused when the two halves of the window differ by more than STEADY."""
    edges = measure.edges_between(measure.crossings(time, value, level), start, stop)
    if edges.size < 7:
        raise SimulationError(f"{label}: {edges.size} rising edges in the settled window")
    periods = np.diff(edges)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[half:].mean()
    if abs(first - second) > STEADY * second:
        raise SimulationError(f"{label}: period still moving by {100 * (first - second) / second:.2f} % in the settled window")
    return float(1 / periods.mean())
