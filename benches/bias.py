# ------------------------------------------------------------------------------
# bias.py    bias_gen currents, vmid, standby and start-up
# ------------------------------------------------------------------------------

import os
import resource
import re
import subprocess
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

run_dir = os.environ["SIGNOFF_DIR"]
header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
vdd = float(os.environ["SIGNOFF_VDD"])
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
stdcell = os.path.join(pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def fail(message):
    print(f"bias.py: {message}", file=sys.stderr)
    sys.exit(1)


for path in (header, netlist, stdcell):
    if not os.path.isfile(path):
        fail(f"missing {path}")
os.makedirs(run_dir, exist_ok=True)

# Preset load and timing
preset_res  = 4e3
preset_cap  = 55e-12
preset_time = 1e-6
ramp_time   = 1e-6
sleep_time  = 15e-6
wake_time   = 20e-6
stop_time   = 25e-6
zero_time   = 5e-6
settle_band = 0.05
vmid_band   = 5e-3

# Receiver diode lengths, all 2 um wide
receivers = {"pump": "2u", "rep": "2u", "fol": "2u", "vco": "1u"}
outputs = list(receivers)


# ------------------------------------------------------------------------------
# Common circuit
# ------------------------------------------------------------------------------

def circuit(supply, enable="dc 0"):
    # Each output goes into a diode-connected NMOS sized as in its receiver,
    # with an ammeter in the source.
    loads = "\n".join(
        f"XL{name} ibias_{name} ibias_{name} s{name} 0 sg13_lv_nmos w=2u l={length} ng=1 m=1\n"
        f"VL{name} s{name} 0 0"
        for name, length in receivers.items())
    return f"""\
.include {header}
.include {netlist}
.include {stdcell}
.options method=trap

* supplies
Vsup  vdd  0 {supply}
Vdrv  vdrv 0 {supply}

* enable through a kit inverter
Ven   enin 0 {enable}
Xdrv  en enin vdrv 0 sg13g2_inv_1

Xdut  en ibias_pump ibias_rep ibias_fol ibias_vco vmid vdd 0 bias_gen

* receivers
{loads}
"""


def run(name, text):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir,
                            capture_output=True, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice failed on {name}.sp (exit {result.returncode})")
    return result.stdout


def values(stdout, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
        if not match:
            fail(f"{name} not found in the ngspice output")
        found[name] = float(match.group(1))
        if not np.isfinite(found[name]):
            fail(f"{name} is not finite")
    return found


# Trap integration leaves a step-to-step ringing on branch currents after each
# edge, so every waveform is averaged over a short sliding window first.
def smooth(time, wave, width=20e-9):
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    earlier = np.interp(time - width, time, area)
    span = np.maximum(time - np.maximum(time - width, time[0]), 1e-15)
    return np.where(time - width >= time[0], (area - earlier) / span, wave)


def waveform(name, title, circuit_text, stop, signals, what):
    run(name, f"""* {title}
{circuit_text}
.control
set num_threads=1
set wr_singlescale
tran 5n {stop}
wrdata {name}.txt {signals}
.endc
.end
""")
    try:
        wave = np.loadtxt(os.path.join(run_dir, f"{name}.txt"))
    except (OSError, ValueError) as error:
        fail(f"no {what} waveform ({error})")
    if wave.ndim != 2 or wave.shape[1] != len(signals.split()) + 1 or wave[-1, 0] < 0.99 * stop:
        fail(f"{what} waveform incomplete")
    return wave


def settling(time, wave, start, stop, band):
    wave = smooth(time, wave)
    window = (time >= start) & (time <= stop)
    time, wave = time[window], wave[window]
    final = wave[-1]
    outside = np.nonzero(np.abs(wave - final) > band(final))[0]
    if len(outside) == 0:
        return 0.0, final
    if outside[-1] + 1 >= len(time):
        return stop - start, final
    return time[outside[-1] + 1] - start, final


def relative(final):
    return settle_band * abs(final)


# ------------------------------------------------------------------------------
# Operating points and preset
# ------------------------------------------------------------------------------

def readings(state):
    lines = [f"let {state}_{name} = i(VL{name})" for name in outputs]
    lines += [f"let {state}_vmid = v(vmid)", f"let {state}_supply = -i(Vsup)"]
    lines += ["print " + " ".join(f"{state}_{item}" for item in outputs + ["vmid", "supply"])]
    return "\n".join(lines)


# The preset capacitor starts at vdd, as C1 does after a cold start.
steady_deck = f"""* bias_gen operating points and vmid preset
{circuit(f"dc {vdd}")}
* preset path
Rpre  vmid vcref {preset_res}
Cpre  vcref vdd {preset_cap}
.ic v(vcref)={vdd}

.control
set num_threads=1
op
{readings("on")}

alter Ven dc={vdd}
op
{readings("off")}

alter Ven dc=0
tran 2n {preset_time}
meas tran preset_vcref find v(vcref) at={preset_time}
.endc
.end
"""

steady = run("steady", steady_deck)
names = [f"{state}_{item}" for state in ("on", "off")
         for item in outputs + ["vmid", "supply"]]
op = values(steady, names + ["preset_vcref"])

# ------------------------------------------------------------------------------
# Start-up from a supply ramp, then standby and wake
# ------------------------------------------------------------------------------

enable = (f"pwl(0 0 {sleep_time} 0 {sleep_time + 1e-9} {vdd} "
          f"{wake_time} {vdd} {wake_time + 1e-9} 0)")
wave = waveform("startup", "bias_gen start-up from a supply ramp, standby and wake",
                circuit(f"pwl(0 0 {ramp_time} {vdd})", enable), stop_time,
                "i(VLvco) i(VLpump) i(VLrep) v(vmid)", "start-up")
time = wave[:, 0]

startup, final = settling(time, wave[:, 1], ramp_time, sleep_time, relative)
if final < 0.5 * op["on_vco"]:
    fail(f"ibias_vco never started ({final * 1e6:.3f} uA before standby)")
if startup >= sleep_time - ramp_time:
    fail("ibias_vco did not settle before standby")

wake = 0.0
for column in (1, 2, 3):
    delay, final = settling(time, wave[:, column], wake_time, stop_time, relative)
    wake = max(wake, delay)
delay, final = settling(time, wave[:, 4], wake_time, stop_time, lambda final: vmid_band)
wake = max(wake, delay)

# ------------------------------------------------------------------------------
# Restart from the zero-current state
# ------------------------------------------------------------------------------

# A supply ramp alone starts the core through leakage even without its start-up
# circuit, so the core gates, and the replica gate that ibias_vco hangs from,
# are also held at the zero state and released with the supply up. This refers
# to the block's own nets pg, ng and rep.
wave = waveform("zero", "bias_gen restart from the zero-current state",
                circuit(f"dc {vdd}") + f"\n.ic v(Xdut.pg)={vdd} v(Xdut.ng)=0 v(Xdut.rep)={vdd}\n", zero_time,
                "i(VLvco)", "restart")
if wave[0, 1] > 0.01 * op["on_vco"]:
    fail("the core was not held in the zero state")

restart, final = settling(wave[:, 0], wave[:, 1], 0.0, zero_time, relative)
if final < 0.5 * op["on_vco"]:
    fail(f"ibias_vco never left the zero state ({final * 1e6:.3f} uA)")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

figures = {
    "ibias_vco_ua":        op["on_vco"] * 1e6,
    "ibias_pump_ua":       op["on_pump"] * 1e6,
    "ibias_rep_ua":        op["on_rep"] * 1e6,
    "ibias_fol_ua":        op["on_fol"] * 1e6,
    "vmid_v":              op["on_vmid"],
    "bias_current_ua":     op["on_supply"] * 1e6,
    "standby_core_ua":     op["off_supply"] * 1e6,
    "standby_fol_ua":      op["off_fol"] * 1e6,
    "standby_gated_na":    max(op["off_pump"], op["off_rep"], op["off_vco"]) * 1e9,
    "standby_vmid_v":      op["off_vmid"],
    "preset_error_mv":     abs(op["preset_vcref"] - op["on_vmid"]) * 1e3,
    "startup_us":          startup * 1e6,
    "restart_us":          restart * 1e6,
    "wake_us":             wake * 1e6,
}
for name, value in figures.items():
    print(f"{name} = {value:.4g}")

# whole bench, its own process and every simulation
usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
print(f"bench_cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.0f}")
