# ------------------------------------------------------------------------------
# noise.py    phase noise and jitter budget at one corner
# ------------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so every figure here is an estimate from simulated sensitivities
# and .noise device densities, never a random jitter measured in a run.
#
# L(f) is single-sideband phase noise in dBc/Hz, so the phase spectrum is
# S_phi = 2 L and the rms jitter is sqrt(2 * integral of L df) / (2 pi f_out).

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from torpor import measure, oscillator
from torpor.measure import MeasureError
from torpor.spice import ROOT, SimulationError, run

BOLTZMANN = 1.380649e-23

# integration band and reference floor
BAND_LOW        = 10e3
BAND_HIGH       = 10e6
BAND_POINTS     = 400
REFERENCE_FLOOR = -150.0

# charge kicks
# Sixteen kicks four cycles apart with a 20 ps step gave 11.22 ps of jitter at
# typical against 11.24 ps from 32 kicks five cycles apart with a 10 ps step,
# for 30 % of the CPU time (gamma_rms 0.366 against 0.367).
KICKS        = 16
KICK_CHARGE  = 2e-15
KICK_WIDTH   = 10e-12
KICK_EDGE    = 1e-12
KICK_SPACING = 4
KICK_START   = 40e-9
MAX_STEP     = 20e-12

# bias-line sensitivity
BIAS_STEP   = 5e-3
BIAS_STOP   = 60e-9
BIAS_SETTLE = 0.5

# .noise sweeps
SWEEP_LOW    = 100.0
SWEEP_HIGH   = 1e9
SWEEP_DECADE = 20
WHITE_LOW    = 20e6

# supply and DC injection
# No supply noise is specified for the IP. 10 nV/sqrt(Hz) white is taken as a
# clean on-chip 1.2 V analog supply, and the supply's jitter scales with it.
SUPPLY_DENSITY = 10e-9
SUPPLY_STEP    = 10e-3
INJECTION      = 10e-6

RESET_WIDTH = 270e-12

SOURCES = ["vco_ring", "vco_bias", "supply", "pump", "resistor", "reference"]

ESTIMATE = ("estimate from simulated sensitivities and .noise device densities "
            "(ngspice has no periodic noise analysis and its devices are silent in transient)")


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def band_offsets(low=BAND_LOW, high=BAND_HIGH, points=BAND_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(offsets, level):
    """Integral of a linear L over the offsets, trapezoids in log frequency."""
    offsets = np.asarray(offsets, dtype=float)
    level = np.asarray(level, dtype=float)
    if offsets.shape != level.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise and match the phase noise in length")
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise ValueError("phase noise must be finite and not negative")
    return float(np.trapezoid(level * offsets, np.log(offsets)))


def jitter_seconds(integral, carrier):
    return math.sqrt(2 * integral) / (2 * math.pi * carrier)


def shares(integrals):
    """Each source's part of the total phase power, in percent."""
    total = sum(integrals.values())
    if not total > 0:
        raise ValueError("the phase noise integrates to nothing")
    return {name: 100 * value / total for name, value in integrals.items()}


def ring_phase_noise(offsets, gamma, q_max, white, flicker, nodes, flicker_gamma=None):
    """Linear L of a ring from Hajimiri's relation, the node noise sampled at each kick's bias point.

    gamma holds the impulse sensitivity at the sampled phases, white the white
    current density (A^2/Hz) there and flicker the excess over it at each offset
    (rows are phases). White noise weighs by the mean of gamma^2 over the cycle
    and flicker by the square of the cycle mean of gamma times its amplitude,
    with flicker_gamma in place of gamma there when it is given.
    Each of the ring's nodes is taken as an independent copy of the sampled one.
    """
    offsets = np.asarray(offsets, dtype=float)
    gamma = np.atleast_1d(np.asarray(gamma, dtype=float))
    slow = gamma if flicker_gamma is None else np.broadcast_to(np.asarray(flicker_gamma, dtype=float), gamma.shape)
    white = np.broadcast_to(np.asarray(white, dtype=float), gamma.shape)
    flicker = np.asarray(flicker, dtype=float)
    flicker = np.broadcast_to(flicker.reshape(gamma.size if flicker.ndim > 1 else 1, -1), (gamma.size, offsets.size))
    white_term = np.mean(gamma ** 2 * white)
    flicker_term = np.mean(slow[:, None] * np.sqrt(flicker), axis=0) ** 2
    return nodes * (white_term + flicker_term) / (8 * math.pi ** 2 * q_max ** 2 * offsets ** 2)


def supply_phase_noise(offsets, gain, density):
    """Open-loop L of a ring whose frequency moves gain (Hz/V) with its supply, at a density in V/sqrt(Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if not math.isfinite(gain) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the supply gain must be finite and its noise density finite and not negative")
    return (gain * density) ** 2 / (2 * offsets ** 2)


def injected_gamma(shift, current, q_max):
    """Cycle mean of Gamma from the frequency shift (Hz) that a DC current (A) into the node gives."""
    if not current or not q_max > 0 or not math.isfinite(shift):
        raise ValueError("the injection needs a current, a positive q_max and a finite frequency shift")
    return 2 * math.pi * q_max * shift / current


def flicker_sensitivity(gamma, mean):
    """The kicks' impulse sensitivity with its cycle mean replaced by another measure of it."""
    gamma = np.asarray(gamma, dtype=float)
    return gamma - gamma.mean() + mean


def flicker_corner(offsets, level):
    """Offset below which L * f^2 exceeds twice its lowest (1/f^2) value."""
    offsets = np.asarray(offsets, dtype=float)
    scaled = np.asarray(level, dtype=float) * offsets ** 2
    white = scaled.min()
    above = np.nonzero(scaled >= 2 * white)[0]
    below = above[offsets[above] < offsets[np.argmin(scaled)]]
    if below.size == 0:
        raise MeasureError(f"no flicker corner above {offsets[0]:g} Hz")
    index = below.max()
    ratio = (math.log(2 * white) - math.log(scaled[index])) / (math.log(scaled[index + 1]) - math.log(scaled[index]))
    return float(math.exp(math.log(offsets[index]) + ratio * (math.log(offsets[index + 1]) - math.log(offsets[index]))))


def dbc(value):
    return 10 * np.log10(value)


def log_interpolate(offsets, frequency, density):
    if offsets.min() < frequency.min() or offsets.max() > frequency.max():
        raise MeasureError("the .noise sweep does not cover the integration band")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density)))


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and onoise_spectrum (per root hertz) from a wrdata file; refused when empty or not positive."""
    frequency, columns = measure.read_wrdata(path, ["onoise_spectrum"])
    density = columns["onoise_spectrum"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency column does not rise over ten points or more")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError(f"{path}: a noise density is not a positive number")
    return frequency, density


def printed(log, tag):
    """Values echoed as 'tag name value' in an ngspice log."""
    values = {}
    for match in re.finditer(rf"^{tag} (\S+) (\S+)\s*$", log, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{tag} {match.group(1)} is not a number: {match.group(2)}") from error
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"no value for {name} in the simulation log")
    return values[name]


def read_raw(path):
    """Vector names and values (rows are points) of an ASCII rawfile with one real plot."""
    try:
        lines = open(path).read().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        data = np.array(values, dtype=float)
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is missing or garbled: {error}") from error
    if data.size != count * points:
        raise MeasureError(f"{path} holds {data.size} values, not {points} points of {count} vectors")
    return names, data.reshape(points, count)


def noise_by_device(names, data):
    """Output noise power of each device, summed over its own generators; refused unless they make the total."""
    sources = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {name for name in sources if any(other.startswith(name + "_") for other in sources)}
    devices = {}
    for index, name in enumerate(names):
        if name in sources and name not in totals:
            owner = max((total for total in totals if name.startswith(total + "_")), key=len, default=name)
            device = owner[len("onoise_"):]
            devices[device] = devices.get(device, 0.0) + data[:, index] ** 2
    if "onoise_spectrum" not in names or not devices:
        raise MeasureError("the rawfile holds no noise contributions")
    total = data[:, names.index("onoise_spectrum")] ** 2
    if np.any(np.abs(sum(devices.values()) - total) > 0.01 * total):
        raise MeasureError("the noise contributions do not add up to the output noise")
    return devices


def by_block(devices):
    """Device noise summed over each top-level instance (the second field of a device's path)."""
    blocks = {}
    for device, power in devices.items():
        path = device.split(".")
        block = path[1] if len(path) > 2 else device
        blocks[block] = blocks.get(block, 0.0) + power
    return blocks


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def joined(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_lines(text, name):
    lines = joined(text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            for stop in range(index + 1, len(lines)):
                if lines[stop].lower().startswith(".ends"):
                    return words[2:], lines[index + 1:stop]
    raise SimulationError(f"no .subckt {name}")


def subckt_ports(text, name):
    return subckt_lines(text, name)[0]


class Level:
    """A SPICE level of the project with its ports and instances, read from spice/."""

    def __init__(self, name, netlist):
        self.name = name
        self.text = (ROOT / "spice" / f"{name}.spice").read_text()
        self.netlist = netlist.read_text()
        self.ports, self.lines = subckt_lines(self.text, name)

    def instances(self, model):
        found = []
        for line in self.lines:
            words = line.split()
            if words[0][0].lower() == "x" and words[-1] == model:
                found.append(dict(zip(subckt_ports(self.netlist, model), words[1:-1]), line=line))
        return found

    def copy(self, name, ports=(), without=()):
        """A renamed copy with extra ports and without the instances of the given models."""
        kept = [line for line in self.lines if line.split()[-1] not in without]
        return "\n".join([f".subckt {name} {' '.join(self.ports + list(ports))}", *kept, f".ends {name}", ""])


def connect(ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"no net for port {', '.join(missing)}")
    return " ".join(nets[port] for port in ports)


class Ring:
    """The ring of the vco level: its stages, nodes and bias lines."""

    def __init__(self, corner):
        self.level = Level("vco", corner.netlist)
        self.stages = self.level.instances("vco_stage")
        bias = self.level.instances("vco_bias")
        if len(self.stages) < 2 or len(bias) != 1:
            raise SimulationError(f"vco level has {len(self.stages)} stages and {len(bias)} vco_bias")
        self.bias = (bias[0]["vbp"], bias[0]["vbn"])
        self.nodes = list(dict.fromkeys(node for stage in self.stages for node in (stage["outp"], stage["outn"])))
        self.kicked = self.stages[0]["outp"]
        self.timing = (self.stages[-1]["outp"], self.stages[-1]["outn"])
        self.probe_ports = self.nodes + list(self.bias)

    def write(self, folder):
        """Copies of the level with the ring nodes and bias lines as ports, with and without vco_bias."""
        path = folder / "vco_noise_levels.spice"
        path.write_text("* vco level with its ring nodes and bias lines brought out\n"
                        + self.level.copy("vco_probe", self.probe_ports)
                        + self.level.copy("vco_ring", self.probe_ports, without=("vco_bias",)))
        return path

    def instance(self, name, model, nets, prefix):
        extra = " ".join(f"{prefix}_{node}" for node in self.probe_ports)
        return f"x{name} {connect(self.level.ports, nets)} {extra} {model}"


def band_nets(band, vdd="vdd", vss="0"):
    return {f"band{bit}": vdd if band >> bit & 1 else vss for bit in range(3)}


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_times(period):
    return KICK_START + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period


def kick_pwl(times):
    current = KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        start, stop = time - KICK_WIDTH / 2, time + KICK_WIDTH / 2
        points += [(start - KICK_EDGE / 2, 0.0), (start + KICK_EDGE / 2, current),
                   (stop - KICK_EDGE / 2, current), (stop + KICK_EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def vco_copy(corner, ring, band, vctrl, prefix):
    """The product's vco level on its own bias_gen, 200 fF on clk_out, as the oscillator points have it."""
    first = ring.stages[0]
    nets = dict(vctrl=f"vctrl_{prefix}", en="vdd", kick=f"start_{prefix}", ibias=f"ib_vco_{prefix}",
                clk_div=f"div_{prefix}", clk_out=f"out_{prefix}", vdd="vdd", vss="0", **band_nets(band))
    return [f"xbias_{prefix} vdd ib_pump_{prefix} ib_rep_{prefix} ib_fol_{prefix} ib_vco_{prefix} vmid_{prefix} "
            "vdd 0 bias_gen",
            f"vctrl_{prefix} vctrl_{prefix} 0 {vctrl:.5f}",
            f"vstart_{prefix} start_{prefix} 0 0",
            ring.instance(f"vco_{prefix}", "vco_probe", nets, prefix),
            oscillator.start_condition(f"{prefix}_{first['outp']}", f"{prefix}_{first['outn']}", corner.vdd),
            f"xload_{prefix} out_{prefix} 0 cap_cmim w=11.5u l=11.5u"]


def lock_deck(corner, ring, levels, band, vctrl):
    """The vco level at the lock point, for its period, bias lines and node levels."""
    lines = [f"* ring at the lock point at {corner.name}", corner.includes(), f".include {levels}", "",
             "vdd vdd 0 {vdd}", *vco_copy(corner, ring, band, vctrl, "l")]
    saved = ([f"v(l_{ring.timing[0]},l_{ring.timing[1]})"] + [f"v(l_{node})" for node in ring.nodes]
             + [f"v(l_{line})" for line in ring.bias])
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran 1p {BIAS_STOP:g} 0 {MAX_STEP:g}", f"wrdata lock.txt {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines), saved


def sensitivity_deck(corner, ring, levels, band, vctrl, period):
    """Two copies of the product's vco level on their own bias_gen, one of them kicked."""
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    lines = [f"* ring impulse sensitivity at {corner.name}", corner.includes(), f".include {levels}", "",
             "vdd vdd 0 {vdd}"]
    for copy in ("q", "k"):
        lines += vco_copy(corner, ring, band, vctrl, copy)
    lines += ["", "* charge kicks on one ring node",
              f"ikick 0 k_{ring.kicked} pwl({kick_pwl(times)})", ""]
    saved = [f"v(q_{node})" for node in ring.nodes] + [f"v(k_{node})" for node in (ring.kicked, *ring.timing)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:g}", f"wrdata isf.txt {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines), times, stop, saved


def timing_offsets(time, quiet, kicked, starts, stops):
    """Mean delay of the kicked copy's rising zero crossings behind the quiet copy's in each window."""
    quiet_edges = measure.crossings(time, quiet, 0.0)
    kicked_edges = measure.crossings(time, kicked, 0.0)
    if kicked_edges.size == 0:
        raise MeasureError("the kicked ring does not oscillate")
    offsets = []
    for start, stop in zip(starts, stops):
        edges = measure.edges_between(quiet_edges, start, stop)
        if edges.size == 0:
            raise MeasureError(f"no ring edge between {start:g} and {stop:g} s")
        nearest = kicked_edges[np.clip(np.searchsorted(kicked_edges, edges), 1, kicked_edges.size - 1)]
        before = kicked_edges[np.clip(np.searchsorted(kicked_edges, edges) - 1, 0, kicked_edges.size - 1)]
        pair = np.where(np.abs(nearest - edges) < np.abs(before - edges), nearest, before)
        offsets.append(np.mean(pair - edges))
    return np.array(offsets)


def impulse_sensitivity(time, columns, ring, times):
    """Phase, Gamma and the node's capacitance and swing from the kicked and quiet copies."""
    node_quiet = columns[f"v(q_{ring.kicked})"]
    node_kicked = columns[f"v(k_{ring.kicked})"]
    quiet = columns[f"v(q_{ring.timing[0]})"] - columns[f"v(q_{ring.timing[1]})"]
    kicked = columns[f"v(k_{ring.timing[0]})"] - columns[f"v(k_{ring.timing[1]})"]

    settled = (time > KICK_START / 2) & (time < times[0])
    edges = measure.edges_between(measure.crossings(time, quiet, 0.0), KICK_START / 2, time[-1])
    if edges.size < 20:
        raise MeasureError(f"the quiet ring gave {edges.size} edges after settling")
    period = float(np.mean(np.diff(edges)))
    swing = float(node_quiet[settled].max() - node_quiet[settled].min())
    middle = float(node_quiet[settled].mean())
    if swing < 0.05:
        raise MeasureError(f"the ring node swings {swing * 1e3:.1f} mV")

    # offset ahead of each kick and after the last one
    marks = np.append(times, times[-1] + (KICK_SPACING + 1 / KICKS) * period)
    offsets = timing_offsets(time, quiet, kicked, marks - 2.6 * period, marks - 0.4 * period)
    shift = np.diff(offsets)

    # kick phase from the node's own rising crossing
    rising = measure.crossings(time, node_quiet, middle)
    phase = []
    for kick in times:
        earlier = rising[rising < kick]
        if earlier.size == 0:
            raise MeasureError("a kick falls before the node's first rising edge")
        phase.append(2 * math.pi * ((kick - earlier[-1]) / period % 1.0))

    # q_max is the node's capacitance, from the step each kick leaves, times its
    # peak-to-peak swing. L depends on gamma / q_max alone, so this choice moves
    # Gamma but not the phase noise.
    after = times + KICK_WIDTH / 2 + KICK_EDGE
    step = np.interp(after, time, node_kicked - node_quiet) - np.interp(times - KICK_WIDTH / 2 - KICK_EDGE, time,
                                                                         node_kicked - node_quiet)
    if np.median(step) <= 0:
        raise MeasureError("the kicks do not raise the node")
    capacitance = float(KICK_CHARGE / np.median(step))
    q_max = capacitance * swing
    gamma = -2 * math.pi * shift / period * q_max / KICK_CHARGE
    order = np.argsort(phase)
    gaps = np.diff(np.append(np.sort(phase), np.sort(phase)[0] + 2 * math.pi))
    if gaps.max() > 3 * 2 * math.pi / KICKS:
        raise MeasureError(f"the kicks leave {gaps.max():.2f} rad of the cycle unsampled")
    return dict(phase=np.array(phase)[order], gamma=gamma[order], times=times[order], period=period,
                swing=swing, middle=middle, capacitance=capacitance, q_max=q_max)


# ------------------------------------------------------------------------------
# Node noise across the cycle
# ------------------------------------------------------------------------------

def node_noise_deck(corner, ring, band, points, bias):
    """The ring's stages with every node held at each sampled bias point; noise current into the kicked node."""
    held = [f"vh_{node}" for node in ring.nodes]
    lines = [f"* ring node noise at {corner.name}", corner.includes(), "",
             "vdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vbias_p {ring.bias[0]} 0 {bias[0]:.5f}", f"vbias_n {ring.bias[1]} 0 {bias[1]:.5f}"]
    lines += [f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(3)]

    # The first stage's kick input is the level's kick port, which nothing else
    # drives here, so it is held low as in a running ring.
    kicks = sorted({stage["kick"] for stage in ring.stages if "kick" in stage} - {"vss", "0"})
    lines += [f"vkick{index} {net} 0 0" for index, net in enumerate(kicks)]
    lines += [stage["line"] for stage in ring.stages]
    lines += [f"{source} {node} 0 {points[0][node]:.5f}" + (" ac 1" if node == ring.kicked else "")
              for source, node in zip(held, ring.nodes)]
    lines += [f"hsense sense 0 vh_{ring.kicked} 1", "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    for index, point in enumerate(points):
        lines += [f"alter {source} dc={point[node]:.5f}" for source, node in zip(held, ring.nodes)]
        lines += [f"noise v(sense) vh_{ring.kicked} dec {SWEEP_DECADE} {SWEEP_LOW:g} {SWEEP_HIGH:g}",
                  "setplot previous", f"wrdata node_noise{index}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def split_white(frequency, density):
    """White level (lowest density above WHITE_LOW) and the excess over it."""
    high = frequency >= WHITE_LOW
    if not np.any(high):
        raise MeasureError("the .noise sweep stops below the white region")
    white = float(density[high].min())
    return white, np.clip(density - white, 0.0, None)


# ------------------------------------------------------------------------------
# Bias chain
# ------------------------------------------------------------------------------

BIAS_STEPS = [(BIAS_STEP, 0), (-BIAS_STEP, 0), (0, BIAS_STEP), (0, -BIAS_STEP)]


# Each step runs in a deck of its own, because free-running rings in one
# transient hold each other's time step at every edge.
def bias_step_deck(corner, ring, levels, band, vctrl, bias, index):
    """A ring without vco_bias, its lines held at the lock point with one of them stepped."""
    vbp, vbn = BIAS_STEPS[index]
    prefix = f"s{index}"
    nets = dict(vctrl=f"vctrl_{prefix}", en="vdd", kick="0", ibias="0", clk_div=f"div_{prefix}",
                clk_out=f"out_{prefix}", vdd="vdd", vss="0", **band_nets(band))
    lines = [f"* bias-line sensitivity at {corner.name}, step {index}", corner.includes(), f".include {levels}", "",
             "vdd vdd 0 {vdd}",
             f"vctrl_{prefix} vctrl_{prefix} 0 {vctrl:.5f}",
             f"vbp_{prefix} {prefix}_{ring.bias[0]} 0 {bias[0] + vbp:.6f}",
             f"vbn_{prefix} {prefix}_{ring.bias[1]} 0 {bias[1] + vbn:.6f}",
             ring.instance(f"vco_{prefix}", "vco_ring", nets, prefix),
             f"xload_{prefix} out_{prefix} 0 cap_cmim w=11.5u l=11.5u",
             f"istart_{prefix} 0 {prefix}_{ring.kicked} pwl(0 0 1n 0 1.01n 100u 1.21n 100u 1.22n 0)"]
    saved = f"v({prefix}_{ring.timing[0]},{prefix}_{ring.timing[1]})"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran 1p {BIAS_STOP:g} 0 {MAX_STEP:g}", f"wrdata bias_step{index}.txt {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines), saved


def bias_noise_deck(corner, ring, band, vctrl, middle, gains):
    """vco_bias on bias_gen, loaded by the stages at balanced bias; output Kn v(vbn) + Kp v(vbp) in MHz."""
    vbp, vbn = ring.bias
    stage_ports = subckt_ports(ring.level.netlist, "vco_stage")
    bias_ports = subckt_ports(ring.level.netlist, "vco_bias")
    bias_nets = dict(vctrl="vctrl", vbp=vbp, vbn=vbn, ibias="ib_vco", en="vdd", kick="0", vdd="vdd", vss="0")
    lines = [f"* bias chain noise at {corner.name}", corner.includes(), "",
             "vdd vdd 0 {vdd}",
             "xbias_gen vdd ib_pump ib_rep ib_fol ib_vco vmid vdd 0 bias_gen",
             f"vctrl vctrl 0 {vctrl:.5f} ac 1",
             f"xvco_bias {connect(bias_ports, bias_nets)} vco_bias",
             f"vcm vcm 0 {middle:.5f}"]
    for index in range(len(ring.stages)):
        nets = dict(inp="vcm", inn="vcm", outp=f"o{index}p", outn=f"o{index}n", vbp=vbp, vbn=vbn,
                    kick="0", vdd="vdd", vss="0", **band_nets(band))
        lines.append(f"xstage{index} {connect(stage_ports, nets)} vco_stage")
    lines += ["", "* frequency deviation in MHz, the lines summed coherently",
              f"esum_n sum_n 0 {vbn} 0 {gains[1] / 1e6:.6g}",
              f"esum_p fsum sum_n {vbp} 0 {gains[0] / 1e6:.6g}", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"noise v(fsum) vctrl dec {SWEEP_DECADE} {SWEEP_LOW:g} {SWEEP_HIGH:g} 1",
              "setplot previous", "wrdata bias_noise.txt onoise_spectrum",
              "set filetype=ascii", "write bias_noise.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Supply gain and DC injection
# ------------------------------------------------------------------------------

# supply steps, then DC currents into the kicked node
SHIFTS = [(SUPPLY_STEP, 0.0), (-SUPPLY_STEP, 0.0), (0.0, INJECTION), (0.0, -INJECTION)]


# vctrl steps with vdd, because C1 and C2 return to vdd and hold vctrl's
# offset from it above the loop bandwidth.
def shift_deck(corner, ring, levels, band, vctrl, index):
    """The vco level at the lock point with its whole supply stepped or a DC current into the kicked node."""
    supply, current = SHIFTS[index]
    prefix = f"h{index}"
    lines = [f"* supply gain and DC injection at {corner.name}, run {index}", corner.includes(), f".include {levels}",
             "", f"vdd vdd 0 {{vdd{supply:+.4f}}}", *vco_copy(corner, ring, band, vctrl + supply, prefix),
             f"iinject_{prefix} 0 {prefix}_{ring.kicked} dc {current:.4e}"]
    saved = f"v({prefix}_{ring.timing[0]},{prefix}_{ring.timing[1]})"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran 1p {BIAS_STOP:g} 0 {MAX_STEP:g}", f"wrdata shift{index}.txt {saved}", ".endc", ".end", ""]
    return "\n".join(lines), saved


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

PUMP_STATES = {"up": (1, 0), "dn": (0, 1), "both": (1, 1)}


def pump_deck(corner, band, vctrl):
    """Pump, OTAs and preset on bias_gen, vctrl and vcref held at the lock point; current into vctrl."""
    level = Level("charge_pump", corner.netlist)
    copy = corner.folder / "charge_pump_noise.spice"
    copy.write_text("* charge_pump level without its loop filter\n"
                    + level.copy("charge_pump_noise", without=("loop_filter",)))
    nets = dict(vctrl="vctrl", vcref="vcref", vmid="vmid", ibias_pump="ib_pump", ibias_rep="ib_rep",
                ibias_fol="ib_fol", vdd="vdd", vss="0")
    controls = ["up", "upb", "dn", "dnb", "band0", "band1", "band2", "pump_en", "preset", "presetb", "hold"]
    nets.update({name: name for name in controls})
    static = dict(pump_en=1, preset=0, presetb=1, hold=0, **{f"band{bit}": band >> bit & 1 for bit in range(3)})
    lines = [f"* pump noise at {corner.name}", corner.includes(stdcells=True), f".include {copy}", "",
             "vdd vdd 0 {vdd}",
             "xbias_gen vdd ib_pump ib_rep ib_fol ib_vco vmid vdd 0 bias_gen",
             f"vhold vctrl 0 {vctrl:.5f} ac 1", f"vcref vcref 0 {vctrl:.5f}", "",
             "* controls through kit inverters"]
    for name in controls:
        level_high = static.get(name, 0)
        lines += [f"v{name}_in {name}_in 0 {corner.vdd * (1 - level_high):g}",
                  f"x{name}_drv {name} {name}_in vdd 0 sg13g2_inv_1"]
    lines += [f"x{level.name} {connect(level.ports, nets)} charge_pump_noise",
              "hsense sense 0 vhold 1", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, (up, dn) in PUMP_STATES.items():
        lines += [f"alter vup_in dc={corner.vdd * (1 - up):g}", f"alter vupb_in dc={corner.vdd * up:g}",
                  f"alter vdn_in dc={corner.vdd * (1 - dn):g}", f"alter vdnb_in dc={corner.vdd * dn:g}",
                  "op", f"echo pump {state} $&i(vhold)"]
    lines += [f"noise v(sense) vhold dec {SWEEP_DECADE} {SWEEP_LOW:g} {SWEEP_HIGH:g}",
              "setplot previous", "wrdata pump_noise.txt onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def budget(corner, band, vctrl, loop, reset_width=RESET_WIDTH):
    """Phase-noise and jitter estimate at one corner through the fitted loop.

    This is an estimate from simulated sensitivities and .noise device densities
    on the sign-off netlists (schematic, and extracted where a cell is drawn):
    ngspice has no periodic noise analysis and its
    devices are silent in transient. The ring's own noise comes from its impulse
    sensitivity (charge kicks) and its node noise at each kick's bias point, the
    bias chain from .noise through the measured df/dvbn and df/dvbp, the pump from
    .noise of its steered currents over the reset pulse, R1 from 4kTR and the
    reference from a flat floor. The supply is an assumed white density
    (SUPPLY_DENSITY) through the ring's gain to vdd, measured with vctrl stepping
    with vdd as the filter holds it. Returns the figures as a dict and writes
    the phase noise by source to phase_noise.txt in the corner's folder.
    """
    folder = corner.folder
    carrier = loop.divide * loop.fref
    seconds = 0.0
    ring = Ring(corner)
    levels = ring.write(folder)

    # lock point
    deck, saved = lock_deck(corner, ring, levels, band, vctrl)
    _, spent = run(folder, "lock", deck)
    seconds += spent
    time, columns = measure.read_wrdata(folder / "lock.txt", saved)
    rate = oscillator.settled_frequency(time, columns[saved[0]], 0.0, BIAS_SETTLE * BIAS_STOP, BIAS_STOP, "lock point")
    if abs(rate - carrier) > 0.05 * carrier:
        raise MeasureError(f"the ring runs at {rate / 1e6:.1f} MHz at vctrl = {vctrl:.4f} V, "
                           f"not near {carrier / 1e6:g} MHz")
    window = time > BIAS_SETTLE * BIAS_STOP
    bias = tuple(float(columns[f"v(l_{line})"][window].mean()) for line in ring.bias)
    middle = float(np.mean([columns[f"v(l_{node})"][window].mean() for node in ring.nodes]))

    # The ring's own noise (impulse sensitivity, then node noise at each kick)
    # runs beside the bias and pump decks, which do not depend on it.
    def ring_noise():
        deck, times, stop, saved = sensitivity_deck(corner, ring, levels, band, vctrl, 1 / rate)
        _, kicked = run(folder, "isf", deck)
        time, columns = measure.read_wrdata(folder / "isf.txt", saved)
        isf = impulse_sensitivity(time, columns, ring, times)
        points = [{node: float(np.interp(kick, time, columns[f"v(q_{node})"])) for node in ring.nodes}
                  for kick in isf["times"]]
        _, noted = run(folder, "node_noise", node_noise_deck(corner, ring, band, points, bias))
        spectra = [read_spectrum(folder / f"node_noise{index}.txt") for index in range(len(points))]
        frequency = spectra[0][0]
        whites, excess = zip(*(split_white(frequency, density ** 2) for _, density in spectra))
        return isf, frequency, np.array(whites), np.array(excess), kicked + noted

    def bias_and_pump():
        seconds = 0.0
        # bias-line gains
        rates = []
        for index in range(len(BIAS_STEPS)):
            deck, saved = bias_step_deck(corner, ring, levels, band, vctrl, bias, index)
            _, spent = run(folder, f"bias_step{index}", deck)
            seconds += spent
            time, columns = measure.read_wrdata(folder / f"bias_step{index}.txt", [saved])
            rates.append(oscillator.settled_frequency(time, columns[saved], 0.0, BIAS_SETTLE * BIAS_STOP, BIAS_STOP,
                                                      f"bias step {index}"))
        gains = ((rates[0] - rates[1]) / (2 * BIAS_STEP), (rates[2] - rates[3]) / (2 * BIAS_STEP))

        # supply gain and DC injection
        shifted = []
        for index in range(len(SHIFTS)):
            deck, saved = shift_deck(corner, ring, levels, band, vctrl, index)
            _, spent = run(folder, f"shift{index}", deck)
            seconds += spent
            time, columns = measure.read_wrdata(folder / f"shift{index}.txt", [saved])
            shifted.append(oscillator.settled_frequency(time, columns[saved], 0.0, BIAS_SETTLE * BIAS_STOP, BIAS_STOP,
                                                        f"shift {index}"))
        supply_gain = (shifted[0] - shifted[1]) / (2 * SUPPLY_STEP)
        injection_shift = shifted[2] - shifted[3]

        # bias chain noise
        _, spent = run(folder, "bias_noise", bias_noise_deck(corner, ring, band, vctrl, middle, gains))
        seconds += spent
        bias_frequency, bias_density = read_spectrum(folder / "bias_noise.txt")
        names, data = read_raw(folder / "bias_noise.raw")
        devices = noise_by_device(names, data)
        blocks = by_block(devices)
        near = np.argmin(np.abs(data[:, names.index("frequency")] - 1e6))
        offset = data[near, names.index("frequency")]
        write_devices(folder / "bias_noise_devices.txt", corner, {name: 1e12 * power[near] / (2 * offset ** 2)
                                                                 for name, power in devices.items()})
        chain_parts = {name: 1e12 * blocks.pop(f"x{name}", np.zeros(data.shape[0]))[near] / (2 * offset ** 2)
                       for name in ("bias_gen", "vco_bias")}
        chain_parts["stages"] = sum(1e12 * value[near] / (2 * offset ** 2) for value in blocks.values())

        # pump current noise
        log, spent = run(folder, "pump_noise", pump_deck(corner, band, vctrl))
        seconds += spent
        currents = printed(log, "pump")
        up, dn = need(currents, "up"), need(currents, "dn")
        if not (up < 0 < dn):
            raise MeasureError(f"pump steering is wrong: {up:.3g} A with up, {dn:.3g} A with dn into the held vctrl")
        need(currents, "both")
        pump_frequency, pump_density = read_spectrum(folder / "pump_noise.txt")
        return (gains, supply_gain, injection_shift, bias_frequency, bias_density, chain_parts, up, dn, pump_frequency,
                pump_density, seconds)

    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(ring_noise)
        try:
            (gains, supply_gain, injection_shift, bias_frequency, bias_density, chain_parts, up, dn, pump_frequency,
             pump_density, spent) = bias_and_pump()
            seconds += spent
        finally:
            isf, frequency, whites, excess, spent = ring_job.result()
            seconds += spent
    duty = reset_width * loop.fref

    # Flicker is a slow current, so the ring follows it as it follows a DC
    # current into the node, and the injection's shift gives Gamma's cycle mean
    # for it. The kicks' mean is a small remainder of lobes that reach about 0.7
    # and are sampled sixteen times a cycle (each interleaved half of the samples
    # gives a mean some 20 % from the whole), so the kicks keep Gamma's shape and
    # its rms for white noise while the injection sets the mean.
    kick_mean = float(np.mean(isf["gamma"]))
    dc_mean = injected_gamma(injection_shift, 2 * INJECTION, isf["q_max"])
    slow = flicker_sensitivity(isf["gamma"], dc_mean)

    # open-loop ring
    def ring_flicker(offsets):
        return np.array([log_interpolate(offsets, frequency, np.maximum(row, 1e-60)) for row in excess])

    def ring_own(offsets, white=whites, weights=slow):
        return ring_phase_noise(offsets, isf["gamma"], isf["q_max"], white, ring_flicker(offsets), len(ring.nodes),
                                flicker_gamma=weights)

    def ring_bias(offsets):
        return log_interpolate(offsets, bias_frequency, (1e6 * bias_density) ** 2) / (2 * offsets ** 2)

    offsets = band_offsets()
    own, chain = ring_own(offsets), ring_bias(offsets)
    supply = supply_phase_noise(offsets, supply_gain, SUPPLY_DENSITY)

    # closed loop
    transfers = {name: np.abs(value) ** 2 for name, value in loop.transfers(offsets).items()}
    kelvin = corner.temp + 273.15
    # A white current sampled over a duty d keeps d of its density. Its flicker
    # part would keep nearer d^2, so d for the whole spectrum is an upper bound.
    pump_current = duty * log_interpolate(offsets, pump_frequency, pump_density ** 2)
    output = {"vco_ring": transfers["vco"] * own,
              "vco_bias": transfers["vco"] * chain,
              "supply": transfers["vco"] * supply,
              "pump": transfers["pump"] * pump_current / 2,
              "resistor": transfers["resistor"] * 4 * BOLTZMANN * kelvin * loop.r1 / 2,
              "reference": transfers["reference"] * 10 ** (REFERENCE_FLOOR / 10)}
    total = sum(output.values())

    integrals = {name: integrate(offsets, value) for name, value in output.items()}
    parts = shares(integrals)
    figures = {"jitter_rms_ps": 1e12 * jitter_seconds(sum(integrals.values()), carrier)}
    for name in SOURCES:
        figures[f"jitter_share_{name}_pct"] = parts[name]
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = 1e12 * jitter_seconds(integrals[name], carrier)

    at = np.argmin(np.abs(offsets - 1e6))
    ring_total = own + chain
    figures.update(ring_l1m_dbc_hz=dbc(ring_total[at]), ring_own_l1m_dbc_hz=dbc(own[at]),
                   bias_l1m_dbc_hz=dbc(chain[at]), supply_l1m_dbc_hz=dbc(supply[at]))
    for name in SOURCES:
        figures[f"output_{name}_l1m_dbc_hz"] = dbc(output[name][at])
    wide = np.logspace(math.log10(SWEEP_LOW * 10), math.log10(WHITE_LOW), 200)

    # ring flicker at 1 MHz with the injected mean, against the kicks' own
    # weighting and against the injected mean on noise taken as stationary
    near = offsets[at:at + 1]
    with_kicks = ring_own(near, 0.0, isf["gamma"])[0]
    with_injection = ring_own(near, 0.0)[0]
    stationary = len(ring.nodes) * dc_mean ** 2 * np.mean(ring_flicker(near)) / (8 * math.pi ** 2 * isf["q_max"] ** 2
                                                                               * near[0] ** 2)
    figures.update(ring_flicker_injection_db=dbc(with_injection / with_kicks),
                   ring_flicker_stationary_db=dbc(stationary / with_kicks))
    figures.update(gamma_rms=float(np.sqrt(np.mean(isf["gamma"] ** 2))), isf_kick_mean=kick_mean, isf_dc_mean=dc_mean,
                   supply_gain_mhz_per_v=supply_gain / 1e6, supply_noise_nv_rt_hz=1e9 * SUPPLY_DENSITY,
                   ring_flicker_corner_mhz=flicker_corner(wide, ring_own(wide) + ring_bias(wide)) / 1e6,
                   ring_own_flicker_corner_mhz=flicker_corner(wide, ring_own(wide)) / 1e6,
                   ring_node_cap_ff=1e15 * isf["capacitance"], ring_swing_v=isf["swing"],
                   **{f"bias_from_{name}_l1m_dbc_hz": dbc(value) for name, value in chain_parts.items()},
                   kn_mhz_per_v=gains[1] / 1e6, kp_mhz_per_v=gains[0] / 1e6,
                   pump_up_ua=-1e6 * up, pump_dn_ua=1e6 * dn, pump_duty_pct=100 * duty,
                   noise_cpu_s=seconds)

    write_phase_noise(folder / "phase_noise.txt", corner, offsets, output, total, ring_total)
    write_sensitivity(folder / "impulse_sensitivity.txt", corner, isf)
    print(f"noise budget at {corner.name}: {ESTIMATE}", file=sys.stderr)
    return figures


def write_phase_noise(path, corner, offsets, output, total, ring_total):
    columns = [offsets] + [dbc(output[name]) for name in SOURCES] + [dbc(total), dbc(ring_total)]
    header = "frequency_hz " + " ".join(SOURCES) + " total ring_open_loop"
    np.savetxt(path, np.column_stack(columns), fmt="%.6e",
               header=f"generated by torpor/noise.py at {corner.name}: output phase noise by source, dBc/Hz, "
                      f"an {ESTIMATE}\n{header}", comments="# ")


def write_devices(path, corner, parts):
    ranked = sorted(parts.items(), key=lambda item: -item[1])
    total = sum(parts.values())
    lines = [f"# generated by torpor/noise.py at {corner.name}: each device's part of the bias chain's L(1 MHz), "
             f"an {ESTIMATE}", "# device l1m_dbc_hz share_pct"]
    lines += [f"{name} {dbc(value):.2f} {100 * value / total:.2f}" for name, value in ranked if value > 1e-4 * total]
    path.write_text("\n".join(lines) + "\n")


def write_sensitivity(path, corner, isf):
    np.savetxt(path, np.column_stack([isf["phase"], isf["gamma"]]), fmt="%.6e",
               header=f"generated by torpor/noise.py at {corner.name}: impulse sensitivity of one ring node "
                      f"from charge kicks, q_max = {isf['q_max']:.4e} C\nphase_rad gamma", comments="# ")
