# ------------------------------------------------------------------------------
# drift.py    band hold over temperature and supply
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys

import numpy as np

REPO = os.path.abspath(os.getcwd())
RUN_DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.path.abspath(os.environ["SIGNOFF_HEADER"])
NETLIST = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
VCO_LEVEL = os.path.join(REPO, "spice/vco.spice")

TARGETS = [320e6, 400e6, 480e6]
TEMPS = [-40.0, 125.0]
SUPPLIES = [1.14, 1.26]
CONDITIONS = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
BANDS = list(range(8))
HALF_WINDOW = 0.225

# Timing of the transients
T_KICK        = 0.5e-9
T_START       = 6e-9
T_SETTLE      = 2.5e-9
T_EDGE        = 100e-12
SETTLE_CYCLES = 1.5

# Survey segment per band at vdd/2, and the fastest ring assumed for its steps
T_SURVEY  = 7.5e-9
# The fastest survey ring is band 0 near 850 MHz (ff, 125 C, 1.26 V), and
# measure() refuses any segment with fewer than 50 steps a cycle.
F_CEILING = 1.1e9

# Tuning-end windows in periods at vdd/2, and the speed-up at the fast end
FAST_PERIODS = 3
SLOW_PERIODS = 6
FAST_RATIO   = 1.4
GROUPS       = [[0, 1, 2, 3], [4, 5, 6, 7]]


def fail(message):
    print("error: " + message, file=sys.stderr)
    sys.exit(1)


for path in (HEADER, NETLIST, STDCELL, VCO_LEVEL):
    if not os.path.isfile(path):
        fail(f"missing {path}")
os.makedirs(RUN_DIR, exist_ok=True)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# A run is one transient at one condition, made of segments of
# (band, vctrl offset from vdd/2, settling time, measuring time).
def segment_times(segments):
    starts = np.concatenate(([0.0], np.cumsum([settle + window
                                               for _, _, settle, window in segments])))
    return starts[:-1], starts[1:]


# alter keeps the point count of the netlist's own pwl, so every wave is
# padded to the same count after its end.
PWL_POINTS = 16


def pwl(segments, value):
    starts, stops = segment_times(segments)
    points = [(0.0, value(segments[0]))]
    for index in range(1, len(segments)):
        points += [(starts[index], value(segments[index - 1])),
                   (starts[index] + T_EDGE, value(segments[index]))]
    while len(points) < PWL_POINTS:
        points.append((stops[-1] + len(points) * 1e-9, value(segments[-1])))
    return "[ " + " ".join(f"{t:.5g} {v:.5g}" for t, v in points) + " ]"


# The ring is enabled from the operating point and started by kick alone. An
# en edge would upset bias_gen's output mirror, which then takes over 100 ns
# to settle at -40 C.
def kick_wave(vdd):
    return (f"[ 0 {vdd} {T_KICK:.4g} {vdd} {T_KICK + 50e-12:.4g} 0 "
            f"{T_KICK + 2e-9:.4g} 0 {T_KICK + 2.05e-9:.4g} {vdd} ]")


def logic_input(net, wave):
    # kit inverter on every digital pin
    return f"x{net}  {net} {net}_n vddl 0 sg13g2_inv_1\nv{net}  {net}_n 0 {wave}\n"


def source(wave):
    return "pwl(" + wave.strip("[] ") + ")"


def deck(title, runs):
    temp, vdd = runs[0][1]
    segments = runs[0][2]
    text = f"""* {title}
.include {HEADER}
.include {NETLIST}
.include {VCO_LEVEL}
.include {STDCELL}
.option method=trap

vsup      vdd    0      dc {vdd}
vlogic    vddl   0      dc {vdd}
vhalf     vhalf  0      dc {vdd / 2}
vstep     vctrl  vhalf  {source(pwl(segments, lambda s: s[1]))}

* bias_gen feeds the ring, each other output goes into its receiver diode
xgen      bias_en ibias_pump ibias_rep ibias_fol ibias_gen vmid vdd 0 bias_gen
vmeter    ibias_gen ibias 0
xpump     ibias_pump ibias_pump 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xrep      ibias_rep  ibias_rep  0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xfol      ibias_fol  ibias_fol  0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xvco      vctrl band0 band1 band2 en kick ibias clk_div clk_out vdd 0 vco

* 200 fF on clk_out, 10 fF and one gate on clk_div
xcout     clk_out 0 cap_cmim w=11.55u l=11.55u
xcdiv     clk_div 0 cap_cmim w=2.58u l=2.58u
xtspc     tspc_n clk_div vddl 0 sg13g2_inv_1

"""
    text += logic_input("bias_en", "dc 0")
    text += logic_input("en", "dc 0")
    text += logic_input("kick", source(kick_wave(vdd)))
    for bit in range(3):
        text += logic_input(f"band{bit}", source(pwl(segments, lambda s: 0.0)))

    text += "\n.control\nset num_threads=1\nset wr_singlescale\n"
    for name, (temp, vdd), segments, step in runs:
        _, stops = segment_times(segments)
        text += f"""
* {name}
option temp={temp}
alter vsup dc={vdd}
alter vlogic dc={vdd}
alter vhalf dc={vdd / 2}
alter @vkick[pwl] = {kick_wave(vdd)}
alter @vstep[pwl] = {pwl(segments, lambda s: s[1])}
"""
        for bit in range(3):
            # inverter inputs, so a set bit is a low input
            wave = pwl(segments, lambda s: 0.0 if (s[0] >> bit) & 1 else vdd)
            text += f"alter @vband{bit}[pwl] = {wave}\n"
        text += f"tran 10p {stops[-1]:.5g} 0 {step:.4g}\n"
        text += f"wrdata {name}.txt v(clk_out) i(vmeter)\n"
    text += ".endc\n.end\n"
    return text


def run(name, title, runs):
    path = os.path.join(RUN_DIR, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(title, runs))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN_DIR,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(RUN_DIR, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    errors = [line for line in result.stdout.splitlines()
              if line.lower().startswith("error") or "aborted" in line]
    if result.returncode != 0 or errors:
        fail(f"{name}: ngspice failed, see {name}.log")

    # the header's .temp must give way to each run's own temperature
    temps = [float(line.split("=")[1].split()[0]) for line in result.stdout.splitlines()
             if line.startswith("Doing analysis at TEMP")]
    if temps != [temp for _, (temp, _), _, _ in runs]:
        fail(f"{name}: a run did not take its own temperature")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def rising_edges(time, wave, level):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure(name, vdd, segments, cycles):
    path = os.path.join(RUN_DIR, name + ".txt")
    if not os.path.exists(path):
        fail(f"no waveform {name}.txt")
    data = np.loadtxt(path)
    time, clk_out, ibias = data[:, 0], data[:, 1], data[:, 2]
    starts, stops = segment_times(segments)
    if time[-1] < 0.999 * stops[-1]:
        fail(f"{name}: transient stopped at {time[-1]:.3g} s")
    edges = rising_edges(time, clk_out, vdd / 2)
    step = np.max(np.diff(time[time > T_START]))
    frequencies = []
    for index, (band, offset, settle, _) in enumerate(segments):
        inside = edges[(edges > starts[index] + settle) & (edges <= stops[index])]
        if len(inside) < cycles + 1:
            fail(f"{name}: {len(inside)} clk_out edges in band {band} at {offset:+.3f} V")
        frequency = (len(inside) - 1) / (inside[-1] - inside[0])
        if step * frequency > 1.0 / 50:
            fail(f"{name}: {1.0 / (step * frequency):.0f} steps a cycle in band {band}")
        frequencies.append(frequency)
    return frequencies, float(np.mean(ibias[time > T_START]))


# ------------------------------------------------------------------------------
# Survey of every band at vdd/2
# ------------------------------------------------------------------------------

# Two runs a condition, so the slower bands get a longer step limit. Segment
# lengths follow the band capacitance, 5 + band units plus about 2 of wiring.
def settle_time(index, period=0.0):
    return T_START if index == 0 else max(T_SETTLE, SETTLE_CYCLES * period)


survey = []
for index, condition in enumerate(CONDITIONS):
    for group, bands in enumerate(GROUPS):
        segments = [(band, 0.0, settle_time(position), T_SURVEY * (7.0 + 1.3 * band) / 7.0)
                    for position, band in enumerate(bands)]
        step = (7.0 + 1.3 * bands[0]) / (7.0 * 55 * F_CEILING)
        survey.append((f"survey_c{index}_g{group}", condition, segments, step))
cpu = run("survey", "ring drift, every band at vdd/2", survey)

mid, ibias = {}, {}
for name, condition, segments, _ in survey:
    frequencies, current = measure(name, condition[1], segments, 1)
    for (band, _, _, _), frequency in zip(segments, frequencies):
        mid[condition, band] = frequency
    ibias[condition] = current

# band search at each condition
chosen = {(target, condition): min(BANDS, key=lambda b: abs(mid[condition, b] - target))
          for target in TARGETS for condition in CONDITIONS}

# ------------------------------------------------------------------------------
# Tuning ends of the chosen bands at every condition
# ------------------------------------------------------------------------------

ends = []
for index, condition in enumerate(CONDITIONS):
    for group, bands in enumerate(GROUPS):
        bands = [band for band in bands if band in chosen.values()]
        if not bands:
            continue
        segments = []
        for band in bands:
            period = 1.0 / mid[condition, band]
            segments += [(band, -HALF_WINDOW, settle_time(len(segments), period),
                          FAST_PERIODS * period),
                         (band, HALF_WINDOW, settle_time(1, period), SLOW_PERIODS * period)]
        step = 1.0 / (55 * FAST_RATIO * mid[condition, bands[0]])
        ends.append((f"ends_c{index}_g{group}", condition, segments, step))
cpu += run("ends", "ring drift, tuning ends of the chosen bands", ends)

low, high = {}, {}
for name, condition, segments, _ in ends:
    frequencies, _ = measure(name, condition[1], segments, 2)
    for position in range(0, len(segments), 2):
        band = segments[position][0]
        pair = frequencies[position:position + 2]
        low[condition, band], high[condition, band] = min(pair), max(pair)

# ------------------------------------------------------------------------------
# Choose at one condition, hold at every condition
# ------------------------------------------------------------------------------

margins, worst = {}, {}
for target in TARGETS:
    margins[target] = np.inf
    for choose in CONDITIONS:
        band = chosen[target, choose]
        for hold in CONDITIONS:
            margin = min(target - low[hold, band], high[hold, band] - target) / target
            if margin < margins[target]:
                margins[target] = margin
                worst[target] = (choose, hold, band)

# ------------------------------------------------------------------------------
# Cover: at each end, the band that the search picks there holds 320 and
# 480 MHz inside the control window
# ------------------------------------------------------------------------------

cover, cover_worst = np.inf, None
for target in (TARGETS[0], TARGETS[-1]):
    for condition in CONDITIONS:
        band = chosen[target, condition]
        margin = min(target - low[condition, band], high[condition, band] - target) / target
        if margin < cover:
            cover, cover_worst = margin, (target, condition, band)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

for target in TARGETS:
    print(f"drift_{target / 1e6:.0f}_margin_pct = {100 * margins[target]:.2f}")
print(f"drift_margin_pct = {100 * min(margins.values()):.2f}")
for target in TARGETS:
    choose, hold, band = worst[target]
    print(f"drift_{target / 1e6:.0f}_band = {band}")
    print(f"drift_{target / 1e6:.0f}_choose_temp_c = {choose[0]:.0f}")
    print(f"drift_{target / 1e6:.0f}_choose_vdd_v = {choose[1]:.2f}")
    print(f"drift_{target / 1e6:.0f}_hold_temp_c = {hold[0]:.0f}")
    print(f"drift_{target / 1e6:.0f}_hold_vdd_v = {hold[1]:.2f}")

target, (temp, vdd), band = cover_worst
print(f"drift_cover_margin_pct = {100 * cover:.2f}")
print(f"drift_cover_target_mhz = {target / 1e6:.0f}")
print(f"drift_cover_band = {band}")
print(f"drift_cover_temp_c = {temp:.0f}")
print(f"drift_cover_vdd_v = {vdd:.2f}")

# ring current, and the fastest, a middle and the slowest band at each condition
for temp, vdd in CONDITIONS:
    tag = f"{'cold' if temp < 0 else 'hot'}_{vdd * 100:.0f}"
    print(f"drift_{tag}_ibias_vco_ua = {ibias[temp, vdd] * 1e6:.2f}")
    for band in (0, 3, 7):
        print(f"drift_{tag}_band{band}_fmid_mhz = {mid[(temp, vdd), band] / 1e6:.1f}")
print(f"drift_cpu_s = {cpu:.1f}")

# whole bench, its own process and every simulation
usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")
