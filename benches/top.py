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
# python3 benches/top.py relock   lock, standby, the wake and lock again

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
STEP = {"start": 100e-12, "lock": 50e-12, "relock": 50e-12}

# sequencer timing in reference edges after rst_n: start, kick, wait and count
START_EDGE = 3
KICK_EDGE = START_EDGE + 64
KICK_CYCLES = 24
COUNT_WAIT = 8
COUNT_WINDOW = 32
COUNT_TARGET = 256
# the count's done flag crosses from the div4 domain a few edges after the window
START_STOP_EDGE = KICK_EDGE + KICK_CYCLES + COUNT_WAIT + COUNT_WINDOW + 12
LOCK_LIMIT_EDGES = 660
AFTER_LOCK = 20

# relock: cycles held in lock, then in standby (5 us); the relock gets the cold start's limit
LOCKED_CYCLES = 8
STANDBY_CYCLES = 150
SLEEP_RAMP = 100e-12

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
STATES = {0: "off", 1: "start", 2: "search", 3: "failed", 4: "release", 5: "acquire", 6: "locked",
          7: "standby", 8: "wake", 9: "preset"}
SEARCH, STANDBY, WAKE, PRESET = 2, 7, 8, 9
DATA = ["rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7"]
NODES = ["bias_en", "preset", "presetb", "vco_en", "pump_en", "kick", "hold", "pfd_rst", "div_rstb", "div4_rstb"]
ADDRESS_NODES = ["addr0", "addr1", "addr2", "addr3"]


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


def total_edges(mode):
    """Reference cycles after rst_n that bound the run."""
    if mode == "start":
        return START_STOP_EDGE
    if mode == "lock":
        return LOCK_LIMIT_EDGES
    return 2 * LOCK_LIMIT_EDGES + LOCKED_CYCLES + STANDBY_CYCLES + AFTER_LOCK + 2


def relock_columns():
    return ["v(standby)", "v(xtop.xcore.vcref)", *(f"v({name})" for name in ADDRESS_NODES)]


def sleep_sources(high):
    """standby and the read address, both set from the control section once lock is seen.

    vsleep and vwake hold standby's rise and fall in microseconds and start
    beyond the run. The address is held at the status register in standby,
    so that the clock gate shuts as it would with the port idle.
    """
    window = f"min(max((time - v(sleep_us) * 1e-6) / {SLEEP_RAMP:g}, 0), 1) * min(max((v(wake_us) * 1e-6 - time) / {SLEEP_RAMP:g}, 0), 1)"
    lines = ["vsleep sleep_us 0 1e6",
             "vwake wake_us 0 1e6",
             f"bstandby standby 0 v = {high:.4g} * {window}"]
    for bit in range(4):
        held = (STATUS >> bit) & 1
        lines.append(f"baddr{bit} addr{bit} 0 v = v(turn{bit}) + ({held * high:.4g} - v(turn{bit})) * v(standby) / {high:.4g}")
    return lines


def relock_control(high):
    """Pause at lock, set standby's edges from it, then run to the wake, to lock again and beyond."""
    released = RESET_NS * 1e-9
    lock_limit = released + (LOCK_LIMIT_EDGES + 1) * PERIOD
    return [f"stop when v(lock) > {high / 2:.4g}",
            f"stop when time > {lock_limit:.6e}",
            f"tran {STEP['relock']:g} {released + (total_edges('relock') + 1) * PERIOD:.6e} 0 {STEP['relock']:g}",
            "rusage time",
            "let locked_at = time[length(time) - 1]",
            f"if locked_at < {lock_limit - PERIOD / 2:.6e}",
            # standby on a falling reference edge, as far from the sampling edges as it can be
            f"  let sleep_at = (floor((locked_at - {PERIOD / 2:.6e}) / {PERIOD:.6e}) + {1 + LOCKED_CYCLES}) * {PERIOD:.6e}",
            f"  let wake_at = sleep_at + {STANDBY_CYCLES * PERIOD:.6e}",
            f"  let give_up = wake_at + {(LOCK_LIMIT_EDGES + 1) * PERIOD:.6e}",
            "  let sleep_us = sleep_at * 1e6",
            "  let wake_us = wake_at * 1e6",
            "  alter vsleep dc = $&sleep_us",
            "  alter vwake dc = $&wake_us",
            "  delete all",
            "  stop when time > $&wake_at",
            "  resume",
            "  rusage time",
            "  delete all",
            f"  stop when v(lock) > {high / 2:.4g}",
            "  stop when time > $&give_up",
            "  resume",
            "  rusage time",
            "  let relocked_at = time[length(time) - 1]",
            "  if relocked_at < give_up",
            f"    let finish = relocked_at + {AFTER_LOCK * PERIOD:.6e}",
            "    delete all",
            "    stop when time > $&finish",
            "    resume",
            "    rusage time",
            "  end",
            "end"]


def deck(corner, mode):
    high = corner.vdd
    limit_edges = total_edges(mode)
    stop = RESET_NS * 1e-9 + (limit_edges + 1) * PERIOD
    columns = " ".join(["v(ref_clk)", "v(xtop.fb)", "v(lock)", "v(cal_fail)", "v(xtop.xcore.vctrl)",
                        *(f"v({name})" for name in DATA), *(f"v(xtop.{name})" for name in NODES), "i(vdda)", "i(vddd)",
                        *(relock_columns() if mode == "relock" else [])])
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
             "vwe reg_we 0 0",
             "vwdata wdata 0 0"]
    if mode == "relock":
        lines += [f"vturn{bit} turn{bit} 0 pwl({address_pwl(bit, limit_edges + 2, high)})" for bit in range(4)]
        lines += sleep_sources(high)
    else:
        lines.append("vstandby standby 0 0")
        lines += [f"vaddr{bit} addr{bit} 0 pwl({address_pwl(bit, limit_edges + 2, high)})" for bit in range(4)]
    lines += ["",
              "xtop ref_clk clk_out rst_n standby addr3 addr2 addr1 addr0",
              "+ wdata wdata wdata wdata wdata wdata wdata wdata reg_we",
              "+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 lock cal_fail vdda 0 vddd 0 torpor_clock",
              "xload clk_out 0 cap_cmim w=11.5u l=11.5u", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap"]
    if mode == "relock":
        lines += relock_control(high)
    elif mode == "lock":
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


def sampled_reads(time, wave, rising, high):
    """Each register's value read at mid-cycle, with the address taken from the port before the edge."""
    first = int((RESET_NS * 1e-9 - PERIOD / 2) // PERIOD) + 1
    bits = np.array([wave[f"v({name})"] > high / 2 for name in DATA])
    address_bits = np.array([wave[f"v({name})"] > high / 2 for name in ADDRESS_NODES])
    reads = []
    for edge in rising:
        k = edge_index(edge, first)
        if k < START_EDGE:
            continue
        before = np.searchsorted(time, edge - PERIOD / 4)
        sample = np.searchsorted(time, edge + PERIOD / 2)
        if sample >= time.size:
            break
        address = int(sum(int(address_bits[bit, before]) << bit for bit in range(4)))
        value = int(sum(int(bits[bit, sample]) << bit for bit in range(8)))
        reads.append((k, address, value))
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


def wake_check(reads, woken):
    """The wake check's count and the state it led to, from the reads after edge woken.

    The count register takes the wake count on the edge on which the state
    leaves wake, so the first count read after a status read that shows the
    next state holds it. None when the check never ended in the reads.
    """
    checking, decided, low = False, None, None
    for k, address, value in reads:
        if k <= woken:
            continue
        if address == STATUS and decided is None:
            state = value >> 4
            if state == WAKE:
                checking = True
            elif checking:
                decided = (k, state)
        elif decided is not None and address == COUNT_LOW and k > decided[0]:
            low = (k, value)
        elif decided is not None and address == COUNT_HIGH and low is not None and k == low[0] + 1:
            return low[1] + ((value & 3) << 8), decided[1]
    return None


def edges_after(rising, start, at):
    """Rising reference edges after start up to and including the one that at follows."""
    return int(np.count_nonzero((rising > start) & (rising <= at)))


def control_changes(time, wave, high, rising, start, stop):
    """First rise and fall of each core control between start and stop, as (name, edge after start, ns)."""
    changes = []
    for name in NODES:
        for change in ("rise", "fall"):
            at = first_change(time, wave[f"v(xtop.{name})"], high / 2, change == "rise", start)
            if at is not None and at < stop:
                changes.append((f"{name}_{change}", edges_after(rising, start, at), (at - start) * 1e9))
    return sorted(changes, key=lambda change: change[2])


def analysis_seconds(log):
    """Cumulative analysis seconds at each pause of the run, as ngspice's rusage prints them."""
    marks = []
    for word in re.findall(r"Total analysis time \(seconds\) = (\S+)", log):
        try:
            marks.append(float(word))
        except ValueError as error:
            raise measure.MeasureError(f"ngspice printed an analysis time of {word!r}") from error
    if any(later < earlier for earlier, later in zip(marks, marks[1:])):
        raise measure.MeasureError("the analysis times printed at the pauses run backwards")
    return marks


def model_parameters(corner):
    """The model's parameter file, fitted to this corner's block runs."""
    found = blocks.measure_all(corner)
    values, ups, dns = model.from_blocks(found, corner.vdd, REFERENCE)
    parameters = corner.folder / "torpor_model.params"
    model.write_parameters(parameters, values, found["controls"], found["table"], ups, dns,
                           f"written by benches/top.py from the blocks at {corner.name}, {corner.temp:g} C")
    return parameters


def model_cold_start(parameters):
    """The real-number model's cold start at REFERENCE, and its counts."""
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


def model_relock(parameters, standby_us):
    """The model's relock at REFERENCE after standby_us of standby, entered 32 cycles after its cold start locks."""
    names = ["relock_us", "relock_band_searches", "wake_check_count", "droop_mv", "wake_vctrl", "wake_error_pct"]
    try:
        figures, _ = model.run(parameters, "relock", names, fref=REFERENCE, standby_us=standby_us)
    except model.ModelError as error:
        raise SimulationError(f"the model's relock did not run: {error}") from error
    return figures


def first_change(time, value, level, rising, after=0.0):
    found = measure.crossings(time, value, level, rising)
    found = found[found > after]
    return float(found[0]) if found.size else None


def report_relock(time, wave, high, rising, reads, first, log, parameters):
    """Standby, the wake check and the relock after the first lock, against the model's relock."""
    sleep_at = first_change(time, wave["v(standby)"], high / 2, True)
    wake_at = first_change(time, wave["v(standby)"], high / 2, False, sleep_at or 0.0)
    if sleep_at is None or wake_at is None:
        raise SimulationError("standby never rose and fell after the lock")
    print(f"standby_rise_us = {(sleep_at - RESET_NS * 1e-9) * 1e6:.3f}")
    print(f"standby_cycles = {edges_after(rising, sleep_at, wake_at)}")

    # controls into standby and out of it, in reference edges after standby's edge
    for prefix, start, stop in (("standby", sleep_at, wake_at), ("wake", wake_at, time[-1])):
        for name, edges, nanoseconds in control_changes(time, wave, high, rising, start, stop):
            print(f"{prefix}_{name}_edge = {edges}")
            print(f"{prefix}_{name}_ns = {nanoseconds:.3f}")
    lock_fall = first_change(time, wave["v(lock)"], high / 2, False, sleep_at)
    print(f"standby_lock_fall_edge = {edges_after(rising, sleep_at, lock_fall) if lock_fall and lock_fall < wake_at else -1}")

    # filter droop over the hold, from two edges into standby as the model takes it
    into = measure.edges_between(rising, sleep_at, wake_at)
    if into.size < 2:
        raise SimulationError("standby ended within two reference edges")
    for node in ("vctrl", "vcref"):
        held = float(np.interp(into[1], time, wave[f"v(xtop.xcore.{node})"]))
        woken = float(np.interp(wake_at, time, wave[f"v(xtop.xcore.{node})"]))
        print(f"{node}_standby_v = {held:.6f}")
        print(f"{node}_wake_v = {woken:.6f}")
        print(f"{node}_droop_mv = {(woken - held) * 1e3:.3f}")
    hold_start = into[min(10, into.size - 1)]
    print(f"standby_core_current_ua = {-measure.average(time, wave['i(vdda)'], hold_start, wake_at) * 1e6:.3f}")

    # the wake check, from the status and count registers
    statuses = [(k, value) for k, address, value in reads if address == STATUS]
    asleep = [value >> 4 for k, value in statuses if edge_index(sleep_at, first) + 4 < k <= edge_index(wake_at, first)]
    print(f"standby_state = {asleep[-1] if asleep else -1}")
    woken_edge = edge_index(wake_at, first)
    check = wake_check(reads, woken_edge)
    if check is None:
        raise SimulationError("the wake check's count was never read after the wake")
    wake_count, next_state = check
    print(f"wake_count = {wake_count}")
    print(f"wake_error_counts = {wake_count - COUNT_TARGET}")
    print(f"wake_next_state = {next_state}")
    after = [value >> 4 for k, value in statuses if k > woken_edge]
    searched = int(next_state == PRESET or SEARCH in after or PRESET in after)
    print(f"wake_band_search = {searched}")
    bands_before = [value & 7 for k, address, value in reads if address == BAND and k <= woken_edge]
    bands_after = [value & 7 for k, address, value in reads if address == BAND and k > woken_edge]
    print(f"wake_band = {bands_after[-1] if bands_after else -1}")
    print(f"band_kept = {int(bool(bands_before) and bool(bands_after) and set(bands_after) == {bands_before[-1]})}")

    relock_at = first_change(time, wave["v(lock)"], high / 2, True, wake_at)
    if relock_at is None:
        print(f"top bench: no lock within {LOCK_LIMIT_EDGES} reference cycles of the wake; "
              f"last state {STATES.get(after[-1] if after else -1, 'unknown')}", file=sys.stderr)
        raise SimulationError("the top level did not lock again after the wake")
    relock_us = (relock_at - wake_at) * 1e6
    print(f"relock_edge = {edges_after(rising, wake_at, relock_at)}")
    print(f"relock_us = {relock_us:.3f}")

    # phase error from the relock to the end of the run
    feedback = measure.crossings(time, wave["v(xtop.fb)"], high / 2)
    window = measure.edges_between(rising, relock_at, time[-1] - PERIOD / 2)
    errors = measure.phase_errors(rising, feedback, window[0], window[-1] + PERIOD / 4)
    print(f"relock_phase_error_cycles = {errors.size}")
    print(f"relock_static_phase_error_ps = {measure.mean(errors) * 1e12:.2f}")
    print(f"relock_phase_error_spread_ps = {measure.spread(errors) * 1e12:.2f}")
    print(f"vctrl_relocked_v = {float(wave['v(xtop.xcore.vctrl)'][-1]):.4f}")

    # analysis seconds to lock, through the hold, to the relock and to the end
    marks = analysis_seconds(log)
    for label, before, at in zip(("lock", "standby", "relock", "after"), [0.0] + marks, marks):
        print(f"{label}_analysis_s = {at - before:.0f}")

    # the model's relock after the same hold
    modelled = model_relock(parameters, STANDBY_CYCLES * PERIOD * 1e6)
    print(f"model_relock_us = {modelled['relock_us']:.3f}")
    print(f"model_wake_count = {modelled['wake_check_count']:.0f}")
    print(f"model_relock_band_searches = {modelled['relock_band_searches']:.0f}")
    print(f"model_droop_mv = {modelled['droop_mv']:.3f}")
    print(f"model_wake_vctrl_v = {modelled['wake_vctrl']:.6f}")
    print(f"model_wake_error_pct = {modelled['wake_error_pct']:.4f}")
    print(f"relock_against_model_pct = {(relock_us / modelled['relock_us'] - 1) * 100:.2f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("start", "lock", "relock"):
        raise SimulationError("usage: benches/top.py start|lock|relock")
    corner = Corner()
    if not COSIM.is_file():
        raise SimulationError(f"{COSIM} is missing; make cosim builds it from the flow's routed netlist")
    high = corner.vdd
    log, seconds = run(corner.folder, "top", deck(corner, mode), minutes=240 if mode != "relock" else 600)
    names = ["v(ref_clk)", "v(xtop.fb)", "v(lock)", "v(cal_fail)", "v(xtop.xcore.vctrl)", "i(vdda)", "i(vddd)",
             *(f"v({name})" for name in DATA), *(f"v(xtop.{name})" for name in NODES),
             *(relock_columns() if mode == "relock" else [])]
    time, wave = measure.read_wrdata(corner.folder / "top.txt", names)
    released = RESET_NS * 1e-9
    first = int((released - PERIOD / 2) // PERIOD) + 1
    rising = measure.crossings(time, wave["v(ref_clk)"], high / 2)
    rising = rising[rising > released]

    # the relock run's first lock ends where standby rises
    settled = time[-1]
    if mode == "relock":
        sleep_at = first_change(time, wave["v(standby)"], high / 2, True)
        settled = sleep_at if sleep_at is not None else time[-1]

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
    if mode == "relock":
        reads = sampled_reads(time, wave, rising, high)
    else:
        reads = register_reads(time, wave, rising, high)
    counts = search_counts([read for read in reads if read[0] <= edge_index(settled, first)])
    if not counts:
        raise SimulationError("no search count was read from the register port")
    for step, (edge, count, band) in enumerate(counts, start=1):
        print(f"count{step}_edge = {edge}")
        print(f"count{step} = {count}")
        print(f"count{step}_band = {band if band is not None else -1}")
    print(f"search_counts = {len(counts)}")
    states = [value >> 4 for k, address, value in reads if address == STATUS and k <= edge_index(settled, first)]
    print(f"last_state = {states[-1] if states else -1}")

    if mode in ("lock", "relock"):
        lock_at = first_change(time, wave["v(lock)"], high / 2, True, released)
        if lock_at is None or lock_at > settled:
            print(f"top bench: no lock within {LOCK_LIMIT_EDGES} reference cycles; "
                  f"last state {STATES.get(states[-1] if states else -1, 'unknown')}", file=sys.stderr)
            raise SimulationError("the top level did not lock")
        for control, change in RELEASE:
            at = first_change(time, wave[f"v(xtop.{control})"], high / 2, change == "rise", released + KICK_EDGE * PERIOD)
            print(f"{control}_{change}_edge = {edge_index(at, first) if at is not None else -1}")
        bands = [value & 7 for k, address, value in reads if address == BAND and k <= edge_index(settled, first)]
        print(f"band_chosen = {bands[-1]}")
        print(f"lock_edge = {edge_index(lock_at, first)}")
        print(f"lock_us = {(lock_at - released) * 1e6:.3f}")
        feedback = measure.crossings(time, wave["v(xtop.fb)"], high / 2)
        window = measure.edges_between(rising, lock_at, settled - PERIOD / 2)
        errors = measure.phase_errors(rising, feedback, window[0], window[-1] + PERIOD / 4)
        print(f"phase_error_cycles = {errors.size}")
        print(f"static_phase_error_ps = {measure.mean(errors) * 1e12:.2f}")
        print(f"phase_error_spread_ps = {measure.spread(errors) * 1e12:.2f}")
        print(f"vctrl_locked_v = {float(np.interp(settled, time, wave['v(xtop.xcore.vctrl)'])):.4f}")
        print(f"cal_fail_peak_v = {float(np.max(wave['v(cal_fail)'])):.4f}")

        # the model's cold start at the same corner and reference
        parameters = model_parameters(corner)
        cold, modelled = model_cold_start(parameters)
        for step, (count, band) in enumerate(modelled, start=1):
            print(f"model_count{step} = {count}")
            print(f"model_count{step}_band = {band}")
        print(f"model_band = {cold['band']:.0f}")
        print(f"model_cold_start_us = {cold['cold_start_us']:.3f}")
        print(f"band_as_model = {int(cold['band'] == bands[-1])}")
        print(f"lock_against_model_pct = {((lock_at - released) * 1e6 / cold['cold_start_us'] - 1) * 100:.2f}")

    if mode == "relock":
        report_relock(time, wave, high, rising, reads, first, log, parameters)

    if mode != "relock":
        print(f"core_current_ua = {-measure.average(time, wave['i(vdda)'], released + 10 * PERIOD, time[-1]) * 1e6:.2f}")
    print(f"top_cpu_s = {seconds:.0f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {seconds + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
