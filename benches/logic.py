# ------------------------------------------------------------------------------
# logic.py    torpor_ctrl on the block models, and its reset test
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from torpor import bands, logic_results  # noqa: E402

RTL = ["rtl/torpor_ctrl_pkg.sv", "rtl/torpor_delay_line.sv", "rtl/torpor_clock_gate.sv", "rtl/torpor_sync.sv",
       "rtl/torpor_counter.sv", "rtl/torpor_release.sv", "rtl/torpor_watchdog.sv", "rtl/torpor_ctrl.sv"]
MODEL = ["model/torpor_model_pkg.sv", "model/torpor_bias_model.sv", "model/torpor_pfd_model.sv",
         "model/torpor_pump_model.sv", "model/torpor_vco_model.sv", "model/torpor_toggle_model.sv",
         "model/torpor_divider_model.sv", "model/torpor_core_model.sv", "model/torpor_reference_model.sv",
         "model/torpor_system.sv"]
TESTBENCH = "tests/logic/torpor_logic_tb.sv"
RESET_TESTBENCH = "tests/logic/torpor_reset_tb.sv"
CORNERS = ["typical", "slow", "fast"]
NOMINAL = ROOT / "tests/cases/loop_nominal.txt"

WAKE_CASES = [f"wake_offset_{sign}{value}" for value in (230, 305, 320) for sign in ("plus_", "minus_")]
SEARCH_CASES = [name for name in WAKE_CASES if not name.endswith("230")]
REFERENCES_MHZ = (20, 25, 30)


def jump_cases(mhz):
    return [f"jump_{mhz}mhz_{sign}{percent}" for percent, sign in ((3, "plus_"), (3, "minus_"), (10, "plus_"), (10, "minus_"))]


def search_stop_cases(mhz):
    return [f"search_stop_{mhz}mhz_step{step}_{stop}ns" for stop in (200, 1000) for step in range(4)]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, what, minutes=20):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        fail(f"{what}: {error}")
    except subprocess.TimeoutExpired:
        fail(f"{what} ran past {minutes} minutes")
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        fail(f"{what} exited with {result.returncode}")
    return result.stdout


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def read_table(corner):
    path = ROOT / f"tests/cases/bands_{corner}.txt"
    values = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    for line in lines:
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    points = int(values["points"])
    voltages = [values[f"vctrl_{k}"] for k in range(points)]
    table = [[values[f"freq_{b}_{k}"] for k in range(points)] for b in range(bands.BANDS)]
    return voltages, table


def write_params(folder, name, voltages, table):
    text = NOMINAL.read_text() + "\n" + "\n".join(bands.parameter_lines(voltages, table)) + "\n"
    path = folder / f"params_{name}.txt"
    path.write_text(text)
    return path


def interpolate(voltages, row, vctrl):
    for k in range(len(voltages) - 1):
        if voltages[k] <= vctrl <= voltages[k + 1]:
            weight = (vctrl - voltages[k]) / (voltages[k + 1] - voltages[k])
            return row[k] + weight * (row[k + 1] - row[k])
    raise ValueError(f"{vctrl} V is outside the table")


def dead_beyond(voltages, table, vmid):
    """Every band stops 20 mV below vmid, and the reference puts the lock point past that."""
    dead = vmid - 0.02
    new_voltages = [voltages[0], dead - 0.001, dead] + [v for v in voltages if v > dead]
    new_table = []
    for row in table:
        new_table.append([0.0, 0.0, interpolate(voltages, row, dead)] +
                         [f for v, f in zip(voltages, row) if v > dead])
    band = min(range(bands.BANDS), key=lambda b: abs(interpolate(voltages, table[b], vmid) - 400e6))
    reference = 1.04 * interpolate(voltages, table[band], vmid) / 16
    return new_voltages, new_table, reference


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    sources = [str(ROOT / name) for name in RTL + MODEL + [TESTBENCH]]
    run(["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
         "-Wno-style", "-CFLAGS", "-O1", f"-I{ROOT / 'model'}", "--Mdir", str(folder / "obj"),
         "--top-module", "torpor_logic_tb", "-o", str(folder / "torpor_logic_tb"), *sources], folder, "build")

    # parameter files
    vmid = 0.6
    params = {}
    for corner in CORNERS:
        voltages, table = read_table(corner)
        params[corner] = write_params(folder, corner, voltages, table)
    voltages, table = read_table("typical")
    params["dead"] = write_params(folder, "dead", voltages, [[0.0] * len(voltages) for _ in table])
    dead_voltages, dead_table, dead_reference = dead_beyond(voltages, table, vmid)
    params["dead_beyond"] = write_params(folder, "dead_beyond", dead_voltages, dead_table)
    lowest = min(min(row) for row in table)
    highest = max(max(row) for row in table)

    runs = [("typical", "cold_start", 20e6, ["cold_start_20mhz"]),
            ("typical", "cold_start", 25e6, ["cold_start_25mhz"]),
            ("typical", "cold_start", 30e6, ["cold_start_30mhz"]),
            *[(corner, "sweep", 25e6, [f"sweep_{corner}"]) for corner in CORNERS],
            ("typical", "outside_low", 0.8 * lowest / 16, ["outside_low"]),
            ("typical", "outside_high", 1.2 * highest / 16, ["outside_high"]),
            ("dead", "dead_ring", 25e6, ["dead_ring"]),
            ("typical", "reference_stop", 25e6, ["reference_stop"]),
            ("typical", "wake_offsets", 20e6, WAKE_CASES),
            ("typical", "standby_cycles", 25e6, ["standby_cycles"]),
            ("typical", "standby_mid_search", 25e6, ["standby_mid_search"]),
            ("typical", "standby_mid_wake_check", 25e6, ["standby_mid_wake_check"]),
            ("dead_beyond", "dead_beyond", dead_reference, ["dead_beyond"]),
            ("typical", "release_phase", 30e6, ["release_phase"]),
            ("typical", "registers", 25e6, ["registers"]),
            *[("typical", "reference_jumps", mhz * 1e6, jump_cases(mhz)) for mhz in REFERENCES_MHZ],
            *[("typical", "search_stops", mhz * 1e6, search_stop_cases(mhz)) for mhz in REFERENCES_MHZ],
            ("typical", "recal_with_standby", 25e6, ["recal_with_standby"]),
            ("typical", "recal_in_standby", 25e6, ["recal_in_standby"]),
            ("typical", "cal_fail_cleared", 0.8 * lowest / 16, ["cal_fail_cleared"]),
            ("typical", "reset_async", 25e6, ["reset_async"]),
            ("typical", "standby_clock_gate", 25e6, ["standby_clock_gate"]),
            ("typical", "standby_readback", 25e6, ["standby_readback"]),
            ("typical", "reset_in_standby", 25e6, ["reset_in_standby"]),
            ("typical", "enable_in_standby", 25e6, ["enable_in_standby"]),
            ("typical", "standby_anywhere", 25e6, ["standby_anywhere"])]

    verdicts, misses, figures = {}, [], {}
    for table_name, case, reference, expected in runs:
        corner = table_name if table_name in CORNERS else "typical"
        output = run([str(folder / "torpor_logic_tb"), f"+params={params[table_name]}", f"+case={case}",
                      f"+fref={reference:.6e}", f"+corner={corner}"], folder, f"run_{expected[0]}")
        try:
            run_verdicts, run_misses, run_figures = logic_results.parse_run(output, expected)
        except logic_results.LogicError as error:
            fail(f"case {case}: {error}")
        verdicts.update(run_verdicts)
        misses += run_misses
        figures.update(run_figures)

    # reset test in Icarus
    reset_sources = [str(ROOT / name) for name in RTL + [RESET_TESTBENCH]]
    run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), *reset_sources], folder, "reset_build")
    try:
        unknowns = logic_results.parse_reset(run(["vvp", "-n", str(folder / "reset.vvp")], folder, "reset_run"))
    except logic_results.LogicError as error:
        fail(f"reset test: {error}")

    # report
    for name, what in misses:
        print(f"miss in {name}: {what}")
    failed = [name for name, passed in verdicts.items() if not passed]
    for name in failed:
        print(f"failed case: {name}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.0f}")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {len(failed)}")
    print(f"wake_missed_searches = {len([name for name in failed if name in SEARCH_CASES])}")
    print(f"wake_needless_searches = {len([name for name in failed if name in WAKE_CASES and name not in SEARCH_CASES])}")
    print(f"reset_unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
