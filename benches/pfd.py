# ------------------------------------------------------------------------------
# pfd.py    PFD reset width, linearity and output skew
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys

import numpy as np

RUN     = os.environ["SIGNOFF_DIR"]
HEADER  = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD     = float(os.environ.get("SIGNOFF_VDD", "1.2"))
PDK     = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

PERIOD    = 1 / 30e6
START     = 3e-9
EDGE      = 60e-12
STEP_MAX  = 20e-12
LINEAR_PS = 10.0

# fb delay behind ref in each cycle (ps), the first cycle falls inside rst
IN_RESET_PS = 1000.0
ERRORS_PS   = [0.0, -200.0, -50.0, -10.0, 10.0, 50.0, 200.0]


def fail(message):
    print("pfd.py: " + message, file=sys.stderr)
    sys.exit(1)


def clock_pwl(offsets_ps):
    points = ["0 0"]
    for k, offset in enumerate(offsets_ps):
        rise = START + k * PERIOD + offset * 1e-12
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {VDD}", f"{fall:.6e} {VDD}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def crossings(t, v, rising):
    level = VDD / 2
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

cycles = len(ERRORS_PS) + 1
stop = START + cycles * PERIOD
release = START + 0.75 * PERIOD
deck = f"""* pfd
.include {HEADER}
.options method=trap
.include {NETLIST}
.include {STDCELL}

vpfd   vdd_pfd 0 {VDD}
vbench vdd_bench 0 {VDD}

* inputs through kit inverters
vref   ref_src 0 pwl({clock_pwl([0.0] * cycles)})
xref1  ref_mid ref_src vdd_bench 0 sg13g2_inv_1
xref2  ref ref_mid vdd_bench 0 sg13g2_inv_1
vfb    fb_src 0 pwl({clock_pwl([IN_RESET_PS] + ERRORS_PS)})
xfb1   fb_mid fb_src vdd_bench 0 sg13g2_inv_1
xfb2   fb fb_mid vdd_bench 0 sg13g2_inv_1
vrst   rst_src 0 pwl(0 {VDD} {release:.6e} {VDD} {release + EDGE:.6e} 0)
xrst   rst rst_src vdd_bench 0 sg13g2_buf_1

xdut   ref fb rst up upb dn dnb vdd_pfd 0 pfd

* pump switch gates, 15 fF of cap_cmim each
xcup   up  0 cap_cmim w=3.162u l=3.162u
xcupb  upb 0 cap_cmim w=3.162u l=3.162u
xcdn   dn  0 cap_cmim w=3.162u l=3.162u
xcdnb  dnb 0 cap_cmim w=3.162u l=3.162u

.control
set num_threads=1
set wr_singlescale
tran 1p {stop:.6e} 0 {STEP_MAX}
wrdata pfd.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
"""
os.makedirs(RUN, exist_ok=True)
with open(os.path.join(RUN, "pfd.sp"), "w") as f:
    f.write(deck)
result = subprocess.run(["ngspice", "-b", "pfd.sp"], cwd=RUN, capture_output=True, text=True)
with open(os.path.join(RUN, "pfd.log"), "w") as f:
    f.write(result.stdout + result.stderr)
if result.returncode != 0 or "Error" in result.stdout + result.stderr:
    fail("ngspice failed, see pfd.log")
path = os.path.join(RUN, "pfd.txt")
if not os.path.exists(path):
    fail("no waveform")
data = np.loadtxt(path)
if data.ndim != 2 or data.shape[1] != 7:
    fail("bad waveform")
t = data[:, 0]
wave = dict(zip(["ref", "fb", "up", "upb", "dn", "dnb"], data[:, 1:].T))

# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

ref_up = crossings(t, wave["ref"], True)
fb_up = crossings(t, wave["fb"], True)
if len(ref_up) != cycles or len(fb_up) != cycles:
    fail(f"found {len(ref_up)} ref and {len(fb_up)} fb edges, expected {cycles}")


def pulses(name):
    rises = crossings(t, wave[name], True)
    falls = crossings(t, wave[name], False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            fail(f"{name} pulse without an end")
        found.append((rise, later[0]))
    return found


def width_near(found, when, name):
    near = [(rise, fall) for rise, fall in found if abs(rise - when) < 2e-9]
    if len(near) != 1:
        fail(f"{len(near)} {name} pulses near {when * 1e9:.2f} ns")
    rise, fall = near[0]
    return fall - rise, rise, fall


up_pulses = pulses("up")
dn_pulses = pulses("dn")
in_reset = sum(1 for rise, _ in up_pulses + dn_pulses if rise < release + 1e-9)

rows = []
for k, error in enumerate(ERRORS_PS, start=1):
    t_ref, t_fb = ref_up[k], fb_up[k]
    up_width, up_rise, up_fall = width_near(up_pulses, t_ref, "up")
    dn_width, dn_rise, dn_fall = width_near(dn_pulses, t_fb, "dn")
    up_span = (t >= up_rise) & (t <= up_fall)
    dn_span = (t >= dn_rise) & (t <= dn_fall)
    rows.append(dict(error=error, phase=(t_fb - t_ref) * 1e12, net=(up_width - dn_width) * 1e12,
                     up=up_width * 1e12, dn=dn_width * 1e12,
                     up_peak=wave["up"][up_span].max(), dn_peak=wave["dn"][dn_span].max()))


def skew(true_name, comp_name):
    worst = 0.0
    for rising in (True, False):
        edges = crossings(t, wave[true_name], rising)
        others = crossings(t, wave[comp_name], not rising)
        if len(edges) == 0 or len(others) == 0:
            fail(f"no edges on {true_name} or {comp_name}")
        for edge in edges:
            worst = max(worst, np.min(np.abs(others - edge)))
    return worst * 1e12


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

zero = [row for row in rows if row["error"] == 0.0]
reset_up = np.mean([row["up"] for row in zero])
reset_dn = np.mean([row["dn"] for row in zero])
narrowest = min(min(row["up"], row["dn"]) for row in rows)
swing = min(min(row["up_peak"], row["dn_peak"]) for row in rows) / VDD
linear = all(abs(row["net"] - row["phase"]) <= LINEAR_PS for row in rows)

for row in rows:
    tag = f"{row['error']:+.0f}".replace("+", "p").replace("-", "m")
    print(f"pfd_phase_{tag}_ps = {row['phase']:.1f}")
    print(f"pfd_net_{tag}_ps = {row['net']:.1f}")
print(f"pfd_pulses_in_reset = {in_reset}")
print(f"pfd_reset_up_ps = {reset_up:.1f}")
print(f"pfd_reset_dn_ps = {reset_dn:.1f}")
print(f"pfd_reset_ps = {max(reset_up, reset_dn):.1f}")
print(f"pfd_min_pulse_ps = {narrowest:.1f}")
print(f"pfd_min_swing_pct = {100 * swing:.1f}")
print(f"pfd_gain_linear = {int(linear)}")
print(f"pfd_skew_ps = {max(skew('up', 'upb'), skew('dn', 'dnb')):.1f}")

# whole bench, its own process and every simulation
usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")
