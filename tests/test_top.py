# ------------------------------------------------------------------------------
# test_top.py    top-level relock deck and its register reads
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import top                              # noqa: E402
from torpor.measure import MeasureError  # noqa: E402

HIGH = 1.2


class FakeCorner:
    vdd = HIGH
    name = "typical"
    temp = 125.0

    def includes(self, *levels, stdcells=False):
        return "* includes"


def status(state):
    return state << 4


# ------------------------------------------------------------------------------
# Wake check
# ------------------------------------------------------------------------------

def turn(start, values):
    """Reads in the port's turn from edge start, one value for each address."""
    reads = []
    for offset, value in enumerate(values):
        reads.append((start + offset, top.ADDRESSES[offset % 4], value))
    return reads


def test_wake_count_is_the_first_count_read_after_the_state_leaves_wake():
    reads = turn(500, [status(7), 4, 0, 1])
    reads += turn(504, [status(8), 4, 0, 1] * 3)
    # state already in release here, count read after it holds 253
    reads += turn(516, [status(4), 4, 253, 0, status(5), 4, 253, 0])
    assert top.wake_check(reads, 502) == (253, 4)


def test_wake_count_above_255_takes_the_high_byte():
    reads = turn(600, [status(8), 4, 0, 1, status(9), 4, 9, 1])
    assert top.wake_check(reads, 599) == (265, 9)


def test_a_stale_count_read_before_the_status_is_not_taken():
    # the low byte at 606 lies ahead of the status read that shows the next state
    reads = [(604, top.STATUS, status(8)), (606, top.COUNT_LOW, 0), (607, top.COUNT_HIGH, 1),
             (608, top.STATUS, status(4)), (610, top.COUNT_LOW, 254), (611, top.COUNT_HIGH, 0)]
    assert top.wake_check(reads, 600) == (254, 4)


def test_no_wake_check_without_a_wake_state():
    reads = turn(700, [status(9), 4, 0, 1] * 4)
    assert top.wake_check(reads, 699) is None


def test_reads_ending_inside_the_wake_give_no_count():
    reads = turn(700, [status(8), 4, 0, 1] * 4)
    assert top.wake_check(reads, 699) is None


def test_reads_before_the_wake_are_ignored():
    reads = turn(100, [status(8), 4, 0, 1, status(4), 4, 200, 0])
    assert top.wake_check(reads, 200) is None


# ------------------------------------------------------------------------------
# Reads with the address taken from the port
# ------------------------------------------------------------------------------

def port_waves(addresses, values):
    """A reference, the address applied before each rising edge and the value read after it."""
    step = top.PERIOD / 200
    first = int((top.RESET_NS * 1e-9 - top.PERIOD / 2) // top.PERIOD) + 1
    # rising edges 100 ps late, as through the reference buffer
    edges = np.array([top.PERIOD / 2 + (first + k - 1) * top.PERIOD + 100e-12 for k in range(1, len(addresses) + 1)])
    time = np.arange(0, edges[-1] + top.PERIOD, step)
    wave = {"v(ref_clk)": np.where(((time - top.PERIOD / 2) % top.PERIOD) < top.PERIOD / 2, HIGH, 0.0)}
    wave["v(ref_clk)"][time < top.PERIOD / 2] = 0.0
    address_level = np.zeros((4, time.size))
    data_level = np.zeros((8, time.size))
    for edge, address, value in zip(edges, addresses, values):
        # the address is set just after the edge before, the value lands just after this edge
        applied = (time >= edge - top.PERIOD + 3e-9) & (time < edge + 3e-9)
        held = (time >= edge + 1e-9) & (time < edge + top.PERIOD + 1e-9)
        for bit in range(4):
            address_level[bit, applied] = HIGH * ((address >> bit) & 1)
        for bit in range(8):
            data_level[bit, held] = HIGH * ((value >> bit) & 1)
    for bit in range(4):
        wave[f"v(addr{bit})"] = address_level[bit]
    for bit in range(8):
        wave[f"v(rd{bit})"] = data_level[bit]
    return time, wave, edges


def test_sampled_reads_follow_the_address_on_the_port():
    addresses = [2, 3, 4, 5, 2, 2, 2, 2, 3, 4]
    values = [0x12, 0x04, 0xfd, 0x01, 0x70, 0x70, 0x70, 0x80, 0x04, 0x9a]
    time, wave, edges = port_waves(addresses, values)
    reads = top.sampled_reads(time, wave, edges, HIGH)
    kept = [(k, address, value) for k, (address, value) in enumerate(zip(addresses, values), start=1)
            if k >= top.START_EDGE]
    assert reads == kept


# ------------------------------------------------------------------------------
# Edges, pauses and the deck
# ------------------------------------------------------------------------------

def test_edges_after_counts_the_edge_a_change_follows():
    rising = np.array([1.0, 2.0, 3.0, 4.0])
    assert top.edges_after(rising, 0.5, 3.2) == 3
    assert top.edges_after(rising, 0.5, 0.9) == 0
    assert top.edges_after(rising, 2.0, 4.0) == 2


def test_control_changes_in_edges_after_the_event():
    period = 1.0
    time = np.linspace(0, 10, 10001)
    rising = np.arange(0.5, 10, period)
    wave = {f"v(xtop.{name})": np.zeros_like(time) for name in top.NODES}
    wave["v(xtop.kick)"] = np.where((time > 3.6) & (time < 7.6), HIGH, 0.0)
    wave["v(xtop.hold)"] = np.where(time < 2.55, HIGH, 0.0)
    changes = top.control_changes(time, wave, HIGH, rising, 1.0, 10.0)
    assert [(name, edges) for name, edges, _ in changes] == [("hold_fall", 2), ("kick_rise", 3), ("kick_fall", 7)]
    assert changes[1][2] == pytest.approx(2.6e9, rel=1e-3)


def test_analysis_seconds_in_order():
    log = ("1 : condition met\nTotal analysis time (seconds) = 4701.8\n"
           "Total analysis time (seconds) = 5300\nTotal analysis time (seconds) = 6400.5\n")
    assert top.analysis_seconds(log) == [4701.8, 5300.0, 6400.5]


def test_garbled_analysis_seconds_fail():
    with pytest.raises(MeasureError):
        top.analysis_seconds("Total analysis time (seconds) = 47o1.8\n")
    with pytest.raises(MeasureError):
        top.analysis_seconds("Total analysis time (seconds) = 20\nTotal analysis time (seconds) = 10\n")


def test_relock_deck_is_bounded_by_cycles_and_holds_the_status_address():
    text = top.deck(FakeCorner(), "relock")
    released = top.RESET_NS * 1e-9
    bound = released + (top.total_edges("relock") + 1) * top.PERIOD
    assert f"tran 5e-11 {bound:.6e} 0 5e-11" in text
    assert "vstandby" not in text
    assert "alter vsleep dc = $&sleep_us" in text and "alter vwake dc = $&wake_us" in text
    # STATUS is 2: only bit 1 is held high in standby
    assert "baddr1 addr1 0 v = v(turn1) + (1.2 - v(turn1))" in text
    assert "baddr0 addr0 0 v = v(turn0) + (0 - v(turn0))" in text
    assert text.count("resume") == 3
    assert "wrdata top.txt" in text and "v(standby)" in text


def test_lock_deck_keeps_its_sources():
    text = top.deck(FakeCorner(), "lock")
    assert "vstandby standby 0 0" in text
    assert "vaddr0 addr0 0 pwl(" in text
    assert "alter" not in text and "v(standby)" not in text


# ------------------------------------------------------------------------------
# Relock read from a whole run
# ------------------------------------------------------------------------------

STEP = 0.25e-9
RAMP = 1e-9


def clock(time, first, delay=0.0):
    """A reference-like clock with rising edges at first + n periods, plus delay."""
    phase = (time - first - delay + top.PERIOD / 4) % top.PERIOD - top.PERIOD / 4
    return HIGH * np.clip(np.minimum(phase, top.PERIOD / 2 - phase) / RAMP + 0.5, 0, 1)


def level(time, start, changes):
    """A control at start (0 or 1) that toggles at each time in changes, with short ramps."""
    points_t, points_v, value = [0.0], [start * HIGH], start * HIGH
    for at in changes:
        points_t += [at - RAMP / 2, at + RAMP / 2]
        points_v += [value, HIGH - value]
        value = HIGH - value
    points_t.append(time[-1] + 1.0)
    points_v.append(value)
    return np.interp(time, points_t, points_v)


def relock_run():
    """A whole relock as the deck writes it: lock, 20 cycles of standby, the wake check and the relock.

    Edges are counted from rst_n. Lock rises after edge 40, standby spans
    edges 50 to 69, the wake check leaves wake after the wake's edge 70 with
    a count of 253, and lock rises again after its edge 90.
    """
    period = top.PERIOD
    first = int((top.RESET_NS * 1e-9 - period / 2) // period) + 1
    edge = lambda k: period / 2 + (first + k - 1) * period + 100e-12  # noqa: E731
    last = 190
    time = np.arange(0, edge(last) + period / 2, STEP)
    sleep_at, wake_at = edge(49) + period / 2, edge(69) + period / 2
    woken = 69
    states = {}
    for k in range(1, last + 1):
        if k <= 40:
            states[k] = 5
        elif k <= 52:
            states[k] = 6
        elif k <= woken + 3:
            states[k] = 7
        elif k <= woken + 70:
            states[k] = 8
        elif k <= woken + 74:
            states[k] = 4
        elif k <= woken + 90:
            states[k] = 5
        else:
            states[k] = 6

    def value(k, address):
        state = states[max(k - 1, 1)]
        if address == top.STATUS:
            return (state << 4) | int(state == 6)
        if address == top.BAND:
            return 3
        count = 253 if k - 1 > woken + 70 else 258
        return count & 0xff if address == top.COUNT_LOW else count >> 8

    addresses = [top.STATUS if 50 <= k <= woken else top.ADDRESSES[(k - 1) % 4] for k in range(1, last + 1)]
    values = [value(k, address) for k, address in enumerate(addresses, start=1)]
    edges = np.array([edge(k) for k in range(1, last + 1)])

    wave = {"v(ref_clk)": clock(time, edge(1)), "v(xtop.fb)": clock(time, edge(1), 10e-12)}
    for bit in range(4):
        wave[f"v(addr{bit})"] = np.zeros_like(time)
    for bit in range(8):
        wave[f"v(rd{bit})"] = np.zeros_like(time)
    for k, (address, read) in enumerate(zip(addresses, values), start=1):
        applied = (time >= edge(k) - period + 3e-9) & (time < edge(k) + 3e-9)
        held = (time >= edge(k) + 1e-9) & (time < edge(k) + period + 1e-9)
        for bit in range(4):
            wave[f"v(addr{bit})"][applied] = HIGH * ((address >> bit) & 1)
        for bit in range(8):
            wave[f"v(rd{bit})"][held] = HIGH * ((read >> bit) & 1)

    wave["v(standby)"] = level(time, 0, [sleep_at, wake_at])
    wave["v(lock)"] = level(time, 0, [edge(40) + 1e-9, edge(52) + 1e-9, edge(woken + 90) + 1e-9])
    for name in top.NODES:
        wave[f"v(xtop.{name})"] = np.zeros_like(time)
    wave["v(xtop.bias_en)"] = level(time, 1, [edge(52) + 1e-9, edge(woken + 3) + 1e-9])
    wave["v(xtop.hold)"] = level(time, 0, [edge(52) + 1e-9, edge(woken + 3) + 1e-9])
    wave["v(xtop.kick)"] = level(time, 0, [edge(woken + 3) + 1e-9, edge(woken + 27) + 1e-9])
    rise = np.clip((time - sleep_at) / (wake_at - sleep_at), 0, 1)
    wave["v(xtop.xcore.vctrl)"] = 0.64 + 1e-3 * rise
    wave["v(xtop.xcore.vcref)"] = np.full_like(time, 0.64)
    wave["i(vdda)"] = np.where((time > sleep_at) & (time < wake_at), -40e-6, -300e-6)
    return time, wave, edges, first, dict(sleep_at=sleep_at, wake_at=wake_at, relock_at=edge(woken + 90) + 1e-9)


def figures_of(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_report_relock_reads_a_whole_run(monkeypatch, capsys):
    time, wave, edges, first, marks = relock_run()
    reads = top.sampled_reads(time, wave, edges, HIGH)
    modelled = dict(relock_us=3.0, wake_check_count=256, relock_band_searches=0, droop_mv=-1.4,
                    wake_vctrl=0.655, wake_error_pct=0.05)
    monkeypatch.setattr(top, "model_relock", lambda parameters, standby_us: modelled)
    log = "".join(f"Total analysis time (seconds) = {value}\n" for value in (100, 150, 230, 260))
    top.report_relock(time, wave, HIGH, edges, reads, first, log, None)
    found = figures_of(capsys.readouterr().out)

    assert found["standby_cycles"] == 20
    assert found["standby_bias_en_fall_edge"] == 3 and found["standby_hold_rise_edge"] == 3
    assert found["standby_lock_fall_edge"] == 3
    assert found["wake_bias_en_rise_edge"] == 3 and found["wake_kick_rise_edge"] == 3
    assert found["wake_kick_fall_edge"] == 27
    assert found["standby_state"] == 7
    assert found["wake_count"] == 253 and found["wake_error_counts"] == -3
    assert found["wake_next_state"] == 4 and found["wake_band_search"] == 0
    assert found["wake_band"] == 3 and found["band_kept"] == 1
    assert found["relock_edge"] == 90
    assert found["relock_us"] == pytest.approx((marks["relock_at"] - marks["wake_at"]) * 1e6, abs=2e-3)
    into_second = edges[edges > marks["sleep_at"]][1]
    droop = 1.0 * (marks["wake_at"] - into_second) / (marks["wake_at"] - marks["sleep_at"])
    assert found["vctrl_droop_mv"] == pytest.approx(droop, abs=2e-3)
    assert found["vcref_droop_mv"] == 0
    assert found["standby_core_current_ua"] == pytest.approx(40, abs=0.05)
    assert found["relock_static_phase_error_ps"] == pytest.approx(10, abs=0.05)
    assert [found[f"{name}_analysis_s"] for name in ("lock", "standby", "relock", "after")] == [100, 50, 80, 30]
    assert found["relock_against_model_pct"] == pytest.approx((found["relock_us"] / 3.0 - 1) * 100, abs=0.05)


def test_report_relock_without_a_relock_fails(monkeypatch):
    time, wave, edges, first, marks = relock_run()
    wave["v(lock)"] = np.where(time < marks["sleep_at"], wave["v(lock)"], 0.0)
    reads = top.sampled_reads(time, wave, edges, HIGH)
    monkeypatch.setattr(top, "model_relock", lambda parameters, standby_us: pytest.fail("the model ran"))
    with pytest.raises(top.SimulationError, match="did not lock again"):
        top.report_relock(time, wave, HIGH, edges, reads, first, "", None)


def test_report_relock_without_standby_fails():
    time, wave, edges, first, _ = relock_run()
    wave["v(standby)"] = np.zeros_like(time)
    with pytest.raises(top.SimulationError, match="standby never rose"):
        top.report_relock(time, wave, HIGH, edges, [], first, "", None)
