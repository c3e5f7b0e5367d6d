# ------------------------------------------------------------------------------
# top.py    the IP's top level after reset, logic co-simulated
# ------------------------------------------------------------------------------
#
# torpor_clock whole: pll_core on transistors with its drawn cells extracted,
# and torpor_ctrl as its routed netlist on the kit's Verilog cell models in
# Icarus, joined to the core through d_cosim (build/cosim, written by make
# from the flow's 6_final.v with tools/cosim_ctrl.py). The reference runs at
# 30 MHz from the start, rst_n rises after RESET_NS and every other input is
# low. The run lasts until the start timer has run out, so that the logic's
# own gates raise bias_en and preset, and then vco_en, pump_en and kick, into
# the core.

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from torpor.spice import Corner, SimulationError, clock_pwl, run  # noqa: E402

COSIM = ROOT / "build/cosim/torpor_ctrl_cosim.spice"
PERIOD = 1 / 30e6
RESET_NS = 200.0
# the start timer is 64 reference cycles after the two synchroniser edges
STOP_CYCLES = 72
STEP = 50e-12

# Each control of the core, its first change, and the rising reference edge
# after rst_n it must change on: the third for the start, 64 later for the
# ring. The logic's outputs leave a kit buffer, so each is measured at the
# core's pin.
CONTROLS = [("bias_en", "rise", 3), ("preset", "rise", 3), ("presetb", "fall", 3),
            ("vco_en", "rise", 67), ("pump_en", "rise", 67), ("kick", "rise", 67)]


def deck(corner):
    high = corner.vdd
    stop = RESET_NS * 1e-9 + STOP_CYCLES * PERIOD
    edges = []
    time = PERIOD / 2
    while time < stop + PERIOD:
        edges += [time, time + PERIOD / 2]
        time += PERIOD
    lines = [f"* torpor_clock after reset at {corner.name}, {corner.temp:g} C, logic co-simulated",
             corner.includes("vco", "divider", "charge_pump", "pll_core", "torpor_clock", stdcells=True),
             f".include {COSIM}", "",
             "vdd vdd 0 {vdd}", "",
             "* reference through a kit buffer, rst_n rising, every other input low",
             f"vrefsrc refsrc 0 pwl({clock_pwl(edges, high)})",
             "xrefbuf ref_clk refsrc vdd 0 sg13g2_buf_4",
             f"vrst rst_n 0 pwl(0 0 {RESET_NS - 0.05:.3f}n 0 {RESET_NS + 0.05:.3f}n {high:.4g})",
             "vstandby standby 0 0",
             "vwe reg_we 0 0", "",
             "xtop ref_clk clk_out rst_n standby 0 0 0 0 0 0 0 0 0 0 0 0 reg_we",
             "+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 lock cal_fail vdd 0 torpor_clock",
             "xload clk_out 0 cap_cmim w=11.5u l=11.5u", "",
             ".control", "set num_threads=1", "option method=trap",
             f"tran {STEP:g} {stop:.6e} 0 {STEP:g}"]
    for control, edge, _ in CONTROLS:
        lines.append(f"meas tran {control}_at when v(xtop.{control})={high / 2:.6g} {edge}=1")
    lines += [f"meas tran vcref_end find v(xtop.xcore.vcref) at={stop * 0.999:.6e}",
              f"meas tran vmid_end find v(xtop.xcore.vmid) at={stop * 0.999:.6e}",
              "meas tran lock_max max v(lock)",
              f"meas tran vdd_current avg i(vdd) from={RESET_NS * 1e-9 + 10 * PERIOD:.6e} to={stop * 0.999:.6e}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise SimulationError(f"the top-level run printed no {name}")


def main():
    corner = Corner()
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM} is missing; make top builds it from the flow's routed netlist")
    log, seconds = run(corner.folder, "top", deck(corner), minutes=240)
    released = RESET_NS * 1e-9
    # rising reference edges are at PERIOD / 2 + k PERIOD; count those after rst_n
    first = int((released - PERIOD / 2) // PERIOD) + 1
    late = 0
    for control, edge, expected in CONTROLS:
        at = measured(log, f"{control}_at")
        index = int((at - PERIOD / 2) // PERIOD) - first + 1
        print(f"{control}_{edge}_ns = {(at - released) * 1e9:.3f}")
        print(f"{control}_{edge}_edge = {index}")
        late += index != expected
    print(f"controls_off_edge = {late}")
    print(f"vcref_end_v = {measured(log, 'vcref_end'):.4f}")
    print(f"vmid_end_v = {measured(log, 'vmid_end'):.4f}")
    print(f"lock_peak_v = {measured(log, 'lock_max'):.4f}")
    print(f"supply_current_ua = {-measured(log, 'vdd_current') * 1e6:.2f}")
    print(f"top_cpu_s = {seconds:.0f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {seconds + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
