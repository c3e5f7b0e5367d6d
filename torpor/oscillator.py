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

RING_NODES = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n"]


# A ring is started from unequal first-stage outputs with kick low and its
# bias at the operating point, which is the bias of a locked ring. A kick's
# fall would disturb vco_bias's filters by 0.1 to 0.3 % for microseconds.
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
    swings: bool = False
    reason: str = ""


def wiring_loads(instance, capacitance):
    """One kit wire load on each ring node of a vco instance, none for a capacitance of 0."""
    if not capacitance:
        return []
    return [f"xwire_{node} {instance}.{node} 0 cparasitic C={capacitance:g}" for node in RING_NODES]


def deck(corner, name, runs, condition=None, wiring=0.0):
    """The product's vco level on its own bias_gen with 200 fF on clk_out, one transient for each run.

    Each run is (band, vctrl, stop, step) and writes NAME_INDEX.txt. condition, a
    (temp, vdd) pair, replaces the corner's own temperature and supply. wiring
    adds that capacitance to ground on each of the eight ring nodes.
    """
    temp, vdd = condition or (None, corner.vdd)
    supply = f"{vdd:g}" if condition else "{vdd}"
    lines = [f"* oscillator points at {corner.name}", corner.includes("vco", stdcells=True), "",
             f"vdd vdd 0 {supply}",
             f"vio vio 0 {supply}", "",
             "* en high and kick low through kit buffers, band code from sources",
             "xkickbuf kick 0 vio 0 sg13g2_buf_4",
             "xenbuf en vio vio 0 sg13g2_buf_4",
             *[f"vband{bit} band{bit} 0 0" for bit in range(3)], "",
             "xbias vdd ib_pump ib_rep ib_fol ib_vco vmid vdd 0 bias_gen",
             "xpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=2u ng=1",
             "xrep ib_rep ib_rep 0 0 sg13_lv_nmos w=2u l=2u ng=1",
             "xfol ib_fol ib_fol 0 0 sg13_lv_nmos w=2u l=2u ng=1",
             "vib ib_vco ibias 0",
             "vsup vdd vring 0",
             "vctrl vctrl 0 0",
             "xvco vctrl band0 band1 band2 en kick ibias div out vring 0 vco",
             "xload out 0 cap_cmim w=11.5u l=11.5u",
             "xdivload divn div vio 0 sg13g2_inv_1",
             *wiring_loads("xvco", wiring),
             start_condition("xvco.r1p", "xvco.r1n", vdd), "",
             ".control", "set wr_singlescale", "set wr_vecnames", "option method=trap"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    for index, (band, vctrl, stop, step) in enumerate(runs):
        lines += [f"* band {band}, vctrl {vctrl:.4f} V",
                  *[f"alter vband{bit} dc={vdd if band >> bit & 1 else 0:g}" for bit in range(3)],
                  f"alter vctrl dc={vctrl:.5f}",
                  f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}_{index}.txt v(out) i(vsup) i(vib)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Each point has a transient of its own, because free-running rings in one
# transient cost about 25 times one ring a time step: every ring's edges hold
# the step of all. The transients of one survey share an ngspice session,
# which costs the same CPU time as a deck for each point.
def survey(corner, name, points, stop=60e-9, step=20e-12, condition=None, start=None, wiring=0.0):
    """Every point in a transient of its own; a dead or unsteady one has its frequency left at None.

    stop, step and start are one value for every point or a list with one for
    each. The settled window runs from start, or from SETTLED of the stop time,
    to the stop time.
    """
    count = len(points)
    stops = list(stop) if np.iterable(stop) else [stop] * count
    steps = list(step) if np.iterable(step) else [step] * count
    if start is None:
        starts = [SETTLED * value for value in stops]
    else:
        starts = list(start) if np.iterable(start) else [start] * count
    runs = [(band, vctrl, stops[index], steps[index]) for index, (band, vctrl) in enumerate(points)]
    log, seconds = run(corner.folder, name, deck(corner, name, runs, condition, wiring))
    if condition is not None:
        temps = [float(line.split("=")[1].split()[0]) for line in log.splitlines() if line.startswith("Doing analysis at TEMP")]
        if temps != [condition[0]] * count:
            raise SimulationError(f"{name}: ran at {temps} instead of {condition[0]:g} C")
    level = (condition[1] if condition else corner.vdd) / 2
    results = [point_from(corner.folder / f"{name}_{index}.txt", band, vctrl, stops[index], starts[index], level)
               for index, (band, vctrl) in enumerate(points)]
    return results, seconds


def point_from(path, band, vctrl, stop, start, level):
    time, columns = measure.read_wrdata(path, ["v(out)", "i(vsup)", "i(vib)"])
    if time[-1] < 0.999 * stop:
        raise SimulationError(f"{path.name}: transient stopped at {time[-1]:.3g} s")
    stop = time[-1]
    point = Point(band, vctrl)
    wave = columns["v(out)"]
    rises = measure.crossings(time, wave, level)
    point.edges = int(measure.edges_between(rises, start, stop).size)
    point.ibias = measure.average(time, columns["i(vib)"], start, stop)
    later = wave[time >= stop / 2]
    point.swings = bool(later.max() >= 1.8 * level and later.min() <= 0.2 * level)
    try:
        point.frequency, point.duty, point.steps = settled(time, wave, level, start, stop)
        point.current = measure.average(time, columns["i(vsup)"], start, stop)
    except (SimulationError, measure.MeasureError) as error:
        point.reason = str(error)
    return point


# The settled window opens at settle and covers cycles periods of the slowest
# point, and the step gives STEPS points a cycle at the fastest one with a
# margin. A point whose step was too coarse is run again with a finer one, and
# a point still settling gets a longer start and window.
def sweep(corner, name, points, fast, slow, condition=None, cycles=9, settle=12e-9, attempts=3, wiring=0.0):
    """survey() with each point's stop time and step from guessed fastest and slowest frequencies.

    fast and slow are one guess for every point or a list with one for each.
    """
    seconds = 0.0
    results = [None] * len(points)
    fast = list(fast) if np.iterable(fast) else [fast] * len(points)
    slow = list(slow) if np.iterable(slow) else [slow] * len(points)
    guesses = [(high, low, settle) for high, low in zip(fast, slow)]
    waiting = list(range(len(points)))
    for attempt in range(attempts):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        plans = [guesses[index] for index in waiting]
        found, used = survey(corner, label, [points[index] for index in waiting],
                             [wait + cycles / low for _, low, wait in plans],
                             [1 / (1.1 * STEPS * high) for high, _, _ in plans],
                             condition, [wait for _, _, wait in plans], wiring)
        seconds += used
        for index, point in zip(list(waiting), found):
            high, low, wait = guesses[index]
            results[index] = point
            if point.frequency is None and point.edges > 0:
                guesses[index] = (high, low / 1.5, 2 * wait)
            elif point.frequency is not None and point.steps < STEPS:
                guesses[index] = (max(high, 1.1 * point.frequency), low, wait)
            else:
                waiting.remove(index)
        if not waiting:
            return results, seconds
    if any(results[index].frequency is not None for index in waiting):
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
