# ------------------------------------------------------------------------------
# loop.py    closed loop at one corner, settling and transistor runs
# ------------------------------------------------------------------------------
#
# The whole transistor loop costs about 90 CPU minutes for the 8 us that
# acquisition and the frequency step need, so the run is split as the
# specification allows. The settling run has a behavioural oscillator and
# divider fitted at this corner, with the PFD, pump, OTAs, preset, filter and
# bias on transistors. The transistor run is every block on transistors,
# started in lock at the fitted control voltage, for ten reference cycles.
# The two share nothing but the oscillator points, so they run side by side.

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from torpor import blocks, measure, model, oscillator                        # noqa: E402
from torpor.spice import Corner, SimulationError, clock_pwl, level_pwl, netlist_source, run  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

REFERENCE      = 30e6
DIVIDE         = 16
STEP           = 0.01
PHASE_ERROR    = 2e-9
START          = 10e-9
RELEASE        = 2
SETTLE         = 110
RESETTLE       = 48
WINDOW         = 16
BANDS          = range(8)
SWING          = 0.1
TABLE_POINTS   = 61

# transistor run: ten reference cycles in lock, the last three after a phase step
LOCKED_SETTLE  = 2
LOCKED_WINDOW  = 5
# With --long, outside CI, the transistor run alone holds lock for 60 cycles
# before its window of 16, long enough for the start trim's ramp to settle.
LONG_SETTLE    = 60
LONG_WINDOW    = 16
LOCKED_MINUTES = 60
# With --ripple the core's supply carries a sine at the reference rate, and
# the window is longer so that the spur and the ripple's tones resolve.
RIPPLE         = 5e-3
RIPPLE_WINDOW  = 24
RING_SETTLE    = 50e-9
RING_STEP      = 30e-12
AFTER_STEP     = 3
PHASE_STEP     = 100e-12
PROBES         = 3
TRIMMED        = 1e-4
NEAR           = 2e-3

# standby with the reference running: cycles skipped, cycles averaged
STANDBY_REFERENCES = (20e6, 30e6)
STANDBY_SKIP       = 2
STANDBY_CYCLES     = 8
STANDBY_STEP       = 0.5e-9
STANDBY_SETTLED    = 0.01

CONTROLS = ["band0", "band1", "band2", "bias_en", "vco_en", "kick", "pump_en",
            "preset", "presetb", "hold", "pfd_rst", "div_rstb", "div4_rstb"]

BEHAVIOURAL = """\
* ------------------------------------------------------------------------------
* Oscillator and divider by 16, fitted to the vco points of this corner
* ------------------------------------------------------------------------------
* cycles counts fb periods from the release of div_rstb, so fb rises first one
* whole period after the release, as the TSPC chain's qb output does. The kit
* buffer gives fb the divider's own output stage.
.subckt ring_divider_model vctrl div_rstb fb vdd vss
ccycles cycles vss 1p
rcycles cycles vss 1e15
bcycles vss cycles i=1p*(({f0:.6e}) + ({f1:.6e})*(v(vctrl)-{vmid:.4f}) + ({f2:.6e})*(v(vctrl)-{vmid:.4f})**2)/16*(v(div_rstb) > {half:.3f} ? 1 : 0)
bedge edge vss v={half:.3f}*(1 + tanh(50*sin(6.283185307*v(cycles))))
xbuffer fb edge vdd vss sg13g2_buf_4
.ends ring_divider_model
"""


# ------------------------------------------------------------------------------
# Oscillator points
# ------------------------------------------------------------------------------

def fit_oscillator(corner, out):
    """Band nearest the target at mid-window, as the band search picks it, and f(vctrl) there.

    The bands run from the fastest down and stop at the first one below the
    target, because the nearest band is that one or the one before it.
    """
    target = DIVIDE * REFERENCE
    middle = corner.vdd / 2
    centre = {}
    for band in BANDS:
        # The window holds ten periods of a ring at 300 MHz.
        centre[band], = oscillator.points(corner, f"band{band}", [(band, middle)], stop=50e-9, start=16e-9)
        out.append(f"preset_band{band}_mhz = {centre[band] / 1e6:.2f}")
        if centre[band] < target:
            break
    band = min(centre, key=lambda b: abs(centre[b] - target))

    # The fit's three points share one time step, about 55 a cycle at the
    # fastest, as the core's ring has in the transistor run.
    tuning = [(band, middle - SWING), (band, middle), (band, middle + SWING)]
    points, _ = oscillator.sweep(corner, "tuning", tuning, 1.2 * centre[band], 0.8 * centre[band])
    for point in points:
        if point.frequency is None:
            raise SimulationError(f"tuning point at {point.vctrl:.3f} V: {point.reason}")
    low, mid, high = (point.frequency for point in points)
    out.append(f"tuning_mid_mhz = {mid / 1e6:.2f}")
    slope = (high - low) / (2 * SWING)
    curve = (high + low - 2 * mid) / (2 * SWING ** 2)
    fit = dict(f0=mid, f1=slope, f2=curve, vmid=middle, half=corner.vdd / 2)
    if curve != 0 and slope ** 2 - 4 * curve * (mid - target) >= 0:
        offset = (-slope + np.sign(slope) * np.sqrt(slope ** 2 - 4 * curve * (mid - target))) / (2 * curve)
    else:
        offset = (target - mid) / slope
    vctrl = middle + offset
    if not 0.25 < vctrl < corner.vdd - 0.25:
        raise SimulationError(f"band {band} needs vctrl = {vctrl:.3f} V for {target / 1e6:g} MHz, outside the pump's compliance")
    return band, vctrl, fit


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def clock_edges(rising, stepped):
    edges = []
    for index, edge in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else edge + stepped
        edges += [edge, (edge + following) / 2]
    return edges


def stimulus(corner, edges, levels):
    high = corner.vdd
    lines = ["* reference through a kit buffer on its own supply",
             "vio vio 0 {vdd}",
             f"vrefsrc refsrc 0 pwl({clock_pwl(edges, high)})",
             "xrefbuf ref_clk refsrc vio 0 sg13g2_buf_4", "",
             "* controls from the logic's supply through 2 k of rppd"]
    for name in CONTROLS:
        lines += [f"v{name} {name}_src 0 pwl({level_pwl(levels[name], high)})",
                  f"xr{name} {name}_src {name} 0 rppd w=1e-6 l=7.5e-6 m=1 b=0"]
    return lines


def control_levels(band, release=None, pfd_release=None):
    """Starting level and change times of each control; no release means the standby state."""
    levels = {f"band{bit}": [band >> bit & 1] for bit in range(3)}
    levels.update(preset=[0], presetb=[1])
    if release is None:
        levels.update(bias_en=[0], vco_en=[0], kick=[0], pump_en=[0], hold=[1], pfd_rst=[1], div_rstb=[0],
                      div4_rstb=[0])
        return levels
    levels.update(bias_en=[1], vco_en=[1], kick=[0], pump_en=[1], hold=[0],
                  pfd_rst=[1, pfd_release], div_rstb=[0, release], div4_rstb=[1])
    return levels


CORE_LOADS = ["xupload up_n up vio 0 sg13g2_inv_1",
              "xdnload dn_n dn vio 0 sg13g2_inv_1",
              "xd4load div4_n div4 vio 0 sg13g2_inv_1",
              "xfbload fb_n fb vio 0 sg13g2_inv_1"]


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settling_plan():
    period = 1 / REFERENCE
    stepped = period / (1 + STEP)
    rising = [START + k * period for k in range(RELEASE + SETTLE + 1)]
    step_at = rising[-1]
    rising += [step_at + k * stepped for k in range(1, RESETTLE + 3)]
    release = rising[RELEASE] + PHASE_ERROR
    pfd_release = (rising[RELEASE] + rising[RELEASE + 1]) / 2
    stop = rising[-2] + 0.2 * stepped
    return dict(rising=np.array(rising), edges=clock_edges(rising, stepped), step_at=step_at,
                release=release, pfd_release=pfd_release, stop=stop, stepped=stepped)


def settling_deck(corner, band, vctrl, fit, plan):
    lines = [f"* settling run at {corner.name}: behavioural oscillator and divider",
             corner.includes("charge_pump", stdcells=True), "",
             BEHAVIOURAL.format(**fit), "",
             "vdd vdd 0 {vdd}", "",
             *stimulus(corner, plan["edges"], control_levels(band, release=plan["release"], pfd_release=plan["pfd_release"])), "",
             "* transistor blocks around the model",
             "xbias bias_en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd 0 bias_gen",
             "xpfd ref_clk fb pfd_rst up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en preset presetb hold",
             "+ ibias_pump ibias_rep ibias_fol vdd 0 charge_pump",
             "xmodel vctrl div_rstb fb vdd 0 ring_divider_model",
             "xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
             *CORE_LOADS, "",
             f".ic v(vcref)={vctrl:.4f} v(vctrl)={vctrl:.4f}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "* Longer steps or the default trtol can jump a whole fb edge, so that",
             "* the PFD misses it, or stall the time step on it. At 0.25 ns the fast",
             "* corner's run stopped with a time step too small on a reference edge.",
             "option method=trap trtol=1",
             f"tran 0.1n {plan['stop']:.6e} 0 0.2n",
             "wrdata settling.txt v(ref_clk) v(fb) v(vctrl) v(vcref) v(up) v(dn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def settling(corner, band, vctrl, fit, out):
    """Acquisition and frequency step; returns the plan, the edges and the settled state before the step."""
    plan = settling_plan()
    _, seconds = run(corner.folder, "settling", settling_deck(corner, band, vctrl, fit, plan), minutes=40)
    out.append(f"settling_cpu_s = {seconds:.0f}")
    names = ["v(ref_clk)", "v(fb)", "v(vctrl)", "v(vcref)"]
    time, wave = measure.read_wrdata(corner.folder / "settling.txt", names)
    half = corner.vdd / 2
    reference = measure.crossings(time, wave["v(ref_clk)"], half)
    feedback = measure.crossings(time, wave["v(fb)"], half)
    period = 1 / REFERENCE

    first = measure.phase_errors(reference, feedback, plan["pfd_release"], plan["pfd_release"] + period)
    out.append(f"settling_initial_phase_error_ps = {first[0] * 1e12:.1f}")

    # Lock is judged on the last 16 cycles of the acquisition, before the
    # frequency step, which serves the model comparison alone and is run only
    # past its peak and most of its decay.
    start, stop = plan["step_at"] - WINDOW * period - 1e-10, plan["step_at"] - 1e-10
    before = measure.phase_errors(reference, feedback, start, stop)
    state = dict(error=measure.mean(before),
                 vctrl=measure.average(time, wave["v(vctrl)"], start, stop),
                 vcref=measure.average(time, wave["v(vcref)"], start, stop))
    out.append(f"lock_spread_ps = {measure.spread(before) * 1e12:.2f}")
    out.append(f"static_phase_error_ps = {state['error'] * 1e12:.2f}")
    out.append(f"settling_vctrl_v = {state['vctrl']:.4f}")
    out.append(f"settling_vcref_v = {state['vcref']:.4f}")

    stop = plan["rising"][-2] + 1e-10
    start = stop - WINDOW * plan["stepped"]
    after = measure.phase_errors(reference, feedback, start, stop)
    out.append(f"settling_end_spread_ps = {measure.spread(after) * 1e12:.2f}")
    out.append(f"settling_end_phase_error_ps = {measure.mean(after) * 1e12:.2f}")
    return plan, reference, feedback, state


# ------------------------------------------------------------------------------
# Model against the settling run
# ------------------------------------------------------------------------------

def compare_blocks(corner, band, vctrl):
    """This corner's pump, PFD, bias, filter, pole and ring start at the lock point, for the model."""
    controls = blocks.control_points(corner.vdd)
    up, dn, _ = blocks.pump_currents(corner, controls)
    reset, _ = blocks.pfd_reset(corner, corner.vdd / 2)
    start, _ = blocks.bias_and_preset(corner)
    leak_vctrl, leak_vcref, _ = blocks.hold_leakage(corner, band, vctrl)
    passives, _ = blocks.filter_values(corner, vctrl)
    pole, _ = blocks.bias_pole(corner, vctrl)
    ring, _ = blocks.ring_start(corner, band, vctrl)
    return dict(controls=controls, up=up, dn=dn, reset=reset, start=start, leak_vctrl=leak_vctrl,
                leak_vcref=leak_vcref, passives=passives, pole=pole, ring=ring)


def model_parameters(corner, band, state, fit, found, path, out):
    """Parameter file of the real-number model from this corner's blocks, with the settling run's ring."""
    controls, start, passives = found["controls"], found["start"], found["passives"]

    # Only the settling run's band is fitted here; the others read as stopped. The
    # model interpolates its table linearly, so the fit is written on a fine grid
    # to keep the chord's slope at the lock point within 1 % of the fit's.
    grid = np.linspace(controls[0], controls[-1], TABLE_POINTS)
    table = [[0.0] * grid.size for _ in blocks.BANDS]
    offsets = grid - fit["vmid"]
    table[band] = list(np.maximum(fit["f0"] + fit["f1"] * offsets + fit["f2"] * offsets ** 2, 0.0))
    ups = [blocks.interpolate(controls, found["up"][index], state["vctrl"]) for index in blocks.BANDS]
    dns = [blocks.interpolate(controls, found["dn"][index], state["vctrl"]) for index in blocks.BANDS]
    values = dict(vdd=corner.vdd, vmid=start["vmid"], divide=DIVIDE, pfd_reset=found["reset"], r1=passives["r1"],
                  c1=passives["c1"], c2=passives["c2_core"], leak_vctrl=found["leak_vctrl"],
                  leak_vcref=found["leak_vcref"], bias_pole=found["pole"], bias_start=start["bias_start"],
                  ring_start=found["ring"], preset_tau=start["preset_tau"])
    model.write_parameters(path, values, list(grid), table, ups, dns,
                           f"written by benches/loop.py at {corner.name}: blocks ({netlist_source(corner.netlist)}), "
                           f"band {band} from the settling run's fit")
    out.append(f"compare_icp_up_ua = {ups[band] * 1e6:.2f}")
    out.append(f"compare_icp_dn_ua = {dns[band] * 1e6:.2f}")
    out.append(f"compare_r1_kohm = {passives['r1'] / 1e3:.3f}")
    out.append(f"compare_c1_pf = {passives['c1'] * 1e12:.2f}")
    out.append(f"compare_c2_pf = {passives['c2_core'] * 1e12:.3f}")


def step_error(reference, transistor, modelled, start, stop, settled):
    """Largest difference of the two phase errors over the window, as a share of the transistor's peak excursion from settled."""
    measured = measure.phase_errors(reference, transistor, start, stop)
    predicted = measure.phase_errors(reference, modelled, start, stop)
    excursion = np.max(np.abs(measured - settled))
    if excursion <= 0:
        raise measure.MeasureError("the transistor response has no excursion")
    return float(100 * np.max(np.abs(predicted - measured)) / excursion), float(excursion)


def compare(corner, plan, band, vctrl, fit, state, reference, feedback, found, out):
    """The model driven by the settling run's reference edges, against the transistor fb edges."""
    parameters = corner.folder / "compare.params"
    model_parameters(corner, band, state, fit, found, parameters, out)
    time, wave = measure.read_wrdata(corner.folder / "settling.txt", ["v(ref_clk)"])
    half = corner.vdd / 2
    rising, falling = reference, measure.crossings(time, wave["v(ref_clk)"], half, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    if rising[0] > falling[0] or not np.all(np.isin(edges[0::2], rising)):
        raise measure.MeasureError("the reference's edges do not alternate from a rising one")
    (corner.folder / "compare_edges.txt").write_text("".join(f"{edge:.12e}\n" for edge in edges))
    written = corner.folder / "compare_fb.txt"
    printed, seconds = model.run(parameters, "steps", ["fb_edges"], band=band, vctrl=float(vctrl),
                                 edges=corner.folder / "compare_edges.txt", release=float(plan["release"]),
                                 pfd_release=float(plan["pfd_release"]), stop=float(plan["stop"]), out=written)
    try:
        modelled = np.loadtxt(written, ndmin=1)
    except (OSError, ValueError) as error:
        raise model.ModelError(f"cannot read the model's fb edges: {error}") from error
    if modelled.size != int(printed["fb_edges"]) or modelled.size < 10:
        raise model.ModelError(f"the model wrote {modelled.size} fb edges and printed {printed['fb_edges']:.0f}")
    out.append(f"compare_model_cpu_s = {seconds:.1f}")

    # phase step: from the first compared cycle to the frequency step, settled on the 16 cycles before it
    period = 1 / REFERENCE
    before = measure.phase_errors(reference, feedback, plan["step_at"] - WINDOW * period - 1e-10, plan["step_at"] - 1e-10)
    error, excursion = step_error(reference, feedback, modelled, plan["pfd_release"], plan["step_at"] - 1e-10,
                                  measure.mean(before))
    out.append(f"phase_step_excursion_ps = {excursion * 1e12:.1f}")
    out.append(f"phase_step_error_pct = {error:.2f}")

    # frequency step: from the step to the end, against the settled error before it
    error, excursion = step_error(reference, feedback, modelled, plan["step_at"] - 1e-10, plan["rising"][-2] + 1e-10,
                                  measure.mean(before))
    out.append(f"frequency_step_excursion_ps = {excursion * 1e12:.1f}")
    out.append(f"frequency_step_error_pct = {error:.2f}")


# ------------------------------------------------------------------------------
# Transistor run, started in lock
# ------------------------------------------------------------------------------

def transistor_deck(corner, band, vctrl, edges, release, pfd_release, stop, name, analysis="tran", step=40e-12,
                    ripple=None):
    if ripple is None:
        supply = ["vdd vdd 0 {vdd}"]
        probes = ""
    else:
        amplitude, delay = ripple
        supply = ["vdd vdd_dc 0 {vdd}",
                  f"vripple vdd vdd_dc dc 0 sin(0 {amplitude:.4e} {REFERENCE:.6e} {delay:.6e})"]
        probes = " v(vdd) v(xcore.xvco.xbias.vref) v(xcore.xvco.vbn)"
    lines = [f"* transistor loop at {corner.name}: {name}",
             corner.includes("vco", "divider", "charge_pump", "pll_core", stdcells=True), "",
             "* the core alone on vdd",
             *supply, "",
             *stimulus(corner, edges, control_levels(band, release=release, pfd_release=pfd_release)), "",
             "xcore ref_clk clk_out band0 band1 band2 bias_en vco_en kick pump_en preset presetb hold",
             "+ pfd_rst div_rstb div4_rstb up dn div2 div4 fb vdd 0 pll_core",
             "xload clk_out 0 cap_cmim w=11.5u l=11.5u",
             *CORE_LOADS,
             "xd2load div2_n div2 vio 0 sg13g2_inv_1", "",
             f".ic v(xcore.vcref)={vctrl:.6f} v(xcore.vctrl)={vctrl:.6f}",
             *([] if release is None else [oscillator.start_condition("xcore.xvco.r1p", "xcore.xvco.r1n",
                                                                       corner.vdd)]), "",
             ".control", "set wr_singlescale", "set wr_vecnames", "option method=trap"]
    if analysis == "op":
        lines += ["op", "print -i(vdd)"]
    else:
        lines += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                  f"wrdata {name}.txt v(ref_clk) v(fb) v(clk_out) v(xcore.clk_div) v(div4) i(vdd) v(xcore.vctrl)"
                  + probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def release_probe(corner, band, vctrl, release, name):
    """Ring frequency before the release, the first fb edge after it with the PFD held, and the reference buffer's delay."""
    period = 1 / REFERENCE
    half = corner.vdd / 2
    trial = [START + k * period for k in range(RELEASE + 3)]
    stop = release + 1.3 * period
    _, seconds = run(corner.folder, name, transistor_deck(corner, band, vctrl, clock_edges(trial, period), release,
                                                          stop, stop, name), minutes=20)
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(ref_clk)", "v(fb)", "v(xcore.clk_div)", "v(div4)"])
    running = measure.frequency(time, wave["v(xcore.clk_div)"], half, 0.4 * release, release)
    first = measure.crossings(time, wave["v(fb)"], half)
    first = first[first > release]
    if first.size == 0:
        raise SimulationError("fb never rose after div_rstb was released")
    driven = np.array([edge for edge in trial if edge < stop - 1e-9])
    buffered = measure.crossings(time, wave["v(ref_clk)"], half)
    if buffered.size != driven.size:
        raise SimulationError(f"{buffered.size} reference edges through the buffer, {driven.size} driven")
    quarters = np.concatenate((measure.crossings(time, wave["v(div4)"], half),
                               measure.crossings(time, wave["v(div4)"], half, rising=False)))
    return dict(vctrl=vctrl, running=running, fb_first=float(first[0]), delay=float(np.mean(buffered - driven)),
                clear=float(np.min(np.abs(quarters - release))), seconds=seconds)


# The ring in the core runs a little off the points deck's fit, so the fitted
# control voltage is probed and trimmed by the fitted slope, which leaves
# about a seventh of the error. A probe more than NEAR off is trimmed again by
# the slope between two probes, because a start 0.07 % off leaves a tail that
# the filter's zero stretches over microseconds. Every ring edge up to the
# release moves in time by the ratio of the frequencies, so the first fb edge
# of the last trim is predicted from the last probe, unless a div4 edge lies so
# near the release that the divider could start a clock period earlier or
# later; that trim is then probed as well.
def locked_start(corner, band, vctrl, slope, release, out):
    target = DIVIDE * REFERENCE
    probes = []
    for index in range(PROBES):
        probe = release_probe(corner, band, vctrl, release, f"probe{index}")
        probes.append(probe)
        out.append(f"probe{index}_vctrl_v = {vctrl:.6f}")
        out.append(f"probe{index}_ring_mhz = {probe['running'] / 1e6:.3f}")
        if abs(probe["running"] - target) < TRIMMED * target:
            return probe, probes
        if len(probes) > 1 and abs(probes[-1]["running"] - probes[-2]["running"]) > 1e-5 * target:
            slope = (probes[-1]["running"] - probes[-2]["running"]) / (probes[-1]["vctrl"] - probes[-2]["vctrl"])
        vctrl = vctrl + (target - probe["running"]) / slope
        ratio = probe["running"] / target
        near = len(probes) > 1 or abs(ratio - 1) < NEAR
        if near and probe["clear"] > 2 * release * abs(ratio - 1) + 200e-12:
            predicted = dict(probe, vctrl=vctrl, running=target, fb_first=probe["fb_first"] * ratio)
            return predicted, probes
    raise SimulationError(f"the ring in the core is still {probe['running'] / target - 1:+.3%} off after {PROBES} probes")


def trimmed_start(corner, band, vctrl, slope, out):
    """The trimmed start in lock, its release time and the probes that found it."""
    release = START + RELEASE * (1 / REFERENCE) + 0.3e-9
    start, probes = locked_start(corner, band, vctrl, slope, release, out)
    out.append(f"locked_vctrl_v = {start['vctrl']:.6f}")
    out.append(f"release_to_fb_ns = {(start['fb_first'] - release) * 1e9:.3f}")
    out.append(f"reference_buffer_ps = {start['delay'] * 1e12:.1f}")
    return start, release, probes


def locked_run(corner, band, start, release, probes, out, name="locked", ripple=None):
    """The core held in lock from the trimmed start; returns the waveform and its window."""
    period = 1 / REFERENCE
    half = corner.vdd / 2
    vctrl, fb_first, delay = start["vctrl"], start["fb_first"], start["delay"]

    # reference edges on the predicted fb edges behind their buffer, then stepped earlier after the window
    cycles = LOCKED_SETTLE + LOCKED_WINDOW + 1 + AFTER_STEP
    first_edge = fb_first - delay
    rising = np.array([first_edge + k * period for k in range(-(RELEASE + 3), cycles + 2)])
    stepped = first_edge + (LOCKED_SETTLE + LOCKED_WINDOW + 0.5) * period
    rising[rising > stepped] -= PHASE_STEP
    rising = rising[rising > 2e-9]
    pfd_release = first_edge - period / 2
    stop = fb_first + cycles * period + 0.2 * period

    # The ripple starts from zero on the first driven reference edge, and its
    # rising zero crossings stay on the driven edges. Started at another phase,
    # the operating point took a supply up to 5 mV off its mean, which moved
    # vctrl through C1 and C2 and cost the run 640 ps of phase error at release.
    if ripple is not None:
        ripple = (ripple, rising[0])
    deck = transistor_deck(corner, band, vctrl, clock_edges(list(rising), period), release, pfd_release, stop, name,
                           ripple=ripple)
    _, seconds = run(corner.folder, name, deck, minutes=LOCKED_MINUTES)
    out.append(f"transistor_probes = {len(probes)}")
    out.append(f"transistor_cpu_s = {seconds + sum(probe['seconds'] for probe in probes):.0f}")

    names = ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(xcore.clk_div)", "i(vdd)", "v(xcore.vctrl)"]
    if ripple is not None:
        names += ["v(vdd)", "v(xcore.xvco.xbias.vref)", "v(xcore.xvco.vbn)"]
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    reference = measure.crossings(time, wave["v(ref_clk)"], half)
    feedback = measure.crossings(time, wave["v(fb)"], half)
    clock = measure.crossings(time, wave["v(xcore.clk_div)"], half)
    out.append(f"locked_ring_mhz = {measure.frequency(time, wave['v(xcore.clk_div)'], half, 0.4 * release, release) / 1e6:.3f}")

    # count in every fb period
    compared = feedback[feedback >= fb_first - period / 4]
    counts = [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in zip(compared[:-1], compared[1:])]
    out.append(f"transistor_count_min = {min(counts)}")
    out.append(f"transistor_count_max = {max(counts)}")
    errors = measure.phase_errors(reference, feedback, fb_first - period / 2, stop)
    out.append(f"transistor_initial_phase_error_ps = {errors[0] * 1e12:.1f}")
    if LOCKED_SETTLE == LONG_SETTLE:
        for index, error in enumerate(errors[:LOCKED_SETTLE + LOCKED_WINDOW]):
            out.append(f"transistor_phase_error_cycle{index}_ps = {error * 1e12:.2f}")

    # window after the first cycles
    window_start = reference[reference > fb_first - period / 2][LOCKED_SETTLE] - 1e-12
    window_stop = window_start + LOCKED_WINDOW * period
    settled = measure.phase_errors(reference, feedback, window_start, window_stop)
    out.append(f"transistor_lock_spread_ps = {measure.spread(settled) * 1e12:.2f}")
    out.append(f"transistor_static_phase_error_ps = {measure.mean(settled) * 1e12:.2f}")
    carrier = DIVIDE * REFERENCE
    out.append(f"output_mhz = {measure.frequency(time, wave['v(clk_out)'], half, window_start, window_stop) / 1e6:.3f}")
    out.append(f"reference_spur_dbc = {measure.spur_dbc(time, wave['v(clk_out)'], carrier, REFERENCE, window_start, window_stop):.1f}")
    current = -measure.average(time, wave["i(vdd)"], window_start, window_stop)
    out.append(f"power_mw = {current * corner.vdd * 1e3:.2f}")

    # correction of the phase step: fb lags more, so the ring must speed up and vctrl fall
    step_edge = reference[reference > stepped + delay][0]
    jump = measure.phase_errors(reference, feedback, step_edge - 1e-12, stop)
    out.append(f"transistor_step_phase_error_ps = {jump[0] * 1e12:.1f}")
    out.append(f"transistor_after_step_phase_error_ps = {jump[-1] * 1e12:.1f}")
    early = measure.average(time, wave["v(xcore.vctrl)"], step_edge - period, step_edge - 0.1 * period)
    later = measure.average(time, wave["v(xcore.vctrl)"], step_edge + 1.5 * period, step_edge + 2.5 * period)
    out.append(f"transistor_vctrl_step_mv = {(later - early) * 1e3:.2f}")
    change = jump[0] - measure.mean(settled)
    right = np.sign(later - early) == -np.sign(change) and abs(jump[-1] - measure.mean(settled)) < abs(change)
    out.append(f"transistor_correction_right = {int(right)}")
    return time, wave, window_start, window_stop


def transistor(corner, band, vctrl, slope, out):
    start, release, probes = trimmed_start(corner, band, vctrl, slope, out)
    locked_run(corner, band, start, release, probes, out)


def standby_current(corner, band, vctrl, out):
    """Supply current of the whole core held in the standby state."""
    text = transistor_deck(corner, band, vctrl, [], None, None, 0, "standby", analysis="op")
    output, _ = run(corner.folder, "standby", text)
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0].lower() == "-i(vdd)":
            out.append(f"standby_current_ua = {float(words[2]) * 1e6:.2f}")
            return
    raise SimulationError("the standby operating point printed no supply current")


def cycle_average(time, value, rising, skip, cycles):
    """Average of value over whole periods from rising edge skip on, and the average of each period."""
    rising = np.asarray(rising, dtype=float)
    if skip < 0 or cycles < 1:
        raise measure.MeasureError(f"cannot skip {skip} cycles and average {cycles}")
    if rising.size < skip + cycles + 1:
        raise measure.MeasureError(f"{rising.size} rising edges, {skip + cycles + 1} needed")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("the waveform holds a value that is not finite")
    bounds = rising[skip:skip + cycles + 1]
    periods = np.diff(bounds)
    if np.any(periods <= 0) or np.ptp(periods) > 0.01 * np.mean(periods):
        raise measure.MeasureError("the rising edges are not evenly spaced")
    each = np.array([measure.average(time, value, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])
    return measure.average(time, value, bounds[0], bounds[-1]), each


# The first edges after the operating point still charge the PFD's internal
# nodes, so the average starts on the third buffered rising edge. A later
# cycle off the average by more than STANDBY_SETTLED fails the run.
def standby_running(corner, band, vctrl, reference, step=STANDBY_STEP):
    """Supply current of the core in standby with the reference running, and the run's CPU seconds."""
    period = 1 / reference
    rising = [START + k * period for k in range(STANDBY_SKIP + STANDBY_CYCLES + 1)]
    stop = rising[-1] + 0.25 * period
    name = f"standby_{reference / 1e6:.0f}mhz"
    deck = transistor_deck(corner, band, vctrl, clock_edges(rising, period), None, None, stop, name, step=step)
    _, seconds = run(corner.folder, name, deck, minutes=10)
    time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(ref_clk)", "i(vdd)"])
    buffered = measure.crossings(time, wave["v(ref_clk)"], corner.vdd / 2)
    if buffered.size != len(rising):
        raise SimulationError(f"{buffered.size} reference edges through the buffer, {len(rising)} driven")
    current, each = cycle_average(time, -wave["i(vdd)"], buffered, STANDBY_SKIP, STANDBY_CYCLES)
    worst = float(np.max(np.abs(each / current - 1)))
    if worst > STANDBY_SETTLED:
        raise SimulationError(f"standby current at {reference / 1e6:g} MHz not settled: a cycle is {worst:.2%} off")
    return current, seconds


def standby_reference(corner, band, vctrl, out):
    """The standby current with the reference running at each end of its range."""
    total = 0.0
    for reference in STANDBY_REFERENCES:
        current, seconds = standby_running(corner, band, vctrl, reference)
        out.append(f"standby_current_ref{reference / 1e6:.0f}mhz_ua = {current * 1e6:.2f}")
        total += seconds
    out.append(f"standby_reference_cpu_s = {total:.0f}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def settling_lane(corner, band, vctrl, fit, found, out):
    plan, reference, feedback, state = settling(corner, band, vctrl, fit, out)
    compare(corner, plan, band, vctrl, fit, state, reference, feedback, found.result(), out)


def transistor_lane(corner, band, vctrl, fit, out):
    transistor(corner, band, vctrl, fit["f1"], out)
    standby_current(corner, band, vctrl, out)
    standby_reference(corner, band, vctrl, out)
    return compare_blocks(corner, band, vctrl)


def long_main():
    """The transistor run alone, held in lock long enough to settle."""
    global LOCKED_SETTLE, LOCKED_WINDOW, LOCKED_MINUTES
    LOCKED_SETTLE, LOCKED_WINDOW, LOCKED_MINUTES = LONG_SETTLE, LONG_WINDOW, 240
    corner = Corner()
    out = []
    band, vctrl, fit = fit_oscillator(corner, out)
    out += [f"preset_band = {band}", f"preset_vctrl_v = {vctrl:.4f}"]
    transistor(corner, band, vctrl, fit["f1"], out)
    print("\n".join(out))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")


def ripple_tones(time, wave, window_start, window_stop, half):
    """Frequency deviation of clk_out and the tones of the supply and bias lines at the reference rate."""
    edges = measure.crossings(time, wave["v(clk_out)"], half)
    tones = {"deviation": measure.edge_deviation(edges, REFERENCE, window_start, window_stop)}
    for name in ("v(vdd)", "v(xcore.vctrl)", "v(xcore.xvco.xbias.vref)", "v(xcore.xvco.vbn)"):
        tones[name] = measure.sampled_tone(time, wave[name], REFERENCE, window_start, window_stop)
    return tones


# The ring and bias_gen alone, as the vco bench's supply points, but with the
# ripple on vdd and vctrl held either against vdd or against ground
RING_RIPPLE = """\
* ring alone at {corner}: {name}
{includes}

vdd vdd_dc 0 {{vdd}}
vripple vdd vdd_dc dc 0 sin(0 {amplitude:.4e} {reference:.6e} 0 0 0)
vio vio 0 {{vdd}}
{control}

* en high and kick low through kit buffers, band code from sources
xkickbuf kick 0 vio 0 sg13g2_buf_4
xenbuf en vio vio 0 sg13g2_buf_4
vband0 band0 0 {band0:.3f}
vband1 band1 0 {band1:.3f}
vband2 band2 0 {band2:.3f}

xbias vdd ib_pump ib_rep ib_fol ib_vco vmid vdd 0 bias_gen
xpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=2u ng=1
xrep ib_rep ib_rep 0 0 sg13_lv_nmos w=2u l=2u ng=1
xfol ib_fol ib_fol 0 0 sg13_lv_nmos w=2u l=2u ng=1
xvco vctrl band0 band1 band2 en kick ib_vco div out vdd 0 vco
xload out 0 cap_cmim w=11.5u l=11.5u
xdivload divn div vio 0 sg13g2_inv_1
{start}

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(out) v(vdd) v(vctrl) v(xvco.xbias.vref)
.endc
.end
"""


def ring_ripple(corner, band, vctrl, out):
    """The ring's gain to reference-rate ripple, vctrl held against vdd and against ground; returns both, complex."""
    start, stop = RING_SETTLE, RING_SETTLE + RIPPLE_WINDOW / REFERENCE
    half = corner.vdd / 2
    gains, seconds = {}, 0.0
    for held, control in (("vdd", f"vctrl vdd vctrl {corner.vdd - vctrl:.6f}"), ("ground", f"vctrl vctrl 0 {vctrl:.6f}")):
        name = f"ring_{held}"
        bits = {f"band{bit}": corner.vdd * (band >> bit & 1) for bit in range(3)}
        deck = RING_RIPPLE.format(corner=corner.name, name=name, includes=corner.includes("vco", stdcells=True),
                                  amplitude=RIPPLE, reference=REFERENCE, control=control,
                                  start=oscillator.start_condition("xvco.r1p", "xvco.r1n", corner.vdd),
                                  step=RING_STEP, stop=stop, **bits)
        _, used = run(corner.folder, name, deck, minutes=20)
        seconds += used
        time, wave = measure.read_wrdata(corner.folder / f"{name}.txt", ["v(out)", "v(vdd)", "v(xvco.xbias.vref)"])
        supply = measure.sampled_tone(time, wave["v(vdd)"], REFERENCE, start, stop)
        deviation = measure.edge_deviation(measure.crossings(time, wave["v(out)"], half), REFERENCE, start, stop)
        gains[held] = deviation / supply
        out.append(f"ring_{held}_mhz = {measure.frequency(time, wave['v(out)'], half, start, stop) / 1e6:.3f}")
        out.append(f"ring_{held}_pushing_mhz_per_v = {abs(gains[held]) / 1e6:.1f}")
        out.append(f"ring_{held}_pushing_phase_deg = {np.degrees(np.angle(gains[held])):.1f}")
        out.append(f"ring_{held}_spur_dbc = {20 * np.log10(abs(deviation) / (2 * REFERENCE)):.2f}")
        share = measure.sampled_tone(time, wave["v(xvco.xbias.vref)"], REFERENCE, start, stop) / supply
        out.append(f"ring_{held}_vref_share_pct = {abs(share) * 100:.1f}")
    out.append(f"ring_cpu_s = {seconds:.0f}")
    return gains


def ripple_main():
    """The long transistor run twice from one trimmed start, on a quiet supply and with ripple."""
    global LOCKED_SETTLE, LOCKED_WINDOW, LOCKED_MINUTES
    LOCKED_SETTLE, LOCKED_WINDOW, LOCKED_MINUTES = LONG_SETTLE, RIPPLE_WINDOW, 240
    corner = Corner()
    half = corner.vdd / 2
    out = []
    band, vctrl, fit = fit_oscillator(corner, out)
    out += [f"preset_band = {band}", f"preset_vctrl_v = {vctrl:.4f}"]
    start, release, probes = trimmed_start(corner, band, vctrl, fit["f1"], out)
    ring = ring_ripple(corner, band, start["vctrl"], out)

    # The quiet run carries the same series source at zero amplitude.
    quiet = []
    found = locked_run(corner, band, start, release, probes, quiet, name="quiet", ripple=0.0)
    calm = ripple_tones(*found, half)
    out += [f"quiet_{line}" for line in quiet]
    found = locked_run(corner, band, start, release, [], out, name="ripple", ripple=RIPPLE)
    rippled = ripple_tones(*found, half)

    # Each run's own FM at the reference rate, then the ripple's share as the difference of the two
    supply = rippled["v(vdd)"]
    deviation = rippled["deviation"] - calm["deviation"]
    out.append(f"ripple_vdd_mv = {abs(supply) * 1e3:.3f}")
    out.append(f"quiet_fm_spur_dbc = {20 * np.log10(abs(calm['deviation']) / (2 * REFERENCE)):.2f}")
    out.append(f"fm_spur_dbc = {20 * np.log10(abs(rippled['deviation']) / (2 * REFERENCE)):.2f}")
    out.append(f"ripple_fm_spur_dbc = {20 * np.log10(abs(deviation) / (2 * REFERENCE)):.2f}")
    out.append(f"ripple_pushing_mhz_per_v = {abs(deviation / supply) / 1e6:.1f}")
    out.append(f"ripple_pushing_phase_deg = {np.degrees(np.angle(deviation / supply)):.1f}")
    for name, label in (("v(xcore.vctrl)", "vctrl"), ("v(xcore.xvco.xbias.vref)", "vref"), ("v(xcore.xvco.vbn)", "vbn")):
        share = (rippled[name] - calm[name]) / supply
        out.append(f"ripple_{label}_share_pct = {abs(share) * 100:.1f}")
        out.append(f"ripple_{label}_phase_deg = {np.degrees(np.angle(share)):.1f}")

    # The ring's two gains weighed by the share of the ripple that vctrl
    # carries in the loop, which would be the loop's gain if the pump, PFD and
    # divider added nothing of their own.
    share = (rippled["v(xcore.vctrl)"] - calm["v(xcore.vctrl)"]) / supply
    composed = ring["ground"] + share * (ring["vdd"] - ring["ground"])
    out.append(f"composed_pushing_mhz_per_v = {abs(composed) / 1e6:.1f}")
    out.append(f"composed_pushing_phase_deg = {np.degrees(np.angle(composed)):.1f}")
    out.append(f"composed_spur_dbc = {20 * np.log10(abs(composed) * RIPPLE / (2 * REFERENCE)):.2f}")
    print("\n".join(out))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")


def main():
    corner = Corner()
    shared = []
    band, vctrl, fit = fit_oscillator(corner, shared)
    shared += [f"preset_band = {band}", f"preset_vctrl_v = {vctrl:.4f}", f"kvco_mhz_per_v = {fit['f1'] / 1e6:.1f}"]

    # The settling run is the longest run, so it starts at once and the
    # transistor run, the standby point, the standby runs on a running
    # reference and the block runs for the model follow one another beside it.
    settled, locked = [], []
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.submit(transistor_lane, corner, band, vctrl, fit, locked)
        settling_job = pool.submit(settling_lane, corner, band, vctrl, fit, found, settled)
        failures = [job.exception() for job in (settling_job, found) if job.exception() is not None]
    print("\n".join(shared + settled + locked))
    if failures:
        raise failures[0]
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")


if __name__ == "__main__":
    try:
        modes = {"--long": long_main, "--ripple": ripple_main}
        modes.get(" ".join(sys.argv[1:]), main)()
    except (SimulationError, measure.MeasureError, blocks.BlockError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
