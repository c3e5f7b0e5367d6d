# ------------------------------------------------------------------------------
# test_measure.py    known answers for the waveform measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from torpor import measure
from torpor.measure import MeasureError


def square(frequency, delay, stop, step=1e-12, high=1.2, rise=20e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    value = np.where(phase < 0.5, high, 0.0)
    kernel = max(1, int(rise / step))
    value = np.convolve(value, np.ones(kernel) / kernel, mode="same")
    return time, value


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_interpolate_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_phase_error_sign_follows_the_lagging_edge():
    reference = np.arange(10) * 33e-9
    lagging = reference + 40e-12
    leading = reference - 40e-12
    assert measure.mean(measure.phase_errors(reference, lagging, 0, 1)) == pytest.approx(40e-12)
    assert measure.mean(measure.phase_errors(reference, leading, 0, 1)) == pytest.approx(-40e-12)


def test_phase_error_on_waveforms():
    time, ref = square(30e6, 0.0, 400e-9, step=5e-12)
    _, fb = square(30e6, 25e-12, 400e-9, step=5e-12)
    errors = measure.phase_errors(measure.crossings(time, ref, 0.6), measure.crossings(time, fb, 0.6), 50e-9, 400e-9)
    assert measure.mean(errors) == pytest.approx(25e-12, abs=1e-12)
    assert measure.spread(errors) < 1e-12


def test_spread_is_peak_to_peak_in_either_order():
    assert measure.spread([3.0, -1.0, 2.0]) == pytest.approx(4.0)
    assert measure.spread([-1.0, 3.0, 2.0]) == pytest.approx(4.0)
    assert measure.spread([2.0, 3.0, -1.0]) == pytest.approx(4.0)


def test_missing_feedback_edge_fails():
    reference = np.arange(10) * 33e-9
    feedback = reference[:5] + 10e-12
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback, 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, [], 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_errors([], reference, 0, 1)


def test_frequency_of_a_square_wave():
    time, value = square(480e6, 0.1e-9, 100e-9, step=2e-12)
    assert measure.frequency(time, value, 0.6, 10e-9, 100e-9) == pytest.approx(480e6, rel=1e-4)


def test_frequency_without_edges_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.6, 0, 1e-6)


# ------------------------------------------------------------------------------
# Spur and supply
# ------------------------------------------------------------------------------

def modulated(spur_dbc, carrier=480e6, offset=30e6, stop=16 / 30e6, step=10e-12):
    """A sine carrier with one pair of sidebands; each sideband has the given level."""
    time = np.arange(0, stop + step, step)
    sideband = 10 ** (spur_dbc / 20)
    value = np.sin(2 * math.pi * carrier * time)
    value += sideband * np.sin(2 * math.pi * (carrier + offset) * time)
    value += sideband * np.sin(2 * math.pi * (carrier - offset) * time)
    return time, value


@pytest.mark.parametrize("level", [-30.0, -46.0, -60.0])
def test_spur_of_known_sidebands(level):
    time, value = modulated(level)
    found = measure.spur_dbc(time, value, 480e6, 30e6, 0, 16 / 30e6)
    assert found == pytest.approx(level, abs=0.2)


def test_spur_picks_the_larger_sideband_either_side():
    time = np.arange(0, 16 / 30e6 + 1e-11, 1e-11)
    carrier = np.sin(2 * math.pi * 480e6 * time)
    upper = carrier + 0.1 * np.sin(2 * math.pi * 510e6 * time) + 0.01 * np.sin(2 * math.pi * 450e6 * time)
    lower = carrier + 0.01 * np.sin(2 * math.pi * 510e6 * time) + 0.1 * np.sin(2 * math.pi * 450e6 * time)
    for value in (upper, lower):
        assert measure.spur_dbc(time, value, 480e6, 30e6, 0, 16 / 30e6) == pytest.approx(-20.0, abs=0.2)


def test_spur_window_must_hold_whole_periods():
    time, value = modulated(-40.0)
    with pytest.raises(MeasureError):
        measure.spur_dbc(time, value, 480e6, 30e6, 0, 15.5 / 30e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(time, value, 480e6, 30e6, 0, 17 / 30e6)


def test_average_of_a_ramp_and_a_step():
    time = np.linspace(0, 1.0, 1001)
    assert measure.average(time, time, 0.0, 1.0) == pytest.approx(0.5)
    step = np.where(time < 0.25, 4.0, 2.0)
    assert measure.average(time, step, 0.0, 1.0) == pytest.approx(2.5, abs=0.01)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5, 1.5)


def test_tone_beside_an_offset_and_a_slope():
    time = np.sort(np.random.default_rng(7).uniform(0, 4 / 30e6, 900))
    value = 0.6 + 2e5 * time + 3e-3 * np.cos(2 * math.pi * 30e6 * time + 0.4)
    found = measure.tone(time, value, 30e6, 0, 4 / 30e6)
    assert abs(found) == pytest.approx(3e-3, rel=1e-6)
    assert np.angle(found) == pytest.approx(0.4, abs=1e-6)


def test_sampled_tone_ignores_the_time_step():
    time = np.concatenate((np.linspace(0, 1e-7, 5000, endpoint=False), np.linspace(1e-7, 2e-7, 200)))
    value = 1.2 + 5e-3 * np.sin(2 * math.pi * 30e6 * time)
    found = measure.sampled_tone(time, value, 30e6, 0, 6 / 30e6)
    assert abs(found) == pytest.approx(5e-3, rel=1e-3)
    assert np.angle(found) == pytest.approx(-math.pi / 2, abs=1e-3)


def frequency_modulated(deviation, angle, carrier=480e6, offset=30e6, stop=24 / 30e6, step=5e-12):
    """A sine carrier whose frequency reads carrier + deviation * cos(2 pi offset t + angle)."""
    time = np.arange(0, stop + step, step)
    phase = 2 * math.pi * carrier * time + deviation / offset * np.sin(2 * math.pi * offset * time + angle)
    return time, np.sin(phase)


@pytest.mark.parametrize("deviation, angle", [(1e6, 0.0), (0.3e6, 2.0), (3e6, -1.2)])
def test_edge_deviation_of_a_known_modulation(deviation, angle):
    time, value = frequency_modulated(deviation, angle)
    edges = measure.crossings(time, value, 0.0)
    found = measure.edge_deviation(edges, 30e6, 0, 24 / 30e6)
    assert abs(found) == pytest.approx(deviation, rel=0.01)
    assert np.angle(found) == pytest.approx(angle, abs=0.01)

    # narrow-band FM: each sideband is half the index
    spur = measure.spur_dbc(time, value, 480e6, 30e6, 0, 24 / 30e6)
    assert spur == pytest.approx(20 * math.log10(abs(found) / 2 / 30e6), abs=0.1)


def test_tone_refuses_garbled_samples():
    time = np.linspace(0, 4 / 30e6, 400)
    value = np.cos(2 * math.pi * 30e6 * time)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(time, value, 30e6, 0, 4 / 30e6)
    with pytest.raises(MeasureError):
        measure.tone(time, np.ones_like(time), 30e6, 0, 0.5 / 30e6)
    with pytest.raises(MeasureError):
        measure.tone(time[:5], value[:5], 30e6, 0, 4 / 30e6)
    with pytest.raises(MeasureError):
        measure.sampled_tone(time, np.ones_like(time), 30e6, 0, 5 / 30e6)


def test_edge_deviation_refuses_a_missing_edge():
    time, value = frequency_modulated(1e6, 0.0)
    edges = measure.crossings(time, value, 0.0)
    with pytest.raises(MeasureError):
        measure.edge_deviation(np.delete(edges, 40), 30e6, 0, 24 / 30e6)
    with pytest.raises(MeasureError):
        measure.edge_deviation(edges[:5], 30e6, 0, 24 / 30e6)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(fb) v(ref)\n 0 0.1 1.0\n 1e-9 0.2 1.1\n")
    time, columns = measure.read_wrdata(path, ["v(ref)", "v(fb)"])
    assert list(time) == [0.0, 1e-9]
    assert list(columns["v(ref)"]) == [1.0, 1.1]
    assert list(columns["v(fb)"]) == [0.1, 0.2]


def test_wrdata_truncated_or_garbled_fails(tmp_path):
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(" time v(fb) v(ref)\n 0 0.1 1.0\n 1e-9 0.2\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(fb)\n 0 0.1\n 1e-9 nonsense\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (truncated, garbled, empty, tmp_path / "absent.txt"):
        with pytest.raises(MeasureError):
            measure.read_wrdata(path, ["v(fb)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["v(clk_out)"])


def test_failed_meas_is_not_a_value():
    log = "tdelay = 1.25e-10\nfreq = failed\n"
    assert measure.measured(log, "tdelay") == pytest.approx(1.25e-10)
    with pytest.raises(MeasureError):
        measure.measured(log, "freq")
    with pytest.raises(MeasureError):
        measure.measured(log, "period")
