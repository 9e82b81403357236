import re
from pathlib import Path

import pytest

from crustchar import pattern_deck as deck
from crustchar.pattern_deck import COLUMNS, EDGE, PATTERNS, ROWS

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "benches" / "pattern.sp"
# a few sample instants inside each cycle, between the deck's edges
SAMPLES = (0.1, 0.26, 0.5, 0.7, 0.74, 0.9)


def level(levels, at):
    """The logic level of a step list at a time in cycles; None inside an edge."""
    value = levels[0][1]
    for start, new in levels[1:]:
        if at >= start + EDGE:
            value = new
        elif at > start:
            return None
    return value


@pytest.fixture(scope="module")
def sources():
    return deck.stimulus()


def test_committed_deck_is_the_generators():
    assert COMMITTED.read_text() == deck.deck()


def test_pwl_times_rise(sources):
    for name in sources:
        times = [cycle for cycle, _ in sources[name]]
        assert all(later > earlier + EDGE for earlier, later in zip(times, times[1:])), name


def test_pwl_text_has_no_repeated_time():
    for block in re.findall(r"pwl\(\n(.*?)\)", deck.deck(), re.S):
        times = re.findall(r"(0|\{[0-9.]+\*cyc\}) (?:0|\{vdd\})", block)
        assert len(times) == len(set(times))


def test_one_row_selected_at_a_time(sources):
    for cycle in range(deck.total_cycles()):
        for offset in SAMPLES:
            at = cycle + offset
            high = [name for name in sources if name.startswith(("wsel", "rsel"))
                    and level(sources[name], at) == 1]
            assert len(high) <= 1, (at, high)


def test_write_enable_and_data_hold_round_each_write(sources):
    for index, pattern in enumerate(PATTERNS):
        for row in range(ROWS):
            cycle = deck.write_cycle(index, row)
            start, end = deck.WRITE_SELECT
            for at in (cycle + start - EDGE, cycle + (start + end) / 2, cycle + end + 2 * EDGE):
                assert level(sources["we"], at) == 1, (pattern, row, at)
                for column in range(COLUMNS):
                    assert level(sources[f"din{column}"], at) == deck.bit(pattern, row, column)


def test_write_enable_low_through_each_read(sources):
    for index in range(len(PATTERNS)):
        for row in range(ROWS):
            cycle = deck.read_cycle(index, row)
            for offset in SAMPLES:
                assert level(sources["we"], cycle + offset) == 0


def test_strobe_inside_the_read_and_the_precharge_release(sources):
    for index in range(len(PATTERNS)):
        for row in range(ROWS):
            at = deck.read_cycle(index, row) + deck.STROBE + EDGE / 2
            assert level(sources["strobe"], at + EDGE) == 1
            assert level(sources[f"rsel{row}"], at) == 1
            assert level(sources["pre_b"], at) == 1


def test_precharge_on_before_each_read(sources):
    for index in range(len(PATTERNS)):
        for row in range(ROWS):
            cycle = deck.read_cycle(index, row)
            assert level(sources["pre_b"], cycle + 0.1) == 0
            assert level(sources[f"rsel{row}"], cycle + 0.1) == 0


def test_ports_in_the_blocks_order():
    netlist = (ROOT / "views" / "spice" / "cc_sram8x8.spice").read_text()
    ports = re.search(r"^\.subckt cc_sram8x8 (.*)$", netlist, re.M).group(1).lower().split()
    instance = re.search(r"^xdut (.*?) cc_sram8x8$", deck.deck().replace("\n+ ", " "),
                         re.M).group(1).split()
    assert instance == ports
