# ------------------------------------------------------------------------------
# top.py    the IP's top level from reset, logic co-simulated
# ------------------------------------------------------------------------------
#
# torpor_clock whole: pll_core on transistors with its drawn cells extracted,
# and torpor_ctrl as its routed netlist on the kit's Verilog cell models in
# Icarus, joined to the core through d_cosim (build/cosim, written by make
# from the flow's 6_final.v with tools/cosim_ctrl.py). The reference runs at
# 30 MHz, the shortest search, from the start, rst_n rises after RESET_NS and
# the register port reads the status, band and count registers in turn.
#
# python3 benches/top.py start    rst_n to the end of the first search count
# python3 benches/top.py lock     rst_n to lock and 20 cycles beyond

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from torpor import blocks, measure, model  # noqa: E402
from torpor.spice import Corner, SimulationError, clock_pwl, level_pwl, run  # noqa: E402

COSIM = ROOT / "build/cosim/torpor_ctrl_cosim.spice"
REFERENCE = 30e6
PERIOD = 1 / REFERENCE
RESET_NS = 200.0
# Step limit of each run. Once kick falls the ring's own edges hold the step
# near 31 ps, so the start run, which CI makes, gains only 8 % from twice the
# lock run's limit (1,020 against 1,112 CPU s at typical).
STEP = {"start": 100e-12, "lock": 50e-12}

# sequencer timing in reference edges after rst_n: start, kick, wait and count
START_EDGE = 3
KICK_EDGE = START_EDGE + 64
KICK_CYCLES = 24
COUNT_WAIT = 8
COUNT_WINDOW = 32
# the count's done flag crosses from the div4 domain a few edges after the window
START_STOP_EDGE = KICK_EDGE + KICK_CYCLES + COUNT_WAIT + COUNT_WINDOW + 12
LOCK_LIMIT_EDGES = 660
AFTER_LOCK = 20

# Registers read in turn, one a cycle, each valid from the edge after its address
STATUS, BAND, COUNT_LOW, COUNT_HIGH = 2, 3, 4, 5
ADDRESSES = (STATUS, BAND, COUNT_LOW, COUNT_HIGH)
ADDRESS_SETTLE = 3e-9

# Each control of the core, the change looked for, and the edge it must come on
CONTROLS = [("bias_en", "rise", START_EDGE), ("preset", "rise", START_EDGE), ("presetb", "fall", START_EDGE),
            ("vco_en", "rise", KICK_EDGE), ("pump_en", "rise", KICK_EDGE), ("kick", "rise", KICK_EDGE),
            ("kick", "fall", KICK_EDGE + KICK_CYCLES)]
# controls of the release and lock, whose edges depend on the search
RELEASE = [("preset", "fall"), ("div4_rstb", "rise"), ("div_rstb", "rise"), ("pfd_rst", "fall")]

START_BAND = 4
STATES = {0: "off", 1: "start", 2: "search", 3: "failed", 4: "release", 5: "acquire", 6: "locked"}
DATA = ["rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7"]
NODES = ["bias_en", "preset", "presetb", "vco_en", "pump_en", "kick", "hold", "pfd_rst", "div_rstb", "div4_rstb"]


def rising_edges(stop):
    """Rising reference edges from the first after rst_n, and every driven edge."""
    edges = []
    time = PERIOD / 2
    while time < stop + PERIOD:
        edges += [time, time + PERIOD / 2]
        time += PERIOD
    return edges


def address_pwl(bit, count, high):
    """reg_addr[bit] as the registers are read in turn, changed after each rising edge."""
    first = int((RESET_NS * 1e-9 - PERIOD / 2) // PERIOD) + 1
    changes = [0]
    level = 0
    for k in range(count):
        address = ADDRESSES[k % len(ADDRESSES)]
        wanted = (address >> bit) & 1
        if wanted != level:
            changes.append(PERIOD / 2 + (first + k - 1) * PERIOD + ADDRESS_SETTLE)
            level = wanted
    return level_pwl(changes, high)


def deck(corner, mode):
    high = corner.vdd
    limit_edges = START_STOP_EDGE if mode == "start" else LOCK_LIMIT_EDGES
    stop = RESET_NS * 1e-9 + (limit_edges + 1) * PERIOD
    columns = " ".join(["v(ref_clk)", "v(xtop.fb)", "v(lock)", "v(cal_fail)", "v(xtop.xcore.vctrl)",
                        *(f"v({name})" for name in DATA), *(f"v(xtop.{name})" for name in NODES), "i(vdda)", "i(vddd)"])
    lines = [f"* torpor_clock from reset at {corner.name}, {corner.temp:g} C, logic co-simulated: {mode}",
             corner.includes("vco", "divider", "charge_pump", "pll_core", "torpor_clock", stdcells=True),
             f".include {COSIM}", "",
             "* core and logic on supplies of their own, the reference buffer on the logic's",
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vdd}", "",
             "* reference through a kit buffer, rst_n rising, registers read in turn, no writes",
             f"vrefsrc refsrc 0 pwl({clock_pwl(rising_edges(stop), high)})",
             "xrefbuf ref_clk refsrc vddd 0 sg13g2_buf_4",
             f"vrst rst_n 0 pwl(0 0 {RESET_NS - 0.05:.3f}n 0 {RESET_NS + 0.05:.3f}n {high:.4g})",
             "vstandby standby 0 0",
             "vwe reg_we 0 0",
             "vwdata wdata 0 0"]
    lines += [f"vaddr{bit} addr{bit} 0 pwl({address_pwl(bit, limit_edges + 2, high)})" for bit in range(4)]
    lines += ["",
              "xtop ref_clk clk_out rst_n standby addr3 addr2 addr1 addr0",
              "+ wdata wdata wdata wdata wdata wdata wdata wdata reg_we",
              "+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 lock cal_fail vdda 0 vddd 0 torpor_clock",
              "xload clk_out 0 cap_cmim w=11.5u l=11.5u", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap"]
    if mode == "lock":
        # pause at lock, then run AFTER_LOCK more cycles for the phase error
        lines += [f"stop when v(lock) > {high / 2:.4g}",
                  f"tran {STEP[mode]:g} {stop:.6e} 0 {STEP[mode]:g}",
                  "let locked_at = time[length(time) - 1]",
                  f"let finish = locked_at + {AFTER_LOCK * PERIOD:.6e}",
                  "delete all",
                  "stop when time > $&finish",
                  "resume"]
    else:
        lines.append(f"tran {STEP[mode]:g} {stop:.6e} 0 {STEP[mode]:g}")
    lines += [f"wrdata top.txt {columns}", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def edge_index(time, first):
    """Rising reference edge after rst_n that time follows, counted from 1."""
    return int((time - PERIOD / 2) // PERIOD) - first + 1


def register_reads(time, wave, rising, high):
    """Each register's value read at mid-cycle, as (edge, address, value)."""
    first = int((RESET_NS * 1e-9 - PERIOD / 2) // PERIOD) + 1
    bits = np.array([wave[f"v({name})"] > high / 2 for name in DATA])
    reads = []
    for edge in rising:
        k = edge_index(edge, first)
        if k < START_EDGE:
            continue
        sample = np.searchsorted(time, edge + PERIOD / 2)
        if sample >= time.size:
            break
        value = int(sum(int(bits[bit, sample]) << bit for bit in range(8)))
        reads.append((k, ADDRESSES[(k - 1) % len(ADDRESSES)], value))
    return reads


def search_counts(reads):
    """Each new count as (edge, count, band counted), from a low byte and the high byte read after it.

    The register reads 0 from reset, so the first count is the first value
    that differs from 0, and a step that repeats the count before it is not
    seen as a step of its own.
    """
    counts, band, low, last = [], None, None, 0
    history = []
    for k, address, value in reads:
        if address == BAND:
            history.append((k, value & 7))
        elif address == COUNT_LOW:
            low = (k, value)
        elif address == COUNT_HIGH and low is not None and k == low[0] + 1:
            count = low[1] + ((value & 3) << 8)
            if count != last:
                # the band in use before the count landed is the band it counted
                searched = [b for edge, b in history if edge < low[0] - 4]
                band = searched[-1] if searched else None
                counts.append((low[0], count, band))
                last = count
    return counts


def model_cold_start(corner):
    """The real-number model's cold start at REFERENCE, fitted to this corner's block runs, and its counts."""
    found = blocks.measure_all(corner)
    values, ups, dns = model.from_blocks(found, corner.vdd, REFERENCE)
    parameters = corner.folder / "torpor_model.params"
    model.write_parameters(parameters, values, found["controls"], found["table"], ups, dns,
                           f"written by benches/top.py from the blocks at {corner.name}, {corner.temp:g} C")
    command = [str(model.BINARY), f"+params={parameters}", "+scenario=cold_start", f"+fref={REFERENCE:.9g}", "+trace=1"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"the model's cold start did not run: {error}") from error
    if result.returncode != 0:
        raise SimulationError(f"the model's cold start exited {result.returncode}")
    figures = model.figures(result.stdout, ["cold_start_us", "band", "band_searches", "cal_fail"])
    landed = [(int(count), int(band)) for count, band in re.findall(r"count (\d+), next band (\d+)", result.stdout)]
    # the first line is the register's reset value; each count was taken in the band before it
    landed = landed[1:]
    counted = [START_BAND] + [band for _, band in landed[:-1]]
    return figures, [(count, band) for (count, _), band in zip(landed, counted)]


def first_change(time, value, level, rising, after=0.0):
    found = measure.crossings(time, value, level, rising)
    found = found[found > after]
    return float(found[0]) if found.size else None


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("start", "lock"):
        raise SimulationError("usage: benches/top.py start|lock")
    corner = Corner()
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM} is missing; make cosim builds it from the flow's routed netlist")
    high = corner.vdd
    _, seconds = run(corner.folder, "top", deck(corner, mode), minutes=240)
    names = ["v(ref_clk)", "v(xtop.fb)", "v(lock)", "v(cal_fail)", "v(xtop.xcore.vctrl)", "i(vdda)", "i(vddd)",
             *(f"v({name})" for name in DATA), *(f"v(xtop.{name})" for name in NODES)]
    time, wave = measure.read_wrdata(corner.folder / "top.txt", names)
    released = RESET_NS * 1e-9
    first = int((released - PERIOD / 2) // PERIOD) + 1
    rising = measure.crossings(time, wave["v(ref_clk)"], high / 2)
    rising = rising[rising > released]

    # controls of the start
    off = 0
    for control, change, expected in CONTROLS:
        at = first_change(time, wave[f"v(xtop.{control})"], high / 2, change == "rise", released)
        if at is None:
            raise SimulationError(f"{control} never made its {change}")
        index = edge_index(at, first)
        print(f"{control}_{change}_edge = {index}")
        print(f"{control}_{change}_ns = {(at - released) * 1e9:.3f}")
        off += index != expected
    print(f"controls_off_edge = {off}")

    # search counts, read from the register port
    reads = register_reads(time, wave, rising, high)
    counts = search_counts(reads)
    if not counts:
        raise SimulationError("no search count was read from the register port")
    for step, (edge, count, band) in enumerate(counts, start=1):
        print(f"count{step}_edge = {edge}")
        print(f"count{step} = {count}")
        print(f"count{step}_band = {band if band is not None else -1}")
    print(f"search_counts = {len(counts)}")
    states = [value >> 4 for _, address, value in reads if address == STATUS]
    print(f"last_state = {states[-1] if states else -1}")

    if mode == "lock":
        lock_at = first_change(time, wave["v(lock)"], high / 2, True, released)
        if lock_at is None:
            print(f"top bench: no lock within {LOCK_LIMIT_EDGES} reference cycles; "
                  f"last state {STATES.get(states[-1] if states else -1, 'unknown')}", file=sys.stderr)
            raise SimulationError("the top level did not lock")
        for control, change in RELEASE:
            at = first_change(time, wave[f"v(xtop.{control})"], high / 2, change == "rise", released + KICK_EDGE * PERIOD)
            print(f"{control}_{change}_edge = {edge_index(at, first) if at is not None else -1}")
        bands = [value & 7 for _, address, value in reads if address == BAND]
        print(f"band_chosen = {bands[-1]}")
        print(f"lock_edge = {edge_index(lock_at, first)}")
        print(f"lock_us = {(lock_at - released) * 1e6:.3f}")
        feedback = measure.crossings(time, wave["v(xtop.fb)"], high / 2)
        window = measure.edges_between(rising, lock_at, time[-1] - PERIOD / 2)
        errors = measure.phase_errors(rising, feedback, window[0], window[-1] + PERIOD / 4)
        print(f"phase_error_cycles = {errors.size}")
        print(f"static_phase_error_ps = {measure.mean(errors) * 1e12:.2f}")
        print(f"phase_error_spread_ps = {measure.spread(errors) * 1e12:.2f}")
        print(f"vctrl_locked_v = {float(wave['v(xtop.xcore.vctrl)'][-1]):.4f}")
        print(f"cal_fail_peak_v = {float(np.max(wave['v(cal_fail)'])):.4f}")

        # the model's cold start at the same corner and reference
        cold, modelled = model_cold_start(corner)
        for step, (count, band) in enumerate(modelled, start=1):
            print(f"model_count{step} = {count}")
            print(f"model_count{step}_band = {band}")
        print(f"model_band = {cold['band']:.0f}")
        print(f"model_cold_start_us = {cold['cold_start_us']:.3f}")
        print(f"band_as_model = {int(cold['band'] == bands[-1])}")
        print(f"lock_against_model_pct = {((lock_at - released) * 1e6 / cold['cold_start_us'] - 1) * 100:.2f}")

    print(f"core_current_ua = {-measure.average(time, wave['i(vdda)'], released + 10 * PERIOD, time[-1]) * 1e6:.2f}")
    print(f"top_cpu_s = {seconds:.0f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {seconds + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
