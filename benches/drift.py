# ------------------------------------------------------------------------------
# drift.py    band hold over temperature and supply
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from torpor import oscillator          # noqa: E402
from torpor.spice import Corner       # noqa: E402

TARGETS     = [320e6, 400e6, 480e6]
TEMPS       = [-40.0, 125.0]
SUPPLIES    = [1.14, 1.26]
CONDITIONS  = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
BANDS       = range(8)
GROUPS      = [[0, 1, 2, 3], [4, 5, 6, 7]]
HALF_WINDOW = 0.225

# First guesses of the fastest and slowest band at vdd/2
F_CEILING   = 1.4e9
F_FLOOR     = 0.15e9

corner = Corner()


def tag(condition):
    temp, vdd = condition
    return f"{'cold' if temp < 0 else 'hot'}_{vdd * 100:.0f}"


# ------------------------------------------------------------------------------
# Survey of every band at vdd/2
# ------------------------------------------------------------------------------

cpu = 0.0
mid, ibias = {}, {}
for condition in CONDITIONS:
    temp, vdd = condition
    for group, bands in enumerate(GROUPS):
        # band capacitance is about 7 + 1.3 band units with the wiring
        fast = F_CEILING * 7.0 / (7.0 + 1.3 * bands[0])
        slow = F_FLOOR * 16.1 / (7.0 + 1.3 * bands[-1])
        results, seconds = oscillator.sweep(corner, f"survey_{tag(condition)}_g{group}",
                                            [(band, vdd / 2) for band in bands], fast, slow, condition)
        cpu += seconds
        for point in results:
            mid[condition, point.band] = point.frequency
        ibias[condition] = float(np.mean([point.ibias for point in results]))

# band search at each condition, over the bands that run at vdd/2
chosen = {}
for target in TARGETS:
    for condition in CONDITIONS:
        running = [band for band in BANDS if mid[condition, band] is not None]
        chosen[target, condition] = min(running, key=lambda b: abs(mid[condition, b] - target))


# ------------------------------------------------------------------------------
# Tuning ends of the chosen bands at every condition
# ------------------------------------------------------------------------------

low, high, dead = {}, {}, []
for condition in CONDITIONS:
    temp, vdd = condition
    bands = sorted(set(chosen.values()))
    points = [(band, vdd / 2 + sign * HALF_WINDOW) for band in bands for sign in (-1, 1)]
    centres = [mid[condition, band] for band in bands if mid[condition, band] is not None]
    fast = 1.4 * max(centres, default=F_CEILING)
    slow = 0.6 * min(centres, default=F_FLOOR)
    results, seconds = oscillator.sweep(corner, f"ends_{tag(condition)}", points, fast, slow, condition)
    cpu += seconds
    for point in results:
        if point.frequency is None:
            dead.append((condition, point.band, point.vctrl, point.reason))
    for band, (first, second) in zip(bands, zip(results[0::2], results[1::2])):
        pair = [point.frequency for point in (first, second) if point.frequency is not None]
        low[condition, band] = min(pair) if len(pair) == 2 else None
        high[condition, band] = max(pair) if len(pair) == 2 else None

# A dead end point is a listed miss, and holds nothing.
for (temp, vdd), band, vctrl, reason in dead:
    print(f"miss: band {band} at {temp:g} C, {vdd:g} V, vctrl = {vctrl:.3f} V: {reason}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Choose at one condition, hold at every condition
# ------------------------------------------------------------------------------

margins, worst = {}, {}
for target in TARGETS:
    margins[target] = np.inf
    for choose in CONDITIONS:
        band = chosen[target, choose]
        for hold in CONDITIONS:
            if low[hold, band] is None:
                margin = -1.0
            else:
                margin = min(target - low[hold, band], high[hold, band] - target) / target
            if margin < margins[target]:
                margins[target] = margin
                worst[target] = (choose, hold, band)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

for target in TARGETS:
    print(f"drift_{target / 1e6:.0f}_margin_pct = {100 * margins[target]:.2f}")
print(f"drift_margin_pct = {100 * min(margins.values()):.2f}")
print(f"drift_dead_points = {len(dead)}")
for target in TARGETS:
    choose, hold, band = worst[target]
    print(f"drift_{target / 1e6:.0f}_band = {band}")
    print(f"drift_{target / 1e6:.0f}_choose_temp_c = {choose[0]:.0f}")
    print(f"drift_{target / 1e6:.0f}_choose_vdd_v = {choose[1]:.2f}")
    print(f"drift_{target / 1e6:.0f}_hold_temp_c = {hold[0]:.0f}")
    print(f"drift_{target / 1e6:.0f}_hold_vdd_v = {hold[1]:.2f}")

# ring current and a mid band at each condition
for condition in CONDITIONS:
    print(f"drift_{tag(condition)}_ibias_vco_ua = {ibias[condition] * 1e6:.2f}")
    if mid[condition, 3] is not None:
        print(f"drift_{tag(condition)}_band3_fmid_mhz = {mid[condition, 3] / 1e6:.1f}")
print(f"drift_cpu_s = {cpu:.1f}")
