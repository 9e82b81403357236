import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from crustchar import post, write_trip

VDD_V = 1.8
CHAR_FOLDER = Path(__file__).resolve().parents[1]
STEPS = 360
STEP_V = VDD_V / STEPS
# the last point of ngspice's sweep from VDD to 0
LAST_WBL_V = 1.62769104e-14

# a sound cell, as the bench gives it on the schematic at fs
FIRST_DV_V = 1.5
QB_HELD_V = 0.3
DV_BEFORE_V = 0.85
Q_AFTER_V = 0.23
DV_AFTER_V = Q_AFTER_V - VDD_V

# far under the printed 0.1 mV
TOLERANCE_MV = 1e-6

# the first line ngspice-45 wrote for the bench on the schematic cell at fs
NGSPICE_LINE = " 1.80000000e+00  1.79999992e+00  1.80000000e+00  2.92135778e-01 \n"


def wrdata_text(wbl_v, q_v, qb_v) -> str:
    return "".join(f"{wbl: .8e} {q: .8e} {wbl: .8e} {qb: .8e} \n"
                   for wbl, q, qb in zip(wbl_v, q_v, qb_v))


def write_sweep(folder: Path, wbl_v, q_v, qb_v) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "write.txt").write_text(wrdata_text(wbl_v, q_v, qb_v))
    return folder


def cell_curves(wbl_v, after: int, dv_before_v=DV_BEFORE_V):
    """Q and QB of a cell that flips between points after - 1 and after (from 0), with
    dv_before_v at the last point before the flip."""
    wbl_v = np.asarray(wbl_v, dtype=float)
    index = np.arange(len(wbl_v))
    slope = (DV_BEFORE_V - FIRST_DV_V) / max(after - 1, 1)
    dv_v = np.where(index < after, FIRST_DV_V + slope * index, 0.0)
    if after > 1:
        dv_v[after - 1] = dv_before_v
    qb_v = np.where(index < after, QB_HELD_V, VDD_V)
    written_q_v = Q_AFTER_V * wbl_v / wbl_v[min(after, len(wbl_v) - 1)]
    q_v = np.where(index < after, qb_v + dv_v, written_q_v)
    return q_v, qb_v


def crossing_grid(trip_v: float, dv_before_v: float = DV_BEFORE_V):
    """Steps of VDD/360 from VDD to 0, placed so that the points either side of the flip
    interpolate to trip_v. Returns the grid and the index of the first point after the flip."""
    fraction = dv_before_v / (dv_before_v - DV_AFTER_V)
    before_v = trip_v + fraction * STEP_V
    above = before_v + STEP_V * np.arange(int((VDD_V - before_v) / STEP_V - 0.5), -1, -1)
    below = before_v - STEP_V * np.arange(1, int(before_v / STEP_V - 0.5) + 1)
    grid = np.concatenate([[VDD_V], above, below, [LAST_WBL_V]])
    return grid, len(above) + 1


def clean_sweep(folder: Path, trip_v: float, dv_before_v: float = DV_BEFORE_V):
    wbl_v, after = crossing_grid(trip_v, dv_before_v)
    q_v, qb_v = cell_curves(wbl_v, after, dv_before_v)
    write_sweep(folder, wbl_v, q_v, qb_v)
    return wbl_v, q_v, qb_v, after


def run_main(capsys, *argv):
    status = write_trip.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


def figures(stdout: str) -> dict[str, float]:
    lines = stdout.splitlines()
    assert len(lines) == 2, stdout
    parsed = {}
    for line in lines:
        name, equals, number = line.split()
        assert equals == "=" and len(number.split(".")[1]) == 1, line
        parsed[name] = float(number)
    assert list(parsed) == ["trip_mv", "first_dv_mv"]
    return parsed


def assert_refused(capsys, folder, status, *where, argv=()):
    got, stdout, stderr = run_main(capsys, str(folder), *argv)
    assert got == status, stderr
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1, stderr
    for text in where:
        assert text in stderr, stderr
    return stderr


def replace_line(path: Path, number: int, text: str) -> None:
    lines = path.read_text().splitlines(keepends=True)
    lines[number - 1] = text
    path.write_text("".join(lines))


def test_writer_matches_ngspice_wrdata_bytes():
    assert wrdata_text([1.8], [1.79999992], [0.292135778]) == NGSPICE_LINE


def test_good_sweep_gives_its_trip(tmp_path, capsys):
    wbl_v, _, _, after = clean_sweep(tmp_path, 0.555)
    assert len(wbl_v) == STEPS + 1
    assert wbl_v[after - 1] > 0.555 > wbl_v[after]
    status, stdout, stderr = run_main(capsys, str(tmp_path))
    assert status == 0, stderr
    assert stderr == ""
    assert figures(stdout) == pytest.approx({"trip_mv": 555.0, "first_dv_mv": 1500.0},
                                            abs=TOLERANCE_MV)
    trip = write_trip.write_trip(tmp_path)
    # the file carries nine significant digits
    assert (trip.held_v, trip.flipped_v) == pytest.approx((wbl_v[after - 1], wbl_v[after]),
                                                          abs=1e-7)


@pytest.mark.parametrize("trip_mv", [300.1, 299.9])
def test_trips_either_side_of_300_mv_are_printed_as_measured(tmp_path, capsys, trip_mv):
    clean_sweep(tmp_path, trip_mv / 1e3)
    status, stdout, stderr = run_main(capsys, str(tmp_path))
    assert status == 0, stderr
    assert figures(stdout)["trip_mv"] == pytest.approx(trip_mv, abs=TOLERANCE_MV)


def test_sweep_that_starts_in_the_other_state_is_refused(tmp_path, capsys):
    # R2: this sweep once printed 1800 mV
    wbl_v, _ = crossing_grid(0.555)
    write_sweep(tmp_path, wbl_v, np.full(len(wbl_v), 0.01), np.full(len(wbl_v), VDD_V))
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, "write.txt:1:",
                   "does not start in the state Q = 1")


@pytest.mark.parametrize("first_dv_v, holds", [(0.91, True), (0.89, False)])
def test_first_point_just_either_side_of_vdd_over_2(tmp_path, capsys, first_dv_v, holds):
    wbl_v, q_v, qb_v, _ = clean_sweep(tmp_path, 0.555)
    q_v[0] = qb_v[0] + first_dv_v
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    if holds:
        status, stdout, stderr = run_main(capsys, str(tmp_path))
        assert status == 0, stderr
        assert figures(stdout) == pytest.approx({"trip_mv": 555.0, "first_dv_mv": 910.0},
                                                abs=TOLERANCE_MV)
    else:
        assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, "write.txt:1:",
                       "not above VDD/2")


def test_sweep_that_collapses_before_the_crossing_is_refused(tmp_path, capsys):
    # R2: Q = QB = 0.66 V from the second point, then a sign test printed 1797 mV
    wbl_v, q_v, qb_v, after = clean_sweep(tmp_path, 0.555)
    q_v[1:after] = 0.6601
    qb_v[1:after] = 0.66
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, "write.txt:2:",
                   "the cell collapses")


def test_collapse_under_zero_at_the_second_point_is_refused(tmp_path, capsys):
    wbl_v, q_v, qb_v, after = clean_sweep(tmp_path, 0.555)
    q_v[1:after] = 0.6599
    qb_v[1:after] = 0.66
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, "write.txt:2:",
                   "on the sweep's first step")


@pytest.mark.parametrize("dv_before_v, holds", [(0.455, True), (0.445, False)])
def test_floor_just_either_side_of_vdd_over_4(tmp_path, capsys, dv_before_v, holds):
    _, _, _, after = clean_sweep(tmp_path, 0.555, dv_before_v)
    if holds:
        status, stdout, stderr = run_main(capsys, str(tmp_path))
        assert status == 0, stderr
        assert figures(stdout)["trip_mv"] == pytest.approx(555.0, abs=TOLERANCE_MV)
    else:
        assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, f"write.txt:{after}:",
                       "not above VDD/4 before the crossing")


def test_sweep_that_never_crosses_is_refused(tmp_path, capsys):
    wbl_v, _ = crossing_grid(0.555)
    q_v, qb_v = cell_curves(wbl_v, len(wbl_v))
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, "never flips")


def test_crossing_on_the_last_step_is_refused(tmp_path, capsys):
    wbl_v, _ = crossing_grid(0.555)
    q_v, qb_v = cell_curves(wbl_v, len(wbl_v) - 1)
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE,
                   f"write.txt:{len(wbl_v)}:", "on the sweep's last step")


def test_crossing_on_the_first_step_is_refused(tmp_path, capsys):
    # ngspice's jump at WBL = 1.795 V with a 30 um pull-down
    wbl_v, _ = crossing_grid(0.555)
    q_v, qb_v = cell_curves(wbl_v, 1)
    qb_v[0] = 0.004
    q_v[0] = VDD_V
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, "write.txt:2:",
                   "on the sweep's first step")


def test_crossing_on_the_second_step_is_measured(tmp_path, capsys):
    wbl_v, _ = crossing_grid(0.555)
    q_v, qb_v = cell_curves(wbl_v, 2)
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    status, stdout, stderr = run_main(capsys, str(tmp_path))
    assert status == 0, stderr
    assert wbl_v[2] * 1e3 < figures(stdout)["trip_mv"] < wbl_v[1] * 1e3


def test_crossing_that_comes_back_is_refused(tmp_path, capsys):
    wbl_v, q_v, qb_v, after = clean_sweep(tmp_path, 0.555)
    back = after + 5
    q_v[back:back + 3], qb_v[back:back + 3] = VDD_V, QB_HELD_V
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE, f"write.txt:{back + 1}:",
                   "turns positive again", "3 sign changes")


@pytest.mark.parametrize("written_v, holds", [(0.91, True), (0.89, False)])
def test_written_state_just_either_side_of_vdd_over_2(tmp_path, capsys, written_v, holds):
    wbl_v, q_v, qb_v, _ = clean_sweep(tmp_path, 0.555)
    # at the last point
    q_v[-1] = qb_v[-1] - written_v
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    if holds:
        status, stdout, stderr = run_main(capsys, str(tmp_path))
        assert status == 0, stderr
        assert figures(stdout)["trip_mv"] == pytest.approx(555.0, abs=TOLERANCE_MV)
    else:
        assert_refused(capsys, tmp_path, write_trip.EXIT_NO_CLEAN_WRITE,
                       f"write.txt:{len(wbl_v)}:", "not in the written state")


def test_missing_file_is_refused(tmp_path, capsys):
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT,
                   f"{tmp_path / 'write.txt'}: missing")


def test_empty_file_is_refused(tmp_path, capsys):
    (tmp_path / "write.txt").write_text("")
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt: empty")


@pytest.mark.parametrize("garbled", [
    " 1.75000000e+00  1.79999992e+00  1.75000000e+00 \n",                     # three numbers
    " 1.75000000e+00  1.79999992e+00  1.75000000e+00  2.9e-01  0 \n",         # five numbers
    " 1.75000000e+00  1_8  1.75000000e+00  2.92135778e-01 \n",                # underscore
    " 1.75000000e+00  nan  1.75000000e+00  2.92135778e-01 \n",                # not a number
    " 1.75000000e+00  1.79999992e+00  1.75000000e+00  inf \n",                # not finite
    " 1.75000000e+00  1.7999999Oe+00  1.75000000e+00  2.92135778e-01 \n",     # letter O
    " v-sweep         v(xdut.q)       v-sweep         v(xdut.qb)      \n",     # wr_vecnames
    "\n",                                                                      # blank line
])
def test_garbled_line_is_refused(tmp_path, capsys, garbled):
    clean_sweep(tmp_path, 0.555)
    replace_line(tmp_path / "write.txt", 11, garbled)
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:11:")


def test_scale_columns_that_differ_are_refused(tmp_path, capsys):
    clean_sweep(tmp_path, 0.555)
    replace_line(tmp_path / "write.txt", 5, " 1.78000000e+00  1.79000000e+00  1.78100000e+00 "
                                            " 3.00000000e-01 \n")
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:5:",
                   "scale columns differ")


@pytest.mark.parametrize("points", [10, 9])
def test_ten_points_are_the_least(tmp_path, capsys, points):
    wbl_v = np.linspace(VDD_V, 0.0, 10)
    q_v, qb_v = cell_curves(wbl_v, 6)
    keep = np.arange(10) != 1 if points == 9 else np.full(10, True)
    write_sweep(tmp_path, wbl_v[keep], q_v[keep], qb_v[keep])
    if points == 10:
        status, stdout, stderr = run_main(capsys, str(tmp_path))
        assert status == 0, stderr
        fraction = DV_BEFORE_V / (DV_BEFORE_V - DV_AFTER_V)
        trip_mv = round((0.8 - 0.2 * fraction) * 1e3, 1)
        assert figures(stdout)["trip_mv"] == pytest.approx(trip_mv, abs=TOLERANCE_MV)
    else:
        assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "9 points")


def test_value_outside_the_rails_is_refused(tmp_path, capsys):
    wbl_v, q_v, qb_v, _ = clean_sweep(tmp_path, 0.555)
    q_v[3] = 1.91
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:4:", "outside")


@pytest.mark.parametrize("start_v, holds", [(VDD_V - 0.0009, True), (VDD_V - 0.0011, False)])
def test_wbl_starts_at_vdd(tmp_path, capsys, start_v, holds):
    wbl_v, q_v, qb_v, _ = clean_sweep(tmp_path, 0.555)
    wbl_v[0] = start_v
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    if holds:
        status, stdout, stderr = run_main(capsys, str(tmp_path))
        assert status == 0, stderr
    else:
        assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:1:",
                       "not at VDD")


def test_wbl_that_does_not_fall_strictly_is_refused(tmp_path, capsys):
    wbl_v, q_v, qb_v, _ = clean_sweep(tmp_path, 0.555)
    wbl_v[21] = wbl_v[20]
    write_sweep(tmp_path, wbl_v, q_v, qb_v)
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:22:",
                   "does not fall strictly")


def test_sweep_upwards_is_refused(tmp_path, capsys):
    wbl_v, q_v, qb_v, _ = clean_sweep(tmp_path, 0.555)
    write_sweep(tmp_path, wbl_v[::-1], q_v[::-1], qb_v[::-1])
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:1:", "not at VDD")


def test_appended_second_block_is_refused(tmp_path, capsys):
    clean_sweep(tmp_path, 0.555)
    path = tmp_path / "write.txt"
    text = path.read_text()
    path.write_text(text + text)
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT,
                   f"write.txt:{len(text.splitlines()) + 1}:", "does not fall strictly")


def test_vdd_from_the_environment_bounds_the_values(tmp_path, capsys, monkeypatch):
    clean_sweep(tmp_path, 0.555)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "write.txt:1:", "VDD 1.2 V")
    status, stdout, _ = run_main(capsys, str(tmp_path), "--vdd", "1.8")
    assert status == 0 and figures(stdout)["trip_mv"] == pytest.approx(555.0, abs=TOLERANCE_MV)


@pytest.mark.parametrize("text", ["1_8", "nan", "inf", "0", "-1.8", "1.8V", ""])
def test_supply_that_is_not_a_positive_number_is_refused(tmp_path, capsys, monkeypatch, text):
    clean_sweep(tmp_path, 0.555)
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "SIGNOFF_VDD",
                   "not a positive supply")
    monkeypatch.delenv("SIGNOFF_VDD")
    assert_refused(capsys, tmp_path, post.EXIT_BAD_INPUT, "--vdd",
                   "not a positive supply", argv=(f"--vdd={text}",))


def test_folder_from_signoff_dir_or_refused(tmp_path, capsys, monkeypatch):
    clean_sweep(tmp_path, 0.555)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, stdout, stderr = run_main(capsys)
    assert status == post.EXIT_BAD_INPUT and stdout == "" and "SIGNOFF_DIR" in stderr
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, stdout, stderr = run_main(capsys)
    assert status == 0, stderr
    assert figures(stdout)["trip_mv"] == pytest.approx(555.0, abs=TOLERANCE_MV)


def test_bad_argument_exits_2(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        write_trip.main([str(tmp_path), "--corner", "fs"])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_module_runs_as_the_signoff_tool_calls_it(tmp_path):
    clean_sweep(tmp_path, 0.4321)
    environment = dict(os.environ, PYTHONPATH=str(CHAR_FOLDER), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "-m", "crustchar.write_trip"], cwd=CHAR_FOLDER,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout == "trip_mv = 432.1\nfirst_dv_mv = 1500.0\n"
