# ------------------------------------------------------------------------------
# test_noise.py    known answers for the phase-noise budget arithmetic
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from torpor import noise
from torpor.measure import MeasureError

CARRIER = 480e6


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_phase_noise_integrates_to_its_closed_form():
    offsets = noise.band_offsets()
    level = np.full(offsets.size, 10 ** (-110 / 10))
    expected = math.sqrt(2 * 1e-11 * (10e6 - 10e3)) / (2 * math.pi * CARRIER)
    got = noise.jitter_seconds(noise.integrate(offsets, level), CARRIER)
    assert got == pytest.approx(expected, rel=1e-3)
    assert got == pytest.approx(4.6868e-12, rel=1e-3)


def test_inverse_square_phase_noise_integrates_to_its_closed_form():
    offsets = noise.band_offsets()
    level = 10 ** (-100 / 10) * (1e6 / offsets) ** 2
    integral = 1e-10 * 1e12 * (1 / 10e3 - 1 / 10e6)
    assert noise.integrate(offsets, level) == pytest.approx(integral, rel=1e-3)
    assert noise.jitter_seconds(integral, CARRIER) == pytest.approx(4.6868e-11, rel=1e-3)


def test_integration_refuses_bad_input():
    offsets = noise.band_offsets()
    with pytest.raises(ValueError):
        noise.integrate(offsets, np.full(offsets.size, np.nan))
    with pytest.raises(ValueError):
        noise.integrate(offsets[::-1], np.ones(offsets.size))
    with pytest.raises(ValueError):
        noise.integrate(offsets, np.ones(offsets.size - 1))


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def test_shares_follow_their_sources_in_either_order():
    forward = noise.shares({"vco_ring": 3.0, "pump": 1.0})
    backward = noise.shares({"pump": 1.0, "vco_ring": 3.0})
    for parts in (forward, backward):
        assert parts["vco_ring"] == pytest.approx(75.0)
        assert parts["pump"] == pytest.approx(25.0)


def test_shares_refuse_a_silent_budget():
    with pytest.raises(ValueError):
        noise.shares({"vco_ring": 0.0, "pump": 0.0})


# ------------------------------------------------------------------------------
# Hajimiri's relation
# ------------------------------------------------------------------------------

def test_hajimiri_white_noise_against_a_hand_worked_number():
    # 0.25 * 1e-24 / (8 pi^2 * 1e-26 * 1e12) = 3.166e-13, -125.0 dBc/Hz
    level = noise.ring_phase_noise([1e6], [0.5], 1e-13, 1e-24, 0.0, nodes=1)
    assert level[0] == pytest.approx(3.1663e-13, rel=1e-3)
    assert noise.dbc(level[0]) == pytest.approx(-124.99, abs=0.02)


def test_hajimiri_counts_every_node_and_weighs_the_cycle():
    # gamma +-0.5 over the cycle: white weighs by gamma_rms^2, flicker by gamma_dc^2 (zero here)
    gamma = np.array([0.5, -0.5])
    level = noise.ring_phase_noise([1e6], gamma, 1e-13, 1e-24, np.full((2, 1), 1e-22), nodes=8)
    assert level[0] == pytest.approx(8 * 3.1663e-13, rel=1e-3)
    upconverted = noise.ring_phase_noise([1e6], np.array([0.5, 0.5]), 1e-13, 1e-24, np.full((2, 1), 1e-24), nodes=1)
    assert upconverted[0] == pytest.approx(2 * 3.1663e-13, rel=1e-3)


def test_flicker_corner_of_a_known_spectrum():
    offsets = np.logspace(3, 8, 500)
    level = 1e-12 / offsets ** 2 * (1 + 2e5 / offsets)
    assert noise.flicker_corner(offsets, level) == pytest.approx(2e5, rel=0.02)


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def write_spectrum(path, rows):
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f:.6e} {v}\n" for f, v in rows))
    return path


def test_spectrum_is_read(tmp_path):
    rows = [(10.0 ** (2 + k / 4), 1e-9) for k in range(20)]
    frequency, density = noise.read_spectrum(write_spectrum(tmp_path / "good.txt", rows))
    assert frequency[0] == pytest.approx(100.0)
    assert density == pytest.approx(np.full(20, 1e-9))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("bad", ["nan", "-1e-9", "0", "garbled"])
def test_garbled_spectrum_fails(tmp_path, bad):
    rows = [(10.0 ** (2 + k / 4), 1e-9 if k != 7 else bad) for k in range(20)]
    with pytest.raises(MeasureError):
        noise.read_spectrum(write_spectrum(tmp_path / "bad.txt", rows))


def test_truncated_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "short.txt", [(10.0 ** (2 + k / 4), 1e-9) for k in range(20)])
    path.write_text(path.read_text() + "1e7\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)


def test_pump_log_without_a_value_fails():
    values = noise.printed("pump up -3.2e-05\npump dn 3.2e-05\n", "pump")
    assert values == {"up": -3.2e-05, "dn": 3.2e-05}
    with pytest.raises(MeasureError):
        noise.need(values, "both")
    with pytest.raises(MeasureError):
        noise.printed("pump both nan(x)\n", "pump")
