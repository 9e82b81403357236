import re
from pathlib import Path

import numpy as np
import pytest

from crustchar import pattern, pattern_deck
from crustchar.pattern_deck import bit

VDD_V = 1.8
HALF_V = VDD_V / 2
# times in whole ps, so that every corner of the curves is a sample and the script's linear
# interpolation between samples is exact
CYCLE_PS = 2000
EDGE_PS = 50
STEP_PS = 20
END_PS = pattern_deck.total_cycles() * CYCLE_PS
# within a read cycle, as the deck has them: RSEL rises from 500 ps, the strobe from 1400 ps,
# RSEL falls from 1500 ps and the precharge pulls DOUT back from 1600 ps
SELECT_RISE_PS = 500
STROBE_RISE_PS = 1400
SELECT_FALL_PS = 1500
DOUT_FALL_PS = 1600
READ_PS = 300
ONE_V = VDD_V
ZERO_V = 0.1
# the least of 1.8 - 0.9 V for a 1 and 0.9 - 0.1 V for a 0
CLEAN_MARGIN_MV = 800.0

CHECKERBOARD = (
    (1, 0, 1, 0, 1, 0, 1, 0),
    (0, 1, 0, 1, 0, 1, 0, 1),
    (1, 0, 1, 0, 1, 0, 1, 0),
    (0, 1, 0, 1, 0, 1, 0, 1),
    (1, 0, 1, 0, 1, 0, 1, 0),
    (0, 1, 0, 1, 0, 1, 0, 1),
    (1, 0, 1, 0, 1, 0, 1, 0),
    (0, 1, 0, 1, 0, 1, 0, 1),
)
DIAGONAL = (
    (1, 0, 0, 0, 0, 0, 0, 0),
    (0, 1, 0, 0, 0, 0, 0, 0),
    (0, 0, 1, 0, 0, 0, 0, 0),
    (0, 0, 0, 1, 0, 0, 0, 0),
    (0, 0, 0, 0, 1, 0, 0, 0),
    (0, 0, 0, 0, 0, 1, 0, 0),
    (0, 0, 0, 0, 0, 0, 1, 0),
    (0, 0, 0, 0, 0, 0, 0, 1),
)
TABLES = {
    "checkerboard": CHECKERBOARD,
    "ones": ((1,) * 8,) * 8,
    "zeros": ((0,) * 8,) * 8,
    "diagonal": DIAGONAL,
}


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def expected(number: int, column: int) -> int:
    return TABLES[pattern_deck.PATTERNS[number // 8]][number % 8][column]


def read_start_ps(number: int) -> int:
    return pattern_deck.read_cycle(number // 8, number % 8) * CYCLE_PS


def select_half_ps(number: int) -> int:
    return read_start_ps(number) + SELECT_RISE_PS + EDGE_PS // 2


def plan() -> dict:
    """Each read's DOUT level at the strobe and read time, keyed by (read, column), the
    level of a right bit in every read."""
    return {(number, column): (ONE_V if expected(number, column) else ZERO_V, READ_PS)
            for number in range(32) for column in range(8)}


def pulses(starts_ps, rise_ps, fall_ps):
    points = [(0, 0.0)]
    for start_ps in starts_ps:
        points += [(start_ps + rise_ps, 0.0), (start_ps + rise_ps + EDGE_PS, VDD_V),
                   (start_ps + fall_ps, VDD_V), (start_ps + fall_ps + EDGE_PS, 0.0)]
    return points + [(END_PS, 0.0)]


def dout_points(column, reads, held):
    """DOUT ramps from 0 to each read's level over 50 ps centred on RSEL's crossing plus the
    read time, and falls back to 0 with the precharge; after a held read it stays up through
    the next one."""
    points = [(0, 0.0)]
    for number in range(32):
        level_v, read_ps = reads[number, column]
        rise_ps = select_half_ps(number) + read_ps
        if (number - 1, column) not in held:
            points += [(rise_ps - EDGE_PS // 2, 0.0), (rise_ps + EDGE_PS // 2, level_v)]
        if (number, column) not in held:
            fall_ps = read_start_ps(number) + DOUT_FALL_PS
            points += [(fall_ps, level_v), (fall_ps + EDGE_PS, 0.0)]
    return points + [(END_PS, 0.0)]


def curves(reads=None, held=(), strobes=range(32), extra_strobes=(), selects=None):
    """Named columns of a pattern run, every read right unless reads (from plan()) say
    otherwise. selects maps a read to the rows whose RSEL pulses in it, its own by default."""
    reads = plan() if reads is None else reads
    selects = selects or {}
    starts = [read_start_ps(number) for number in range(32)]
    lines = {
        "v(strobe)": pulses(sorted([starts[number] for number in strobes] + list(extra_strobes)),
                            STROBE_RISE_PS, STROBE_RISE_PS + EDGE_PS),
    }
    for row in range(8):
        rows_reads = [number for number in range(32) if row in selects.get(number, [number % 8])]
        lines[f"v(rsel{row})"] = pulses([starts[number] for number in rows_reads],
                                        SELECT_RISE_PS, SELECT_FALL_PS)
    for column in range(8):
        lines[f"v(dout{column})"] = dout_points(column, reads, set(held))
    corners = [t for points in lines.values() for t, _ in points]
    time_ps = np.unique(np.concatenate([np.arange(0, END_PS + 1, STEP_PS), corners]))
    columns = {"time": time_ps * 1e-12}
    for name, points in lines.items():
        at_ps, level_v = zip(*points)
        columns[name] = np.interp(time_ps, at_ps, level_v)
    return columns


def write(folder: Path, columns: dict) -> Path:
    lines = [" " + "  ".join(f"{value:.8e}" for value in row)
             for row in np.column_stack([columns[name] for name in pattern.NAMES])]
    # wrdata with wr_vecnames pads each name to 16 characters after one space
    lines.insert(0, " " + "".join(f"{name:<16}" for name in pattern.NAMES))
    (folder / pattern.FILE_NAME).write_text("\n".join(lines) + "\n")
    return folder


def run(folder: Path, capsys, vdd_v=VDD_V):
    status = pattern.main([str(folder), "--vdd", str(vdd_v)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text: str) -> dict[str, int | float]:
    """The printed figures, the counts as integers."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    return {name: int(value) if value.isdigit() else float(value)
            for name, value in found.items()}


def flipped(number, column):
    reads = plan()
    _, read_ps = reads[number, column]
    reads[number, column] = (ZERO_V if expected(number, column) else ONE_V, read_ps)
    return reads


@pytest.mark.parametrize("name, table", [("checkerboard", CHECKERBOARD),
                                         ("diagonal", DIAGONAL)])
def test_expected_bits_follow_the_table(name, table):
    assert [[bit(name, row, column) for column in range(8)] for row in range(8)] == \
        [list(row) for row in table]


def test_a_clean_run_reads_every_bit(tmp_path, capsys):
    status, out, err = run(write(tmp_path, curves()), capsys)
    assert (status, err) == (0, "")
    found = figures(out)
    assert list(found) == ["bits_ok", "bits_checked", "read_ns", "margin_mv"]
    assert (found["bits_ok"], found["bits_checked"]) == (256, 256)
    assert found["read_ns"] == pytest.approx(READ_PS * 1e-3, abs=1e-4)
    assert found["margin_mv"] == pytest.approx(CLEAN_MARGIN_MV, abs=0.05)


@pytest.mark.parametrize("number, column", [(3, 5), (10, 2), (17, 6), (28, 4)])
def test_one_flipped_bit_in_each_pattern_costs_one(tmp_path, capsys, number, column):
    status, out, err = run(write(tmp_path, curves(flipped(number, column))), capsys)
    assert status == 0
    found = figures(out)
    assert (found["bits_ok"], found["bits_checked"]) == (255, 256)
    assert found["margin_mv"] < 0
    assert f"row {number % 8} column {column}: read" in err


def test_a_missing_strobe_gives_no_figure(tmp_path, capsys):
    strobes = [number for number in range(32) if number != 20]
    status, out, err = run(write(tmp_path, curves(strobes=strobes)), capsys)
    assert (status, out) == (1, "")
    assert "31 strobes" in err


def test_an_extra_strobe_gives_no_figure(tmp_path, capsys):
    # one more in the write cycle of row 2 of the ones, every RSEL low
    extra_ps = pattern_deck.write_cycle(1, 2) * CYCLE_PS
    status, out, err = run(write(tmp_path, curves(extra_strobes=[extra_ps])), capsys)
    assert (status, out) == (1, "")
    assert "33 strobes" in err


@pytest.mark.parametrize("line, reason", [
    ("1.0e-09 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0x",
     "expected 18 numbers"),
    ("1.0e-09 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0",
     "expected 18 numbers"),
    ("1.0e-09 0.0 0.0 0.0 0.0 nan 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0",
     "expected 18 numbers"),
    ("1.0e-09 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 1_8",
     "expected 18 numbers"),
    ("1.0e-09 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 1.95",
     "v(dout7) 1.95 V lies outside -0.1 .. 1.9 V"),
])
def test_garbled_line_or_non_number_gives_no_figure(tmp_path, capsys, line, reason):
    write(tmp_path, curves())
    path = tmp_path / pattern.FILE_NAME
    lines = path.read_text().splitlines()
    lines[50] = line
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert f"{pattern.FILE_NAME}:51: " in err and reason in err


def test_a_missing_file_gives_no_figure(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert "missing" in err


@pytest.mark.parametrize("number, column, offset_v, right", [
    (9, 3, 0.001, True), (9, 3, -0.001, False), (18, 3, -0.001, True), (18, 3, 0.001, False),
])
def test_dout_a_millivolt_either_side_of_half(tmp_path, capsys, number, column, offset_v,
                                             right):
    # read 9 is a 1 of the ones, read 18 a 0 of the zeros
    reads = plan()
    reads[number, column] = (HALF_V + offset_v, READ_PS)
    status, out, _ = run(write(tmp_path, curves(reads)), capsys)
    assert status == 0
    found = figures(out)
    assert found["bits_ok"] == (256 if right else 255)
    assert found["margin_mv"] == pytest.approx(1.0 if right else -1.0, abs=0.05)


@pytest.mark.parametrize("first_ps, last_ps", [(420, 350), (350, 420)])
def test_the_latest_read_time_is_printed(tmp_path, capsys, first_ps, last_ps):
    # read 0 column 0 and read 31 column 7 are both 1s
    reads = plan()
    reads[0, 0] = (ONE_V, first_ps)
    reads[31, 7] = (ONE_V, last_ps)
    status, out, _ = run(write(tmp_path, curves(reads)), capsys)
    assert status == 0
    assert figures(out)["read_ns"] == pytest.approx(0.42, abs=1e-4)


@pytest.mark.parametrize("first_v, last_v", [(1.55, 1.5), (1.5, 1.55)])
def test_the_least_margin_is_printed(tmp_path, capsys, first_v, last_v):
    # read 2 column 0 (checkerboard) and read 30 column 6 (diagonal) are both 1s, at 650 and
    # 600 mV over VDD/2
    reads = plan()
    reads[2, 0] = (first_v, READ_PS)
    reads[30, 6] = (last_v, READ_PS)
    status, out, _ = run(write(tmp_path, curves(reads)), capsys)
    assert status == 0
    found = figures(out)
    assert found["bits_ok"] == 256
    assert found["margin_mv"] == pytest.approx(600.0, abs=0.05)


def test_a_dout_left_high_from_the_read_before_is_wrong(tmp_path, capsys):
    # read 9 and read 10 are both 1s of the ones; DOUT4 stays high from 9 through 10
    status, out, err = run(write(tmp_path, curves(held=[(9, 4)])), capsys)
    assert status == 0
    found = figures(out)
    assert (found["bits_ok"], found["bits_checked"]) == (255, 256)
    assert "ones row 2 column 4: DOUT already above VDD/2" in err


@pytest.mark.parametrize("rows, high", [([4], "4"), ([3, 4], "3, 4"), ([], "none")])
def test_a_strobe_without_its_own_select_alone_gives_no_figure(tmp_path, capsys, rows, high):
    status, out, err = run(write(tmp_path, curves(selects={3: rows})), capsys)
    assert (status, out) == (1, "")
    assert f"reads row 3 of checkerboard, but the rows with RSEL above VDD/2 are {high}" in err


def test_no_right_read_of_one_gives_no_figure(tmp_path, capsys):
    reads = {key: (ZERO_V, read_ps) for key, (_, read_ps) in plan().items()}
    status, out, err = run(write(tmp_path, curves(reads)), capsys)
    assert (status, out) == (pattern.EXIT_NO_READ, "")
    assert "no read of 1 is right" in err


@pytest.mark.parametrize("vdd_v, margin_mv", [(VDD_V, CLEAN_MARGIN_MV), (3.0, 300.0)])
def test_the_command_line_prints_four_figures(tmp_path, capsys, vdd_v, margin_mv):
    # a supply of 3 V moves VDD/2 to 1.5 V, 300 mV under the 1s; the edges' crossings move by
    # the same 16.7 ps, so the read time stays
    status, out, err = run(write(tmp_path, curves()), capsys, vdd_v)
    assert (status, err) == (0, "")
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["bits_ok", "bits_checked", "read_ns",
                                                        "margin_mv"]
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines)
    found = figures(out)
    assert (found["bits_ok"], found["bits_checked"]) == (256, 256)
    assert found["read_ns"] == pytest.approx(READ_PS * 1e-3, abs=1e-4)
    assert found["margin_mv"] == pytest.approx(margin_mv, abs=0.05)
