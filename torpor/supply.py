# ------------------------------------------------------------------------------
# supply.py    supply pushing of the ring and its ripple spur
# ------------------------------------------------------------------------------

import math

import numpy as np


class SupplyError(Exception):
    pass


def lock_point(controls, frequencies, target):
    """Control voltage at which a band's sweep reaches target, by linear interpolation.

    None when the target lies outside the sweep or a point has no frequency.
    """
    if len(controls) != len(frequencies) or len(controls) < 2:
        raise SupplyError("a sweep needs two or more points, one frequency for each control")
    if any(value is None for value in frequencies):
        return None
    for k in range(len(controls) - 1):
        first, second = frequencies[k], frequencies[k + 1]
        if min(first, second) <= target <= max(first, second) and first != second:
            share = (target - first) / (second - first)
            return controls[k] + share * (controls[k + 1] - controls[k])
    return None


def band_holding(sweeps, controls, target, middle):
    """The band and lock point that hold target with the lock point nearest middle.

    sweeps maps a band to its frequencies at the controls. None when no band holds it.
    """
    held = []
    for band, frequencies in sweeps.items():
        point = lock_point(controls, frequencies, target)
        if point is not None:
            held.append((abs(point - middle), band, point))
    if not held:
        return None
    _, band, point = min(held)
    return band, point


def pushing(supplies, frequencies):
    """Larger magnitude of the two half-step slopes of frequency against supply, in Hz/V.

    supplies and frequencies are the low, nominal and high points, in that order.
    """
    if len(supplies) != 3 or len(frequencies) != 3:
        raise SupplyError("pushing takes the low, nominal and high supply points")
    if any(value is None or not math.isfinite(value) for value in (*supplies, *frequencies)):
        raise SupplyError("a supply point has no frequency")
    low, nominal, high = supplies
    if not low < nominal < high:
        raise SupplyError(f"supplies {low:g}, {nominal:g}, {high:g} V are not in rising order")
    slopes = [(frequencies[1] - frequencies[0]) / (nominal - low),
              (frequencies[2] - frequencies[1]) / (high - nominal)]
    return float(max(np.abs(slopes)))


def ripple_spur_dbc(gain, ripple, reference):
    """Sideband of narrowband FM from supply ripple at the reference frequency.

    gain in Hz/V, ripple in V peak, reference in Hz.
    """
    if gain <= 0 or ripple <= 0 or reference <= 0:
        raise SupplyError("gain, ripple and reference must be positive")
    return 20 * math.log10(gain * ripple / (2 * reference))
