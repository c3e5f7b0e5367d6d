# ------------------------------------------------------------------------------
# test_standby.py    wake timing and the leakage-following hold
# ------------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import standby         # noqa: E402
import standby_plot    # noqa: E402


def record(total, below, above):
    return dict(corner="typical", temp=125.0, leak_vctrl=0.7 * total, leak_vcref=0.3 * total,
                leak_sides=[below, above])


# ------------------------------------------------------------------------------
# Wake timing
# ------------------------------------------------------------------------------

def test_wake_plan_follows_the_logic():
    plan = standby.wake_bench.plan(standby.WINDOW, tail=0.2)
    period = standby.wake_bench.PERIOD
    assert plan["kicked"] - plan["woken"] == pytest.approx(24 * period)
    assert plan["opened"] - plan["kicked"] == pytest.approx(8 * period - standby.wake_bench.LATENCY)
    assert plan["closed"] - plan["opened"] == pytest.approx(32 * period)
    assert plan["rising"][-1] > plan["stop"] > plan["closed"]


def test_wake_levels_start_in_standby():
    plan = standby.wake_bench.plan(standby.WINDOW, tail=0.2)
    levels = standby.wake_bench.levels(plan, 5)
    assert [levels[f"band{bit}"][0] for bit in range(3)] == [1, 0, 1]
    assert levels["hold"] == [1, plan["woken"]]
    assert levels["vco_en"] == [0, plan["woken"]]
    assert levels["kick"] == [0, plan["woken"], plan["kicked"]]
    assert levels["div_rstb"] == [0] and levels["pfd_rst"] == [1]


# ------------------------------------------------------------------------------
# Hold with the leakage following vctrl
# ------------------------------------------------------------------------------

def test_constant_leakage_gives_ratio_one():
    assert standby_plot.varying_ratio(record(300e-12, 300e-12, 300e-12), 0.035) == pytest.approx(1.0, rel=1e-6)


def test_linear_leakage_matches_the_logarithm():
    # I(v) = I0 + k v, so the hold is (1 / k) ln(1 + k d / I0) against d / I0
    start, slope, droop = 300e-12, -3e-9, 0.04
    data = record(start, start - 0.05 * slope, start + 0.05 * slope)
    expected = start / (slope * droop) * math.log(1 + slope * droop / start)
    assert standby_plot.varying_ratio(data, droop) == pytest.approx(expected, rel=1e-4)
    assert expected > 1.2


def test_rising_leakage_shortens_the_hold():
    assert standby_plot.varying_ratio(record(300e-12, 200e-12, 400e-12), 0.035) < 1


def test_leakage_that_changes_sign_fails():
    with pytest.raises(SystemExit):
        standby_plot.varying_ratio(record(5e-12, 12e-12, -10e-12), 0.04)


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------

def test_missing_record_is_listed(tmp_path):
    finished = tmp_path / "standby" / "typical_temp_125.0"
    failed = tmp_path / "standby" / "slow_temp_-40.0"
    finished.mkdir(parents=True)
    failed.mkdir(parents=True)
    (finished / "standby.json").write_text(json.dumps(dict(corner="typical", temp=125.0, rows=[])))
    (finished / "command.log").write_text("leak_total_minus50mv_pa = 383.9\nleak_total_plus50mv_pa = 309.0\n")
    found, missing = standby_plot.load(tmp_path)
    assert list(found) == [("typical", 125.0)]
    assert found["typical", 125.0]["leak_sides"] == pytest.approx([383.9e-12, 309.0e-12])
    assert missing == [failed]


def test_no_record_at_all_fails(tmp_path):
    (tmp_path / "standby" / "typical_temp_125.0").mkdir(parents=True)
    with pytest.raises(SystemExit):
        standby_plot.load(tmp_path)


def test_garbled_log_fails(tmp_path):
    folder = tmp_path / "standby" / "typical_temp_125.0"
    folder.mkdir(parents=True)
    (folder / "standby.json").write_text(json.dumps(dict(corner="typical", temp=125.0, rows=[])))
    (folder / "command.log").write_text("leak_total_minus50mv_pa = ?\n")
    with pytest.raises(KeyError):
        standby_plot.load(tmp_path)
