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


# ------------------------------------------------------------------------------
# Impulse sensitivity from kicked and quiet copies
# ------------------------------------------------------------------------------

class FakeRing:
    kicked = "r1p"
    timing = ("r4p", "r4n")


def kicked_copies(gamma, period=2.08e-9, step_volts=5e-3, swing=0.6, step=2e-12):
    """Sine rings whose kicked copy is advanced after each kick by gamma(phase) Q / q_max of a cycle."""
    times = noise.kick_times(period)
    time = np.arange(0, times[-1] + 6 * period, step)
    q_max = noise.KICK_CHARGE / step_volts * swing
    phase = 2 * np.pi * (times / period % 1.0)
    advance = gamma(phase) * noise.KICK_CHARGE / q_max * period / (2 * np.pi)
    before = np.searchsorted(times, time)
    shifted = time + np.concatenate([[0.0], np.cumsum(advance)])[before]
    steps = before * step_volts
    columns = {"v(q_r4p)": 0.85 + swing / 4 * np.sin(2 * np.pi * time / period),
               "v(q_r4n)": 0.85 - swing / 4 * np.sin(2 * np.pi * time / period),
               "v(k_r4p)": 0.85 + swing / 4 * np.sin(2 * np.pi * shifted / period),
               "v(k_r4n)": 0.85 - swing / 4 * np.sin(2 * np.pi * shifted / period),
               "v(q_r1p)": 0.85 + swing / 2 * np.sin(2 * np.pi * time / period)}
    columns["v(k_r1p)"] = columns["v(q_r1p)"] + steps
    return time, columns, times, q_max


def test_impulse_sensitivity_of_a_known_ring():
    def gamma(phase):
        return 0.5 * np.cos(phase) + 0.1
    time, columns, times, q_max = kicked_copies(gamma)
    isf = noise.impulse_sensitivity(time, columns, FakeRing(), times)
    assert isf["q_max"] == pytest.approx(q_max, rel=0.02)
    assert isf["gamma"] == pytest.approx(gamma(isf["phase"]), abs=0.02)
    assert np.mean(isf["gamma"]) == pytest.approx(0.1, abs=0.01)


def test_impulse_sensitivity_sign_follows_the_delay():
    def gamma(phase):
        return -0.4 * np.ones_like(phase)
    time, columns, times, _ = kicked_copies(gamma)
    isf = noise.impulse_sensitivity(time, columns, FakeRing(), times)
    assert isf["gamma"] == pytest.approx(np.full(noise.KICKS, -0.4), abs=0.02)


def test_impulse_sensitivity_refuses_a_dead_kicked_ring():
    time, columns, times, _ = kicked_copies(lambda phase: 0.3 * np.cos(phase))
    columns["v(k_r4p)"] = np.full(time.size, 0.85)
    columns["v(k_r4n)"] = np.full(time.size, 0.85)
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity(time, columns, FakeRing(), times)


# ------------------------------------------------------------------------------
# Device contributions from the rawfile
# ------------------------------------------------------------------------------

RAW_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xbias_gen.xmp1.nsg13_lv_pmos", "onoise_n.xbias_gen.xmp1.nsg13_lv_pmos_flicker",
             "onoise_n.xbias_gen.xmp1.nsg13_lv_pmos_idid", "onoise_n.xvco_bias.xm4.nsg13_lv_nmos",
             "onoise_n.xvco_bias.xm4.nsg13_lv_nmos_idid", "onoise_r.xstage0.xr1.body thermal noise"]


def write_raw(path, rows, names=RAW_NAMES):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def raw_row(frequency, flicker, white, vco_bias, stage):
    device = math.hypot(flicker, white)
    total = math.sqrt(device ** 2 + vco_bias ** 2 + stage ** 2)
    return [frequency, 0.0, total, device, flicker, white, vco_bias, vco_bias, stage]


def test_device_noise_adds_up_by_block(tmp_path):
    rows = [raw_row(1e5, 4.0, 3.0, 1.0, 0.5), raw_row(1e6, 2.0, 1.0, 2.0, 0.1)]
    names, data = noise.read_raw(write_raw(tmp_path / "bias.raw", rows))
    devices = noise.noise_by_device(names, data)
    assert devices["n.xbias_gen.xmp1.nsg13_lv_pmos"] == pytest.approx([25.0, 5.0])
    assert devices["n.xvco_bias.xm4.nsg13_lv_nmos"] == pytest.approx([1.0, 4.0])
    blocks = noise.by_block(devices)
    assert blocks["xbias_gen"] == pytest.approx([25.0, 5.0])
    assert blocks["xvco_bias"] == pytest.approx([1.0, 4.0])
    assert blocks["xstage0"] == pytest.approx([0.25, 0.01])


def test_device_noise_that_misses_the_total_fails(tmp_path):
    row = raw_row(1e6, 2.0, 1.0, 2.0, 0.1)
    row[2] *= 1.5
    names, data = noise.read_raw(write_raw(tmp_path / "bias.raw", [row]))
    with pytest.raises(MeasureError):
        noise.noise_by_device(names, data)


def test_truncated_or_missing_rawfile_fails(tmp_path):
    path = write_raw(tmp_path / "bias.raw", [raw_row(1e6, 2.0, 1.0, 2.0, 0.1)])
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(MeasureError):
        noise.read_raw(path)
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "absent.raw")


# ------------------------------------------------------------------------------
# Supply noise and DC injection
# ------------------------------------------------------------------------------

def test_white_supply_through_the_ring_gain_open_loop():
    # (211 MHz/V * 10 nV)^2 * (1/10 kHz - 1/10 MHz) = 4.4476e-4 rad^2, 6.993 ps at 480 MHz
    offsets = noise.band_offsets()
    level = noise.supply_phase_noise(offsets, 211e6, 10e-9)
    got = noise.jitter_seconds(noise.integrate(offsets, level), CARRIER)
    assert got == pytest.approx(6.993e-12, rel=2e-3)


def test_white_supply_through_a_high_pass_loop():
    # |H|^2 = f^2 / (f^2 + fc^2) with fc = 1 MHz gives (K e)^2 / fc * (atan(10) - atan(0.01))
    # = 6.5051e-6 rad^2 from 10 kHz to 10 MHz, 0.8457 ps at 480 MHz
    offsets = noise.band_offsets()
    transfer = offsets ** 2 / (offsets ** 2 + 1e6 ** 2)
    level = transfer * noise.supply_phase_noise(offsets, 211e6, 10e-9)
    got = noise.jitter_seconds(noise.integrate(offsets, level), CARRIER)
    assert got == pytest.approx(0.8457e-12, rel=2e-3)
    doubled = transfer * noise.supply_phase_noise(offsets, -211e6, 20e-9)
    assert noise.jitter_seconds(noise.integrate(offsets, doubled), CARRIER) == pytest.approx(2 * got, rel=1e-6)


@pytest.mark.parametrize("gain, density", [(float("nan"), 10e-9), (211e6, -10e-9), (211e6, float("inf"))])
def test_supply_noise_refuses_bad_input(gain, density):
    with pytest.raises(ValueError):
        noise.supply_phase_noise(noise.band_offsets(), gain, density)


def test_dc_injection_gives_the_cycle_mean_of_gamma():
    # 0.0225 * 20 uA / (2 pi * 2.333e-13 C) = 307.0 kHz between +10 and -10 uA
    assert noise.injected_gamma(307.0e3, 20e-6, 2.333e-13) == pytest.approx(0.0225, rel=1e-3)
    assert noise.injected_gamma(-307.0e3, 20e-6, 2.333e-13) == pytest.approx(-0.0225, rel=1e-3)
    with pytest.raises(ValueError):
        noise.injected_gamma(307.0e3, 0.0, 2.333e-13)
    with pytest.raises(ValueError):
        noise.injected_gamma(float("nan"), 20e-6, 2.333e-13)


def test_flicker_takes_the_injected_mean_and_the_kicks_shape():
    gamma = np.array([0.4, -0.3, 0.2, -0.2])
    slow = noise.flicker_sensitivity(gamma, 0.1)
    assert np.mean(slow) == pytest.approx(0.1)
    assert np.diff(slow) == pytest.approx(np.diff(gamma))
    # stationary flicker: L scales with the square of the mean, white is left as it was
    kicks = noise.ring_phase_noise([1e6], gamma, 1e-13, 0.0, np.full((4, 1), 1e-24), nodes=1)
    injected = noise.ring_phase_noise([1e6], gamma, 1e-13, 0.0, np.full((4, 1), 1e-24), nodes=1, flicker_gamma=slow)
    assert injected[0] / kicks[0] == pytest.approx((0.1 / 0.025) ** 2, rel=1e-9)
    white = noise.ring_phase_noise([1e6], gamma, 1e-13, 1e-24, 0.0, nodes=1, flicker_gamma=slow)
    assert white[0] == pytest.approx(noise.ring_phase_noise([1e6], gamma, 1e-13, 1e-24, 0.0, nodes=1)[0])
