# ------------------------------------------------------------------------------
# test_blocks.py    lock points and waveform reading of the block decks
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from torpor import blocks
from torpor.blocks import BlockError

CONTROLS = blocks.control_points(1.2)


def falling_line(f0, slope):
    """A band whose frequency falls linearly with vctrl, f0 at vdd/2."""
    return [f0 + slope * (vctrl - 0.6) for vctrl in CONTROLS]


# ------------------------------------------------------------------------------
# Control and lock points
# ------------------------------------------------------------------------------

def test_control_points_span_the_compliance_and_the_window():
    assert CONTROLS == pytest.approx([0.25, 0.375, 0.6, 0.825, 0.95])
    assert blocks.window_points(1.2) == pytest.approx([0.375, 0.6, 0.825])


def test_lock_voltage_of_a_falling_band():
    row = falling_line(480e6, -320e6)
    assert blocks.lock_voltage(CONTROLS, row, 480e6) == pytest.approx(0.6)
    assert blocks.lock_voltage(CONTROLS, row, 512e6) == pytest.approx(0.5)
    assert blocks.lock_voltage(CONTROLS, row, 448e6) == pytest.approx(0.7)
    assert blocks.lock_voltage(CONTROLS, row, 900e6) is None


def test_lock_voltage_skips_dead_points():
    row = falling_line(480e6, -320e6)
    row[4] = 0.0
    assert blocks.lock_voltage(CONTROLS, row, 300e6) is None
    assert blocks.lock_voltage(CONTROLS, row, 448e6) == pytest.approx(0.7)


def test_lock_voltage_refuses_a_garbled_table():
    with pytest.raises(BlockError):
        blocks.lock_voltage(CONTROLS, [480e6] * 4, 480e6)
    with pytest.raises(BlockError):
        blocks.lock_voltage(list(reversed(CONTROLS)), falling_line(480e6, -320e6), 480e6)


def test_held_voltage_is_the_lock_point_or_the_nearest_end():
    row = falling_line(480e6, -320e6)
    assert blocks.held_voltage(CONTROLS, row, 448e6) == pytest.approx(0.7)
    assert blocks.held_voltage(CONTROLS, row, 300e6) == pytest.approx(0.95)
    assert blocks.held_voltage(CONTROLS, row, 900e6) == pytest.approx(0.25)
    with pytest.raises(BlockError):
        blocks.held_voltage(CONTROLS, [0.0] * 5, 480e6)


def test_local_slope_keeps_the_sign_and_the_size():
    row = [480e6 - 320e6 * (v - 0.6) - 200e6 * (v - 0.6) ** 2 for v in CONTROLS]
    assert blocks.local_slope(CONTROLS, row, 0.6) == pytest.approx(-320e6, rel=1e-6)
    assert blocks.local_slope(CONTROLS, row, 0.7) == pytest.approx(-360e6, rel=1e-6)
    rising = [-value + 1e9 for value in row]
    assert blocks.local_slope(CONTROLS, rising, 0.6) == pytest.approx(320e6, rel=1e-6)


def test_local_slope_next_to_a_dead_ring_fails():
    row = falling_line(480e6, -320e6)
    row[0] = 0.0
    with pytest.raises(BlockError):
        blocks.local_slope(CONTROLS, row, 0.3)


def test_search_band_picks_the_nearest_in_either_order():
    assert blocks.search_band([700e6, 500e6, 470e6, 300e6], 480e6) == 2
    assert blocks.search_band([300e6, 470e6, 500e6, 700e6], 480e6) == 1
    assert blocks.search_band([0.0, 300e6], 0.0) == 1
    with pytest.raises(BlockError):
        blocks.search_band([0.0, 0.0], 480e6)


def test_lock_points_keep_the_window():
    table = [falling_line(700e6 - 50e6 * band, -400e6) for band in blocks.BANDS]
    found = blocks.lock_points(CONTROLS, table, 1.2, references=[30e6])
    bands = sorted(band for _, band, _, _ in found)
    # 480 MHz needs vctrl = 0.6 + (f0 - 480e6) / 400e6, inside 0.375 to 0.825 for f0 of 390 to 570 MHz
    assert bands == [3, 4, 5, 6]
    for _, band, vctrl, slope in found:
        assert vctrl == pytest.approx(0.6 + (700e6 - 50e6 * band - 480e6) / 400e6)
        assert slope == pytest.approx(-400e6)


def test_interpolate_refuses_outside_the_table():
    assert blocks.interpolate(CONTROLS, [1, 2, 3, 4, 5], 0.4875) == pytest.approx(2.5)
    with pytest.raises(BlockError):
        blocks.interpolate(CONTROLS, [1, 2, 3, 4, 5], 1.0)


def test_sweep_grid_holds_every_control_point():
    step, picked = blocks.sweep_grid([0.25, 0.345, 0.57, 0.795, 0.89])
    assert step == pytest.approx(0.005)
    assert picked == [0, 19, 64, 109, 128]
    step, picked = blocks.sweep_grid([0.375, 0.6, 0.825])
    assert step == pytest.approx(0.225)
    assert picked == [0, 1, 2]


def test_sweep_grid_refuses_points_off_the_grid_or_out_of_order():
    with pytest.raises(BlockError):
        blocks.sweep_grid([0.375, 0.6005, 0.9])
    with pytest.raises(BlockError):
        blocks.sweep_grid([0.6, 0.375, 0.9])
    with pytest.raises(BlockError):
        blocks.pump_currents(None, [0.375, 0.375, 0.9])


def test_time_step_and_stop_follow_the_measured_bands():
    assert blocks.time_step({}, 7) == blocks.FIRST_STEP
    assert blocks.stop_time({}, 7) == blocks.FIRST_STOP
    measured = {7: [400e6, 300e6, 0.0], 6: [420e6, 330e6, 200e6]}
    # fastest from band 7 (400 MHz x 12/7), slowest from band 6 (200 MHz x 11/7)
    assert blocks.time_step(measured, 2) == pytest.approx(1 / (50 * 1.1 * 400e6 * 12 / 7))
    assert blocks.stop_time(measured, 2) == pytest.approx(blocks.SETTLE + blocks.PERIODS * 1.1 / (200e6 * 11 / 7))
    assert blocks.time_step({7: [100e6]}, 6) == blocks.MAX_STEP
    assert blocks.stop_time({7: [900e6]}, 0) == blocks.MIN_STOP



# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def test_core_blocks_with_and_without_the_divider():
    whole = blocks.core_blocks("a")
    bare = blocks.core_blocks("a", divider=False)
    assert [line for line in whole if line.startswith("xadiv ")] == [
        "xadiv aclk_div avco_en adiv_rstb adiv4 afbdiv vdd 0 divider"]
    assert not [line for line in bare if " divider" in line]
    assert [line for line in whole if not line.startswith("xadiv ")] == bare


def test_divider_discharged_names_every_stage_node():
    line = blocks.divider_discharged()
    assert line.startswith(".ic ")
    nodes = line.split()[1:]
    assert len(nodes) == 4 * len(blocks.TSPC_NODES)
    assert "v(xdiv.xtaps.xs1.a)=0" in nodes and "v(xdiv.xtaps.xs4.n4)=0" in nodes
    assert blocks.divider_discharged("s").split()[1] == "v(xsdiv.xtaps.xs1.a)=0"

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def pulses(time, starts, width):
    return np.where(np.any([(time >= start) & (time < start + width) for start in starts], axis=0), 1.2, 0.0)


def test_pulse_width_of_coincident_pulses():
    time = np.arange(0, 140e-9, 1e-12)
    period = 1 / 30e6
    edges = [5e-9 + k * period for k in range(4)]
    reference = pulses(time, edges, period / 2)
    up = pulses(time, [edge + 80e-12 for edge in edges], 270e-12)
    dn = pulses(time, [edge + 90e-12 for edge in edges], 250e-12)
    assert blocks.pulse_width(time, reference, up, dn, 0.6, period) == pytest.approx(260e-12, abs=3e-12)


def test_pulse_width_without_a_pulse_fails():
    time = np.arange(0, 140e-9, 1e-12)
    period = 1 / 30e6
    edges = [5e-9 + k * period for k in range(4)]
    reference = pulses(time, edges, period / 2)
    up = pulses(time, [edge + 80e-12 for edge in edges[:2]], 270e-12)
    with pytest.raises(BlockError):
        blocks.pulse_width(time, reference, up, up, 0.6, period)


def test_corner_frequency_of_a_single_pole():
    frequency = np.logspace(6, 10, 400)
    magnitude = 3e-6 / np.sqrt(1 + (frequency / 220e6) ** 2)
    assert blocks.corner_frequency(frequency, magnitude) == pytest.approx(220e6, rel=0.01)
    with pytest.raises(BlockError):
        blocks.corner_frequency(frequency, np.full(frequency.size, 3e-6))


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    start = 10e-9
    value = np.where(time < start, 0.0, 4e-6 * (1 - np.exp(-(time - start) / 50e-9)))
    # within 3 % after ln(1/0.03) time constants
    assert blocks.settling_time(time, value, start, 0.03) == pytest.approx(50e-9 * math.log(1 / 0.03), rel=0.01)
    falling = 4e-6 + 4e-6 * np.exp(-np.clip(time - start, 0, None) / 50e-9)
    assert blocks.settling_time(time, falling, start, 0.03) == pytest.approx(50e-9 * math.log(1 / 0.03), rel=0.01)


def test_settling_time_of_a_ramp_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(BlockError):
        blocks.settling_time(time, 1 + time / 1e-6, 10e-9, 0.03)


def test_decay_time_from_either_side():
    time = np.linspace(0, 2e-6, 20001)
    start = 10e-9
    above = np.where(time < start, 1.2, 0.6 + 0.6 * np.exp(-(time - start) / 150e-9))
    below = np.where(time < start, 0.2, 0.6 - 0.4 * np.exp(-(time - start) / 90e-9))
    assert blocks.decay_time(time, above, start, 0.6) == pytest.approx(150e-9, rel=0.01)
    assert blocks.decay_time(time, below, start, 0.6) == pytest.approx(90e-9, rel=0.01)
    with pytest.raises(BlockError):
        blocks.decay_time(time, np.full(time.size, 1.2), start, 0.6)


def test_first_full_edge_skips_small_swings():
    time = np.arange(0, 20e-9, 1e-12)
    enable = 5e-9
    wave = np.zeros(time.size)
    small = (time > 6e-9) & (time < 7e-9)
    wave[small] = 0.5
    full = time >= 9e-9
    wave[full] = 1.2
    edge = blocks.first_full_edge(time, wave, 1.2, enable)
    assert edge == pytest.approx(9e-9, abs=2e-12)
    with pytest.raises(BlockError):
        blocks.first_full_edge(time, np.where(small, 0.5, 0.0), 1.2, enable)


def test_echoed_values_and_garbled_lines():
    log = "noise\npump up_0_0 -2.3E-05\npump dn_0_0 2.3E-05\n"
    assert blocks.echoed(log, "pump") == {"up_0_0": [-2.3e-05], "dn_0_0": [2.3e-05]}
    with pytest.raises(BlockError):
        blocks.echoed("pump up_0_0 oops\n", "pump")
    with pytest.raises(BlockError):
        blocks.echoed("nothing here\n", "pump")
