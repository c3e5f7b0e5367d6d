# ------------------------------------------------------------------------------
# test_logic_results.py    known answers for the logic bench parsers
# ------------------------------------------------------------------------------

import pytest

from torpor import bands, logic_results
from torpor.logic_results import LogicError

RUN = """\
figure cold_start_20mhz_us = 12.250
result cold_start_20mhz pass
miss sweep_slow: cal_fail at 27.3 MHz
miss sweep_slow: no lock within 40 us at 27.3 MHz
result sweep_slow fail
"""


def test_run_known_answer():
    verdicts, misses, figures = logic_results.parse_run(RUN, ["cold_start_20mhz", "sweep_slow"])
    assert verdicts == {"cold_start_20mhz": True, "sweep_slow": False}
    assert len(misses) == 2 and misses[0] == ("sweep_slow", "cal_fail at 27.3 MHz")
    assert figures == {"cold_start_20mhz_us": 12.25}


@pytest.mark.parametrize("text", [
    RUN.replace("result sweep_slow fail", ""),
    RUN.replace("result sweep_slow fail", "result sweep_slow maybe"),
    RUN.replace("result sweep_slow fail", "result sweep_slow pass"),
    RUN + "result cold_start_20mhz pass\n",
    RUN.replace("12.250", "twelve"),
    "",
])
def test_run_garbled_fails(text):
    with pytest.raises(LogicError):
        logic_results.parse_run(text, ["cold_start_20mhz", "sweep_slow"])


def test_reset_known_answer_and_garbled():
    assert logic_results.parse_reset("reset_outputs = 12\nreset_unknown_outputs = 3\n") == 3
    with pytest.raises(LogicError):
        logic_results.parse_reset("reset_outputs = 12\n")
    with pytest.raises(LogicError):
        logic_results.parse_reset("reset_unknown_outputs = x\n")


BENCH = """\
window0_v = 0.3750
window1_v = 0.6000
band_low_mhz = 231.60
""" + "".join(f"band{b}_f0_mhz = {700 - 50 * b}\nband{b}_f1_mhz = {600 - 50 * b}\n" for b in range(8))


def test_band_table_known_answer():
    voltages, table = bands.band_table(bands.read_figures(BENCH))
    assert voltages == [0.375, 0.6]
    assert table[0] == [700e6, 600e6] and table[7] == [350e6, 250e6]
    lines = bands.parameter_lines(voltages, table)
    assert lines[0].split() == ["vdd", "0.9750"] and lines[1].split() == ["vmid", "0.4875"]
    assert lines[2].split() == ["points", "2"]
    assert "freq_7_1" in lines[-1] and float(lines[-1].split()[1]) == 250e6


@pytest.mark.parametrize("text", [
    BENCH.replace("band3_f1_mhz = 450\n", ""),
    BENCH.replace("window1_v = 0.6000", "window1_v = 0.3000"),
    BENCH.replace("window1_v = 0.6000\n", ""),
    BENCH.replace("band2_f0_mhz = 600", "band2_f0_mhz = six"),
    "",
])
def test_band_table_garbled_fails(text):
    with pytest.raises(bands.BandError):
        bands.band_table(bands.read_figures(text))
