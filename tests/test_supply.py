# ------------------------------------------------------------------------------
# test_supply.py    known answers for supply pushing and its spur
# ------------------------------------------------------------------------------

import math

import pytest

from torpor import supply

CONTROLS = [0.25, 0.375, 0.6, 0.825, 0.95]


def test_lock_point_interpolates_a_falling_band():
    frequencies = [600e6, 550e6, 480e6, 410e6, 380e6]
    assert supply.lock_point(CONTROLS, frequencies, 480e6) == pytest.approx(0.6)
    assert supply.lock_point(CONTROLS, frequencies, 515e6) == pytest.approx(0.4875)


def test_lock_point_outside_the_band_or_with_a_dead_point():
    assert supply.lock_point(CONTROLS, [400e6, 390e6, 380e6, 370e6, 360e6], 480e6) is None
    assert supply.lock_point(CONTROLS, [600e6, None, 480e6, 410e6, 380e6], 480e6) is None


def test_band_holding_takes_the_lock_point_nearest_the_middle():
    sweeps = {2: [560e6, 520e6, 470e6, 420e6, 400e6],
              3: [500e6, 480e6, 440e6, 400e6, 380e6],
              4: [440e6, 420e6, 390e6, 360e6, 340e6]}
    band, point = supply.band_holding(sweeps, CONTROLS, 480e6, 0.6)
    assert band == 2
    assert point == pytest.approx(0.375 + 0.225 * 40 / 50)
    assert supply.band_holding({4: sweeps[4]}, CONTROLS, 480e6, 0.6) is None


def test_pushing_is_the_larger_half_step_in_either_order():
    supplies = [1.17, 1.2, 1.23]
    steeper_high = supply.pushing(supplies, [479e6, 480e6, 483e6])
    steeper_low = supply.pushing(supplies, [477e6, 480e6, 481e6])
    assert steeper_high == pytest.approx(100e6)
    assert steeper_low == pytest.approx(100e6)


def test_pushing_of_a_falling_ring_is_a_magnitude():
    assert supply.pushing([1.17, 1.2, 1.23], [483e6, 480e6, 478.5e6]) == pytest.approx(100e6)


def test_pushing_refuses_missing_or_unordered_points():
    with pytest.raises(supply.SupplyError):
        supply.pushing([1.17, 1.2, 1.23], [480e6, None, 481e6])
    with pytest.raises(supply.SupplyError):
        supply.pushing([1.23, 1.2, 1.17], [480e6, 480e6, 481e6])
    with pytest.raises(supply.SupplyError):
        supply.pushing([1.17, 1.2], [480e6, 481e6])
    with pytest.raises(supply.SupplyError):
        supply.pushing([1.17, 1.2, 1.23], [480e6, math.nan, 481e6])


def test_ripple_spur_of_the_first_cut_ring():
    # 215 MHz/V with 5 mV at 20 MHz is an index of 0.054, a sideband of -31.4 dBc
    assert supply.ripple_spur_dbc(215e6, 5e-3, 20e6) == pytest.approx(-31.42, abs=0.01)
    assert supply.ripple_spur_dbc(60e6, 5e-3, 20e6) == pytest.approx(20 * math.log10(0.0075), abs=1e-9)


def test_ripple_spur_refuses_a_zero_gain():
    with pytest.raises(supply.SupplyError):
        supply.ripple_spur_dbc(0.0, 5e-3, 20e6)
