# ------------------------------------------------------------------------------
# test_loop.py    loop analysis against closed forms
# ------------------------------------------------------------------------------

import math
import subprocess
import sys

import numpy as np
import pytest

from torpor.loop import Loop, LoopError, main

ICP, R1, C1, KVCO, N, FREF = 30e-6, 12e3, 55e-12, 320e6, 16, 30e6


# ------------------------------------------------------------------------------
# Second order (C2 = 0, no delay, no pole)
# ------------------------------------------------------------------------------

def second_order():
    return Loop(ICP, R1, C1, 0.0, KVCO, N, FREF, delay=False)


def test_unity_gain_matches_the_closed_form():
    tau = R1 * C1
    k = ICP * KVCO / (N * C1)
    omega = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    loop = second_order()
    assert loop.unity_gain_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)
    assert loop.pole_hz() == math.inf


def test_closed_loop_is_the_textbook_second_order_response():
    natural = math.sqrt(ICP * KVCO / (N * C1))
    damping = R1 * C1 * natural / 2
    f = np.array([1e4, 3e5, 1e6, 4e6])
    s = 2j * np.pi * f
    textbook = (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    transfers = second_order().transfers(f)
    assert transfers["reference"] / N == pytest.approx(textbook, rel=1e-9)
    assert transfers["vco"] == pytest.approx(1 - textbook, rel=1e-9)


def test_gain_and_current_scale_the_bandwidth_up():
    base = second_order().unity_gain_hz()
    assert Loop(2 * ICP, R1, C1, 0.0, KVCO, N, FREF, delay=False).unity_gain_hz() > 1.5 * base
    assert Loop(ICP, R1, C1, 0.0, KVCO, 2 * N, FREF, delay=False).unity_gain_hz() < base / 1.5


# ------------------------------------------------------------------------------
# Third order, delay and pole
# ------------------------------------------------------------------------------

def test_third_order_margin_is_zero_minus_pole():
    loop = Loop(ICP, R1, C1, 0.8e-12, KVCO, N, FREF, delay=False)
    fu = loop.unity_gain_hz()
    expected = math.degrees(math.atan(fu / loop.zero_hz()) - math.atan(fu / loop.pole_hz()))
    assert loop.phase_margin_deg() == pytest.approx(expected, abs=1e-4)
    assert loop.zero_hz() == pytest.approx(1 / (2 * math.pi * R1 * C1))
    assert loop.pole_hz() == pytest.approx((C1 + 0.8e-12) / (2 * math.pi * R1 * C1 * 0.8e-12))


def test_sampling_delay_and_pole_take_their_phase():
    plain = Loop(ICP, R1, C1, 0.8e-12, KVCO, N, FREF, delay=False)
    delayed = Loop(ICP, R1, C1, 0.8e-12, KVCO, N, FREF)
    fu = delayed.unity_gain_hz()
    assert fu == pytest.approx(plain.unity_gain_hz(), rel=1e-9)
    assert plain.phase_margin_deg() - delayed.phase_margin_deg() == pytest.approx(180 * fu / FREF, rel=1e-6)
    poled = Loop(ICP, R1, C1, 0.8e-12, KVCO, N, FREF, delay=False, pole=100e6)
    assert poled.unity_gain_hz() < fu
    assert poled.phase_margin_deg() < plain.phase_margin_deg()


def test_pump_and_resistor_transfers_are_low_pass_and_band_pass():
    loop = Loop(ICP, R1, C1, 0.8e-12, KVCO, N, FREF)
    ends, middle = loop.transfers([1e3, 1e8]), loop.transfers([1e6])
    assert abs(ends["pump"][0]) == pytest.approx(2 * math.pi * N / ICP, rel=1e-3)
    assert abs(ends["pump"][1]) < 1e-2 * abs(ends["pump"][0])
    assert abs(ends["resistor"][0]) < abs(middle["resistor"][0])
    assert abs(ends["resistor"][1]) < abs(middle["resistor"][0])


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field", ["icp", "r1", "c1", "kvco", "divide", "fref"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_non_positive_values_are_refused(field, value):
    values = dict(icp=ICP, r1=R1, c1=C1, c2=0.8e-12, kvco=KVCO, divide=N, fref=FREF)
    values[field] = value
    with pytest.raises(LoopError):
        Loop(**values)


def test_command_line_prints_the_margin(capsys):
    assert main(["--icp", "30e-6", "--r1", "12e3", "--c1", "55e-12", "--c2", "0", "--kvco", "320e6",
                 "--n", "16", "--fref", "30e6", "--no-delay"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["unity_gain_mhz"]) == pytest.approx(second_order().unity_gain_hz() / 1e6, rel=1e-3)
    assert float(printed["pole_mhz"]) == math.inf


@pytest.mark.parametrize("arguments", [
    ["--icp", "30e-6", "--r1", "12e3", "--c1", "55e-12", "--c2", "0", "--kvco", "320e6", "--n", "16"],
    ["--icp", "thirty", "--r1", "12e3", "--c1", "55e-12", "--c2", "0", "--kvco", "320e6", "--n", "16", "--fref", "30e6"],
    ["--icp", "-30e-6", "--r1", "12e3", "--c1", "55e-12", "--c2", "0", "--kvco", "320e6", "--n", "16", "--fref", "30e6"],
])
def test_command_line_refuses_missing_garbled_and_negative(arguments):
    result = subprocess.run([sys.executable, "-m", "torpor.loop", *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr.lower()
