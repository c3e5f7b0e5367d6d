# ------------------------------------------------------------------------------
# oscillator.py    frequency of the product's ring at set control points
# ------------------------------------------------------------------------------
#
# Each point is a whole vco level fed by its own bias_gen, so the ring sees the
# product's fixed current at the corner's temperature and supply. The frequency
# is taken once the amplitude has settled, and a window whose period still
# drifts is refused.

from dataclasses import dataclass

import numpy as np

from torpor import measure
from torpor.spice import SimulationError, run

SETTLED = 0.5
STEADY  = 0.003
EDGES   = 7
STEPS   = 50
KICK    = 2e-9


# A ring whose bias is already settled is started from unequal first-stage
# outputs with kick low, because kick's fall would disturb vco_bias's filters
# for microseconds.
def start_condition(outp, outn, vdd):
    return f".ic v({outp})={0.8 * vdd:.3f} v({outn})={0.4 * vdd:.3f}"


@dataclass
class Point:
    band: int
    vctrl: float
    frequency: float = None
    duty: float = None
    current: float = None
    steps: float = None
    ibias: float = None
    edges: int = 0
    reason: str = ""


def deck(corner, name, points, stop, step, condition=None):
    """One transient of every (band, vctrl) point, each with its own bias_gen and 200 fF on clk_out.

    condition, a (temp, vdd) pair, replaces the corner's own temperature and supply.
    """
    temp, vdd = condition or (None, corner.vdd)
    supply = f"{vdd:g}" if condition else "{vdd}"
    lines = [f"* oscillator points at {corner.name}", corner.includes("vco", stdcells=True), "",
             f"vdd vdd 0 {supply}",
             f"vio vio 0 {supply}", "",
             "* en from the operating point, kick through a kit buffer",
             f"vkicksrc kicksrc 0 pwl(0 {vdd:g} {KICK:g} {vdd:g} {KICK + 0.1e-9:g} 0)",
             "xkickbuf kick kicksrc vio 0 sg13g2_buf_4",
             "xenbuf en vio vio 0 sg13g2_buf_4", ""]
    for index, (band, vctrl) in enumerate(points):
        bits = " ".join("vdd" if band >> bit & 1 else "0" for bit in range(3))
        lines += [f"xbias{index} vdd ib_pump{index} ib_rep{index} ib_fol{index} ib_vco{index} vmid{index} vdd 0 bias_gen",
                  f"xpump{index} ib_pump{index} ib_pump{index} 0 0 sg13_lv_nmos w=2u l=2u ng=1",
                  f"xrep{index} ib_rep{index} ib_rep{index} 0 0 sg13_lv_nmos w=2u l=2u ng=1",
                  f"xfol{index} ib_fol{index} ib_fol{index} 0 0 sg13_lv_nmos w=2u l=2u ng=1",
                  f"vib{index} ib_vco{index} ibias{index} 0",
                  f"vsup{index} vdd vring{index} 0",
                  f"vctrl{index} vctrl{index} 0 {vctrl:.4f}",
                  f"xvco{index} vctrl{index} {bits} en kick ibias{index} div{index} out{index} vring{index} 0 vco",
                  f"xload{index} out{index} 0 cap_cmim w=11.5u l=11.5u",
                  f"xdivload{index} divn{index} div{index} vio 0 sg13g2_inv_1"]
    waves = [f"v(out{index})" for index in range(len(points))]
    supplies = [f"i(vsup{index})" for index in range(len(points))]
    biases = [f"i(vib{index})" for index in range(len(points))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option method=trap"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    lines += [f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt {' '.join(waves + supplies + biases)}",
              ".endc", ".end", ""]
    return "\n".join(lines), waves, supplies, biases


def survey(corner, name, points, stop=60e-9, step=20e-12, condition=None, start=None):
    """Every point of one transient, a dead or unsteady one with its frequency left at None.

    The settled window runs from start, or from SETTLED of the stop time, to the stop time.
    """
    start = SETTLED * stop if start is None else start
    text, waves, supplies, biases = deck(corner, name, points, stop, step, condition)
    log, seconds = run(corner.folder, name, text)
    if condition is not None:
        temps = [float(line.split("=")[1].split()[0]) for line in log.splitlines() if line.startswith("Doing analysis at TEMP")]
        if temps != [condition[0]]:
            raise SimulationError(f"{name}: ran at {temps} instead of {condition[0]:g} C")
    time, columns = measure.read_wrdata(corner.folder / f"{name}.txt", waves + supplies + biases)
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{name}: transient stopped at {time[-1]:.3g} s")
    stop = time[-1]
    level = (condition[1] if condition else corner.vdd) / 2
    results = []
    for index, (band, vctrl) in enumerate(points):
        point = Point(band, vctrl)
        rises = measure.crossings(time, columns[waves[index]], level)
        point.edges = int(measure.edges_between(rises, start, stop).size)
        point.ibias = measure.average(time, columns[biases[index]], start, stop)
        try:
            point.frequency, point.duty, point.steps = settled(time, columns[waves[index]], level, start, stop)
            point.current = measure.average(time, columns[supplies[index]], start, stop)
        except (SimulationError, measure.MeasureError) as error:
            point.reason = str(error)
        results.append(point)
    return results, seconds


# The settled window opens at settle and covers cycles periods of the slowest
# point, and the step gives STEPS points a cycle at the fastest one with a
# margin. A wrong guess of either is corrected and the transient rerun, and a
# point still settling gets a longer start and window.
def sweep(corner, name, points, fast, slow, condition=None, cycles=9, settle=12e-9, attempts=3):
    """survey() with its stop time and step from guessed fastest and slowest frequencies."""
    seconds = 0.0
    for attempt in range(attempts):
        stop = settle + cycles / slow
        step = 1 / (1.1 * STEPS * fast)
        results, used = survey(corner, name, points, stop, step, condition, start=settle)
        seconds += used
        running = [point for point in results if point.frequency is not None]
        short = [point for point in results if point.frequency is None and point.edges > 0]
        coarse = [point for point in running if point.steps < STEPS]
        if not short and not coarse:
            return results, seconds
        if running:
            fast = max(fast, 1.1 * max(point.frequency for point in running))
            slow = min(slow, min(point.frequency for point in running) / 1.2)
        if short:
            settle *= 2
            slow /= 1.5
    if coarse:
        raise SimulationError(f"{name}: fewer than {STEPS} time steps a cycle after {attempts} runs")
    return results, seconds


def points(corner, name, points, stop=60e-9, step=20e-12, start=None):
    """Frequencies of (band, vctrl) points; any point without a steady frequency fails."""
    results, _ = survey(corner, name, points, stop, step, start=start)
    for index, point in enumerate(results):
        if point.frequency is None:
            raise SimulationError(f"{name} point {index}: {point.reason}")
        if point.steps < STEPS:
            raise SimulationError(f"{name} point {index}: {point.steps:.0f} time steps a cycle")
    return [point.frequency for point in results]


def settled(time, value, level, start, stop):
    """Mean frequency, duty cycle and fewest time steps a cycle over the window.

    The window is refused when the two halves of its periods differ by more
    than STEADY.
    """
    rises = measure.edges_between(measure.crossings(time, value, level), start, stop)
    if rises.size < EDGES:
        raise SimulationError(f"{rises.size} rising edges in the settled window")
    periods = np.diff(rises)
    half = periods.size // 2
    first, second = periods[:half].mean(), periods[half:].mean()
    if abs(first - second) > STEADY * second:
        raise SimulationError(f"period still moving by {100 * (first - second) / second:.2f} % in the settled window")
    inside = (time >= rises[0]) & (time <= rises[-1])
    steps = periods.min() / np.max(np.diff(time[inside]))
    falls = measure.crossings(time, value, level, rising=False)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1]]
    return float(1 / periods.mean()), float(np.mean(highs) / periods.mean()), float(steps)


def settled_frequency(time, value, level, start, stop, label):
    """Mean frequency over the window, with the label in any refusal."""
    try:
        return settled(time, value, level, start, stop)[0]
    except SimulationError as error:
        raise SimulationError(f"{label}: {error}") from error
