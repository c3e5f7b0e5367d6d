# ------------------------------------------------------------------------------
# test_oscillator.py    known answers for the settled ring frequency
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from torpor import oscillator
from torpor.spice import SimulationError


def clock(frequency, duty, stop, step=2e-12, high=1.2, chirp=0.0):
    """A clock whose frequency rises by chirp (a fraction) over the run."""
    time = np.arange(0, stop, step)
    phase = np.cumsum(frequency * (1 + chirp * time / stop)) * step
    value = np.where(phase % 1.0 < duty, high, 0.0)
    return time, value


def test_frequency_and_duty_of_a_steady_clock():
    time, value = clock(480e6, 0.4, 60e-9)
    frequency, duty, steps = oscillator.settled(time, value, 0.6, 30e-9, 60e-9)
    assert frequency == pytest.approx(480e6, rel=1e-3)
    assert duty == pytest.approx(0.4, abs=0.01)
    assert steps == pytest.approx(1 / (480e6 * 2e-12), rel=0.02)


def test_duty_is_the_high_share_not_the_low():
    time, value = clock(300e6, 0.7, 80e-9)
    assert oscillator.settled(time, value, 0.6, 30e-9, 80e-9)[1] == pytest.approx(0.7, abs=0.01)


def test_drifting_clock_is_refused():
    time, value = clock(480e6, 0.5, 60e-9, chirp=0.05)
    with pytest.raises(SimulationError):
        oscillator.settled(time, value, 0.6, 30e-9, 60e-9)


def test_stopped_or_short_clock_is_refused():
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(SimulationError):
        oscillator.settled(time, np.full_like(time, 1.2), 0.6, 30e-9, 60e-9)
    time, value = clock(100e6, 0.5, 60e-9)
    with pytest.raises(SimulationError):
        oscillator.settled(time, value, 0.6, 30e-9, 60e-9)


def test_labelled_refusal_names_the_point():
    time = np.arange(0, 60e-9, 2e-12)
    with pytest.raises(SimulationError, match="band 3"):
        oscillator.settled_frequency(time, np.zeros_like(time), 0.6, 30e-9, 60e-9, "band 3")


def test_start_condition_holds_the_first_stage_apart():
    assert oscillator.start_condition("k_r1p", "k_r1n", 1.2) == ".ic v(k_r1p)=0.960 v(k_r1n)=0.480"


def test_wiring_loads_every_ring_node_once():
    lines = oscillator.wiring_loads("xvco", 40e-15)
    assert len(lines) == 8
    assert lines[0] == "xwire_r1p xvco.r1p 0 cparasitic C=4e-14"
    assert sorted(line.split()[1] for line in lines) == sorted(f"xvco.r{stage}{side}" for stage in range(1, 5) for side in "pn")


def test_no_wiring_adds_no_load():
    assert oscillator.wiring_loads("xvco", 0.0) == []
