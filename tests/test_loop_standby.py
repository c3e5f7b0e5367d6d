# ------------------------------------------------------------------------------
# test_loop_standby.py    loop bench's standby average on a running reference
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop                                  # noqa: E402
from torpor.measure import MeasureError      # noqa: E402

PERIOD, STEADY, CHARGE = 1 / 30e6, 20e-6, 40e-15


def supply(cycles=12, start=10e-9, width=0.2e-9):
    """A steady current with one triangular pulse of CHARGE after each edge, and a decaying start."""
    time = np.arange(0.0, start + cycles * PERIOD, 10e-12)
    current = STEADY + 50e-6 * np.exp(-time / 5e-9)
    rising = start + PERIOD * np.arange(cycles)
    for edge in rising:
        current += np.clip(1 - np.abs(time - edge - width) / width, 0, None) * CHARGE / width
    return time, current, rising


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_average_is_the_steady_current_plus_the_charge_of_each_edge():
    time, current, rising = supply()
    average, each = loop.cycle_average(time, current, rising, 2, 8)
    expected = STEADY + CHARGE / PERIOD
    assert average == pytest.approx(expected, rel=2e-3)
    assert each == pytest.approx(np.full(8, expected), rel=2e-3)
    assert average - STEADY == pytest.approx(CHARGE / PERIOD, rel=2e-2)


def test_the_skipped_start_would_read_high():
    time, current, rising = supply()
    skipped, _ = loop.cycle_average(time, current, rising, 2, 8)
    first, each = loop.cycle_average(time, current, rising, 0, 8)
    assert first > skipped
    assert each[0] > 1.01 * skipped


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_too_few_edges_fail():
    time, current, rising = supply(cycles=6)
    with pytest.raises(MeasureError):
        loop.cycle_average(time, current, rising, 2, 8)


def test_uneven_edges_fail():
    time, current, rising = supply()
    rising[5] += 0.3 * PERIOD
    with pytest.raises(MeasureError):
        loop.cycle_average(time, current, rising, 2, 8)


def test_a_value_that_is_not_a_number_fails():
    time, current, rising = supply()
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError):
        loop.cycle_average(time, current, rising, 2, 8)


def test_edges_past_the_waveform_fail():
    time, current, rising = supply()
    with pytest.raises(MeasureError):
        loop.cycle_average(time[: len(time) // 2], current[: len(time) // 2], rising, 2, 8)
