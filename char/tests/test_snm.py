import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crustchar import snm

VDD_V = 1.8
CHAR_FOLDER = Path(__file__).resolve().parents[1]
SWEEP_STEP_V = 0.01
DISTURB_DECK = CHAR_FOLDER.parent / "benches" / "disturb.sp"
CASES = CHAR_FOLDER / "tests" / "cases"

# three lines ngspice-45 wrote for dc vsrc 0 1.8 0.1, wrdata probe_a.txt v(a) v(b), b = a/2
NGSPICE_WRDATA = (" 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                  " 1.00000000e-01  1.00000000e-01  1.00000000e-01  5.00000000e-02 \n"
                  " 2.00000000e-01  2.00000000e-01  2.00000000e-01  1.00000000e-01 \n")


def wrdata_text(sweep_v, value_v, recorded_v) -> str:
    return "".join(f"{sweep: .8e} {value: .8e} {sweep: .8e} {recorded: .8e} \n"
                   for sweep, value, recorded in zip(sweep_v, value_v, recorded_v))


def pwl_inverter(vil_v, vih_v, vdd_v=VDD_V):
    """VDD up to VIL, 0 from VIH, a straight line between: linear interpolation is exact on a
    grid that holds VIL and VIH."""
    gain = vdd_v / (vih_v - vil_v)
    return lambda input_v: np.clip(vdd_v - gain * (np.asarray(input_v) - vil_v), 0.0, vdd_v)


def sweep_grid(*breakpoints_v, vdd_v=VDD_V):
    steps = int(round(vdd_v / SWEEP_STEP_V))
    # rounded, so a breakpoint on the grid is written once
    return np.union1d(np.round(np.linspace(0.0, vdd_v, steps + 1), 9),
                      np.round(breakpoints_v, 9))


def write_butterfly(folder: Path, curve_a, curve_b, bench="hold", reverse=False) -> Path:
    """Each curve as (transfer, breakpoints...), VIL and VIH for an inverter. Curve A gives QB
    from a forced Q, curve B gives Q from a forced QB."""
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, (transfer, *breakpoints_v) in (("a", curve_a), ("b", curve_b)):
        forced_v = sweep_grid(*breakpoints_v)
        if reverse:
            forced_v = forced_v[::-1]
        (folder / f"{bench}_{suffix}.txt").write_text(
            wrdata_text(forced_v, forced_v, transfer(forced_v)))
    return folder


def pwl_pair(folder, a_vil, a_vih, b_vil, b_vih, **options):
    return write_butterfly(folder, (pwl_inverter(a_vil, a_vih), a_vil, a_vih),
                           (pwl_inverter(b_vil, b_vih), b_vil, b_vih), **options)


def run_main(capsys, *argv):
    status = snm.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


def figures(stdout: str) -> dict[str, float]:
    lines = stdout.splitlines()
    assert len(lines) == 4, stdout
    parsed = {}
    for line in lines[:3]:
        name, equals, number = line.split()
        assert equals == "=" and len(number.split(".")[1]) == 2, line
        parsed[name] = float(number)
    name, equals, number = lines[3].split()
    assert name == "stable_states" and equals == "=" and number.isdigit(), lines[3]
    parsed[name] = int(number)
    return parsed


def lobe0_closed_form(curve_a, curve_b, vdd=VDD_V):
    """The Q-high lobe: lobe1_closed_form with curves A and B swapped."""
    return lobe1_closed_form(curve_b, curve_a, vdd)


def lobe1_closed_form(curve_a, curve_b, vdd=VDD_V):
    """Side of the largest square in the Q-low (upper-left) lobe, for PWL curves A = (VIL_A,
    VIH_A) of QB = fA(Q) and B = (VIL_B, VIH_B) of Q = fB(QB), both gains above 1.

    Along u = (x - y)/sqrt2, v_A - v_B grows while A is on its top rail or B on its left rail
    and falls once both are on their transitions, so the square sits at the later of A's corner
    (VIL_A, VDD) and B's corner (0, VIH_B).
      VIL_A + VIH_B >= VDD: A's corner is the square's upper right, its lower left lies on B's
        transition, s = (VIL_A - VDD + gB (VDD - VIL_B)) / (1 + gB).
      VIL_A + VIH_B < VDD: B's corner is the square's lower left, its upper right lies on A's
        transition, s = (VDD + gA VIL_A - VIH_B) / (1 + gA).
    """
    (a_vil, a_vih), (b_vil, b_vih) = curve_a, curve_b
    g_a, g_b = vdd / (a_vih - a_vil), vdd / (b_vih - b_vil)
    if a_vil + b_vih >= vdd:
        return (a_vil - vdd + g_b * (vdd - b_vil)) / (1 + g_b)
    return (vdd + g_a * a_vil - b_vih) / (1 + g_a)


def test_writer_matches_ngspice_wrdata_bytes(tmp_path):
    sweep = np.array([0.0, 0.1, 0.2])
    assert wrdata_text(sweep, sweep, sweep / 2) == NGSPICE_WRDATA
    path = tmp_path / "probe_a.txt"
    path.write_text(NGSPICE_WRDATA * 4)  # 12 lines, not one sweep
    with pytest.raises(snm.SnmError, match=r"probe_a.txt:4: the sweep is not strictly monotonic"):
        snm.read_wrdata(path, VDD_V)


def test_ideal_step_inverters_give_half_the_supply(tmp_path, capsys):
    step = (VDD_V / 2, VDD_V / 2 + 1e-6)
    pwl_pair(tmp_path, *step, *step)
    status, stdout, stderr = run_main(capsys, "hold", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    for name in ("snm_mv", "lobe0_mv", "lobe1_mv"):
        assert got[name] == pytest.approx(900.0, abs=1.0)


@pytest.mark.parametrize("vil_v, vih_v", [(0.7, 1.3), (0.5, 1.0), (0.6, 1.2)])
def test_pwl_inverters_give_their_closed_form(tmp_path, vil_v, vih_v):
    # same inverter both ways
    gain = VDD_V / (vih_v - vil_v)
    if vil_v + vih_v >= VDD_V:
        expected_v = (gain - 1) * (VDD_V - vil_v) / (gain + 1)
    else:
        expected_v = (gain - 1) * vih_v / (gain + 1)
    assert expected_v == pytest.approx(lobe1_closed_form((vil_v, vih_v), (vil_v, vih_v)),
                                       rel=1e-9)
    result = snm.snm("hold", pwl_pair(tmp_path, vil_v, vih_v, vil_v, vih_v))
    assert result.lobe0_v == pytest.approx(expected_v, abs=1e-3)
    assert result.lobe1_v == pytest.approx(expected_v, abs=1e-3)
    assert result.snm_v == pytest.approx(expected_v, abs=1e-3)


# lobe0 the larger
UNEQUAL = {
    "corners": ((0.4, 1.2), (0.6, 1.4)),      # lobe1 = VIL_A = 400 mV, lobe0 = VIL_B = 600 mV
    "transitions": ((0.5, 1.3), (0.7, 1.2)),  # lobe1 = 530.77 mV, lobe0 = 561.54 mV
}


@pytest.mark.parametrize("case", sorted(UNEQUAL))
@pytest.mark.parametrize("order", ["lobe0_larger", "lobe1_larger"])
def test_unequal_lobes_land_on_their_side(tmp_path, capsys, case, order):
    curve_a, curve_b = UNEQUAL[case]
    if order == "lobe1_larger":
        curve_a, curve_b = curve_b, curve_a
    lobe0_v, lobe1_v = lobe0_closed_form(curve_a, curve_b), lobe1_closed_form(curve_a, curve_b)
    assert (lobe0_v > lobe1_v + 0.02) == (order == "lobe0_larger")
    assert (lobe1_v > lobe0_v + 0.02) == (order == "lobe1_larger")
    pwl_pair(tmp_path, *curve_a, *curve_b, bench="read")
    status, stdout, stderr = run_main(capsys, "read", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert list(got) == ["snm_mv", "lobe0_mv", "lobe1_mv", "stable_states"]
    assert got["stable_states"] == 2
    assert got["lobe0_mv"] == pytest.approx(lobe0_v * 1e3, abs=1.0)
    assert got["lobe1_mv"] == pytest.approx(lobe1_v * 1e3, abs=1.0)
    assert got["snm_mv"] == pytest.approx(min(got["lobe0_mv"], got["lobe1_mv"]), abs=1e-6)
    assert got["snm_mv"] == pytest.approx(min(lobe0_v, lobe1_v) * 1e3, abs=1.0)


@pytest.mark.parametrize("order", ["lobe1_299", "lobe0_299"])
def test_lobes_just_either_side_of_300_mv(tmp_path, capsys, order):
    # corner squares, gains 1.5
    curve_a, curve_b = (0.299, 1.499), (0.301, 1.501)
    if order == "lobe0_299":
        curve_a, curve_b = curve_b, curve_a
    pwl_pair(tmp_path, *curve_a, *curve_b)
    status, stdout, stderr = run_main(capsys, "hold", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert got["lobe1_mv"] == pytest.approx(curve_a[0] * 1e3, abs=0.5)
    assert got["lobe0_mv"] == pytest.approx(curve_b[0] * 1e3, abs=0.5)
    assert got["snm_mv"] == pytest.approx(299.0, abs=0.5)


def test_sweep_from_vdd_down_gives_the_same_figures(tmp_path, capsys):
    up = pwl_pair(tmp_path / "up", 0.5, 1.3, 0.7, 1.2)
    down = pwl_pair(tmp_path / "down", 0.5, 1.3, 0.7, 1.2, reverse=True)
    assert snm.main(["hold", str(up)]) == 0
    stdout_up = capsys.readouterr().out
    assert snm.main(["hold", str(down)]) == 0
    assert capsys.readouterr().out == stdout_up


@pytest.mark.parametrize("lost", ["q_low", "q_high"])
def test_monostable_cell_prints_no_figure(tmp_path, capsys, lost):
    # one floored output
    floor_v = 1.0
    weak = pwl_inverter(0.7, 1.1)
    normal = (pwl_inverter(0.7, 1.1), 0.7, 1.1)
    floored = (lambda t: np.maximum(weak(t), floor_v), 0.7, 1.1)
    curve_a, curve_b = (normal, floored) if lost == "q_low" else (floored, normal)
    write_butterfly(tmp_path, curve_a, curve_b)
    status, stdout, stderr = run_main(capsys, "hold", str(tmp_path))
    assert status == snm.EXIT_ONE_STABLE_STATE
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1
    missing = "lobe1 (Q low) is missing" if lost == "q_low" else "lobe0 (Q high) is missing"
    assert "one stable state" in stderr and missing in stderr


def test_curves_that_touch_without_crossing_give_no_lobe(tmp_path, capsys):
    # coinciding straight curves
    grid = sweep_grid()
    for suffix in ("a", "b"):
        (tmp_path / f"hold_{suffix}.txt").write_text(wrdata_text(grid, grid, VDD_V - grid))
    status, stdout, stderr = run_main(capsys, "hold", str(tmp_path))
    assert status == snm.EXIT_ONE_STABLE_STATE and stdout == ""
    assert "no lobe" in stderr


def good_pair(folder: Path) -> Path:
    return pwl_pair(folder, 0.7, 1.3, 0.7, 1.3)


def replace_line(path: Path, number: int, text: str) -> None:
    lines = path.read_text().splitlines(keepends=True)
    lines[number - 1] = text
    path.write_text("".join(lines))


def assert_refused(capsys, folder, *where):
    status, stdout, stderr = run_main(capsys, "hold", str(folder))
    assert status == 1
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1
    for text in where:
        assert text in stderr, stderr
    return stderr


def test_missing_file_is_refused(tmp_path, capsys):
    good_pair(tmp_path)
    (tmp_path / "hold_b.txt").unlink()
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_b.txt'}: missing")


def test_empty_file_is_refused(tmp_path, capsys):
    good_pair(tmp_path)
    (tmp_path / "hold_a.txt").write_text("")
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_a.txt'}: empty")


@pytest.mark.parametrize("garbled", [
    " 1.00000000e-01  1.00000000e-01  1.00000000e-01 \n",                   # three numbers
    " 1.00000000e-01  1.00000000e-01  1.00000000e-01  1.8000e+00 0 \n",     # five numbers
    " 1.00000000e-01  1.00000000e-01  1.00000000e-01  nan \n",              # not finite
    " 1.00000000e-01  1.00000000e-01  1.00000000e-01  1.8O000000e+00 \n",   # letter O
    " v-sweep         v(q)            v-sweep         v(qb)           \n",   # wr_vecnames header
    "\n",                                                                    # blank line
])
def test_garbled_line_is_refused(tmp_path, capsys, garbled):
    good_pair(tmp_path)
    replace_line(tmp_path / "hold_a.txt", 11, garbled)
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_a.txt'}:11:")


def test_non_monotonic_sweep_is_refused(tmp_path, capsys):
    good_pair(tmp_path)
    # line 21 steps back
    replace_line(tmp_path / "hold_b.txt", 21, " 1.50000000e-01  1.50000000e-01  1.50000000e-01 "
                                              " 1.80000000e+00 \n")
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_b.txt'}:21:", "not strictly monotonic")


def test_appended_second_block_is_refused(tmp_path, capsys):
    # ngspice-45 appends a nested sweep's block, or one under set appendwrite, without a gap
    good_pair(tmp_path)
    path = tmp_path / "hold_a.txt"
    text = path.read_text()
    path.write_text(text + text)
    assert_refused(capsys, tmp_path, f"{path}:{len(text.splitlines()) + 1}:", "not strictly")


def test_scale_columns_that_differ_are_refused(tmp_path, capsys):
    good_pair(tmp_path)
    replace_line(tmp_path / "hold_a.txt", 5, " 4.00000000e-02  4.00000000e-02  4.10000000e-02 "
                                             " 1.80000000e+00 \n")
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_a.txt'}:5:", "scale columns differ")


def test_too_few_points_are_refused(tmp_path, capsys):
    good_pair(tmp_path)
    path = tmp_path / "hold_a.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[::25]))
    assert len(path.read_text().splitlines()) == 8
    assert_refused(capsys, tmp_path, f"{path}: 8 points")


def test_value_outside_the_rails_is_refused(tmp_path, capsys):
    good_pair(tmp_path)
    replace_line(tmp_path / "hold_b.txt", 3, " 2.00000000e-02  2.00000000e-02  2.00000000e-02 "
                                             " 1.91000000e+00 \n")
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_b.txt'}:3:", "outside")


def test_vdd_from_the_environment_bounds_the_values(tmp_path, capsys, monkeypatch):
    good_pair(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert_refused(capsys, tmp_path, f"{tmp_path / 'hold_a.txt'}:1:", "VDD 1.2 V")
    status, stdout, _ = run_main(capsys, "hold", str(tmp_path), "--vdd", "1.8")
    assert status == 0 and len(stdout.splitlines()) == 4


def test_vdd_with_an_underscore_is_refused(tmp_path, capsys, monkeypatch):
    good_pair(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1_8")
    status, stdout, _ = run_main(capsys, "hold", str(tmp_path))
    assert status == 1 and stdout == ""


def test_folder_from_signoff_dir_or_refused(tmp_path, capsys, monkeypatch):
    good_pair(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, stdout, stderr = run_main(capsys, "hold")
    assert status == 1 and stdout == "" and "SIGNOFF_DIR" in stderr
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, stdout, stderr = run_main(capsys, "hold")
    assert status == 0, stderr
    assert figures(stdout)["snm_mv"] == pytest.approx(550.0, abs=1.0)


def test_module_runs_as_the_signoff_tool_calls_it(tmp_path):
    pwl_pair(tmp_path, 0.5, 1.3, 0.7, 1.2)
    environment = dict(os.environ, PYTHONPATH=str(CHAR_FOLDER))
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    done = subprocess.run([sys.executable, "-m", "crustchar.snm", "hold", str(tmp_path)],
                          cwd=CHAR_FOLDER, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    got = figures(done.stdout)
    lobe0_v = lobe0_closed_form((0.5, 1.3), (0.7, 1.2))
    lobe1_v = lobe1_closed_form((0.5, 1.3), (0.7, 1.2))
    assert got == {"snm_mv": pytest.approx(min(lobe0_v, lobe1_v) * 1e3, abs=1.0),
                   "lobe0_mv": pytest.approx(lobe0_v * 1e3, abs=1.0),
                   "lobe1_mv": pytest.approx(lobe1_v * 1e3, abs=1.0),
                   "stable_states": 2}
    assert done.stdout.splitlines()[3] == "stable_states = 2"
    assert math.isclose(got["snm_mv"], 530.77, abs_tol=0.01)


def test_square_corners_span_the_lobe_side_on_both_axes(tmp_path):
    # ideal steps, 0.9 V squares
    step_v = (VDD_V / 2, VDD_V / 2 + 1e-6)
    folder = pwl_pair(tmp_path, *step_v, *step_v)
    step = snm.lobes(snm.read_wrdata(folder / "hold_a.txt", VDD_V),
                     snm.read_wrdata(folder / "hold_b.txt", VDD_V))
    for lobe_v, square in ((step.lobe0_v, step.square0), (step.lobe1_v, step.square1)):
        q0, qb0, q1, qb1 = square
        assert q1 - q0 == pytest.approx(lobe_v, abs=1e-3)
        assert qb1 - qb0 == pytest.approx(lobe_v, abs=1e-3)
    assert step.square0[0] > step.square1[0]
    assert step.square0[1] < step.square1[1]


def floored_step(vil_v, floor_v, vdd_v=VDD_V):
    """A step inverter whose low output stands at floor_v, as the pass gate holds it with WWL
    high and the write bitline at VDD."""
    step = pwl_inverter(vil_v, vil_v + 1e-6, vdd_v)
    return lambda input_v: np.maximum(step(input_v), floor_v)


def disturb_pair(folder: Path, a_floor_v, b_floor_v, vil_v=VDD_V / 2) -> Path:
    """Both lobes are rectangles, lobe1 = VIL - the floor of curve B and lobe0 = VIL - the
    floor of curve A while the floors stay under VIL."""
    vih_v = vil_v + 1e-6
    return write_butterfly(folder, (floored_step(vil_v, a_floor_v), vil_v, vih_v),
                           (floored_step(vil_v, b_floor_v), vil_v, vih_v), bench="disturb")


@pytest.mark.parametrize("a_floor_v, b_floor_v", [(0.35, 0.35), (0.3, 0.4), (0.4, 0.3)])
def test_disturb_floors_shrink_each_lobe_by_their_height(tmp_path, capsys, a_floor_v,
                                                         b_floor_v):
    disturb_pair(tmp_path, a_floor_v, b_floor_v)
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert got["lobe0_mv"] == pytest.approx((VDD_V / 2 - a_floor_v) * 1e3, abs=0.5)
    assert got["lobe1_mv"] == pytest.approx((VDD_V / 2 - b_floor_v) * 1e3, abs=0.5)
    assert got["snm_mv"] == pytest.approx((VDD_V / 2 - max(a_floor_v, b_floor_v)) * 1e3,
                                          abs=0.5)


@pytest.mark.parametrize("order", ["lobe1_99", "lobe0_99"])
def test_disturb_lobes_just_either_side_of_100_mv(tmp_path, capsys, order):
    a_floor_v, b_floor_v = 0.799, 0.801
    if order == "lobe0_99":
        a_floor_v, b_floor_v = b_floor_v, a_floor_v
    disturb_pair(tmp_path, a_floor_v, b_floor_v)
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert got["lobe0_mv"] == pytest.approx((VDD_V / 2 - a_floor_v) * 1e3, abs=0.5)
    assert got["lobe1_mv"] == pytest.approx((VDD_V / 2 - b_floor_v) * 1e3, abs=0.5)
    assert got["snm_mv"] == pytest.approx(99.0, abs=0.5)


@pytest.mark.parametrize("lost", ["q_low", "q_high"])
def test_disturb_floor_past_the_step_leaves_one_state(tmp_path, capsys, lost):
    # a floor over VIL closes its lobe
    a_floor_v, b_floor_v = (0.35, 0.95) if lost == "q_low" else (0.95, 0.35)
    disturb_pair(tmp_path, a_floor_v, b_floor_v)
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == snm.EXIT_ONE_STABLE_STATE
    assert stdout == ""
    missing = "lobe1 (Q low) is missing" if lost == "q_low" else "lobe0 (Q high) is missing"
    assert "one stable state" in stderr and missing in stderr


def test_disturb_reads_its_own_files(tmp_path, capsys):
    good_pair(tmp_path)
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == 1 and stdout == ""
    assert f"{tmp_path / 'disturb_a.txt'}: missing" in stderr


def tristable(input_v):
    """A step at 0.6 V to 1.05 V, a slope of -0.5 through (0.9, 0.9), a step at 1.2 V to 0.
    Two such curves cross at (0, 1.8), (0.6, 1.2), (0.9, 0.9), (1.2, 0.6) and (1.8, 0), and
    the middle point is stable, since the loop gain there is 0.25."""
    input_v = np.asarray(input_v)
    return np.where(input_v <= 0.6, VDD_V,
                    np.where(input_v < 1.2, 1.05 - 0.5 * (input_v - 0.6), 0.0))


def test_tristable_butterfly_gives_the_stored_states_lobes(tmp_path, capsys):
    # each stored state's lobe is the rectangle out to the step, 600 mV
    curve = (tristable, 0.6, 1.2)
    write_butterfly(tmp_path, curve, curve, bench="disturb")
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert got["lobe0_mv"] == pytest.approx(600.0, abs=1.0)
    assert got["lobe1_mv"] == pytest.approx(600.0, abs=1.0)
    assert got["snm_mv"] == pytest.approx(600.0, abs=1.0)
    assert got["stable_states"] == 3


def piecewise(points):
    """A transfer curve through (input, output) points, for write_butterfly. Linear
    interpolation is exact on a grid that holds every input."""
    inputs_v, outputs_v = zip(*points)
    return (lambda input_v: np.interp(input_v, inputs_v, outputs_v), *inputs_v)


def stairs(steps_v, levels_v):
    """levels_v[i] up to steps_v[i], then a 1 uV step to levels_v[i + 1]."""
    points = [(0.0, levels_v[0])]
    for step_v, before_v, after_v in zip(steps_v, levels_v, levels_v[1:]):
        points += [(step_v, before_v), (step_v + 1e-6, after_v)]
    return piecewise(points + [(VDD_V, levels_v[-1])])


def third_state_stairs(low_step_v, high_step_v):
    """VDD up to low_step_v, VDD/2 up to high_step_v, then 0. Curves A = (low_A, high_A) and
    B = (low_B, high_B), every step between 0 and VDD/2 or VDD/2 and VDD, cross at (0, VDD),
    (low_A, high_B), (VDD/2, VDD/2), (high_A, low_B) and (VDD, 0). The middle point is stable,
    its loop gain 0. lobe1 is the rectangle out to (low_A, high_B), min(low_A, VDD - high_B),
    and lobe0 min(low_B, VDD - high_A). The inner lobes are rectangles out to the middle point."""
    return stairs((low_step_v, high_step_v), (VDD_V, VDD_V / 2, 0.0))


# outer lobes in both orders, inner 300 mV each for the first pair; the second pair stands just
# either side of disturb_snm's 100 mV
@pytest.mark.parametrize("low_a_v, low_b_v, snm_mv", [(0.2, 0.5, 200.0), (0.5, 0.2, 200.0),
                                                     (0.099, 0.101, 99.0), (0.101, 0.099, 99.0)])
def test_five_crossings_give_the_outer_lobes(tmp_path, capsys, low_a_v, low_b_v, snm_mv):
    write_butterfly(tmp_path, third_state_stairs(low_a_v, 1.2),
                    third_state_stairs(low_b_v, 1.2), bench="disturb")
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert got["lobe1_mv"] == pytest.approx(low_a_v * 1e3, abs=0.5)
    assert got["lobe0_mv"] == pytest.approx(low_b_v * 1e3, abs=0.5)
    assert got["snm_mv"] == pytest.approx(snm_mv, abs=0.5)
    assert got["stable_states"] == 3
    third_state = snm.snm("disturb", tmp_path).third_state
    assert third_state == pytest.approx((VDD_V / 2, VDD_V / 2), abs=1e-6)


def test_seven_crossings_are_refused(tmp_path, capsys):
    # stable at (0, 1.8), (0.6, 1.2), (1.2, 0.6) and (1.8, 0)
    curve = stairs((0.3, 0.9, 1.5), (VDD_V, 1.2, 0.6, 0.0))
    write_butterfly(tmp_path, curve, curve)
    assert_refused(capsys, tmp_path, "cross 7 times", "lobes + - + - + -")


@pytest.mark.parametrize("corner", ["q_high", "q_low"])
def test_four_crossings_are_refused(tmp_path, capsys, corner):
    # The rail corner (VDD, 0) joins two straight pieces of gain 1.5, a loop gain of 2.25, so
    # it is not stable, and the lobe beside it runs the wrong way. Swapping the curves moves
    # that corner to (0, VDD).
    corner_curve = piecewise([(0.0, VDD_V), (0.6, VDD_V), (0.6 + 1e-6, 0.9), (1.2, 0.9),
                              (VDD_V, 0.0)])
    other_curve = piecewise([(0.0, VDD_V), (0.6, 0.9), (1.2, 0.9), (1.2 + 1e-6, 0.0),
                             (VDD_V, 0.0)])
    curve_a, curve_b = corner_curve, other_curve
    pattern = "lobes + - +"
    if corner == "q_low":
        curve_a, curve_b = other_curve, corner_curve
        pattern = "lobes - + -"
    write_butterfly(tmp_path, curve_a, curve_b)
    assert_refused(capsys, tmp_path, "cross 4 times", pattern)


def test_runs_past_the_stored_states_are_no_lobes(tmp_path, capsys):
    # The high output falls 0.1 V a volt and the low output stands at 0.3 V, so each stored
    # state lies 0.3 V in from the rail. Past it the curves part again, v_A - v_B < 0 from the
    # first point of u and > 0 to the last. Each lobe is 0.6 V wide, from the floor to the step.
    curve = piecewise([(0.0, VDD_V), (0.9, VDD_V - 0.09), (0.9 + 1e-6, 0.3), (VDD_V, 0.3)])
    folder = write_butterfly(tmp_path, curve, curve, bench="disturb")
    curve_a = snm.read_wrdata(folder / "disturb_a.txt", VDD_V)
    curve_b = snm.read_wrdata(folder / "disturb_b.txt", VDD_V)
    u_a, v_a = snm.rotate(curve_a.forced_v, curve_a.recorded_v, curve_a)
    u_b, v_b = snm.rotate(curve_b.recorded_v, curve_b.forced_v, curve_b)
    u_low, u_high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    for u in (u_low, u_high):
        dv = float(np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b))
        assert abs(dv) > 0.01 and (dv < 0) == (u == u_low)
    status, stdout, stderr = run_main(capsys, "disturb", str(tmp_path))
    assert status == 0, stderr
    got = figures(stdout)
    assert got["lobe0_mv"] == pytest.approx(600.0, abs=0.5)
    assert got["lobe1_mv"] == pytest.approx(600.0, abs=0.5)
    assert got["stable_states"] == 2


@pytest.mark.xfail(strict=True, reason="crustchar.snm takes a last run of dv > 0 to the end of "
                                       "u for the curves running on past the Q-high state, "
                                       "whatever its size, so where that state is lost and a "
                                       "middle state with Q = QB closes the lobe, that lobe "
                                       "is printed as lobe0")
def test_a_lost_q_high_state_beside_a_middle_state_is_refused(tmp_path, capsys):
    # curve B's Q never rises over VDD/2, so no state holds Q high; the curves cross at
    # (0, VDD), (0.6, 1.2) and (0.9, 0.9), and past that A stays above B to B's last point
    curve_a = third_state_stairs(0.6, 1.2)
    curve_b = stairs((1.2,), (VDD_V / 2, 0.0))
    write_butterfly(tmp_path, curve_a, curve_b, bench="disturb")
    status, stdout, _ = run_main(capsys, "disturb", str(tmp_path))
    assert status != 0
    assert stdout == ""


@pytest.mark.xfail(strict=True, reason="crustchar.snm counts every inner lobe over 1 uV as a "
                                       "third stable state, so next to a collapse, where the "
                                       "curves lie within the sweep's interpolation error of "
                                       "each other, it reports a third state that the 5 mV "
                                       "sweep does not resolve")
def test_a_third_state_under_the_sweep_resolution_is_not_reported(capsys):
    # benches/hold.sp on the schematic cell at tt and 220 mV: inner lobes of 34 uV, one point each
    _, stdout, _ = run_main(capsys, "hold", str(CASES / "hold_tt_220mv"), "--vdd", "0.22")
    assert "stable_states = 3" not in stdout


def pass_gate_low_node_v(corner: str) -> float:
    """Low node with WWL high and its bitline at VDD, square law from the device table: the
    pass gate in saturation, (VDD - V - Vt)^2, against the pull-down in its linear region,
    2 (VDD - Vt) V - V^2, at equal width and without body effect, which gives
    V = (VDD - Vt)(1 - 1/sqrt2)."""
    table = tomllib.loads((CHAR_FOLDER / "device_table.toml").read_text())[corner]
    ratio = math.sqrt(table["nfet_idsat_ua_per_um"] / table["nfet_idhalf_ua_per_um"])
    threshold_v = (ratio * VDD_V / 2 - VDD_V) / (ratio - 1)
    return (VDD_V - threshold_v) * (1 - 1 / math.sqrt(2.0))


def test_disturb_bench_lifts_the_low_node_to_the_pass_gate_estimate(tmp_path, tt_header,
                                                                     run_bench):
    run_bench(tmp_path, DISTURB_DECK, tt_header(VDD_V))
    curve_a = snm.read_wrdata(tmp_path / "disturb_a.txt", VDD_V)
    curve_b = snm.read_wrdata(tmp_path / "disturb_b.txt", VDD_V)

    # each node high where the other is forced to 0, lifted where it is forced to VDD
    estimate_v = pass_gate_low_node_v("tt")
    for curve in (curve_a, curve_b):
        assert curve.recorded_v[0] == pytest.approx(VDD_V, abs=0.01)
        assert curve.recorded_v[-1] == pytest.approx(estimate_v, rel=0.3)
    result = snm.lobes(curve_a, curve_b)
    assert result.lobe0_v > 0 and result.lobe1_v > 0
