# ------------------------------------------------------------------------------
# wake.py    held filter voltages across the end of standby
# ------------------------------------------------------------------------------
#
# The whole core starts from its standby operating point with the filter held
# at mid-window, and the wake sequence of torpor_ctrl arrives through kit
# inverters: bias_en, vco_en, pump_en and div4_rstb rise and hold falls on one
# reference edge, kick stays high for 24 reference cycles, and the PFD and the
# divider's fb stage stay in reset, as they do while the wake count runs.
# With --ring the ring's restart follows and is counted over --window
# reference cycles from the eighth after kick falls. Sign-off counts two, and
# make standby counts the wake check's whole 32.

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from torpor import measure, oscillator                                      # noqa: E402
from torpor.spice import Corner, SimulationError, clock_pwl, final_state, level_pwl, run  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# SETTLE and WINDOW are the wake check's own count: it opens on the eighth
# reference edge after kick falls and runs for 32 cycles.
REFERENCE = 20e6
PERIOD    = 1 / REFERENCE
START     = 10e-9
WAKE      = 3
KICK      = 24
SETTLE    = 8
WINDOW    = 32
LATENCY   = 1e-9
AFTER     = 1e-6
HANDOVER  = 20e-9
BAND      = 3
COARSE    = 0.5e-9
FINE      = 40e-12


def plan(window=WINDOW, tail=0.1):
    """Reference edges and wake times of torpor_ctrl, with a count window of window cycles."""
    rising = START + PERIOD * np.arange(WAKE + KICK + SETTLE + window + 2)
    woken = rising[WAKE] + LATENCY
    kicked = rising[WAKE + KICK] + LATENCY
    opened = rising[WAKE + KICK + SETTLE]
    closed = rising[WAKE + KICK + SETTLE + window]
    return dict(rising=rising, woken=woken, kicked=kicked, opened=opened, closed=closed,
                handover=kicked - HANDOVER, stop=closed + tail * PERIOD)


def levels(times, band=BAND):
    """Standby until the wake, then the wake state with kick high and the PFD and fb stage held."""
    woken, kicked = times["woken"], times["kicked"]
    wave = {f"band{bit}": [band >> bit & 1] for bit in range(3)}
    wave.update(preset=[0], presetb=[1], pfd_rst=[1], div_rstb=[0])
    for name in ("bias_en", "vco_en", "pump_en", "div4_rstb"):
        wave[name] = [0, woken]
    wave.update(hold=[1, woken], kick=[0, woken, kicked])
    return wave


def shifted(changes, offset):
    """A control's level at offset and its later changes, on a time axis that starts there."""
    level = changes[0]
    later = []
    for time in changes[1:]:
        if time <= offset:
            level = 1 - level
        else:
            later.append(time - offset)
    return [level, *later]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The wake runs at steps of up to 0.5 ns while kick holds the ring, which read
# the held voltages within 1 uV of 40 ps steps (typical, 125 C). With --ring
# every node voltage is then handed over through .ic, 20 ns before kick falls,
# to a run at 40 ps steps in which the ring starts and is measured.
def deck(corner, times, name, offset=0.0, state=None, keep_state=True):
    high = corner.vdd
    edges = []
    for edge in times["rising"]:
        edges += [edge, edge + PERIOD / 2]
    edges = [edge - offset for edge in edges if edge > offset]
    lines = [f"* {name} of a wake from standby at {corner.name}, {corner.temp:g} C",
             corner.includes("vco", "divider", "charge_pump", "pll_core", stdcells=True), "",
             "vdd vdd 0 {vdd}",
             "vio vio 0 {vdd}", "",
             "* reference and controls from the logic's supply through kit cells",
             f"vrefsrc refsrc 0 pwl({clock_pwl(edges, high)})",
             "xrefbuf ref_clk refsrc vio 0 sg13g2_buf_4"]
    for control, changes in levels(times).items():
        changes = shifted(changes, offset)
        inverted = [1 - changes[0], *changes[1:]]
        lines += [f"v{control} {control}_n 0 pwl({level_pwl(inverted, high)})",
                  f"x{control} {control} {control}_n vio 0 sg13g2_inv_1"]
    lines += ["",
              "xcore ref_clk clk_out band0 band1 band2 bias_en vco_en kick pump_en preset presetb hold",
              "+ pfd_rst div_rstb div4_rstb up dn div2 div4 fb vdd 0 pll_core",
              "xload clk_out 0 cap_cmim w=11.5u l=11.5u",
              "xupload up_n up vio 0 sg13g2_inv_1",
              "xdnload dn_n dn vio 0 sg13g2_inv_1",
              "xd2load div2_n div2 vio 0 sg13g2_inv_1",
              "xd4load div4_n div4 vio 0 sg13g2_inv_1",
              "xfbload fb_n fb vio 0 sg13g2_inv_1", ""]
    if state is None:
        vctrl = corner.vdd / 2
        lines += ["* the filter held in standby", f".ic v(xcore.vctrl)={vctrl:.6f} v(xcore.vcref)={vctrl:.6f}", "",
                  ".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii", "option method=trap",
                  f"tran {times['handover']:.6e} {times['handover']:.6e} 0 {COARSE:g}",
                  f"wrdata {name}.txt v(ref_clk) v(xcore.vctrl) v(xcore.vcref)",
                  *(["linearize", f"write {name}_state.raw"] if keep_state else []), ".endc", ".end", ""]
    else:
        lines += ["* every node as the wake run left it", *(f".ic v({node})={value:.9e}" for node, value in state.items()), "",
                  ".control", "set wr_singlescale", "set wr_vecnames", "option method=trap",
                  f"tran {FINE:g} {times['stop'] - offset:.6e} 0 {FINE:g}",
                  f"wrdata {name}.txt v(ref_clk) v(xcore.clk_div)", ".endc", ".end", ""]
    return "\n".join(lines)


def last_state(path):
    """Node voltages at the last point of an ascii raw file; device-internal nodes are left out."""
    return final_state(path, "xcore.vctrl")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(ring, window):
    corner = Corner()
    vctrl = corner.vdd / 2
    times = plan(window)
    out = [f"wake_band = {BAND}", f"wake_held_vctrl_v = {vctrl:.4f}"]

    # wake, with the ring held by kick
    _, seconds = run(corner.folder, "wake", deck(corner, times, "wake", keep_state=ring), minutes=30)
    out.append(f"wake_cpu_s = {seconds:.0f}")
    time, wave = measure.read_wrdata(corner.folder / "wake.txt", ["v(ref_clk)", "v(xcore.vctrl)", "v(xcore.vcref)"])
    if time[-1] < 0.999 * times["handover"]:
        raise SimulationError(f"the wake run stopped at {time[-1]:.3g} s")

    # steps of the held voltages, 1 us after standby ends, against the last 10 ns before it
    woken = times["woken"]
    steps = []
    for net in ("vctrl", "vcref"):
        column = wave[f"v(xcore.{net})"]
        before = measure.average(time, column, woken - 10e-9, woken)
        after = float(np.interp(woken + AFTER, time, column))
        inside = (time >= woken) & (time <= woken + AFTER)
        peak = column[inside][np.argmax(np.abs(column[inside] - before))] - before
        steps.append(abs(after - before))
        out.append(f"wake_{net}_step_mv = {(after - before) * 1e3:.4f}")
        out.append(f"wake_{net}_peak_mv = {peak * 1e3:.3f}")
    out.append(f"wake_step_mv = {max(steps) * 1e3:.4f}")
    if ring:
        out += restart(corner, times, time, wave)

    print("\n".join(out))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")


def restart(corner, times, time, wave):
    """The ring once it runs after the wake, against the same ring free-running before standby."""
    out = []
    held, = oscillator.points(corner, "held", [(BAND, corner.vdd / 2)], stop=60e-9, step=20e-12, start=20e-9)
    out.append(f"held_ring_mhz = {held / 1e6:.3f}")
    half = corner.vdd / 2
    reference = measure.crossings(time, wave["v(ref_clk)"], half)
    delay = float(np.mean(reference - times["rising"][:reference.size]))

    offset = times["handover"]
    state = last_state(corner.folder / "wake_state.raw")
    _, seconds = run(corner.folder, "running", deck(corner, times, "running", offset, state), minutes=30)
    out.append(f"running_cpu_s = {seconds:.0f}")
    time, wave = measure.read_wrdata(corner.folder / "running.txt", ["v(ref_clk)", "v(xcore.clk_div)"])
    running = measure.frequency(time, wave["v(xcore.clk_div)"], half, times["opened"] + delay - offset,
                                times["closed"] + delay - offset)
    out.append(f"wake_ring_window_cycles = {round((times['closed'] - times['opened']) / PERIOD)}")
    out.append(f"wake_ring_mhz = {running / 1e6:.3f}")
    out.append(f"wake_ring_error_pct = {(running / held - 1) * 100:.3f}")
    return out


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Held filter voltages across the end of standby")
    parser.add_argument("--ring", action="store_true", help="also restart the ring and measure it")
    parser.add_argument("--window", type=int, default=WINDOW, help="reference cycles of the ring's count")
    try:
        arguments = parser.parse_args()
        if arguments.window < 1:
            parser.error("the window needs at least one reference cycle")
        main(arguments.ring, arguments.window)
    except (SimulationError, measure.MeasureError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
