# ------------------------------------------------------------------------------
# test_spice.py    stimulus and environment of the benches
# ------------------------------------------------------------------------------

import pytest

from torpor import spice
from torpor.spice import SimulationError


def points(text):
    values = [float(word) for word in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_clock_rises_on_even_edges_and_falls_on_odd():
    wave = points(spice.clock_pwl([10e-9, 20e-9, 30e-9], 1.2, rise=100e-12))
    times = [time for time, _ in wave]
    assert times == sorted(times)
    assert wave[0] == (0.0, 0.0)
    assert wave[2] == pytest.approx((10.05e-9, 1.2))
    assert wave[4] == pytest.approx((20.05e-9, 0.0))
    assert wave[6] == pytest.approx((30.05e-9, 1.2))


def test_level_starts_where_asked_and_toggles():
    high = points(spice.level_pwl([1, 5e-9], 1.2))
    low = points(spice.level_pwl([0, 5e-9, 8e-9], 1.2))
    assert high[0] == (0.0, 1.2) and high[-1][1] == 0.0
    assert low[0] == (0.0, 0.0) and low[2][1] == 1.2 and low[-1][1] == 0.0


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        spice.Corner()


def test_missing_header_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SimulationError):
        spice.Corner()


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(SimulationError):
        spice.run(tmp_path, "broken", "* broken deck\nx1 a 0 nosuch\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")


def test_netlist_source_names_the_extracted_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* pump, extracted by Magic\n.subckt pump a b\n.ends pump\n* pfd\n.subckt pfd a\n.ends pfd\n"
                       "* ota_replica, extracted by Magic\n.subckt ota_replica a\n.ends ota_replica\n")
    assert spice.netlist_source(netlist) == "schematic, with ota_replica and pump extracted"
    netlist.write_text("* pfd\n.subckt pfd a\n.ends pfd\n")
    assert spice.netlist_source(netlist) == "schematic"
    assert spice.netlist_source(tmp_path / "missing.spice") == "schematic"
