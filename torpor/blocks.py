# ------------------------------------------------------------------------------
# blocks.py    block measurements at one corner for the model
# ------------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from torpor import measure, oscillator
from torpor.spice import SimulationError, final_state, run

BANDS        = range(8)
DIVIDE       = 16
COMPLIANCE   = 0.25
HALF_WINDOW  = 0.225
REFERENCES   = [20e6 + step * 1e6 for step in range(11)]
WORKERS      = 2
FIRST_STEP   = 50e-12
FIRST_STOP   = 60e-9
MIN_STEP     = 10e-12
MAX_STEP     = 100e-12
MIN_STOP     = 30e-9
MAX_STOP     = 300e-9
SETTLE       = 10e-9
PERIODS      = 7
SETTLED      = 0.03
TSPC_NODES   = ("a", "b", "z", "n1", "n2", "n3", "n4")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Control points and lock points
# ------------------------------------------------------------------------------

def control_points(vdd):
    """Compliance ends, window ends and vdd/2, ascending."""
    middle = vdd / 2
    return [COMPLIANCE, middle - HALF_WINDOW, middle, middle + HALF_WINDOW, vdd - COMPLIANCE]


def window_points(vdd):
    """Window ends and vdd/2, ascending."""
    middle = vdd / 2
    return [middle - HALF_WINDOW, middle, middle + HALF_WINDOW]


def lock_voltage(controls, frequencies, target):
    """Control voltage at which one band's table crosses target, by linear interpolation; None if it never does."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.size != frequencies.size or controls.size < 3:
        raise BlockError("a band's table needs at least three points, one frequency each")
    if np.any(np.diff(controls) <= 0):
        raise BlockError("control points must ascend")
    for index in range(controls.size - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= 0 or high <= 0:
            continue
        if min(low, high) <= target <= max(low, high) and low != high:
            share = (target - low) / (high - low)
            return float(controls[index] + share * (controls[index + 1] - controls[index]))
    return None


def held_voltage(controls, frequencies, target):
    """Lock voltage of the band, or the table's end nearest to the target where the band cannot reach it."""
    vctrl = lock_voltage(controls, frequencies, target)
    if vctrl is not None:
        return vctrl
    running = [(control, frequency) for control, frequency in zip(controls, frequencies) if frequency > 0]
    if not running:
        raise BlockError("the band does not run anywhere in the table")
    return min(running, key=lambda point: abs(point[1] - target))[0]


def local_slope(controls, frequencies, vctrl):
    """df/dvctrl at vctrl from a parabola through the three table points nearest to it."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    nearest = np.sort(np.argsort(np.abs(controls - vctrl))[:3])
    if np.any(frequencies[nearest] <= 0):
        raise BlockError(f"the ring does not run next to {vctrl:.3f} V, so it has no slope there")
    curve = np.polyfit(controls[nearest], frequencies[nearest], 2)
    return float(np.polyval(np.polyder(curve), vctrl))


def search_band(middle_frequencies, target):
    """Band whose frequency at vdd/2 is nearest to the target, as the band search picks it."""
    running = [band for band, frequency in enumerate(middle_frequencies) if frequency > 0]
    if not running:
        raise BlockError("no band runs at vdd/2")
    return min(running, key=lambda band: abs(middle_frequencies[band] - target))


def lock_points(controls, table, vdd, references=REFERENCES):
    """(fref, band, vctrl, slope) for every band that holds 16 fref inside vdd/2 +- the half window."""
    found = []
    for fref in references:
        for band in BANDS:
            vctrl = lock_voltage(controls, table[band], DIVIDE * fref)
            if vctrl is not None and abs(vctrl - vdd / 2) <= HALF_WINDOW + 1e-9:
                found.append((fref, band, vctrl, local_slope(controls, table[band], vctrl)))
    return found


def interpolate(controls, values, vctrl):
    if not controls[0] <= vctrl <= controls[-1]:
        raise BlockError(f"{vctrl:.3f} V lies outside the measured points")
    return float(np.interp(vctrl, controls, values))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def drivers(levels, vdd, prefix=""):
    """Each control from a DC source through a kit inverter; levels maps net to 0 or 1."""
    lines = []
    for net, level in levels.items():
        lines += [f"v{prefix}{net}_in {prefix}{net}_in 0 {vdd * (1 - level):.4f}",
                  f"x{prefix}{net}_drv {prefix}{net} {prefix}{net}_in vdd 0 sg13g2_inv_1"]
    return lines


def band_levels(band):
    return {f"band{bit}": band >> bit & 1 for bit in range(3)}


def core_blocks(prefix="", divider=True):
    """bias_gen, pfd, charge_pump and vco as in pll_core, with the divider on clk_div unless left off."""
    p = prefix
    lines = [f"x{p}bias {p}bias_en {p}ibias_pump {p}ibias_rep {p}ibias_fol {p}ibias_vco {p}vmid vdd 0 bias_gen",
             f"x{p}pfd {p}ref {p}fb {p}pfd_rst {p}up {p}upb {p}dn {p}dnb vdd 0 pfd",
             f"x{p}cp {p}up {p}upb {p}dn {p}dnb {p}vctrl {p}vcref {p}vmid {p}band0 {p}band1 {p}band2 {p}pump_en",
             f"+ {p}preset {p}presetb {p}hold {p}ibias_pump {p}ibias_rep {p}ibias_fol vdd 0 charge_pump",
             f"x{p}vco {p}vctrl {p}band0 {p}band1 {p}band2 {p}vco_en {p}kick {p}ibias_vco {p}clk_div {p}clk_out vdd 0 vco"]
    if divider:
        lines.append(f"x{p}div {p}clk_div {p}vco_en {p}div_rstb {p}div4 {p}fbdiv vdd 0 divider")
    return lines + [f"x{p}load {p}clk_out 0 cap_cmim w=11.5u l=11.5u"]


def divider_discharged(prefix=""):
    """.ic holding every dynamic node of the divider's four stages at 0 V for the operating point."""
    nodes = [f"v(x{prefix}div.xtaps.xs{stage}.{node})=0" for stage in range(1, 5) for node in TSPC_NODES]
    return ".ic " + " ".join(nodes)


def control_block(*lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            *lines, ".endc", ".end", ""]


def echoed(log, tag):
    """Values printed by 'echo TAG key value ...' lines."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == tag:
            try:
                values[words[1]] = [float(word) for word in words[2:]]
            except ValueError as error:
                raise BlockError(f"unreadable {tag} line: {line}") from error
    if not values:
        raise BlockError(f"no {tag} values in the log")
    return values


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

# Seven periods from 10 ns after the ring's start read every point of the
# typical table within 0.05 % of nine periods from 12 ns, so the window opens
# at SETTLE rather than halfway through the run.
def band_row(corner, band, controls, step, stop):
    """One band at every control point; a point whose ring does not run reads 0 Hz."""
    wanted = list(range(len(controls)))
    row = {}
    name = f"band{band}"
    while True:
        results, _ = oscillator.survey(corner, name, [(band, controls[index]) for index in wanted], stop, step,
                                       start=SETTLE)
        running = [(index, point) for index, point in zip(wanted, results) if point.frequency is not None]
        coarse = [point for _, point in running if point.steps < oscillator.STEPS]
        if coarse and step > MIN_STEP:
            step = max(MIN_STEP, step / 1.5)
            continue
        if coarse:
            raise BlockError(f"band {band}: {coarse[0].steps:.0f} time steps a cycle at the finest step")
        dead = [index for index, point in zip(wanted, results) if point.frequency is None and not point.swings]
        failed = [point for point in results if point.frequency is None]

        # a row with no running point may only have started late, so it runs longer first
        if running or not dead:
            row.update((index, point.frequency) for index, point in running)
            row.update((index, 0.0) for index in dead)
            wanted = [index for index in wanted if index not in row]
        if not wanted:
            return [row[index] for index in range(len(controls))]
        if stop >= MAX_STOP:
            raise BlockError(f"band {band}: {failed[0].reason}")
        stop = min(MAX_STOP, 2.5 * stop)


def scaled(measured, band, pick):
    """A frequency of this band estimated from the bands already run.

    The band bank adds one unit to a five-unit base per code, so frequency goes as 1/(5 + band).
    """
    return pick(pick(value for value in row if value > 0) * (5 + other) / (5 + band) for other, row in measured.items())


def time_step(measured, band):
    """Largest step that gives 50 steps a cycle at the band's fastest point, with 10 % to spare."""
    if not measured:
        return FIRST_STEP
    return min(MAX_STEP, max(MIN_STEP, 1 / (50 * 1.1 * scaled(measured, band, max))))


def stop_time(measured, band):
    """A run whose window after SETTLE holds PERIODS cycles at the band's slowest point, with 10 % to spare."""
    if not measured:
        return FIRST_STOP
    return min(MAX_STOP, max(MIN_STOP, SETTLE + PERIODS * 1.1 / scaled(measured, band, min)))


def band_table(corner, controls, pool, first=(7,)):
    """Every band's row; the slowest band runs first and sets the time step and length of the others."""
    measured = {}
    jobs = {band: pool.submit(band_row, corner, band, controls, FIRST_STEP, FIRST_STOP) for band in first}
    return jobs, measured


def finish_table(corner, controls, pool, jobs, measured):
    for band, job in jobs.items():
        measured[band] = job.result()
    rest = [band for band in sorted(BANDS, reverse=True) if band not in measured]
    later = {band: pool.submit(band_row, corner, band, controls, time_step(measured, band), stop_time(measured, band))
             for band in rest}
    for band, job in later.items():
        measured[band] = job.result()
    return [measured[band] for band in BANDS]


# ------------------------------------------------------------------------------
# Pump currents, every band and control point
# ------------------------------------------------------------------------------

def sweep_grid(controls):
    """Step of an even millivolt grid through every control point, and each point's index on it."""
    millivolts = np.rint(np.asarray(controls, dtype=float) * 1e3).astype(int)
    if np.any(np.abs(millivolts * 1e-3 - np.asarray(controls, dtype=float)) > 1e-9) or np.any(np.diff(millivolts) <= 0):
        raise BlockError("the pump sweep needs ascending control points on a 1 mV grid")
    step = int(np.gcd.reduce(np.diff(millivolts)))
    return step * 1e-3, list((millivolts - millivolts[0]) // step)


def pump_currents(corner, controls):
    step, picked = sweep_grid(controls)

    vdd = corner.vdd
    levels = dict(band_levels(0), bias_en=1, pump_en=1, hold=0, preset=0, presetb=1,
                  up=0, upb=1, dn=0, dnb=1, vco_en=1, kick=0)
    lines = [f"* pump currents at {corner.name}", corner.includes("charge_pump", stdcells=True), "",
             "vdd vdd 0 {vdd}", *drivers(levels, vdd), "",
             "xbias bias_en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd 0 bias_gen",
             "xcp up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en preset presetb hold",
             "+ ibias_pump ibias_rep ibias_fol vdd 0 charge_pump",
             "xvcobias vctrl vbp vbn ibias_vco vco_en kick vdd 0 vco_bias",
             f"vhold vctrl 0 {controls[0]:.4f}", ""]
    # One dc sweep of vhold per band and state, since each later point starts
    # from the one before and only the first needs a full operating point.
    commands = []
    for band in BANDS:
        commands += [f"alter vband{bit}_in dc={vdd * (1 - (band >> bit & 1)):.4f}" for bit in range(3)]
        for state in ("up", "dn"):
            on = {"up": state == "up", "dn": state == "dn"}
            commands += [f"alter vup_in dc={vdd * (1 - on['up']):.4f}", f"alter vupb_in dc={vdd * on['up']:.4f}",
                         f"alter vdn_in dc={vdd * (1 - on['dn']):.4f}", f"alter vdnb_in dc={vdd * on['dn']:.4f}",
                         f"dc vhold {controls[0]:.4f} {controls[-1]:.4f} {step:.4f}",
                         f"echo pump {state}_{band} $&i(vhold)"]
    output, seconds = run(corner.folder, "pump", "\n".join(lines + control_block(*commands)))
    values = echoed(output, "pump")
    up, dn = [], []
    for band in BANDS:
        try:
            # vhold supplies what up sinks, so its current reads negative for up
            swept_up, swept_dn = values[f"up_{band}"], values[f"dn_{band}"]
        except KeyError as error:
            raise BlockError(f"pump deck printed no current for {error}") from error
        if len(swept_up) != picked[-1] + 1 or len(swept_dn) != picked[-1] + 1:
            raise BlockError(f"pump sweep of band {band} gave {len(swept_up)} and {len(swept_dn)} points, "
                             f"not {picked[-1] + 1}")
        up.append([-swept_up[index] for index in picked])
        dn.append([swept_dn[index] for index in picked])
        for index in range(len(controls)):
            if up[band][index] <= 0 or dn[band][index] <= 0:
                raise BlockError(f"pump current of the wrong sign in band {band} at {controls[index]:.3f} V")
    return up, dn, seconds


# ------------------------------------------------------------------------------
# PFD reset width, the pump as its load
# ------------------------------------------------------------------------------

# The reset pulse is set by the PFD's own delay, not by the clock period, so
# the coincident edges come every 10 ns to keep the run short.
def pfd_reset(corner, vctrl, period=1 / 100e6, cycles=4):
    vdd = corner.vdd
    start = 5e-9
    edges = []
    for cycle in range(cycles):
        edges += [start + cycle * period, start + (cycle + 0.5) * period]
    wave = " ".join(f"{time:.6e} {level}" for time, level in clock_points(edges, vdd))
    levels = dict(band_levels(3), bias_en=1, pump_en=1, hold=0, preset=0, presetb=1, vco_en=1, kick=0)
    lines = [f"* pfd reset width at {corner.name}", corner.includes("charge_pump", stdcells=True), "",
             "vdd vdd 0 {vdd}", *drivers(levels, vdd), "",
             "* ref and fb from one edge source through separate kit buffers",
             f"vclk clk 0 pwl({wave})",
             "xrefbuf ref clk vdd 0 sg13g2_buf_1",
             "xfbbuf fb clk vdd 0 sg13g2_buf_1",
             "vrst rst_in 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
             "xrst pfd_rst rst_in vdd 0 sg13g2_buf_1", "",
             "xbias bias_en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd 0 bias_gen",
             "xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en preset presetb hold",
             "+ ibias_pump ibias_rep ibias_fol vdd 0 charge_pump",
             "xvcobias vctrl vbp vbn ibias_vco vco_en kick vdd 0 vco_bias",
             f"vhold vctrl 0 {vctrl:.4f}", ""]
    # The run ends a quarter period after the last rising edge, whose pulse is
    # the last one measured. A 20 ps step moves the width by 0.3 % against 10 ps.
    stop = start + (cycles - 0.75) * period
    commands = ["option method=trap", f"tran 2p {stop:.6e} 0 20p", "wrdata pfd.txt v(ref) v(up) v(dn)"]
    _, seconds = run(corner.folder, "pfd", "\n".join(lines + control_block(*commands)))
    time, wave = measure.read_wrdata(corner.folder / "pfd.txt", ["v(ref)", "v(up)", "v(dn)"])
    return pulse_width(time, wave["v(ref)"], wave["v(up)"], wave["v(dn)"], vdd / 2, period), seconds


def clock_points(edges, vdd, rise=100e-12):
    points, level = [(0.0, 0.0)], 0.0
    for index, edge in enumerate(edges):
        target = vdd if index % 2 == 0 else 0.0
        points += [(edge - rise / 2, level), (edge + rise / 2, target)]
        level = target
    return points


def pulse_width(time, reference, up, dn, level, period):
    """Mean width of the up and dn pulses that follow the coincident edges, skipping the first cycle."""
    widths = []
    starts = measure.crossings(time, reference, level)[1:]
    if starts.size == 0:
        raise BlockError("no reference edge after the first")
    for wave in (up, dn):
        rises = measure.crossings(time, wave, level)
        falls = measure.crossings(time, wave, level, rising=False)
        for edge in starts:
            rise = rises[(rises > edge - period / 4) & (rises < edge + period / 4)]
            if rise.size != 1:
                raise BlockError(f"{rise.size} pulses at the reference edge at {edge * 1e9:.2f} ns")
            fall = falls[falls > rise[0]]
            if fall.size == 0:
                raise BlockError("a pulse that never ends")
            widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


# ------------------------------------------------------------------------------
# Hold leakage, every block on the filter in standby
# ------------------------------------------------------------------------------

def hold_leakage(corner, band, vctrl):
    vdd = corner.vdd
    levels = dict(band_levels(band), bias_en=0, vco_en=0, kick=0, pump_en=0, hold=1, preset=0, presetb=1,
                  pfd_rst=1, div_rstb=0, ref=0, fb=0)
    lines = [f"* standby hold leakage at {corner.name}", corner.includes("vco", "divider", "charge_pump", stdcells=True), "",
             "vdd vdd 0 {vdd}", *drivers(levels, vdd), "", *core_blocks(), "",
             "* vctrl and vcref held at the lock voltage, the currents into them read",
             f"vvctrl vctrl 0 {vctrl:.4f}", f"vvcref vcref 0 {vctrl:.4f}", ""]
    commands = ["op", "echo hold leak $&i(vvctrl) $&i(vvcref)", "echo hold vmid $&v(vmid)"]
    output, seconds = run(corner.folder, "hold", "\n".join(lines + control_block(*commands)))
    values = echoed(output, "hold")
    if "leak" not in values or len(values["leak"]) != 2:
        raise BlockError("the hold deck printed no leakage")
    # the source sinks what the blocks push into the node, which would raise it if it floated
    into_vctrl, into_vcref = values["leak"]
    return into_vctrl, into_vcref, seconds


# ------------------------------------------------------------------------------
# Filter values, bare and with the core on vctrl
# ------------------------------------------------------------------------------

def filter_values(corner, vctrl, frequency=10e6):
    vdd = corner.vdd
    levels = dict(band_levels(3), bias_en=1, vco_en=1, kick=0, pump_en=1, hold=0, preset=0, presetb=1,
                  pfd_rst=1, div_rstb=1, ref=0, fb=0)
    lines = [f"* loop filter values at {corner.name}", corner.includes("vco", "divider", "charge_pump", stdcells=True), "",
             "vdd vdd 0 {vdd}", "",
             "* bare filter: R1 from a small dc difference, C2 and C1 from the ac current",
             "xbare bare_ctrl bare_ref vdd 0 loop_filter",
             f"vbarectrl bare_ctrl 0 dc {vctrl + 0.005:.4f} ac 1",
             f"vbareref bare_ref 0 dc {vctrl:.4f}",
             "xbare1 bare1_ctrl bare1_ref vdd 0 loop_filter",
             f"vbare1ctrl bare1_ctrl 0 dc {vctrl:.4f}",
             f"vbare1ref bare1_ref 0 dc {vctrl:.4f} ac 1", "",
             "* the core in its locked state, the ring balanced at its operating point"]

    # The divider is left off. With its clock stopped, its dynamic nodes are held
    # only by junction leakage, which at ss and -40 C is too small for an operating
    # point to be found. It loads clk_div alone and moves no figure of this deck.
    lines += drivers(levels, vdd, "a") + core_blocks("a", divider=False)
    lines += [f"vahctrl avctrl 0 dc {vctrl:.4f} ac 1", f"vahref avcref 0 dc {vctrl:.4f}", ""]
    commands = ["op", "echo filter dc $&i(vbarectrl) $&i(vbareref)",
                f"ac lin 1 {frequency:g} {frequency:g}"]
    for name, source in (("bare2", "vbarectrl"), ("bare1", "vbare1ref"), ("core2", "vahctrl")):
        commands += [f"let {name}_im = imag(i({source}))", f"let {name}_re = real(i({source}))",
                     f"echo filter {name} $&{name}_im $&{name}_re"]
    # Gmin stepping fails on this deck before source stepping finds the operating
    # point, for the op and again for the ac, so it starts at source stepping and
    # falls back to the default order only if that fails.
    try:
        output, seconds = run(corner.folder, "filter", "\n".join(lines + control_block("option gminsteps=0", *commands)))
        values = echoed(output, "filter")
        if not {"dc", "bare2", "bare1", "core2"} <= values.keys():
            raise BlockError("the filter deck printed only part of its values")
    except (SimulationError, BlockError):
        output, seconds = run(corner.folder, "filter", "\n".join(lines + control_block(*commands)))
        values = echoed(output, "filter")
    omega = 2 * math.pi * frequency
    try:
        r1 = 0.005 / abs(values["dc"][0])
        # the source's current flows out of the node, so the admittance is minus it
        c2 = -values["bare2"][0] / omega
        c1 = -values["bare1"][0] / omega
        c2_core = -values["core2"][0] / omega
    except (KeyError, IndexError, ZeroDivisionError) as error:
        raise BlockError(f"filter deck: {error}") from error
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("c2 with the core", c2_core)):
        if not (math.isfinite(value) and value > 0):
            raise BlockError(f"filter deck: {name} reads {value}")
    return dict(r1=r1, c1=c1, c2=c2, c2_core=c2_core), seconds


# ------------------------------------------------------------------------------
# vco_bias pole
# ------------------------------------------------------------------------------

def bias_pole(corner, vctrl):
    """Pole from vctrl to the stages' supply current, each stage balanced by its own outputs."""
    vdd = corner.vdd
    levels = dict(band_levels(0), bias_en=1, vco_en=1, kick=0)
    lines = [f"* vco_bias pole at {corner.name}", corner.includes(stdcells=True), "",
             "vdd vdd 0 {vdd}", "vring vdd vdd_ring 0", *drivers(levels, vdd), "",
             "xbias bias_en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd 0 bias_gen",
             "xpumpload ibias_pump ibias_pump 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
             "xrepload ibias_rep ibias_rep 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
             "xfolload ibias_fol ibias_fol 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
             "xvcobias vctrl vbp vbn ibias_vco vco_en kick vdd 0 vco_bias",
             "* The stages' inputs sit on their own outputs, which is the ring's balanced",
             "* point, because the ring's own loop would add its oscillation poles to the response.",
             *[f"xs{k} o{k}p o{k}n o{k}p o{k}n vbp vbn band0 band1 band2 vdd_ring 0 0 vco_stage" for k in range(1, 5)],
             "xbuf o4p o4n vco_en clk_div clk_out vdd 0 out_buffer",
             "xload clk_out 0 cap_cmim w=11.5u l=11.5u",
             f"vctrl vctrl 0 dc {vctrl:.4f} ac 1", ""]
    commands = ["ac dec 40 1meg 20g", "wrdata pole.txt mag(i(vring))"]
    _, seconds = run(corner.folder, "pole", "\n".join(lines + control_block(*commands)))
    try:
        data = np.loadtxt(corner.folder / "pole.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockError(f"pole deck: {error}") from error
    return corner_frequency(data[:, 0], data[:, 1]), seconds


def corner_frequency(frequency, magnitude):
    """First frequency at which the magnitude falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size or magnitude[0] <= 0:
        raise BlockError("the ac response is empty or has no low-frequency gain")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise BlockError("the response never falls 3 dB")
    index = below[0]
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1])))


# ------------------------------------------------------------------------------
# Start-up: bias, preset and ring
# ------------------------------------------------------------------------------

def settling_time(time, value, start, tolerance):
    """Time after start until value stays within tolerance (relative) of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    final = value[tail].mean()
    if final == 0:
        raise BlockError("final value is zero, so no relative band exists")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - 0.1 * (time[-1] - start):
        raise BlockError("still moving at the end of the run")
    return float(time[last + 1] - start)


def decay_time(time, value, start, final):
    """Time after start for the distance to final to fall to 1/e of its value at start."""
    time = np.asarray(time, dtype=float)
    distance = np.abs(np.asarray(value, dtype=float) - final)
    initial = np.interp(start, time, distance)
    if initial <= 0:
        raise BlockError("no step to decay")
    after = np.nonzero((time > start) & (distance <= initial / math.e))[0]
    if after.size == 0:
        raise BlockError("the step never fell to 1/e")
    index = after[0]
    share = (distance[index - 1] - initial / math.e) / (distance[index - 1] - distance[index])
    return float(time[index - 1] + share * (time[index] - time[index - 1]) - start)


def bias_and_preset(corner, start=10e-9, stop=1e-6):
    """bias_gen raised from off with the core on its outputs; vcref preset onto vmid from vdd with the bias up."""
    vdd = corner.vdd
    lines = [f"* bias start-up and preset at {corner.name}", corner.includes("vco", "divider", "charge_pump", stdcells=True), "",
             "vdd vdd 0 {vdd}", ""]
    cold = dict(band_levels(3), vco_en=0, kick=0, pump_en=0, hold=0, preset=1, presetb=0,
                pfd_rst=1, div_rstb=0, ref=0, fb=0)
    lines += ["* bias from off, the core on its outputs through 0 V sources",
              *drivers(cold, vdd, "s"),
              f"vsbias_en_in sbias_en_in 0 pwl(0 {vdd} {start:.4e} {vdd} {start + 50e-12:.4e} 0)",
              "xsbias_en_drv sbias_en sbias_en_in vdd 0 sg13g2_inv_1",
              "xsbias sbias_en sbias_pump sbias_rep sbias_fol sbias_vco svmid vdd 0 bias_gen",
              "vspump sbias_pump sibias_pump 0", "vsrep sbias_rep sibias_rep 0",
              "vsfol sbias_fol sibias_fol 0", "vsvco sbias_vco sibias_vco 0",
              *[line for line in core_blocks("s") if not line.startswith("xsbias ")], ""]
    warm = dict(band_levels(3), bias_en=1, vco_en=0, kick=0, pump_en=0, hold=0,
                pfd_rst=1, div_rstb=0, ref=0, fb=0)
    lines += ["* preset closed with the bias up and vcref starting at vdd",
              *drivers(warm, vdd, "p"),
              f"vppreset_in ppreset_in 0 pwl(0 {vdd} {start:.4e} {vdd} {start + 50e-12:.4e} 0)",
              "xppreset_drv ppreset ppreset_in vdd 0 sg13g2_inv_1",
              f"vppresetb_in ppresetb_in 0 pwl(0 0 {start:.4e} 0 {start + 50e-12:.4e} {vdd})",
              "xppresetb_drv ppresetb ppresetb_in vdd 0 sg13g2_inv_1",
              *core_blocks("p"), "",
              ".ic v(pvcref)={vdd} v(pvctrl)={vdd}", ""]
    # Trap integration leaves the branch currents ringing from step to step, so this
    # deck, which judges settling on them, runs gear.
    commands = ["option method=gear", f"tran 1n {stop:.4e} 0 2.5n",
                "wrdata start.txt i(vspump) i(vsfol) v(svmid) v(pvcref) v(pvmid)"]
    _, seconds = run(corner.folder, "start", "\n".join(lines + control_block(*commands)))
    names = ["i(vspump)", "i(vsfol)", "v(svmid)", "v(pvcref)", "v(pvmid)"]
    time, wave = measure.read_wrdata(corner.folder / "start.txt", names)
    bias = max(settling_time(time, wave[name], start, SETTLED) for name in ("i(vspump)", "i(vsfol)", "v(svmid)"))
    vmid = float(wave["v(pvmid)"][-1])
    tau = decay_time(time, wave["v(pvcref)"], start, vmid)
    return dict(bias_start=bias, preset_tau=tau, vmid=vmid), seconds


def ring_start(corner, band, vctrl, start=5e-9, stop=15e-9):
    """Time from kick's fall to clk_out's first full-swing rising edge, with vco_en and kick high from the operating point."""
    vdd = corner.vdd
    levels = dict(band_levels(band), bias_en=1, vco_en=1, pump_en=0, hold=0, preset=0, presetb=1,
                  pfd_rst=1, div_rstb=0, ref=0, fb=0)
    lines = [f"* ring start-up at {corner.name}", corner.includes("vco", "divider", "charge_pump", stdcells=True), "",
             "vdd vdd 0 {vdd}", *drivers(levels, vdd), "",
             "* kick holds the ring and bypasses the bias filters until it falls",
             f"vkick_in kick_in 0 pwl(0 0 {start:.4e} 0 {start + 50e-12:.4e} {vdd})",
             "xkick_drv kick kick_in vdd 0 sg13g2_inv_1",
             *core_blocks(), "",
             f".ic v(vctrl)={vctrl:.4f} v(vcref)={vctrl:.4f}",
             "* With the ring held the divider's clock is static and its dynamic nodes float, so they",
             "* start discharged. The operating point is not found at ss and -40 C without them.",
             divider_discharged(), ""]
    commands = ["option method=trap", f"tran 10p {stop:.4e} 0 20p", "wrdata ring.txt v(clk_out) v(kick)"]
    _, seconds = run(corner.folder, "ring", "\n".join(lines + control_block(*commands)))
    time, wave = measure.read_wrdata(corner.folder / "ring.txt", ["v(clk_out)", "v(kick)"])
    released = measure.crossings(time, wave["v(kick)"], vdd / 2, rising=False)
    if released.size == 0:
        raise BlockError("kick never fell")
    return first_full_edge(time, wave["v(clk_out)"], vdd, released[0]) - released[0], seconds


# The wake check opens its count on the eighth reference edge after kick falls.
WAKE_KICK    = 24
WAKE_SETTLE  = 8
WAKE_CYCLES  = 2
WAKE_WINDOW  = 32


def wake_deck(corner, band, vctrl, name, en, kick, ending, state=None):
    """The vco level on its own bias_gen with en and kick from PWL levels, one transient ending as given."""
    vdd = corner.vdd
    lines = [f"* {name}: the ring's wake at {corner.name}", corner.includes("vco", stdcells=True), "",
             "vdd vdd 0 {vdd}", "vio vio 0 {vdd}", "",
             "* en and kick through kit buffers",
             f"ven_in en_in 0 pwl({en})",
             f"vkick_in kick_in 0 pwl({kick})",
             "xenbuf en en_in vio 0 sg13g2_buf_4",
             "xkickbuf kick kick_in vio 0 sg13g2_buf_4",
             *[f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0:g}" for bit in range(3)], "",
             "xbias en ib_pump ib_rep ib_fol ib_vco vmid vdd 0 bias_gen",
             "xpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=2u ng=1",
             "xrep ib_rep ib_rep 0 0 sg13_lv_nmos w=2u l=2u ng=1",
             "xfol ib_fol ib_fol 0 0 sg13_lv_nmos w=2u l=2u ng=1",
             f"vctrl vctrl 0 {vctrl:.5f}",
             "xvco vctrl band0 band1 band2 en kick ib_vco div out vdd 0 vco",
             "xload out 0 cap_cmim w=11.5u l=11.5u",
             "xdivload divn div vio 0 sg13g2_inv_1", ""]
    if state is not None:
        lines += ["* every node as the held part left it", *(f".ic v({node})={value:.9e}" for node, value in state.items()), ""]
    return "\n".join(lines + control_block("option method=trap", *ending))


# The ring is held while kick is high, so that part runs at steps of up to
# 0.5 ns and hands every node over through .ic, 20 ns before kick falls, to a
# run at 20 ps steps, as the held ring's points deck has.
def ring_wake(corner, band, vctrl, reference=20e6, start=10e-9, handover=20e-9):
    """The ring's frequency error over two cycles from the wake check's first edge, after standby and kick.

    The vco level on its own bias_gen leaves standby (en low at the operating
    point) as in a wake, and is held against the same ring free-running at
    its settled bias, so the error is what vco_bias's filters carry out of kick.
    """
    vdd = corner.vdd
    period = 1 / reference
    kicked = start + WAKE_KICK * period
    opened = kicked + WAKE_SETTLE * period - (kicked - handover)
    closed = opened + WAKE_CYCLES * period
    stop = closed + 0.2 * period
    rise = f"0 0 {start:.4e} 0 {start + 50e-12:.4e} {vdd}"
    held_part = ["set filetype=ascii", f"tran 0.5n {kicked - handover:.4e} 0 0.5n", "linearize", "write wake_kick.raw"]
    _, held_seconds = run(corner.folder, "wake_kick", wake_deck(corner, band, vctrl, "wake_kick", rise, rise, held_part))
    state = final_state(corner.folder / "wake_kick.raw", "xvco.xbias.p0f")
    falling = f"0 {vdd} {handover:.4e} {vdd} {handover + 50e-12:.4e} 0"
    running = [f"tran 20p {stop:.4e} 0 20p", "wrdata wake_ring.txt v(out)"]
    _, seconds = run(corner.folder, "wake_ring", wake_deck(corner, band, vctrl, "wake_ring", f"0 {vdd}", falling,
                                                          running, state))
    time, wave = measure.read_wrdata(corner.folder / "wake_ring.txt", ["v(out)"])
    if time[-1] < 0.999 * stop:
        raise BlockError(f"the wake's ring run stopped at {time[-1]:.3g} s")
    woken = measure.frequency(time, wave["v(out)"], vdd / 2, opened, closed)
    held, = oscillator.points(corner, "wake_held", [(band, vctrl)], stop=60e-9, step=20e-12, start=20e-9)
    return woken / held - 1, held_seconds + seconds


def first_full_edge(time, value, vdd, after):
    """Mid-level time of the first rise from below 10 % to above 90 % of vdd after the given time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low = measure.crossings(time, value, 0.1 * vdd, rising=False)
    candidates = np.concatenate(([after] if value[np.searchsorted(time, after)] < 0.1 * vdd else [], low[low > after]))
    high = measure.crossings(time, value, 0.9 * vdd)
    middle = measure.crossings(time, value, 0.5 * vdd)
    for begin in candidates:
        top = high[high > begin]
        if top.size:
            between = middle[(middle > begin) & (middle <= top[0])]
            if between.size:
                return float(between[-1])
    raise BlockError("clk_out made no full-swing edge")


# ------------------------------------------------------------------------------
# Everything at one corner
# ------------------------------------------------------------------------------

def measure_all(corner):
    # Two decks at a time. The phase-margin fault reruns this bench at three
    # corners on two of signoff's slots, with cores to spare, and the loop
    # bench's two threads set the sign-off's wall time anyway.
    # The band table takes three quarters of the bench's time, so it is taken
    # over the control window only, which holds every lock point the rows use;
    # the vco bench covers the pump's whole compliance range.
    controls = window_points(corner.vdd)
    seconds = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        table_jobs, measured = band_table(corner, controls, pool)
        early = {"pump": pool.submit(pump_currents, corner, controls),
                 "pfd": pool.submit(pfd_reset, corner, corner.vdd / 2),
                 "start": pool.submit(bias_and_preset, corner)}
        table = finish_table(corner, controls, pool, table_jobs, measured)
        middle = [table[band][1] for band in BANDS]
        band_480 = search_band(middle, DIVIDE * 30e6)
        band_320 = search_band(middle, DIVIDE * 20e6)
        lock_480 = lock_voltage(controls, table[band_480], DIVIDE * 30e6)
        lock_320 = lock_voltage(controls, table[band_320], DIVIDE * 20e6)

        # A band that cannot reach its target leaves vctrl at the window's end,
        # which is where the standby and start-up decks then hold it.
        vctrl_480 = held_voltage(controls, table[band_480], DIVIDE * 30e6)
        vctrl_320 = held_voltage(controls, table[band_320], DIVIDE * 20e6)
        late = {"hold": pool.submit(hold_leakage, corner, band_320, vctrl_320),
                "filter": pool.submit(filter_values, corner, vctrl_480),
                "pole": pool.submit(bias_pole, corner, vctrl_480),
                "ring": pool.submit(ring_start, corner, band_320, vctrl_320),
                "wake": pool.submit(ring_wake, corner, band_320, vctrl_320)}
        results = {name: job.result() for name, job in {**early, **late}.items()}
    up, dn, seconds["pump"] = results["pump"]
    pfd, seconds["pfd"] = results["pfd"]
    leak_vctrl, leak_vcref, seconds["hold"] = results["hold"]
    passives, seconds["filter"] = results["filter"]
    pole, seconds["pole"] = results["pole"]
    start, seconds["start"] = results["start"]
    ring, seconds["ring"] = results["ring"]
    wake, seconds["wake"] = results["wake"]
    return dict(controls=controls, table=table, icp_up=up, icp_dn=dn, pfd_reset=pfd,
                leak_vctrl=leak_vctrl, leak_vcref=leak_vcref, bias_pole=pole, ring_start=ring, wake_error=wake,
                band_480=band_480, vctrl_480=vctrl_480, band_320=band_320, vctrl_320=vctrl_320,
                lock_480=lock_480, lock_320=lock_320,
                **passives, **start, seconds=seconds)
