# ------------------------------------------------------------------------------
# pump.py    charge pump offset, currents, mismatch and hold leakage
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = PDK + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVEL = os.path.join(ROOT, "spice", "charge_pump.spice")

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

TREF = 1 / 30e6
TRST = 250e-12
TEDGE = 30e-12
PRESET_OPEN = 20e-9
FIRST_PULSE = 50e-9
CYCLES = 4             # the offset over cycles 3 and 4 is that of cycles 5 and 6 within 0.15 ps
AVERAGED = 2
HOLD_TEMP = 125
HOLD_VMID = VDD / 2 - 0.25


def fail(message):
    print("pump.py: " + message, file=sys.stderr)
    sys.exit(1)


def run(deck, name):
    path = os.path.join(RUN, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(RUN, name + ".log"), "w") as f:
        f.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        fail(name + " failed, see " + name + ".log")
    return log


def figures(log, tag):
    values = {}
    for match in re.finditer(r"^%s (\S+) (\S+)" % tag, log, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def need(values, key):
    if key not in values:
        fail("no result for " + key)
    return values[key]


# ------------------------------------------------------------------------------
# Level with the filter on a probe
# ------------------------------------------------------------------------------

# The pump's charge is read through a 0 V source between the pump and the
# filter, so the copy of the level below differs from spice/charge_pump.spice
# in that split alone.
level = open(LEVEL).read()
if "xfilter   vctrl vcref" not in level:
    fail("filter instance not found in " + LEVEL)
probed = level.replace(".subckt charge_pump ", ".subckt charge_pump_probe ")
probed = probed.replace(".ends charge_pump", "vprobe vctrl vfilter 0\n.ends charge_pump_probe")
probed = probed.replace("xfilter   vctrl vcref", "xfilter   vfilter vcref")
with open(os.path.join(RUN, "charge_pump_probe.spice"), "w") as f:
    f.write(probed)

# ------------------------------------------------------------------------------
# Common deck parts
# ------------------------------------------------------------------------------

def drivers(static_levels):
    lines = []
    for net, level in static_levels.items():
        lines.append("v%s_in %s_in 0 %g" % (net, net, VDD - level))
        lines.append("x%s_drv %s %s_in vdd vss sg13g2_inv_1" % (net, net, net))
    return "\n".join(lines)


def pulse_chain(net, static, pulse):
    return "\n".join([
        "v%s_dc %s_s %s_p %g" % (net, net, net, static),
        "v%s_pw %s_p 0 %s" % (net, net, pulse),
        "x%s_d1 %s_i %s_s vdd vss sg13g2_inv_1" % (net, net, net),
        "x%s_d2 %s %s_i vdd vss sg13g2_inv_2" % (net, net, net),
    ])


def head(title):
    return "\n".join([
        title,
        ".include " + HEADER,
        ".include " + NETLIST,
        ".include " + STDCELL,
        "vvdd vdd 0 %g" % VDD,
        "vvss vss 0 0",
    ])


# Bias currents come from bias_gen as in the core, each read through a 0 V
# source, and ibias_vco is loaded by a diode like the ring's bias input. Its
# vmid output is left open, because the bench's vmid has to follow vctrl at
# the static points and sit below vcref in standby.
METERS = ["pump", "rep", "fol"]


def bias():
    lines = ["xbias bias_en gen_pump gen_rep gen_fol ibias_vco vmid_gen vdd vss bias_gen"]
    lines += ["vmeter_%s gen_%s ibias_%s 0" % (name, name, name) for name in METERS]
    lines.append("xvcoload ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1")
    return lines


def echo_bias(tag):
    return "echo %s %s" % (tag, " ".join("$&i(vmeter_%s)" % name for name in METERS))


def read_bias(log, tag):
    match = re.search(r"^%s (\S+) (\S+) (\S+)$" % tag, log, re.M)
    if not match:
        fail("no bias currents for " + tag)
    return dict(zip(METERS, (float(value) for value in match.groups())))


def dut(subckt):
    return ["xdut up upb dn dnb vctrl vcref vmid band0 band1 band2 pump_en preset presetb",
            "+ hold ibias_pump ibias_rep ibias_fol vdd vss " + subckt]


def control(*settings):
    return [".control", "set num_threads=1", *settings, "option numdgt=12"]


# ------------------------------------------------------------------------------
# Deck 1: static currents and the locked-PFD transient
# ------------------------------------------------------------------------------

period = "%g %g %g %g" % (TEDGE, TEDGE, TRST, TREF)
pulse_true = "pulse(0 %g %g %s)" % (VDD, FIRST_PULSE, period)
pulse_complement = "pulse(0 %g %g %s)" % (-VDD, FIRST_PULSE, period)
falling = "pwl(0 %g %g %g %g 0)" % (VDD, PRESET_OPEN, VDD, PRESET_OPEN + TEDGE)
rising = "pwl(0 0 %g 0 %g %g)" % (PRESET_OPEN, PRESET_OPEN + TEDGE, VDD)
tstop = FIRST_PULSE + CYCLES * TREF
window_end = FIRST_PULSE + (CYCLES - 0.5) * TREF
window_start = window_end - AVERAGED * TREF

# vctrl is forced through rforce for the static points, and rforce is opened
# before the transient so that the filter alone holds vctrl.
main = [head("pump bench, static currents and locked transient"),
        ".include " + os.path.join(RUN, "charge_pump_probe.spice"),
        drivers({"band0": 0, "band1": VDD, "band2": 0, "pump_en": VDD, "hold": 0,
                 "bias_en": VDD}),
        pulse_chain("up", 0, pulse_true),
        pulse_chain("dn", 0, pulse_true),
        pulse_chain("upb", VDD, pulse_complement),
        pulse_chain("dnb", VDD, pulse_complement),
        "vpreset_in preset_in 0 " + rising,
        "xpreset_drv preset preset_in vdd vss sg13g2_inv_1",
        "vpresetb_in presetb_in 0 " + falling,
        "xpresetb_drv presetb presetb_in vdd vss sg13g2_inv_1",
        *bias(),
        "vvmid vmid 0 %g" % (VDD / 2),
        "vforce force 0 %g" % (VDD / 2),
        "rforce force vctrl 1e-3",
        *dut("charge_pump_probe"),
        ".option reltol=1e-4 abstol=1e-13 method=trap",
        *control("set wr_singlescale", "set wr_vecnames")]


def held(state):
    up = VDD if state == "up" else 0
    dn = VDD if state == "dn" else 0
    return ["alter vup_dc dc=%g" % up, "alter vupb_dc dc=%g" % (VDD - up),
            "alter vdn_dc dc=%g" % dn, "alter vdnb_dc dc=%g" % (VDD - dn)]


def band_code(code):
    return ["alter vband%d_in dc=%g" % (bit, 0 if code >> bit & 1 else VDD) for bit in range(3)]


# bias currents at vdd/2, up and dn off
main += ["op", echo_bias("bias")]

# static operating points
POINTS = [("mid", 2, VDD / 2), ("band0", 0, VDD / 2), ("band7", 7, VDD / 2),
          ("low", 2, 0.3), ("high", 2, VDD - 0.3)]

# Up and dn currents at the lowest and highest codes over the lock window,
# and at the compliance ends, which the mismatch figure leaves out
WINDOW = [("window_low", VDD / 2 - 0.225), ("window_mid", VDD / 2),
          ("window_high", VDD / 2 + 0.225)]
COMPLIANCE = [("compliance_low", 0.25), ("compliance_high", VDD - 0.25)]
CODES = [0, 7]


def point(code, where):
    return "band%d" % code if where == "window_mid" else "code%d_%s" % (code, where)


POINTS += [(point(code, where), code, vctrl) for code in CODES
           for where, vctrl in WINDOW + COMPLIANCE if where != "window_mid"]

for name, code, vctrl in POINTS:
    main += band_code(code)
    main += ["alter vforce dc=%g" % vctrl, "alter vvmid dc=%g" % vctrl]
    for state in ["up", "dn"]:
        main += held(state)
        main += ["op", "echo static %s_%s $&i(vforce)" % (name, state)]

# locked transient, vctrl on the filter alone
# The pulses' corners are breakpoints, so a 100 ps step limit between them
# read the offset within 0.07 ps of a 20 ps limit for a third of the CPU time.
main += band_code(2)
main += held("none")
main += ["alter vforce dc=%g" % (VDD / 2), "alter vvmid dc=%g" % (VDD / 2),
         "alter rforce resistance=1e12",
         "tran 2p %g 0 100p" % tstop,
         "wrdata locked.txt i(v.xdut.vprobe) v(up) v(dn) v(vctrl) v(vcref) v(xdut.vdump)",
         ".endc", ".end", ""]

log = run("\n".join(main), "locked")
static = figures(log, "static")
currents = read_bias(log, "bias")

current = {}
for name, code, vctrl in POINTS:
    current[name + "_dn"] = need(static, name + "_dn")
    current[name + "_up"] = -need(static, name + "_up")
    if current[name + "_dn"] <= 0 or current[name + "_up"] <= 0:
        fail("pump current has the wrong sign at " + name)

data = np.loadtxt(os.path.join(RUN, "locked.txt"), skiprows=1)
if data.ndim != 2 or data.shape[0] < 100:
    fail("no transient data")
time, probe, up, dn = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
inside = (time >= window_start) & (time <= window_end)
for wave, name in [(up, "up"), (dn, "dn")]:
    edges = np.count_nonzero(np.diff(np.sign(wave[inside] - VDD / 2)) > 0)
    if edges != AVERAGED:
        fail("%s has %d rising edges in the window, expected %d" % (name, edges, AVERAGED))
integrate = getattr(np, "trapezoid", None) or np.trapz
charge = integrate(probe[inside], time[inside]) / AVERAGED

icp = (current["mid_up"] + current["mid_dn"]) / 2

# ------------------------------------------------------------------------------
# Deck 2: standby leakage at 125 C
# ------------------------------------------------------------------------------

# vmid sits 0.25 V below vcref so that the open T-switch carries a real
# voltage across its outer gate. bias_gen is in standby, as in the core, so
# the follower's current alone stays on.
hold = [head("pump bench, standby hold leakage"),
        ".temp %g" % HOLD_TEMP,
        ".include " + LEVEL,
        drivers({"band0": 0, "band1": VDD, "band2": 0, "pump_en": 0, "hold": VDD,
                 "up": 0, "upb": VDD, "dn": 0, "dnb": VDD, "preset": 0, "presetb": VDD,
                 "bias_en": 0}),
        *bias(),
        "vvmid vmid 0 %g" % HOLD_VMID,
        "vvctrl vctrl 0 %g" % (VDD / 2),
        "vvcref vcref 0 %g" % (VDD / 2),
        *dut("charge_pump"),
        *control(),
        "op",
        "echo hold leak $&i(vvctrl) $&i(vvcref)",
        echo_bias("standby"),
        "echo hold vdump $&v(xdut.vdump)",
        ".endc", ".end", ""]
log = run("\n".join(hold), "hold")
match = re.search(r"^hold leak (\S+) (\S+)", log, re.M)
if not match:
    fail("no hold leakage result")
leak = float(match.group(1)) + float(match.group(2))
standby = read_bias(log, "standby")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def mismatch(name):
    dn, up = current[name + "_dn"], current[name + "_up"]
    return 200 * (dn - up) / (dn + up)


def spread(code, where):
    name = point(code, where)
    up, dn = current[name + "_up"], current[name + "_dn"]
    return up, dn, 200 * (up - dn) / (up + dn)


# Net charge into vctrl has to be cancelled by a wider up pulse, so a positive
# offset means that fb lags the reference in lock.
print("phase_offset_ps = %.3f" % (charge / icp * 1e12))
print("icp_up_ua = %.3f" % (current["mid_up"] * 1e6))
print("icp_dn_ua = %.3f" % (current["mid_dn"] * 1e6))
print("icp_band0_ua = %.3f" % ((current["band0_up"] + current["band0_dn"]) / 2 * 1e6))
print("icp_band7_ua = %.3f" % ((current["band7_up"] + current["band7_dn"]) / 2 * 1e6))
print("mismatch_mid_pct = %.3f" % mismatch("mid"))
print("mismatch_low_pct = %.3f" % mismatch("low"))
print("mismatch_high_pct = %.3f" % mismatch("high"))
print("hold_leak_na = %.4f" % (leak * 1e9))

# Up against dn at codes 0 and 7, negative where the sink is the weaker
for code in CODES:
    for where, vctrl in WINDOW + COMPLIANCE:
        up, dn, pct = spread(code, where)
        name = "code%d_%s" % (code, where)
        print("%s_up_ua = %.3f" % (name, up * 1e6))
        print("%s_dn_ua = %.3f" % (name, dn * 1e6))
        print("%s_mismatch_pct = %.3f" % (name, pct))
worst = max(abs(spread(code, where)[2]) for code in CODES for where, _ in WINDOW)
ends = max(abs(spread(code, where)[2]) for code in CODES for where, _ in COMPLIANCE)
print("pump_mismatch_pct = %.3f" % worst)
print("pump_mismatch_compliance_pct = %.3f" % ends)
for name in METERS:
    print("ibias_%s_ua = %.4f" % (name, currents[name] * 1e6))
print("hold_ibias_fol_ua = %.4f" % (standby["fol"] * 1e6))

cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
own = resource.getrusage(resource.RUSAGE_SELF)
print("pump_cpu_s = %.1f" % (cpu.ru_utime + cpu.ru_stime))
print("bench_cpu_s = %.0f" % (cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime))
