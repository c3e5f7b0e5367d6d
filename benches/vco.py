# ------------------------------------------------------------------------------
# vco.py    ring oscillator band and gain bench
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
VDD = float(os.environ["SIGNOFF_VDD"])
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
VCO_LEVEL = os.path.join(REPO, "spice/vco.spice")

BANDS = list(range(8))
HALF_WINDOW = 0.225
VCTRL = [VDD / 2 - HALF_WINDOW, VDD / 2, VDD / 2 + HALF_WINDOW]
CYCLES = 20
T_EN = 1e-9
T_START = 6e-9


def fail(message):
    print("error: " + message, file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def common_deck(title):
    return f"""* {title}
.include {HEADER}
.include {NETLIST}
.include {VCO_LEVEL}
.include {STDCELL}
.option method=trap

vsup      vdd   0  dc {VDD}
vlogic    vddl  0  dc {VDD}
iref      iref  0  dc 20u
xmirror1  iref  iref  vddl vddl sg13_lv_pmos w=4u l=1u ng=1 m=1
xmirror2  ibias iref  vddl vddl sg13_lv_pmos w=4u l=1u ng=1 m=1
vctrl     vctrl 0  dc {VCTRL[1]}
"""


def logic_input(net, wave):
    # kit inverter on every digital pin
    return f"x{net}  {net} {net}_n vddl 0 sg13g2_inv_1\nv{net}  {net}_n 0 {wave}\n"


def tran_deck(band, t_stop, t_max):
    deck = common_deck(f"vco band {band}")
    for bit in range(3):
        level = VDD if (band >> bit) & 1 else 0.0
        deck += logic_input(f"band{bit}", f"dc {VDD - level}")
    deck += logic_input("en", f"pwl(0 {VDD} {T_EN} {VDD} {T_EN + 50e-12} 0)")
    deck += logic_input("kick", f"pwl(0 {VDD} {T_EN - 0.5e-9} {VDD} {T_EN - 0.45e-9} 0 "
                                f"{T_EN + 1.5e-9} 0 {T_EN + 1.55e-9} {VDD})")
    deck += f"""
xvco   vctrl band0 band1 band2 en kick ibias clk_div clk_out vdd 0 vco

* 200 fF on clk_out, 10 fF and one gate on clk_div
xcout  clk_out 0 cap_cmim w=11.55u l=11.55u
xcdiv  clk_div 0 cap_cmim w=2.58u l=2.58u
xtspc  tspc_n clk_div vddl 0 sg13g2_inv_1

.control
set num_threads=1
"""
    for index, vctrl in enumerate(VCTRL):
        deck += f"""alter vctrl dc={vctrl}
tran 10p {t_stop} 0 {t_max}
wrdata band{band}_tran{index}.txt v(clk_out) v(clk_div) i(vsup)
"""
    deck += ".endc\n.end\n"
    return deck


def ac_deck():
    deck = common_deck("vco_bias pole")
    deck = deck.replace(f"vctrl     vctrl 0  dc {VCTRL[1]}", f"vctrl     vctrl 0  dc {VCTRL[1]} ac 1")
    deck += f"""
ven    en   0 dc {VDD}
vkick  kick 0 dc 0
vband  band 0 dc 0
vcm    vcm  0 dc {VDD - 0.3}
vtail  vdd  vdd1 dc 0
xbias  vctrl vbp vbn ibias en kick vdd 0 vco_bias

* four stages load vbn, the first one's supply carries its tail current
xs1    vcm vcm o1p o1n vbp vbn band band band vdd1 0 vco_stage
xs2    vcm vcm o2p o2n vbp vbn band band band vdd 0 vco_stage
xs3    vcm vcm o3p o3n vbp vbn band band band vdd 0 vco_stage
xs4    vcm vcm o4p o4n vbp vbn band band band vdd 0 vco_stage

.control
set num_threads=1
ac dec 40 1meg 20g
wrdata ac.txt mag(i(vtail))
.endc
.end
"""
    return deck


def run(name, deck):
    path = os.path.join(RUN_DIR, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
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
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def load(path):
    if not os.path.exists(path):
        fail(f"no waveform {path}")
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def rising_edges(time, wave, level):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, wave, level):
    return rising_edges(time, -wave, -level)


def measure(path):
    time, clk_out, clk_div, supply = load(path)
    rises = rising_edges(time, clk_out, VDD / 2)
    rises = rises[rises > T_START]
    if len(rises) < CYCLES + 1:
        return None
    window = rises[-(CYCLES + 1):]
    period = (window[-1] - window[0]) / CYCLES
    falls = falling_edges(time, clk_out, VDD / 2)
    falls = falls[(falls > window[0]) & (falls < window[-1])]
    high = np.mean([f - r for f, r in zip(falls, window[:-1])])
    div_rises = rising_edges(time, clk_div, VDD / 2)
    div_rises = div_rises[(div_rises > window[0]) & (div_rises < window[-1])]
    if len(div_rises) < CYCLES - 1:
        fail(f"{path}: clk_div has {len(div_rises)} edges")
    span = (time >= window[0]) & (time <= window[-1])
    current = -np.trapezoid(supply[span], time[span]) / (window[-1] - window[0])
    return {"f": 1.0 / period, "duty": high / period, "current": current, "standby": -supply[0]}


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------

os.makedirs(RUN_DIR, exist_ok=True)
results = {}
cpu = {}
f_slow, previous = 350e6, 0
for band in BANDS:
    # period guess from the last band, scaled by its capacitance
    # band 0 has no measured neighbour, so its step limit assumes 900 MHz
    f_guess = 0.92 * f_slow * (7.0 + previous) / (7.0 + band)
    t_max = 1.0 / (94 * f_guess) if results else 1.0 / (55 * 900e6)
    for attempt in range(4):
        t_stop = T_START + (CYCLES + 2.5) / f_guess
        name = f"band{band}"
        cpu[band] = run(name, tran_deck(band, t_stop, t_max))
        points = [measure(os.path.join(RUN_DIR, f"{name}_tran{i}.txt")) for i in range(len(VCTRL))]
        if not all(points):
            f_guess *= 0.6
            continue

        # rerun when the fast end got fewer than 50 steps a cycle
        f_top = max(p["f"] for p in points)
        if f_top * t_max > 1.0 / 50:
            t_max = 1.0 / (55 * f_top)
            continue
        break
    else:
        fail(f"band {band}: too few clk_out edges or time steps")
    results[band] = points

    f_slow, previous = min(p["f"] for p in points), band

# ------------------------------------------------------------------------------
# Bias pole
# ------------------------------------------------------------------------------

run("pole", ac_deck())
ac = np.loadtxt(os.path.join(RUN_DIR, "ac.txt"))
frequency, gain = ac[:, 0], ac[:, 1]
below = np.where(gain < gain[0] / np.sqrt(2))[0]
if len(below) == 0:
    fail("pole: no -3 dB point")
k = below[0]
pole = np.interp(gain[0] / np.sqrt(2), [gain[k], gain[k - 1]], [frequency[k], frequency[k - 1]])

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

fmin = {b: min(p["f"] for p in results[b]) for b in BANDS}
fmax = {b: max(p["f"] for p in results[b]) for b in BANDS}
overlap = min([100 * (fmax[b + 1] - fmin[b]) / fmin[b] for b in BANDS if b + 1 in fmin], default=0.0)

print(f"band_low_mhz = {min(fmin.values()) / 1e6:.2f}")
print(f"band_high_mhz = {max(fmax.values()) / 1e6:.2f}")
print(f"band_overlap_pct = {overlap:.2f}")
for k, vctrl in enumerate(VCTRL):
    print(f"window{k}_v = {vctrl:.4f}")
for b in BANDS:
    low, mid, high = results[b]
    for k, point in enumerate(results[b]):
        print(f"band{b}_f{k}_mhz = {point['f'] / 1e6:.2f}")

    # central difference over the window, centred on vdd/2
    kvco = (high["f"] - low["f"]) / (VCTRL[2] - VCTRL[0])
    print(f"band{b}_fmin_mhz = {fmin[b] / 1e6:.2f}")
    print(f"band{b}_fmax_mhz = {fmax[b] / 1e6:.2f}")
    print(f"band{b}_fmid_mhz = {mid['f'] / 1e6:.2f}")
    print(f"band{b}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
print(f"vco_current_ma = {results[2][1]['current'] * 1e3:.3f}")
print(f"vco_standby_ua = {results[2][1]['standby'] * 1e6:.2f}")
print(f"clk_out_duty_pct = {100 * results[2][1]['duty']:.1f}")
print(f"bias_pole_mhz = {pole / 1e6:.1f}")
print(f"band2_cpu_s = {cpu[2]:.1f}")
