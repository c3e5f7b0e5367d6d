# ------------------------------------------------------------------------------
# model.py    parameter file and runs of the real-number model
# ------------------------------------------------------------------------------

import math
import re
import resource
import subprocess
from pathlib import Path

from torpor import blocks

ROOT   = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "torpor_model"
BANDS  = 8

SCALARS = ["vdd", "vmid", "divide", "pfd_reset", "r1", "c1", "c2", "leak_vctrl", "leak_vcref",
           "bias_pole", "bias_start", "ring_start", "preset_tau"]
WAKE    = ["wake_error", "wake_hold"]
SIGNED  = {"leak_vctrl", "leak_vcref", "wake_error"}
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameter_lines(values, controls, table, icp_up, icp_dn):
    """Lines of the parameter file, checked for every name and value the model reads."""
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    if len(table) != BANDS or len(icp_up) != BANDS or len(icp_dn) != BANDS:
        raise ModelError(f"the band table and the pump currents need {BANDS} bands")
    if len(controls) < 2 or any(later <= earlier for earlier, later in zip(controls, controls[1:])):
        raise ModelError("control points must be at least two and ascend")
    if any(len(row) != len(controls) for row in table):
        raise ModelError("every band needs one frequency for each control point")

    given = [name for name in WAKE if name in values]
    if given and len(given) < len(WAKE):
        raise ModelError(f"parameters missing: {', '.join(name for name in WAKE if name not in values)}")
    rows = [(name, values[name]) for name in SCALARS + given]
    rows += [("points", len(controls))]
    rows += [(f"vctrl_{index}", vctrl) for index, vctrl in enumerate(controls)]
    rows += [(f"freq_{band}_{index}", frequency) for band, row in enumerate(table) for index, frequency in enumerate(row)]
    rows += [(f"icp_up_{band}", current) for band, current in enumerate(icp_up)]
    rows += [(f"icp_dn_{band}", current) for band, current in enumerate(icp_dn)]

    lines = []
    for name, value in rows:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        if name.startswith("freq_") and value < 0:
            raise ModelError(f"parameter {name} is negative")
        if not name.startswith("freq_") and name not in SIGNED and value <= 0:
            raise ModelError(f"parameter {name} must be positive, not {value!r}")
        lines.append(f"{name} {value:.9g}")
    return lines


def from_blocks(found, vdd, reference=20e6):
    """Scalars and each band's pump currents from a corner's block runs.

    A band's currents are taken at its lock point for the reference, or at
    vdd/2 where it has none.
    """
    ups, dns = [], []
    for band in blocks.BANDS:
        vctrl = blocks.lock_voltage(found["controls"], found["table"][band], blocks.DIVIDE * reference)
        vctrl = vdd / 2 if vctrl is None else vctrl
        ups.append(blocks.interpolate(found["controls"], found["icp_up"][band], vctrl))
        dns.append(blocks.interpolate(found["controls"], found["icp_dn"][band], vctrl))
    values = {name: found[name] for name in SCALARS if name in found}
    values.update(vdd=vdd, divide=blocks.DIVIDE, c2=found["c2_core"], wake_error=found["wake_error"],
                  wake_hold=(blocks.WAKE_SETTLE + blocks.WAKE_WINDOW) / reference)
    return values, ups, dns


def write_parameters(path, values, controls, table, icp_up, icp_dn, title):
    lines = parameter_lines(values, controls, table, icp_up, icp_dn)
    Path(path).write_text(f"# {title}\n" + "\n".join(lines) + "\n")


def read_parameters(path):
    """name -> value of a parameter file; a duplicated, unnumbered or malformed line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, word = words
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(word)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {word!r} is not a number") from error
    missing = [name for name in SCALARS + ["points"] if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(text, expected):
    """name = number lines of the model's output; every expected name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise ModelError(f"the model printed {name} = {word!r}, which is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"the model printed {name} = {word}")
        if name in found:
            raise ModelError(f"the model printed {name} twice")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def run(parameters, scenario, expected, binary=BINARY, timeout=600, **plusargs):
    """Run one scenario; returns its figures and the CPU seconds it took."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"the model binary {binary} is missing (build it with make model)")
    command = [str(binary), f"+params={parameters}", f"+scenario={scenario}"]
    command += [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}" for name, value in plusargs.items()]
    before = child_seconds()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{scenario} ran past {timeout} s") from error
    except OSError as error:
        raise ModelError(f"cannot start {binary}: {error}") from error
    seconds = child_seconds() - before
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()[-3:]
        raise ModelError(f"{scenario} exited {result.returncode}: {' / '.join(message)}")
    return figures(result.stdout, expected), seconds


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
