# ------------------------------------------------------------------------------
# merge_fingers.py    parallel fingers of an extracted cell as one device
# ------------------------------------------------------------------------------
#
# Magic writes every finger of a drawn transistor as a device of its own, and
# ngspice evaluates each one. Fingers with the same four nets and the same w,
# l and model are written once with m, as ext2spice's merge does. The kit's
# transistor passes m to the model as mult, and its mismatch scales with
# 1/sqrt(m w l), so a merged device draws the spread of its fingers in parallel.
# Drain and source are put in name order first, with their areas and
# perimeters, and each merged device takes the mean of its fingers' junctions.
# Parasitic capacitors and every other element are written as read.

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTIONS = ("ad", "pd", "as", "ps")


def value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"cannot read the number {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def transistor(words):
    return (len(words) > 6 and words[0][0] in "Xx" and words[5].startswith("sg13_")
            and words[5].endswith(("_nmos", "_pmos")))


def merge(lines):
    """The lines of one subcircuit with its parallel fingers merged; returns them and the device counts."""
    order, groups = [], {}
    for line in lines:
        words = line.split()
        if not transistor(words):
            order.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        rest = tuple(sorted((name, text) for name, text in values.items() if name not in JUNCTIONS + ("m",)))
        key = (drain, gate, source, bulk, model, rest)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words[0], values))

    written, fingers = [], 0
    for item in order:
        if isinstance(item, str):
            written.append(item)
            continue
        drain, gate, source, bulk, model, rest = item
        members = groups[item]
        counts = [round(value(values.get("m", "1"))) for _, values in members]
        total = sum(counts)
        fingers += total
        means = {name: sum(value(values[name]) * count for (_, values), count in zip(members, counts)) / total
                 for name in JUNCTIONS}
        junctions = " ".join(f"{name}={means[name]:.6g}" for name in JUNCTIONS)
        others = " ".join(f"{name}={text}" for name, text in rest)
        written.append(f"{members[0][0]} {drain} {gate} {source} {bulk} {model} {junctions} {others} m={total}")
    return written, fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of extracted subcircuits.")
    parser.add_argument("source", type=Path, help="netlist written by Magic")
    parser.add_argument("target", type=Path, help="netlist to write")
    arguments = parser.parse_args()

    lines = arguments.source.read_text().splitlines()
    written, inside, total, devices = [], None, 0, 0
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = [line]
        elif lowered.startswith(".ends") and inside is not None:
            body, fingers, groups = merge(inside[1:])
            written += [inside[0], *body, line]
            total, devices, inside = total + fingers, devices + groups, None
        elif inside is not None:
            inside.append(line)
        else:
            written.append(line)
    if inside is not None:
        sys.exit(f"{arguments.source}: a .subckt has no .ends")
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{arguments.source}: continuation lines are not read")
    if total == 0:
        sys.exit(f"{arguments.source}: no transistor found")

    header = f"* {arguments.target.name}, written by tools/merge_fingers.py from {arguments.source.name}: "
    header += f"{total} fingers as {devices} devices"
    arguments.target.write_text("\n".join([header, *written]) + "\n")
    print(f"{arguments.target}: {total} fingers as {devices} devices")


if __name__ == "__main__":
    main()
