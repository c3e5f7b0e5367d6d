# ------------------------------------------------------------------------------
# results_table.py    README results and CPU tables from a sign-off run
# ------------------------------------------------------------------------------
#
# Usage: python3 tools/results_table.py RUN_FOLDER
# RUN_FOLDER is a whole sign-off run's folder (build/signoff/torpor_clock).

import csv
import re
import sys
from pathlib import Path

if len(sys.argv) != 2:
    raise SystemExit("usage: python3 tools/results_table.py RUN_FOLDER")
run = Path(sys.argv[1])
spec = run / "spec"
if not (spec / "values.csv").is_file():
    raise SystemExit(f"{spec / 'values.csv'} is missing; give the folder of a whole sign-off run")

CORNERS = ["typical", "slow", "fast"]


# A command bench logs to command.log, a deck to run.log
def bench_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def figures(bench, where):
    log = bench_log(spec / bench / where)
    if log is None:
        return {}
    return {n: v for n, v in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text())}


def cell(bench, name, where, digits=None):
    value = figures(bench, where).get(name)
    if value is None:
        return "not measured"
    if digits is not None:
        value = f"{float(value):.{digits}f}"
    return value


# figures printed by the benches, with their limits and sources
values = {}
with open(spec / "values.csv") as handle:
    for row in csv.DictReader(handle):
        values[(row["row"], row["where"])] = row["value"]

# sources: the drawn pump and OTAs are simulated from their extracted netlists
CORE = "schematic, pump and OTAs extracted"
LINEAR = "model (linear loop on block figures, pump and OTAs extracted)"

rows = [
 ("Lowest band frequency (MHz)", "at most 320", "vco", "band_low_mhz", "", "schematic", "vco bench"),
 ("Highest band frequency (MHz)", "at least 480", "vco", "band_high_mhz", "", "schematic", "vco bench"),
 ("Least adjacent band overlap (%)", "at least 5", "vco", "band_overlap_pct", "", "schematic", "vco bench"),
 ("Points from 0.25 V to vdd - 0.25 V where the ring stops", "0 (project row)", "vco", "dead_points", "", "schematic", "vco bench"),
 ("vco_bias pole (MHz)", "at least 100", "vco", "bias_pole_mhz", "", "schematic", "vco bench"),
 ("Least loop bandwidth over bands and lock points (MHz)", "at least 0.7", "model", "bandwidth_min_mhz", "", LINEAR, "model bench"),
 ("Greatest loop bandwidth over bands and lock points (MHz)", "at most 2.0", "model", "bandwidth_max_mhz", "", LINEAR, "model bench"),
 ("Least phase margin (deg)", "at least 50", "model", "phase_margin_deg", "", LINEAR, "model bench"),
 ("Bandwidth at 480 MHz, searched band (MHz)", "", "model", "bandwidth_480_mhz", "", LINEAR, "model bench"),
 ("Integrated jitter, 10 kHz to 10 MHz at 480 MHz (ps rms)", "at most 15", "model", "jitter_rms_ps", "", "model (estimate from .noise and impulse sensitivity)", "model bench, noise budget"),
 ("Share of that jitter from the ring's bias chain (%)", "", "model", "jitter_share_vco_bias_pct", "", "model (estimate)", "model bench, noise budget"),
 ("Cold start to lock with band search, 20 MHz (us)", "at most 20", "model", "cold_start_us", "", "model (real-number)", "model bench"),
 ("Relock after 100 us of standby at 125 C, 20 MHz (us)", "at most 6", "model", "relock_us", "_temp_125", "model (real-number)", "model bench at 125 C"),
 ("Band searches in that relock", "0", "model", "relock_band_searches", "_temp_125", "model (real-number)", "model bench at 125 C"),
 ("Static phase error (ps)", "within +-60", "loop", "static_phase_error_ps", "", CORE, "loop bench, settling run"),
 ("Static phase error, whole transistor loop (ps)", "", "loop", "transistor_static_phase_error_ps", "", CORE, "loop bench, transistor run"),
 ("Lock spread, last 16 cycles of the acquisition (ps)", "at most 20", "loop", "lock_spread_ps", "", CORE, "loop bench, settling run"),
 ("Lock spread, whole transistor loop (ps)", "", "loop", "transistor_lock_spread_ps", "", CORE, "loop bench, transistor run"),
 ("Reference spur at 480 MHz (dBc)", "at most -35", "loop", "reference_spur_dbc", "", CORE, "loop bench, transistor run"),
 ("Power at 480 MHz (mW)", "at most 24 (typical)", "loop", "power_mw", "", CORE, "loop bench, transistor run"),
 ("Standby current (uA)", "stretch, under 50 (typical)", "loop", "standby_current_ua", "", CORE, "loop bench, standby point"),
 ("Standby current, 20 MHz reference running (uA)", "", "loop", "standby_current_ref20mhz_ua", "", CORE, "loop bench, standby run at 20 MHz"),
 ("Standby current, 30 MHz reference running (uA)", "", "loop", "standby_current_ref30mhz_ua", "", CORE, "loop bench, standby run at 30 MHz"),
 ("Clock edges in each fb period", "16", "loop", "transistor_count_min", "", CORE, "loop bench, transistor run"),
 ("Correction of a 100 ps phase step of the right sign (1 yes)", "1", "loop", "transistor_correction_right", "", CORE, "loop bench, transistor run"),
 ("Model against transistors, phase step (%)", "at most 20", "loop", "phase_step_error_pct", "", "model against transistors (pump and OTAs extracted)", "loop bench, model comparison"),
 ("Model against transistors, frequency step (%)", "at most 20", "loop", "frequency_step_error_pct", "", "model against transistors (pump and OTAs extracted)", "loop bench, model comparison"),
 ("Hold leakage onto the filter at 125 C (nA)", "at most 5", "pump", "hold_leak_na", "", CORE, "pump bench"),
 ("Up and down current difference, codes 0 and 7 over the lock window, -40 C (%)", "at most 2 (project row)", "pump", "pump_mismatch_pct", "_temp_-40", CORE, "pump bench"),
 ("Up and down current difference, codes 0 and 7 over the lock window, 125 C (%)", "at most 2 (project row)", "pump", "pump_mismatch_pct", "_temp_125", CORE, "pump bench"),
 ("Divider top clock (MHz)", "at least 1100", "divider", "div_fmax_mhz", "", "schematic", "divider bench"),
 ("div4 edges with stage 2 held (count)", "0 (project row)", "divider", "div4_toggles_held", "", "schematic", "divider bench"),
 ("div4 slip from one div2 period of stage 2 held (div2 periods)", "0.95 to 1.05 (project row)", "divider", "div4_slip_div2_periods", "", "schematic", "divider bench"),
 ("PFD reset pulse (ps)", "200 to 350", "pfd", "pfd_reset_ps", "", "schematic", "pfd bench"),
 ("Change of vctrl or vcref 1 us after standby ends, -40 C (mV)", "at most 5 (project row)", "wake", "wake_step_mv", "_temp_-40", CORE, "wake bench"),
 ("Change of vctrl or vcref 1 us after standby ends, 125 C (mV)", "at most 5 (project row)", "wake", "wake_step_mv", "_temp_125", CORE, "wake bench"),
 ("Ring error over the wake count's first two cycles, -40 C (%)", "-1 to 1 (project row)", "wake", "wake_ring_error_pct", "_temp_-40", CORE, "wake bench"),
 ("Ring error over the wake count's first two cycles, 125 C (%)", "-1 to 1 (project row)", "wake", "wake_ring_error_pct", "_temp_125", CORE, "wake bench"),
 ("Band hold over temperature and supply (%)", "at least 0 (project row)", "drift", "drift_margin_pct", "", "schematic", "drift bench"),
 ("Band covering 320 and 480 MHz at each temperature and supply end (%)", "at least 0 (project row)", "drift", "drift_cover_margin_pct", "", "schematic", "drift bench"),
 ("Supply pushing at 480 MHz, vctrl following vdd (MHz/V)", "at most 60 (project row)", "vco", "supply_pushing_mhz_per_v", "", "schematic", "vco bench"),
 ("Supply pushing at 480 MHz, vctrl held to ground (MHz/V)", "", "vco", "supply_pushing_ground_mhz_per_v", "", "schematic", "vco bench"),
 ("Spur from 5 mV of ripple at a 20 MHz reference (dBc)", "", "vco", "ripple_spur_dbc", "", "schematic", "vco bench"),
 ("Jitter from 10 nV/sqrt(Hz) of white supply noise (ps rms)", "", "model", "jitter_supply_ps", "", "model (estimate)", "model bench, noise budget"),
]
# results table
lines = ["| Figure | Limit | Typical | Slow | Fast | Source | Run |", "|---|---|---|---|---|---|---|"]
for title, limit, bench, name, suffix, source, runname in rows:
    cells = [cell(bench, name, corner + suffix) for corner in CORNERS]
    lines.append(f"| {title} | {limit} | {' | '.join(cells)} | {source} | {runname} |")
sigma = next((value for (row, where), value in values.items()
              if row == "phase_error_mismatch" and where.startswith("typical")), None)
sigma = "not measured" if sigma is None else f"{float(sigma):.2f}"
lines.append(f"| Pump phase offset, sigma of 20 mismatch samples (ps) | at most 20 | {sigma} | | | {CORE} | pump bench |")
for title, limit, name in (("Failed cases of the logic bench", "0", "failures"), ("Cases of the logic bench", "at least 6", "cases"),
                           ("Outputs unknown after reset", "0", "reset_unknown_outputs")):
    lines.append(f"| {title} | {limit} | {cell('logic', name, 'typical')} | | | model and RTL | logic bench |")
lines.append(f"| Core controls off their reference edge, rst_n to the first search count (project row) | 0 | "
             f"{cell('top_start', 'controls_off_edge', 'typical')} | | | {CORE}, routed logic co-simulated | top_start bench |")
lines.append(f"| First search count on the top level, band 4 | | "
             f"{cell('top_start', 'count1', 'typical')} | | | {CORE}, routed logic co-simulated | top_start bench |")
for title, limit, name in (("Routing violations of torpor_ctrl", "0", "route_violations"),
                           ("Worst setup slack, slow and fast libraries, 5 % derate (ns)", "at least 0", "setup_slack_ns"),
                           ("Worst hold slack, slow and fast libraries, 5 % derate (ns)", "at least 0", "hold_slack_ns")):
    lines.append(f"| {title} | {limit} | {cell('flow', name, 'typical')} | | | OpenROAD flow | flow bench |")

# Standby: the logic's power from the routed block, and the whole IP's current
# with the core's figure from the run on a running reference
ROUTED = "routed torpor_ctrl with SPEF, typical library, clock gate's output still"
for mhz in (20, 30):
    lines.append(f"| Standby power of torpor_ctrl, {mhz} MHz reference (uW) | | "
                 f"{cell('flow', f'logic_standby_power_{mhz}mhz_uw', 'typical', 2)} | | | {ROUTED} | flow bench |")
for mhz in (20, 30):
    core = figures("loop", "typical").get(f"standby_current_ref{mhz}mhz_ua")
    logic = figures("flow", "typical").get(f"logic_standby_current_{mhz}mhz_ua")
    total = "not measured" if core is None or logic is None else f"{float(core) + float(logic):.2f}"
    lines.append(f"| Standby current of the whole IP, core and logic, {mhz} MHz reference (uA) | stretch, under 50 (typical) | "
                 f"{total} | | | core: {CORE}; logic: {ROUTED} | loop bench standby run at {mhz} MHz and flow bench |")
print("\n".join(lines))

print()
# CPU seconds of every bench run, its own process and its simulations, from bench_cpu_s
runs = sorted(folder for folder in spec.glob("*/*") if bench_log(folder) is not None)
benches = sorted({folder.parent.name for folder in runs})
cpu = ["| Bench | Typical | Slow | Fast | Other runs | Total |", "|---|---|---|---|---|---|"]
grand, silent = 0.0, []
for bench in benches:
    own, other = {}, 0.0
    for folder in (folder for folder in runs if folder.parent.name == bench):
        value = figures(bench, folder.name).get("bench_cpu_s")
        if value is None:
            silent.append(f"{bench}/{folder.name}")
            continue
        if folder.name in CORNERS:
            own[folder.name] = float(value)
        else:
            other += float(value)
    if not own and not other:
        cpu.append(f"| {bench} | no figure | no figure | no figure | | |")
        continue
    total = sum(own.values()) + other
    grand += total
    cells = [f"{own[corner]:.0f}" if corner in own else "" for corner in CORNERS]
    cpu.append(f"| {bench} | {' | '.join(cells)} | {other:.0f} | {total:.0f} |")
cpu.append(f"| all benches | | | | | {grand:.0f} |")
print("\n".join(cpu))
if silent:
    print(f"\nRuns that printed no bench_cpu_s, left out of the totals: {', '.join(silent)}")
