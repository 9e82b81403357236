import re
from pathlib import Path

import numpy as np
import pytest

from crustchar import wdrv

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "wdrv.sp"
ARRAY_NETLIST = ROOT / "views" / "spice" / "cc_array16x16.spice"
DRIVER_NETLIST = ROOT / "views" / "spice" / "cc_write_driver.spice"
VDD_V = 1.8
STEP_S = 1e-12
END_S = 3.8e-9
# the bench's edges, 50 ps each: DIN rises at 0.2 ns and falls at 2.0 ns, WE is high from
# 0.4 to 1.2 ns with DIN high and from 2.2 to 3.0 ns with DIN low
DIN_POINTS = ([0, 0.2e-9, 0.25e-9, 2.0e-9, 2.05e-9, END_S], [0, 0, 1, 1, 0, 0])
WE_POINTS = ([0, 0.4e-9, 0.45e-9, 1.2e-9, 1.25e-9, 2.2e-9, 2.25e-9, 3.0e-9, 3.05e-9, END_S],
             [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
# WE crosses VDD/2 for DIN high, then for DIN low
WE_HALF_S = {"wblb": 0.425e-9, "wbl": 2.225e-9}
# the settled points, the last sample before an input moves
POINTS_S = {(0, 0): 0.2e-9, (0, 1): 0.4e-9, (1, 1): 1.2e-9, (1, 0): 3.0e-9}
# a bitline falls from VDD to 0 in 50 ps and rises back in 200 ps once WE falls
FALL_S, RISE_S = 50e-12, 200e-12
CAP_F = {"wbl": 15e-15, "wblb": 16e-15}
PULL_DOWN_A = {"wbl": 390e-6, "wblb": 380e-6}
# just past a threshold
STEP_V = 1e-3
# the wire and junctions the schematic lacks, about the extracted bitline's 15 fF
WIRE_CAP_F = 15e-15
# the wdrv_estimate row's bounds, about the measured ratios (1.543 here, 1.817 extracted), so
# that a capacitance or current off by a factor of 2 either way falls outside
RATIO_LOW, RATIO_HIGH = 1.3, 2.5


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def bitline(time_s, side, fall_ns, fall_s=FALL_S):
    """VDD, falling through 10 % fall_ns after WE crosses VDD/2 and rising again once WE
    falls."""
    low_s = WE_HALF_S[side] + fall_ns * 1e-9 - 0.9 * fall_s
    back_s = WE_HALF_S[side] + 0.8e-9
    return np.interp(time_s, [0, low_s, low_s + fall_s, back_s, back_s + RISE_S, END_S],
                     [VDD_V, VDD_V, 0, 0, VDD_V, VDD_V])


def curves(fall_wbl_ns=0.1, fall_wblb_ns=0.1, cap_f=CAP_F, pull_down_a=PULL_DOWN_A,
           fall_s=FALL_S, we_points=WE_POINTS):
    time_s = np.arange(0, END_S + STEP_S / 2, STEP_S)
    we_v = VDD_V * np.interp(time_s, *we_points)
    din_v = VDD_V * np.interp(time_s, *DIN_POINTS)
    columns = {"time": time_s, "we_v": we_v, "din_v": din_v}
    for side, fall_ns in (("wbl", fall_wbl_ns), ("wblb", fall_wblb_ns)):
        columns[f"{side}_v"] = bitline(time_s, side, fall_ns, fall_s)
    for side in ("wbl", "wblb"):
        columns[f"{side}_a"] = cap_f[side] * np.gradient(columns[f"{side}_v"], time_s)
        # the held driver sinks its current while WE is high with DIN at its value
        din_high = side == "wblb"
        sinking = (we_v / VDD_V) * (din_v / VDD_V if din_high else 1 - din_v / VDD_V)
        columns[f"hold_{side}_a"] = pull_down_a[side] * sinking
    return columns


def write(folder: Path, columns: dict, names=wdrv.NAMES) -> Path:
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row)
              for row in np.column_stack([columns[name] for name in names])]
    (folder / wdrv.FILE_NAME).write_text("\n".join(lines) + "\n")
    return folder


def run(folder: Path, capsys):
    status = wdrv.main([str(folder), "--vdd", str(VDD_V)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text: str) -> dict[str, float]:
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def index(time_s: float) -> int:
    return int(round(time_s / STEP_S))


def estimate_ns(side):
    return CAP_F[side] * 0.9 * VDD_V / PULL_DOWN_A[side] * 1e9


@pytest.mark.parametrize("fall_ns", [0.1011, 0.299, 0.301])
def test_fall_is_printed_as_measured(tmp_path, capsys, fall_ns):
    status, out, _ = run(write(tmp_path, curves(fall_ns, fall_ns)), capsys)
    assert status == 0
    found = figures(out)
    assert list(found) == ["fall_ns", "fall_wbl_ns", "fall_wblb_ns", "ok", "cap_ff",
                           "pull_down_ua", "estimate_ns", "estimate_ratio"]
    assert found["fall_ns"] == pytest.approx(fall_ns, abs=1e-4)
    assert found["ok"] == 1


@pytest.mark.parametrize("fall_wbl_ns, fall_wblb_ns, later", [(0.10, 0.12, "wblb"),
                                                              (0.12, 0.10, "wbl")])
def test_the_later_side_in_both_orders(tmp_path, capsys, fall_wbl_ns, fall_wblb_ns, later):
    status, out, _ = run(write(tmp_path, curves(fall_wbl_ns, fall_wblb_ns)), capsys)
    assert status == 0
    found = figures(out)
    assert found["fall_ns"] == pytest.approx(0.12, abs=1e-4)
    assert found["fall_wbl_ns"] == pytest.approx(fall_wbl_ns, abs=1e-4)
    assert found["fall_wblb_ns"] == pytest.approx(fall_wblb_ns, abs=1e-4)
    # the estimate is the later side's, with its own capacitance and current
    assert found["cap_ff"] == pytest.approx(CAP_F[later] * 1e15, rel=1e-3)
    assert found["pull_down_ua"] == pytest.approx(PULL_DOWN_A[later] * 1e6, rel=1e-4)
    assert found["estimate_ns"] == pytest.approx(estimate_ns(later), rel=1e-3)
    assert found["estimate_ratio"] == pytest.approx(0.12 / estimate_ns(later), rel=2e-3)


# each settled point with one bitline just inside and just past its threshold
@pytest.mark.parametrize("point, side, inside_v, outside_v", [
    ((0, 0), "wbl", 1.62 + STEP_V, 1.62 - STEP_V),
    ((0, 0), "wblb", 1.62 + STEP_V, 1.62 - STEP_V),
    ((0, 1), "wbl", 1.62 + STEP_V, 1.62 - STEP_V),
    ((1, 1), "wbl", 1.62 + STEP_V, 1.62 - STEP_V),
    ((1, 1), "wblb", 0.18 - STEP_V, 0.18 + STEP_V),
    ((1, 0), "wbl", 0.18 - STEP_V, 0.18 + STEP_V),
    ((1, 0), "wblb", 1.62 + STEP_V, 1.62 - STEP_V),
])
@pytest.mark.parametrize("past", [False, True])
def test_each_truth_table_point_in_turn(tmp_path, capsys, point, side, inside_v, outside_v,
                                        past):
    columns = curves()
    at = index(POINTS_S[point])
    # the bitline moves to the level over the 20 ps before the point and stays to it
    columns[f"{side}_v"][at - 20:at + 1] = np.linspace(columns[f"{side}_v"][at - 20],
                                                       outside_v if past else inside_v, 21)
    status, out, err = run(write(tmp_path, columns), capsys)
    assert status == 0
    found = figures(out)
    assert found["ok"] == (0 if past else 1)
    assert found["fall_ns"] == pytest.approx(0.1, abs=1e-4)
    if past:
        assert f"WE = {point[0]}, DIN = {point[1]} at {POINTS_S[point] * 1e9:g} ns" in err


@pytest.mark.parametrize("side", ["wbl", "wblb"])
def test_falling_side_not_high_before_we_rises(tmp_path, capsys, side):
    columns = curves()
    before = index(WE_HALF_S[side] - 25e-12)
    columns[f"{side}_v"][before - 20:before + 1] = 1.62 - STEP_V
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (wdrv.EXIT_NO_FALL, "")
    assert f"{side.upper()} is 1.619 V before WE rises" in err


@pytest.mark.parametrize("side", ["wbl", "wblb"])
@pytest.mark.parametrize("bottom_v, status", [(0.18 - STEP_V, 0), (0.18 + STEP_V, 3)])
def test_falling_side_must_reach_ten_percent(tmp_path, capsys, side, bottom_v, status):
    columns = curves()
    columns[f"{side}_v"] = np.maximum(columns[f"{side}_v"], bottom_v)
    got, out, err = run(write(tmp_path, columns), capsys)
    assert got == status
    if status:
        assert out == "" and f"{side.upper()} does not fall to 0.1 x VDD" in err
    else:
        assert figures(out)["ok"] == 1


@pytest.mark.parametrize("side", ["wbl", "wblb"])
def test_fall_before_we_is_refused(tmp_path, capsys, side):
    # a 10 ps fall that is down 5 ps before WE crosses VDD/2, as from a swapped edge
    fall = {"wbl": 0.1, "wblb": 0.1, side: -0.005}
    status, out, err = run(write(tmp_path, curves(fall["wbl"], fall["wblb"], fall_s=10e-12)),
                           capsys)
    assert (status, out) == (wdrv.EXIT_NO_FALL, "")
    assert "before WE crosses VDD/2" in err


@pytest.mark.parametrize("side", ["wbl", "wblb"])
def test_fall_after_we_falls_is_refused(tmp_path, capsys, side):
    fall = {"wbl": 0.1, "wblb": 0.1, side: 0.81}
    status, out, err = run(write(tmp_path, curves(fall["wbl"], fall["wblb"])), capsys)
    assert (status, out) == (wdrv.EXIT_NO_FALL, "")
    assert f"{side.upper()} does not fall to 0.1 x VDD while WE is high" in err


def test_inputs_other_than_the_benchs_fail(tmp_path, capsys):
    # WE never rises, so no settled point has WE high
    columns = curves()
    columns["we_v"][:] = 0.0
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert "no settled point with WE = 1 and DIN = 0" in err


def test_we_rising_twice_with_one_din_fails(tmp_path, capsys):
    # a third WE pulse, from 3.3 to 3.5 ns, with DIN low again
    times, levels = WE_POINTS
    we_points = (times[:-1] + [3.3e-9, 3.35e-9, 3.5e-9, 3.55e-9, END_S],
                 levels[:-1] + [0, 1, 1, 0, 0])
    status, out, err = run(write(tmp_path, curves(we_points=we_points)), capsys)
    assert (status, out) == (1, "")
    assert "the bench raises WE once with DIN settled at each value" in err


@pytest.mark.parametrize("din_s, reason", [
    # DIN settles at 0.42 ns, with WE already on its edge
    ((0.37e-9, 0.42e-9), "no settled point with DIN = 1 before it"),
    # DIN rises with WE
    ((0.4e-9, 0.45e-9), "WE rises with DIN at"),
])
def test_we_rising_without_din_settled_before_it_fails(tmp_path, capsys, din_s, reason):
    columns = curves()
    times, levels = DIN_POINTS
    columns["din_v"] = VDD_V * np.interp(columns["time"], [0, *din_s, *times[3:]], levels)
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert reason in err


@pytest.mark.parametrize("side", ["wbl", "wblb"])
def test_current_out_of_the_bitline_is_refused(tmp_path, capsys, side):
    columns = curves()
    columns[f"{side}_a"] = -columns[f"{side}_a"]
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert f"{side}_a is not the current into it" in err


@pytest.mark.parametrize("side", ["wbl", "wblb"])
@pytest.mark.parametrize("current_a", [0.0, -1e-6, 10.1e-3])
def test_held_current_outside_its_range_is_refused(tmp_path, capsys, side, current_a):
    columns = curves(pull_down_a={**PULL_DOWN_A, side: current_a})
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert f"hold_{side}_a is" in err


def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert f"{wdrv.FILE_NAME}: missing" in err


@pytest.mark.parametrize("line, reason", [
    ("3.0e-10 0 1.8 1.8 1.8 0 0 0 0x", "expected 9 numbers"),
    ("3.0e-10 0 1.8 1.8 inf 0 0 0 0", "expected 9 numbers"),
    ("3.0e-10 0 1.8 1.91 1.8 0 0 0 0", "wbl_v 1.91 V lies outside -0.1 .. 1.9 V"),
    ("3.0e-10 0 1.8 1.8 -0.11 0 0 0 0", "wblb_v -0.11 V lies outside"),
    ("3.0e-10 0 1.8 1.8 1.8 0 0 0", "expected 9 numbers"),
    ("", "expected 9 numbers"),
])
def test_garbled_line_fails(tmp_path, capsys, line, reason):
    write(tmp_path, curves())
    path = tmp_path / wdrv.FILE_NAME
    lines = path.read_text().splitlines()
    lines[300] = line
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert f"{wdrv.FILE_NAME}:301: " in err and reason in err


@pytest.mark.parametrize("names", [
    wdrv.NAMES[:-1],
    ("time", "we_v", "din_v", "wblb_v", "wbl_v") + wdrv.NAMES[5:],
    ("time", "we_v", "din_v", "wbl_v", "wblb_v", "hold_wbl_a", "hold_wblb_a", "wbl_a",
     "wblb_a"),
])
def test_missing_or_misplaced_column_fails(tmp_path, capsys, names):
    status, out, err = run(write(tmp_path, curves(), names), capsys)
    assert (status, out) == (1, "")
    assert f"{wdrv.FILE_NAME}:1: columns named" in err


def test_time_that_does_not_rise_fails(tmp_path, capsys):
    columns = curves()
    columns["time"][600:] -= STEP_S
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert f"{wdrv.FILE_NAME}:602: time does not rise strictly" in err


def test_bench_on_the_schematic_column_at_ss(tmp_path, models, capsys, run_bench):
    # the schematic has no wire and no junctions (ad = pd = 0), so 15 fF is added on each side
    header = (f".lib {models} ss\n.param mc_mm_switch=0\n.temp 27\n.param vdd={VDD_V}\n"
              f".option klu\n.include {ARRAY_NETLIST}\n.include {DRIVER_NETLIST}\n"
              f"cwire_wbl wbl0 0 {WIRE_CAP_F:g}\ncwire_wblb wblb0 0 {WIRE_CAP_F:g}\n")
    run_bench(tmp_path, DECK, header)
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    found = figures(out)
    assert found["ok"] == 1, err
    # the added 15 fF and 16 pass-gate overlaps, well under 1 fF each
    assert WIRE_CAP_F * 1e15 < found["cap_ff"] < WIRE_CAP_F * 1e15 + 8, found
    assert found["estimate_ns"] == pytest.approx(
        found["cap_ff"] * 0.9 * VDD_V / found["pull_down_ua"], rel=2e-3)
    assert RATIO_LOW < found["estimate_ratio"] < RATIO_HIGH, found


@pytest.mark.xfail(strict=True, reason="the truth table is judged at the settled points alone, "
                                       "so a bitline that should stay at VDD and dips to VDD/2 "
                                       "while WE rises reads as kept")
def test_a_dip_on_the_high_side_between_settled_points_is_refused(tmp_path, capsys):
    columns = curves()
    dip = (columns["time"] > 0.43e-9) & (columns["time"] < 0.6e-9)
    columns["wbl_v"][dip] = VDD_V / 2
    status, out, _ = run(write(tmp_path, columns), capsys)
    assert status != 0 or figures(out)["ok"] == 0
