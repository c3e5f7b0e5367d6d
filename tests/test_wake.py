# ------------------------------------------------------------------------------
# test_wake.py    wake plan, control hand-over and node state
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wake                                  # noqa: E402
from torpor.spice import SimulationError     # noqa: E402


def test_plan_follows_the_logic():
    times = wake.plan()
    assert times["woken"] == pytest.approx(wake.START + 3 * wake.PERIOD + wake.LATENCY)
    assert times["kicked"] - times["woken"] == pytest.approx(24 * wake.PERIOD)
    assert times["woken"] + wake.AFTER < times["handover"] < times["kicked"]
    assert times["opened"] - times["kicked"] == pytest.approx(8 * wake.PERIOD - wake.LATENCY)


def test_levels_hold_the_pfd_and_the_fb_stage():
    levels = wake.levels(wake.plan())
    assert levels["pfd_rst"] == [1] and levels["div_rstb"] == [0]
    assert levels["hold"][0] == 1 and levels["bias_en"][0] == 0
    assert len(levels["kick"]) == 3


def test_shifted_control_starts_at_its_level_there():
    assert wake.shifted([0, 1e-6, 2e-6], 1.5e-6) == [1, pytest.approx(0.5e-6)]
    assert wake.shifted([1, 1e-6], 0.5e-6) == [1, pytest.approx(0.5e-6)]
    assert wake.shifted([0], 1e-6) == [0]


RAW = """Title: * wake
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xcore.vctrl)\tvoltage
\t2\tv(xcore.xcp#internal)\tvoltage
\t3\tv(vdd)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.0
\t0.6
\t0.1
\t1.2
\t-1e-3

 1\t1.3e-06
\t0.59995
\t0.2
\t1.2
\t-2e-3
"""


def test_last_state_keeps_the_node_voltages_at_the_end(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert wake.last_state(path) == {"xcore.vctrl": pytest.approx(0.59995), "vdd": pytest.approx(1.2)}


def test_last_state_refuses_a_short_file(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace("\t-2e-3\n", ""))
    with pytest.raises(SimulationError):
        wake.last_state(path)
