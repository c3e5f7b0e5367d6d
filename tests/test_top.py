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
