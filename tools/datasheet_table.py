# ------------------------------------------------------------------------------
# datasheet_table.py    datasheet tables from a whole sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from torpor.spice import netlist_source  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from loop import LOCKED_WINDOW  # noqa: E402  (the transistor run's spur window, in reference cycles)

BEGIN = ".. begin tables written by tools/datasheet_table.py"
END   = ".. end tables written by tools/datasheet_table.py"

# run of each figure inside its bench
RUNS = {
    "loop.static_phase_error_ps":            "settling run",
    "loop.lock_spread_ps":                   "settling run",
    "loop.phase_step_error_pct":             "model comparison",
    "loop.frequency_step_error_pct":         "model comparison",
    "loop.reference_spur_dbc":               "transistor run",
    "loop.power_mw":                         "transistor run",
    "loop.transistor_count_min":             "transistor run",
    "loop.transistor_count_max":             "transistor run",
    "loop.transistor_correction_right":      "transistor run",
    "loop.transistor_static_phase_error_ps": "transistor run",
    "loop.transistor_lock_spread_ps":        "transistor run",
    "loop.standby_current_ua":               "standby point",
    "loop.standby_current_ref20mhz_ua":      "standby run at 20 MHz",
    "loop.standby_current_ref30mhz_ua":      "standby run at 30 MHz",
    "model.jitter_rms_ps":                   "noise budget",
    "model.jitter_share_vco_bias_pct":       "noise budget",
    "model.cold_start_us":                   "cold start",
    "model.relock_us":                       "relock",
    "model.relock_band_searches":            "relock",
    "wake.wake_step_mv":                     "wake run",
    "flow.logic_standby_power_20mhz_uw":     "power run, typical library",
    "flow.logic_standby_power_30mhz_uw":     "power run, typical library",
    "flow.logic_standby_current_20mhz_ua":   "power run, typical library",
    "flow.logic_standby_current_30mhz_ua":   "power run, typical library",
}

# figures that hold no limit, printed beside the rows; a sum of figures is
# given only at a corner where every part of it was printed
EXTRA = [
    ("clk_out duty cycle, band 2 at vdd/2",                "%",     "vco.clk_out_duty_pct"),
    ("Oscillator gain at 480 MHz, searched band",          "MHz/V", "model.kvco_480_mhz_per_v"),
    ("Loop bandwidth at 480 MHz, searched band",           "MHz",   "model.bandwidth_480_mhz"),
    ("Phase margin at 480 MHz, searched band",             "deg",   "model.phase_margin_480_deg"),
    ("Share of the jitter from the ring's bias chain",     "%",     "model.jitter_share_vco_bias_pct"),
    ("Static phase error, whole transistor loop",          "ps",    "loop.transistor_static_phase_error_ps"),
    ("Phase error spread, whole transistor loop",          "ps",    "loop.transistor_lock_spread_ps"),
    ("Cold start to lock, 30 MHz reference",               "us",    "logic.cold_start_30mhz_us"),
    ("Lock cleared after the reference stops, 25 MHz",     "ns",    "logic.reference_stop_lock_fall_ns"),
    ("Relock after the reference returns, 25 MHz",         "us",    "logic.reference_stop_relock_us"),
    ("torpor_ctrl in standby, 20 MHz reference",           "uW",    "flow.logic_standby_power_20mhz_uw"),
    ("torpor_ctrl in standby, 30 MHz reference",           "uW",    "flow.logic_standby_power_30mhz_uw"),
    ("pll_core in standby, 20 MHz reference running",      "uA",    "loop.standby_current_ref20mhz_ua"),
    ("pll_core in standby, 30 MHz reference running",      "uA",    "loop.standby_current_ref30mhz_ua"),
    ("Whole IP in standby, core and logic, 20 MHz",        "uA",    "loop.standby_current_ref20mhz_ua+flow.logic_standby_current_20mhz_ua"),
    ("Whole IP in standby, core and logic, 30 MHz",        "uA",    "loop.standby_current_ref30mhz_ua+flow.logic_standby_current_30mhz_ua"),
]


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder, config):
        self.spec = folder / "spec"
        for path in (self.spec / "values.csv", folder / "report.json"):
            if not path.is_file():
                raise SystemExit(f"{path} is missing; give the folder of a whole sign-off run")
        self.report = json.loads((folder / "report.json").read_text())
        self.config = read_config(config)
        self.corners = [corner["name"] for corner in self.config["corner"]]
        self.benches = {bench["name"]: bench for bench in self.config["bench"]}

        self.values = {}
        with open(self.spec / "values.csv") as handle:
            for row in csv.DictReader(handle):
                corner, _, condition = row["where"].partition(" ")
                corner = corner.rstrip(",")
                self.values.setdefault(row["row"], []).append((corner, condition.strip(" ,"), float(row["value"])))

    def folder(self, bench, corner, condition=""):
        exact = self.spec / bench / "_".join([corner, *re.split(r"[ =]+", condition)]).strip("_")
        if exact.is_dir():
            return exact
        others = sorted(self.spec.glob(f"{bench}/{corner}*"))
        return others[0] if others else exact

    def log(self, folder):
        for name in ("command.log", "run.log"):
            if (folder / name).is_file():
                return (folder / name).read_text()
        return ""

    def printed(self, figure, folder):
        name = figure.split(".")[1]
        found = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", self.log(folder))
        return found.group(1) if found else None

    def source(self, figure, folder):
        """The source of a figure as its bench printed it, or from the netlist the run simulated."""
        bench, name = figure.split(".")
        if "no_corners" in self.benches.get(bench, {}):
            return self.benches[bench]["no_corners"]
        tagged = re.search(rf"(?m)^{name}: (.+)$", self.log(folder))
        if tagged:
            return tagged.group(1).strip()
        return netlist_source(folder / "cells.spice")

    def verdict(self, name, stretch):
        if stretch:
            for note in self.report["checks"]["spec"]["notes"]:
                found = re.match(rf"stretch row {name}, (\w+)", note)
                if found:
                    return f"stretch, {found.group(1)}"
            return "stretch, not judged"
        for item in self.report["checks"]["spec"]["items"]:
            if item["name"] == name:
                if item["status"] == "pass":
                    return "met"
                return "unmet, pending" if item.get("pending") else "unmet"
        return "not judged"


def read_config(path):
    config = {"corner": [], "spec": [], "bench": [], "goal": []}
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entries in read_config(ROOT / include).items():
            config[key] += entries
    for key in config:
        config[key] += data.get(key, [])
    return config


# ------------------------------------------------------------------------------
# Cell text
# ------------------------------------------------------------------------------

def number(value):
    text = format(round(value, 4), ".10g")
    return "0" if text == "-0" else text


def limit(row, corners):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = f"at most {number(high)}"
    if "corners" in row and row["corners"] != corners:
        text += " at " + " and ".join(row["corners"])
    return text


def parameter(about):
    """The row's own words, less a closing note on where it was measured."""
    return re.sub(r"\s*\([^()]*\)$", "", about)


def condition_words(condition):
    words = re.sub(r"temp=(-?[0-9.]+)", r"\1 C", condition)
    return re.sub(r"vdd=([0-9.]+)", r"\1 V", words)


def label(source):
    """A short name for a source, kept apart from its full text in the legend."""
    if source.startswith("model ("):
        return "model (" + re.split(r"[,:]", source[7:].rstrip(")"))[0] + ")"
    if source.startswith("schematic, with"):
        return "schematic and extracted layout"
    if source.startswith("RTL"):
        return "RTL and model"
    return source


def paragraph(text):
    return [textwrap.fill(text, 78), ""]


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        for index, text in enumerate(row):
            bullet = "   * -" if index == 0 else "     -"
            lines.append(f"{bullet} {text}" if text else bullet)
    return lines + [""]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def corner_table(run):
    rows = []
    for corner in run.corners:
        header = run.folder(next(iter(run.benches)), corner) / "header.spice"
        text = header.read_text() if header.is_file() else ""
        sections = dict(re.findall(r"corner(\w+)\.lib\s+(\S+)", text))
        vdd = re.search(r"\.param vdd=(\S+)", text)
        temp = re.search(r"\.temp (\S+)", text)
        rows.append([corner, sections.get("MOSlv", ""), sections.get("RES", ""), sections.get("CAP", ""),
                     sections.get("HBT", ""), vdd.group(1) if vdd else "", temp.group(1) if temp else ""])
    return list_table("Corners of the run", [14, 14, 14, 14, 14, 14, 16],
                      ["Corner", "MOS", "Resistors", "Capacitors", "HBT", "vdd (V)", "Temperature (C)"], rows)


def spec_table(run, sources):
    rows = []
    for row in run.config["spec"]:
        bench, name = row["figure"].split(".")
        held = row.get("corners", run.corners)
        cells, conditions, kinds = [], set(), []
        for corner in run.corners:
            found = [(condition, value) for where, condition, value in run.values.get(row["name"], []) if where == corner]
            if found:
                conditions.update(condition for condition, _ in found if condition)
                cells.append(" / ".join(number(value) for _, value in found))
                folder = run.folder(bench, corner, found[0][0])
            elif corner not in held and "samples" not in row and "at" not in row:
                folder = run.folder(bench, corner)
                printed = run.printed(row["figure"], folder)
                cells.append(f"*{number(float(printed))}*" if printed else "")
            else:
                folder = run.folder(bench, corner)
                cells.append("not measured" if corner in held else "")
            if folder.is_dir():
                kinds.append(run.source(row["figure"], folder))
        names = []
        for kind in kinds:
            sources.setdefault(label(kind), set()).add(kind)
            if label(kind) not in names:
                names.append(label(kind))
        where = ", ".join([f"{bench} bench", *filter(None, [RUNS.get(row["figure"])]),
                           *sorted(condition_words(condition) for condition in conditions)])
        rows.append([f"{parameter(row['about'])} (``{row['name']}``)", limit(row, run.corners), row.get("unit", ""),
                     *cells, run.verdict(row["name"], row.get("stretch", False)), ", ".join(names), where])
    header = ["Parameter", "Limit", "Unit", *(corner.capitalize() for corner in run.corners), "Status", "Source", "Run"]
    widths = [24, 10, 6, *([8] * len(run.corners)), 9, 13, 12]
    return list_table("Specification rows at every corner", widths, header, rows)


def goal_table(run):
    goals = {goal["figure"]: goal for goal in run.config["goal"]}
    rows = []
    for item in run.report["checks"].get("goals", {}).get("items", []):
        goal = goals.get(item["name"], {})
        value = run.report["checks"]["goals"]["figures"].get(item["name"], {}).get("value")
        rows.append([f"``{item['name']}``", f"``{goal.get('value', '')}``", limit(goal, run.corners) if goal else "",
                     number(value) if value is not None else "", "met" if item["status"] == "pass" else "unmet"])
    if not rows:
        return []
    return list_table("Goals over the rows", [22, 40, 12, 12, 14],
                      ["Goal", "Value", "Limit", "Figure", "Status"], rows)


def spur_note(run):
    """What the spur row's figures show, from the transistor run's window."""
    if not any(row["name"] == "reference_spur" for row in run.config["spec"]):
        return []
    text = ("The transistor run's ring keeps a small residual frequency error, so over the window of "
            f"``reference_spur``, {LOCKED_WINDOW} reference cycles, the carrier lies off its bin and leaks into the "
            "spur bins. Each figure of that row is bounded by this leakage.")
    if run.verdict("reference_spur", False) == "met":
        text += " It shows the row met but not the spur at that corner."
    else:
        text += " It is not the spur at that corner."
    return paragraph(text)


def goal_note(run):
    """The corner whose mismatch sigma the static phase error goal takes, where only one was measured."""
    goals = [goal for goal in run.config["goal"] if "phase_error_mismatch" in goal.get("value", "")]
    measured = {corner for corner, _, _ in run.values.get("phase_error_mismatch", [])}
    if not goals or len(measured) != 1:
        return []
    return paragraph(f"The goal takes the mismatch sigma of the {measured.pop()} corner, the only one measured, "
                     "with the largest loop figure.")


def extra_table(run, sources):
    rows = []
    for title, unit, figure in EXTRA:
        parts = figure.split("+")
        cells, names = [], []
        for corner in run.corners:
            folders = [run.folder(part.split(".")[0], corner) for part in parts]
            printed = [run.printed(part, folder) for part, folder in zip(parts, folders)]
            if not all(printed):
                cells.append("")
                continue
            cells.append(number(sum(float(value) for value in printed)))
            for part, folder in zip(parts, folders):
                kind = run.source(part, folder)
                sources.setdefault(label(kind), set()).add(kind)
                if label(kind) not in names:
                    names.append(label(kind))
        where = "; ".join(", ".join([f"{part.split('.')[0]} bench", *filter(None, [RUNS.get(part)])]) for part in parts)
        rows.append([title, unit, *cells, ", ".join(names), where])
    header = ["Figure", "Unit", *(corner.capitalize() for corner in run.corners), "Source", "Run"]
    return list_table("Figures that hold no limit", [30, 8, *([9] * len(run.corners)), 16, 14], header, rows)


def legend_table(sources):
    rows = [[name, "; ".join(sorted(texts))] for name, texts in sorted(sources.items())]
    return list_table("Sources", [25, 75], ["Source", "As printed by the run"], rows)


def drawn_table(folder):
    """Area, wiring, DRC and LVS of the drawn cells, from their own configuration's run."""
    path = folder.parent / "charge_pump" / "report.json"
    if not path.is_file():
        return [], None
    report = json.loads(path.read_text())
    checks = {check: {item["name"]: item for item in report["checks"].get(check, {}).get("items", [])}
              for check in ("drc", "lvs")}
    rows = []
    for cell in sorted(name.split(".")[0] for name in report["figures"] if name.endswith(".area_um2")):
        wiring = report["figures"].get(f"{cell}.wiring_fF")
        rows.append([cell, f"{report['figures'][f'{cell}.area_um2']:,.0f}", "" if wiring is None else f"{wiring:.1f}",
                     checks["drc"].get(cell, {}).get("text", ""), checks["lvs"].get(cell, {}).get("text", "")])
    return list_table("Drawn cells", [16, 14, 14, 22, 34],
                      ["Cell", "Area (um2)", "Wiring (fF)", "DRC", "LVS"], rows), report["verdict"]


# ------------------------------------------------------------------------------
# Datasheet block
# ------------------------------------------------------------------------------

def block(folder, config, name, commit):
    run = Run(folder, config)
    sources = {}
    specs = spec_table(run, sources)
    extras = extra_table(run, sources)
    drawn, drawn_verdict = drawn_table(folder)
    run_words = f"{name} of commit {commit}"

    lines = [BEGIN, "",
             *paragraph(f"The figures below were printed by the {run_words} (verdict {run.report['verdict']}), "
                        "and written here from that run's folder by ``tools/datasheet_table.py``."),
             *paragraph("The run simulated each corner with the following kit sections, supply and temperature."),
             *corner_table(run),
             *paragraph("Each row of the sign-off configuration is given in the following table with its figure "
                        "at every corner. Where a row is held at some corners only, the figure that its bench "
                        "printed at the others is shown in italics."),
             *specs]
    unmet = [row["name"] for row in run.config["spec"] if run.verdict(row["name"], False).startswith("unmet")]
    if unmet:
        lines += paragraph(f"In this run {len(unmet)} rows are unmet ({', '.join(f'``{name}``' for name in unmet)}). "
                           "Each stands in the pending list (``signoff/pending``) with its reason.")
    lines += spur_note(run)
    goals = goal_table(run)
    if goals:
        lines += [*paragraph("The following goal combines rows of the table above."), *goals, *goal_note(run)]
    lines += [*paragraph("The same run printed the following figures, which hold no limit of their own."), *extras,
              *paragraph("The sources named in both tables are listed below in the words the benches printed."),
              *legend_table(sources)]
    if drawn:
        lines += [*paragraph(f"The drawn cells' own configuration, run beside it in the same {name} "
                             f"(verdict {drawn_verdict}), gave the following area, wiring capacitance, DRC and LVS."),
                  *drawn]
    return "\n".join([*lines, END])


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a whole sign-off run.")
    parser.add_argument("run", type=Path, help="the run's folder (build/signoff/torpor_clock)")
    parser.add_argument("--name", required=True, help='what the run was, as the datasheet names it ("clean-clone CI run")')
    parser.add_argument("--commit", required=True, help="the commit that the run signed off")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/torpor_clock.toml")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--print", action="store_true", help="print the tables and leave the datasheet alone")
    args = parser.parse_args()

    text = block(args.run, args.config, args.name, args.commit)
    if args.print:
        print(text)
        return
    old = args.datasheet.read_text()
    start, stop = old.find(BEGIN), old.find(END)
    if start < 0 or stop < start:
        raise SystemExit(f"{args.datasheet} has no pair of markers '{BEGIN}' and '{END}'")
    args.datasheet.write_text(old[:start] + text + old[stop + len(END):])


if __name__ == "__main__":
    main()
