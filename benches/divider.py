# ------------------------------------------------------------------------------
# divider.py    divide-by-16 speed, reset and current testbench
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys

import numpy as np

ROOT    = os.getcwd()
RUN     = os.environ["SIGNOFF_DIR"]
HEADER  = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD     = float(os.environ.get("SIGNOFF_VDD", "1.2"))
PDK     = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
DIVIDER = os.path.join(ROOT, "spice/divider.spice")

SWEEP_GHZ    = [1.2, 2.4, 4.8]
REFINE_STEPS = 3
SPEED_CYCLES = 96
RESET_MHZ    = 480.0
RELEASES     = 3


def fail(message):
    print("divider.py: " + message, file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def circuit(freq, vco_en, div_rstb):
    period = 1.0 / freq
    edge = period / 10
    return f"""
.include {HEADER}
.options method=trap
.include {NETLIST}
.include {DIVIDER}
.include {STDCELL}

vdiv   vdd_div 0 {VDD}
vbench vdd_bench 0 {VDD}

* clock through kit inverters, out_buffer wire load
vclk   clk_src 0 pulse(0 {VDD} 0 {edge} {edge} {period / 2 - edge} {period})
xclk1  clk_mid clk_src vdd_bench 0 sg13g2_inv_2
xclk2  clk clk_mid vdd_bench 0 sg13g2_inv_4
xwclk  clk 0 cparasitic C=10f

* controls
ven    en_src 0 pwl({vco_en})
xen    vco_en en_src vdd_bench 0 sg13g2_buf_1
vrst   rst_src 0 pwl({div_rstb})
xrst   div_rstb rst_src vdd_bench 0 sg13g2_buf_1

xdut   clk vco_en div_rstb div4 fb vdd_div 0 divider

* logic and PFD inputs
xload4 div4_load div4 vdd_bench 0 sg13g2_inv_1
xloadf fb_load fb vdd_bench 0 sg13g2_inv_1
"""


def run(name, body, control):
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"* {name}\n{body}\n.control\nset num_threads=1\nset wr_singlescale\n"
                f"{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=RUN, capture_output=True, text=True)
    with open(os.path.join(RUN, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        fail(f"{name}: ngspice failed, see {name}.log")


def load(path, columns):
    path = os.path.join(RUN, path)
    if not os.path.exists(path):
        fail(f"no waveform {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns + 1 or len(data) < 10:
        fail(f"bad waveform {path}")
    return data


def crossings(t, v, rising):
    level = VDD / 2
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# ------------------------------------------------------------------------------
# Speed sweep
# ------------------------------------------------------------------------------

def divides(data, freq):
    t, clk, fb = data[:, 0], data[:, 1], data[:, 3]
    period = 1.0 / freq
    fb_up = crossings(t, fb, True)
    fb_up = fb_up[fb_up > 20 * period]
    clk_up = crossings(t, clk, True)
    if len(fb_up) < 4 or len(clk_up) < 16:
        return False
    steps = np.diff(fb_up) / period
    return bool(np.all(np.abs(steps - 16) < 0.05))


def speed_run(freq):
    period = 1.0 / freq
    name = f"speed_{freq / 1e6:.0f}"
    body = circuit(freq, f"0 0 0.2n 0 0.4n {VDD}", f"0 0 0.2n 0 0.4n {VDD}")
    control = (f"tran {period / 100} {0.5e-9 + SPEED_CYCLES * period} 0 {period / 50}\n"
               f"wrdata {name}.txt v(clk) v(div4) v(fb)")
    run(name, body, control)
    data = load(f"{name}.txt", 3)
    # A clock that the kit driver cannot deliver ends the sweep, except at the first point.
    if len(crossings(data[:, 0], data[:, 1], True)) < SPEED_CYCLES // 2:
        if freq <= SWEEP_GHZ[0] * 1e9:
            fail(f"{name}: clk has too few edges")
        return False
    return divides(data, freq)


# ------------------------------------------------------------------------------
# Reset, release and current at 480 MHz
# ------------------------------------------------------------------------------

def reset_run():
    freq = RESET_MHZ * 1e6
    period = 1.0 / freq
    hold_end = 1.05e-6
    window = 0.1e-6
    releases = [hold_end + k * window + k * 1.25 * period for k in range(RELEASES)]
    rstb = ["0 0"]
    for k, t in enumerate(releases):
        if k:
            rstb += [f"{t - 60e-9} {VDD}", f"{t - 60e-9 + 0.1e-9} 0"]
        rstb += [f"{t} 0", f"{t + 0.1e-9} {VDD}"]
    stop = releases[-1] + window
    body = circuit(freq, f"0 0 2n 0 2.1n {VDD}", " ".join(rstb))
    control = (f"tran {period / 100} {stop} 0 {period / 50}\n"
               f"wrdata reset.txt v(clk) v(div4) v(fb) v(div_rstb) i(vdiv)")
    run("reset", body, control)
    data = load("reset.txt", 5)
    t, clk, div4, fb, rstb_v, idiv = (data[:, k] for k in range(6))

    if len(crossings(t, clk, True)) < 100:
        fail("reset: clk has too few edges")
    held = (t > hold_end - 1.01e-6) & (t < hold_end - 0.01e-6)
    div4_edges = len(crossings(t[held], div4[held], None))
    fb_edges = len(crossings(t[held], fb[held], None))

    rstb_up = crossings(t, rstb_v, True)
    fb_up = crossings(t, fb, True)
    div4_up = crossings(t, div4, True)
    if len(rstb_up) != RELEASES or len(fb_up) == 0:
        fail("release edges not found")
    cycles, div4_counts = [], []
    for t_rel in rstb_up:
        later = fb_up[fb_up > t_rel]
        if len(later) == 0:
            fail("no fb edge after release")
        cycles.append((later[0] - t_rel) / period)
        div4_counts.append(int(np.sum((div4_up > t_rel) & (div4_up < later[0]))))

    # supply current over three fb periods of the last release
    t_end = stop
    span = (t > t_end - 48 * period) & (t <= t_end)
    ts, cs = t[span], idiv[span]
    current = -np.sum(0.5 * (cs[1:] + cs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])
    return div4_edges, fb_edges, cycles, div4_counts, current


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

os.makedirs(RUN, exist_ok=True)

# sweep up to the first failure, then halve the gap
low, high = 0.0, None
for f in SWEEP_GHZ:
    ok = speed_run(f * 1e9)
    print(f"div_sweep_{f * 1000:.0f}mhz_ok = {int(ok)}")
    if not ok:
        high = f
        break
    low = f
if high is not None and low > 0:
    for _ in range(REFINE_STEPS):
        middle = 0.5 * (low + high)
        if speed_run(middle * 1e9):
            low = middle
        else:
            high = middle
print(f"div_fmax_mhz = {low * 1000:.0f}")

div4_edges, fb_edges, cycles, div4_counts, current = reset_run()
print(f"div4_toggles_reset = {div4_edges}")
print(f"fb_toggles_reset = {fb_edges}")
print(f"fb_release_cycles = {cycles[0]:.2f}")
print(f"fb_release_cycles_min = {min(cycles):.2f}")
print(f"fb_release_cycles_max = {max(cycles):.2f}")
print(f"fb_release_div4_edges_min = {min(div4_counts)}")
print(f"fb_release_div4_edges_max = {max(div4_counts)}")
print(f"divider_current_ua = {current * 1e6:.1f}")

# whole bench, its own process and every simulation
usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")
