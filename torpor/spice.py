# ------------------------------------------------------------------------------
# spice.py    deck writing and ngspice runs for the benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(Exception):
    pass


def netlist_source(path):
    """Which cells of a sign-off netlist are extracted layouts, in words."""
    if not path or not Path(path).is_file():
        return "schematic"
    drawn = sorted(re.findall(r"(?m)^\*\s*(\S+), extracted\b", Path(path).read_text()))
    if not drawn:
        return "schematic"
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"schematic, with {names} extracted"


class Corner:
    """The sign-off corner a command bench runs at, from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by the sign-off command: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self, *levels, stdcells=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if stdcells:
            lines.append(f".include {STDCELLS}")
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels if level not in defined]
        return "\n".join(lines)


def run(folder, name, text, minutes=30):
    """Run one deck in batch; returns the log and the CPU seconds it took.

    The CPU time is the child's own, so runs made side by side from threads
    each count only themselves.
    """
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    errors = Path(folder) / f"{name}.stderr"
    with open(log, "w") as standard, open(errors, "w") as diagnostic:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=standard, stderr=diagnostic)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace") + errors.read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    log.write_text(output + f"\ndeck_cpu_s = {seconds:.1f}\n")
    errors.unlink()
    if process.returncode == -9:
        raise SimulationError(f"{deck} ran past {minutes} minutes or was killed")
    fatal = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if process.returncode != 0 or fatal:
        raise SimulationError(f"{deck} failed (exit {process.returncode}): {'; '.join(fatal[:3]) or 'see ' + str(log)}")
    return output, seconds


def clock_pwl(edges, high, rise=100e-12):
    """PWL points of a clock that goes high at each even edge and low at each odd one."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, edge in enumerate(edges):
        target = high if index % 2 == 0 else 0.0
        points.append((edge - rise / 2, level))
        points.append((edge + rise / 2, target))
        level = target
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def level_pwl(changes, high, rise=100e-12):
    """PWL points of a control that starts at changes[0] (0 or 1) and toggles at each later time."""
    start, *times = changes
    level = high * start
    points = [(0.0, level)]
    for time in times:
        target = high - level
        points.append((time - rise / 2, level))
        points.append((time + rise / 2, target))
        level = target
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def final_state(path, required):
    """Node voltages at the last point of an ascii raw file, which must hold the required node; device-internal nodes are left out."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{Path(path).name} is not an ascii raw file: {error}") from error
    names = [line.split()[1] for line in lines[names_at:names_at + count]]
    kinds = [line.split()[2] for line in lines[names_at:names_at + count]]
    numbers = [float(word) for line in lines[values_at:] for word in line.split()]
    if len(numbers) != points * (count + 1):
        raise SimulationError(f"{Path(path).name} holds {len(numbers)} numbers for {points} points of {count} variables")
    final = numbers[-count:]
    state = {}
    for name, kind, value in zip(names, kinds, final):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            state[name[2:-1]] = value
    if required not in state:
        raise SimulationError(f"{Path(path).name} holds no {required}")
    return state
