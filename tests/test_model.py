# ------------------------------------------------------------------------------
# test_model.py    parameter file and model runner
# ------------------------------------------------------------------------------

import os
import sys

import pytest

from torpor import model
from torpor.model import ModelError

CONTROLS = [0.25, 0.375, 0.6, 0.825, 0.95]
TABLE = [[700e6 - 40e6 * band - 50e6 * index for index in range(5)] for band in range(8)]
UP = [(5 + band) * 4.5e-6 for band in range(8)]
DN = [(5 + band) * 4.6e-6 for band in range(8)]


def scalars():
    return dict(vdd=1.2, vmid=0.6, divide=16, pfd_reset=268e-12, r1=11.9e3, c1=55.2e-12, c2=0.64e-12,
                leak_vctrl=1.3e-12, leak_vcref=-2.2e-12, bias_pole=220e6, bias_start=60e-9,
                ring_start=2.9e-9, preset_tau=150e-9)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, scalars(), CONTROLS, TABLE, UP, DN, "test")
    values = model.read_parameters(path)
    assert values["points"] == 5
    assert values["vctrl_2"] == pytest.approx(0.6)
    assert values["freq_3_1"] == pytest.approx(530e6)
    assert values["freq_0_4"] == pytest.approx(500e6)
    assert values["icp_up_7"] == pytest.approx(54e-6)
    assert values["icp_dn_0"] == pytest.approx(23e-6)
    assert values["leak_vcref"] == pytest.approx(-2.2e-12)
    assert values["r1"] == pytest.approx(11.9e3)
    assert len(values) == len(model.SCALARS) + 1 + 5 + 40 + 16


def test_every_line_is_a_name_and_a_value(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, scalars(), CONTROLS, TABLE, UP, DN, "test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ")
    assert all(len(line.split()) == 2 for line in lines[1:])


def test_a_missing_parameter_fails():
    values = scalars()
    del values["preset_tau"]
    with pytest.raises(ModelError, match="preset_tau"):
        model.parameter_lines(values, CONTROLS, TABLE, UP, DN)


@pytest.mark.parametrize("name, value", [("r1", float("nan")), ("c1", -55e-12), ("bias_pole", "220e6"), ("vmid", True)])
def test_a_bad_value_fails(name, value):
    values = scalars()
    values[name] = value
    with pytest.raises(ModelError, match=name):
        model.parameter_lines(values, CONTROLS, TABLE, UP, DN)


def test_the_wake_pair_is_written_with_a_signed_error(tmp_path):
    path = tmp_path / "model.params"
    values = dict(scalars(), wake_error=-0.0045, wake_hold=2e-6)
    model.write_parameters(path, values, CONTROLS, TABLE, UP, DN, "test")
    read = model.read_parameters(path)
    assert read["wake_error"] == pytest.approx(-0.0045)
    assert read["wake_hold"] == pytest.approx(2e-6)


@pytest.mark.parametrize("given, missing", [("wake_error", "wake_hold"), ("wake_hold", "wake_error")])
def test_half_the_wake_pair_fails(given, missing):
    values = dict(scalars(), **{given: 1e-6})
    with pytest.raises(ModelError, match=missing):
        model.parameter_lines(values, CONTROLS, TABLE, UP, DN)


def test_a_negative_wake_hold_fails():
    values = dict(scalars(), wake_error=0.002, wake_hold=-2e-6)
    with pytest.raises(ModelError, match="wake_hold"):
        model.parameter_lines(values, CONTROLS, TABLE, UP, DN)


def test_a_short_table_fails():
    with pytest.raises(ModelError):
        model.parameter_lines(scalars(), CONTROLS, TABLE[:7], UP, DN)
    with pytest.raises(ModelError):
        model.parameter_lines(scalars(), CONTROLS, [row[:4] for row in TABLE], UP, DN)
    with pytest.raises(ModelError):
        model.parameter_lines(scalars(), list(reversed(CONTROLS)), TABLE, UP, DN)


def test_a_dead_point_is_zero_and_allowed():
    table = [row[:] for row in TABLE]
    table[0][0] = 0.0
    assert "freq_0_0 0" in model.parameter_lines(scalars(), CONTROLS, table, UP, DN)


@pytest.mark.parametrize("text", ["vdd 1.2\nvdd 1.2\n", "vdd one\n", "vdd 1.2 V\n", "vdd 1.2\n"])
def test_a_garbled_or_short_file_fails(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.read_parameters(path)


def test_an_absent_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_parameters(tmp_path / "absent.params")


# ------------------------------------------------------------------------------
# Output of the model
# ------------------------------------------------------------------------------

def test_figures_are_read_and_other_lines_skipped():
    text = "- build banner\ncold_start_us = 13.25\nband = 3\n$finish at 14 us\ncal_fail = 0\n"
    found = model.figures(text, ["cold_start_us", "band", "cal_fail"])
    assert found == {"cold_start_us": 13.25, "band": 3.0, "cal_fail": 0.0}


@pytest.mark.parametrize("text", ["relock_us = fast\n", "relock_us = nan\n", "relock_us = 4\nrelock_us = 5\n", "relock = 4\n"])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(ModelError):
        model.figures(text, ["relock_us"])


# ------------------------------------------------------------------------------
# Runner against stand-in executables
# ------------------------------------------------------------------------------

def executable(tmp_path, body):
    path = tmp_path / "torpor_model"
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    os.chmod(path, 0o755)
    return path


def test_runner_passes_plusargs_and_reads_figures(tmp_path):
    binary = executable(tmp_path, "args = dict(a[1:].split('=', 1) for a in sys.argv[1:])\n"
                                  "print('relock_us =', float(args['fref']) / 4e6)\n"
                                  "print('relock_band_searches =', args['standby_us'])\n"
                                  "print('scenario_is_relock =', int(args['scenario'] == 'relock'))\n"
                                  "print('fref_plain =', int(args['fref'] == '20000000'))")
    found, seconds = model.run(tmp_path / "p.params", "relock",
                               ["relock_us", "relock_band_searches", "scenario_is_relock", "fref_plain"],
                               binary=binary, fref=20e6, standby_us=100)
    assert found == {"relock_us": 5.0, "relock_band_searches": 100.0, "scenario_is_relock": 1.0, "fref_plain": 1.0}
    assert seconds >= 0


def test_runner_fails_on_a_non_zero_exit(tmp_path):
    binary = executable(tmp_path, "print('cold_start_us = 3')\nprint('assertion: vctrl left the rails', file=sys.stderr)\nsys.exit(2)")
    with pytest.raises(ModelError, match="exited 2.*vctrl left the rails"):
        model.run(tmp_path / "p.params", "cold_start", ["cold_start_us"], binary=binary)


def test_runner_fails_without_the_binary(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.run(tmp_path / "p.params", "cold_start", ["cold_start_us"], binary=tmp_path / "absent")


def test_runner_fails_on_a_missing_figure(tmp_path):
    binary = executable(tmp_path, "print('band = 2')")
    with pytest.raises(ModelError, match="cold_start_us"):
        model.run(tmp_path / "p.params", "cold_start", ["cold_start_us", "band"], binary=binary)
