import re
from pathlib import Path

import numpy as np
import pytest

from crustchar import rbl

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "rbl.sp"
COLUMN_NETLIST = ROOT / "views" / "spice" / "cc_col16.spice"
VDD_V = 1.8
STEP_S = 1e-12
# RWL from 1.00 to 1.05 ns, so it crosses VDD/2 at 1.025 ns
RWL_RISE_S = 1.0e-9
RWL_HALF_S = 1.025e-9
END_S = 9e-9
READ_A = 80e-6
CAP_F = 20e-15
# the triangle on cap_v: down from 2 ns, turning at 3 ns
TRIANGLE_S = (2e-9, 3e-9, 4e-9)
# wrdata with wr_vecnames pads each name to 16 characters after one space
NGSPICE_HEADER = (" time            rwl_v           rbl_v           dout_v          read_a    "
                  "      cap_v           cap_a          ")
# the wire the schematic lacks, as in the RBL margin study
WIRE_CAP_F = 30e-15
# the rbl_estimate row's bounds, about the measured ratios (1.24 here, 1.42 extracted), so that
# a capacitance or current off by a factor of 2 either way falls outside
RATIO_LOW, RATIO_HIGH = 0.8, 2.4


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def keeper_a(cap_v):
    """A current out of RBL that grows as RBL falls, as the keeper's does."""
    return -(2e-6 + 30e-6 * (VDD_V - cap_v) + 200e-6 * (VDD_V - cap_v) ** 2)


def triangle(time_s, points_s=TRIANGLE_S, top_v=VDD_V, depth_v=0.2, cap_f=CAP_F,
             dc_a=keeper_a):
    """cap_v down from top_v by depth_v and back, with the current C dV/dt + dc_a(V)."""
    cap_v = np.interp(time_s, points_s, [top_v, top_v - depth_v, top_v])
    slope = np.gradient(cap_v, time_s)
    return cap_v, cap_f * slope + dc_a(cap_v)


def curves(fall_ns=0.1, drop_v=0.4, rbl_start_s=None, read_a=None, dout_ns=0.25,
           sag_v=0.0, rwl_falls=False, cap=None):
    """Named columns with RBL leaving its level as RWL crosses VDD/2 and passing 200 mV down
    fall_ns later, falling drop_v in all; a constant read current, DOUT rising dout_ns after
    RWL and a triangle on cap_v, each unless given."""
    time_s = np.arange(0, END_S + STEP_S / 2, STEP_S)
    rwl_points = ([0, RWL_RISE_S, RWL_RISE_S + 50e-12, END_S], [0, 0, VDD_V, VDD_V])
    if rwl_falls:
        rwl_points = (rwl_points[0], [VDD_V, VDD_V, 0, 0])
    start_s = RWL_HALF_S if rbl_start_s is None else rbl_start_s
    slope = 0.2 / (fall_ns * 1e-9)
    top_v = VDD_V - sag_v
    rbl_v = np.interp(time_s, [0, 0.5e-9, 0.6e-9, start_s, start_s + drop_v / slope, END_S],
                      [VDD_V, VDD_V, top_v, top_v, top_v - drop_v, top_v - drop_v])
    dout_half_s = RWL_HALF_S + dout_ns * 1e-9
    cap_v, cap_a = (cap or triangle)(time_s)
    return {
        "time": time_s,
        "rwl_v": np.interp(time_s, *rwl_points),
        "rbl_v": rbl_v,
        "dout_v": np.interp(time_s, [0, dout_half_s - 25e-12, dout_half_s + 25e-12, END_S],
                            [0, 0, VDD_V, VDD_V]),
        "read_a": np.full_like(time_s, READ_A) if read_a is None else read_a(time_s),
        "cap_v": cap_v,
        "cap_a": cap_a,
    }


def write(folder: Path, columns: dict, names=rbl.NAMES, header=True) -> Path:
    lines = [" ".join(f"{value:.8e}" for value in row)
             for row in np.column_stack([columns[name] for name in names])]
    if header:
        lines.insert(0, " ".join(f"{name:<15}" for name in names))
    (folder / rbl.FILE_NAME).write_text("\n".join(lines) + "\n")
    return folder


def run(folder: Path, capsys):
    status = rbl.main([str(folder), "--vdd", str(VDD_V)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text: str) -> dict[str, float]:
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("fall_ns", [0.0828, 2.999, 3.001])
def test_fall_is_printed_as_measured(tmp_path, capsys, fall_ns):
    status, out, _ = run(write(tmp_path, curves(fall_ns)), capsys)
    assert status == 0
    found = figures(out)
    assert list(found) == ["fall_ns", "read_ua", "dout_ns", "cap_ff", "estimate_ns",
                           "estimate_ratio"]
    assert found["fall_ns"] == pytest.approx(fall_ns, abs=1e-4)


@pytest.mark.parametrize("drop_v, status", [(0.201, 0), (0.199, rbl.EXIT_NO_FALL)])
def test_fall_must_reach_200_mv(tmp_path, capsys, drop_v, status):
    got, out, err = run(write(tmp_path, curves(drop_v=drop_v)), capsys)
    assert got == status
    if status:
        assert out == "" and "never falls 200 mV" in err


def test_fall_before_the_read_is_refused(tmp_path, capsys):
    # RBL leaves VDD 0.2 ns before RWL rises, as with the edges swapped
    status, out, err = run(write(tmp_path, curves(rbl_start_s=0.8e-9)), capsys)
    assert (status, out) == (rbl.EXIT_NO_FALL, "")
    assert "before the read" in err


def test_fall_between_the_rise_and_the_half_crossing_is_refused(tmp_path, capsys):
    status, out, err = run(write(tmp_path, curves(fall_ns=0.005, rbl_start_s=1.012e-9)), capsys)
    assert (status, out) == (rbl.EXIT_NO_FALL, "")
    assert "before RWL crosses VDD/2" in err


def test_falling_rwl_is_refused(tmp_path, capsys):
    status, out, err = run(write(tmp_path, curves(rwl_falls=True)), capsys)
    assert (status, out) == (1, "")
    assert "RWL starts at 1.8 V" in err


@pytest.mark.parametrize("sag_v, status", [(0.019, 0), (0.021, rbl.EXIT_NO_FALL)])
def test_sag_before_the_read(tmp_path, capsys, sag_v, status):
    got, out, _ = run(write(tmp_path, curves(sag_v=sag_v)), capsys)
    assert got == status
    if status == 0:
        # the level is the sagged one, so the 200 mV are counted from it
        assert figures(out)["fall_ns"] == pytest.approx(0.1, abs=1e-4)


def test_bump_over_vdd_from_the_precharge_release_is_no_sag(tmp_path, capsys):
    # releasing PRE_B lifts RBL 90 mV, and the keeper brings it back before RWL rises
    columns = curves()
    bump = (columns["time"] > 0.2e-9) & (columns["time"] < 0.6e-9)
    columns["rbl_v"][bump] += 0.09 * np.exp(-(columns["time"][bump] - 0.2e-9) / 0.05e-9)
    status, out, _ = run(write(tmp_path, columns), capsys)
    assert status == 0
    assert figures(out)["fall_ns"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("over_v, status", [(0.39, 0), (0.41, 1)])
def test_rbl_over_vdd_before_the_read(tmp_path, capsys, over_v, status):
    # PRE_B's release lifts RBL about 0.2 V on the extracted column at ss
    columns = curves()
    columns["rbl_v"][300] = VDD_V + over_v
    got, out, err = run(write(tmp_path, columns), capsys)
    assert got == status
    if status:
        assert out == "" and f"{rbl.FILE_NAME}:302: rbl_v" in err


def test_unprecharged_rbl_is_refused(tmp_path, capsys):
    columns = curves()
    columns["rbl_v"][:] = 0.5
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (rbl.EXIT_NO_FALL, "")
    assert "not precharged" in err


@pytest.mark.parametrize("peak_s", [1.03e-9, 1.12e-9])
def test_read_current_is_the_largest_while_rbl_falls(tmp_path, capsys, peak_s):
    # 80 uA with a 90 uA peak early or late in the fall, and 500 uA after it
    def read_a(time_s):
        return np.interp(time_s, [0, peak_s - 5e-12, peak_s, peak_s + 5e-12, 1.2e-9, 1.3e-9,
                                  END_S], [0, 80e-6, 90e-6, 80e-6, 80e-6, 500e-6, 500e-6])
    status, out, _ = run(write(tmp_path, curves(fall_ns=0.1, read_a=read_a)), capsys)
    assert status == 0
    assert figures(out)["read_ua"] == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("current_a", [-1e-6, 0.0, 1.1e-3])
def test_read_current_outside_its_range_is_refused(tmp_path, capsys, current_a):
    columns = curves(read_a=lambda time_s: np.full_like(time_s, current_a))
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert "read current" in err


def test_dout_delay(tmp_path, capsys):
    status, out, _ = run(write(tmp_path, curves(dout_ns=0.25)), capsys)
    assert status == 0
    assert figures(out)["dout_ns"] == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("dout", ["never", "high", "early"])
def test_dout_that_does_not_follow_the_read_is_refused(tmp_path, capsys, dout):
    columns = curves()
    if dout == "never":
        columns["dout_v"][:] = 0.0
    elif dout == "high":
        columns["dout_v"][:] = VDD_V
    else:
        columns["dout_v"] = np.interp(columns["time"], [0, 1.02e-9, 1.021e-9, END_S],
                                      [0, 0, VDD_V, VDD_V])
    status, out, _ = run(write(tmp_path, columns), capsys)
    assert (status, out) == (rbl.EXIT_NO_FALL, "")


@pytest.mark.parametrize("dc_a", [lambda cap_v: 0 * cap_v, lambda cap_v: 0 * cap_v - 50e-6,
                                  keeper_a])
def test_capacitance_of_a_known_triangle_with_a_dc_current(tmp_path, capsys, dc_a):
    columns = curves(cap=lambda time_s: triangle(time_s, dc_a=dc_a))
    status, out, _ = run(write(tmp_path, columns), capsys)
    assert status == 0
    found = figures(out)
    assert found["cap_ff"] == pytest.approx(20.0, abs=0.01)
    # 20 fF x 0.2 V / 80 uA
    assert found["estimate_ns"] == pytest.approx(0.05, abs=1e-4)
    assert found["estimate_ratio"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("points_s", [(2e-9, 3e-9, 3.5e-9), (2e-9, 2.5e-9, 4e-9)])
def test_capacitance_with_unequal_slopes(tmp_path, capsys, points_s):
    columns = curves(cap=lambda time_s: triangle(time_s, points_s=points_s))
    status, out, _ = run(write(tmp_path, columns), capsys)
    assert status == 0
    # the samples in each side's middle half differ by one at most
    assert figures(out)["cap_ff"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("up_a, down_a, status", [(4e-6, -4e-6, 0), (-4e-6, 4e-6, 1),
                                                  (1e-6, -7e-6, 0), (-7e-6, 1e-6, 1)])
def test_unequal_currents_in_both_orders(tmp_path, capsys, up_a, down_a, status):
    def cap(time_s):
        cap_v, _ = triangle(time_s)
        slope = np.gradient(cap_v, time_s)
        return cap_v, np.where(slope > 0, up_a, np.where(slope < 0, down_a, 0.0))
    got, out, err = run(write(tmp_path, curves(cap=cap)), capsys)
    assert got == status
    if status == 0:
        # (up - down) / (2 x 0.2 V/ns)
        assert figures(out)["cap_ff"] == pytest.approx((up_a - down_a) / 4e8 * 1e15, abs=0.01)
    else:
        assert out == "" and "not the current into RBL" in err


@pytest.mark.parametrize("shape", ["wrong way round", "falling side alone",
                                   "rising side alone", "flat", "too shallow"])
def test_triangle_that_is_not_down_and_back_fails(tmp_path, capsys, shape):
    def cap(time_s):
        if shape == "wrong way round":
            cap_v = np.interp(time_s, TRIANGLE_S, [VDD_V - 0.2, VDD_V, VDD_V - 0.2])
        elif shape == "falling side alone":
            cap_v = np.interp(time_s, TRIANGLE_S[:2], [VDD_V, VDD_V - 0.2])
        elif shape == "rising side alone":
            cap_v = np.interp(time_s, TRIANGLE_S[1:], [VDD_V - 0.2, VDD_V])
        elif shape == "flat":
            cap_v = np.full_like(time_s, VDD_V)
        else:
            cap_v = np.interp(time_s, TRIANGLE_S, [VDD_V, VDD_V - 0.099, VDD_V])
        return cap_v, CAP_F * np.gradient(cap_v, time_s) + keeper_a(cap_v)
    status, out, err = run(write(tmp_path, curves(cap=cap)), capsys)
    assert (status, out) == (1, "")
    assert "cap_v" in err


def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert "missing" in err


@pytest.mark.parametrize("line, reason", [
    ("1.0e-09 0.0 1.8 0.0 8.0e-05 1.8 1.0e-6x", "expected 7 numbers"),
    ("1.0e-09 nan 1.8 0.0 8.0e-05 1.8 1.0e-6", "expected 7 numbers"),
    ("4.99e-10 0.0 2.5 0.0 8.0e-05 1.8 1.0e-6", "rbl_v 2.5 V lies outside -0.1 .. 2.2 V"),
    ("1.0e-09 0.0 1.8 1.95 8.0e-05 1.8 1.0e-6", "dout_v 1.95 V lies outside -0.1 .. 1.9 V"),
    ("1.0e-09 0.0 1.8 0.0 8.0e-05 -0.15 1.0e-6", "cap_v -0.15 V lies outside"),
    ("1.0e-09 0.0 1.8 0.0 8.0e-05 1.8", "expected 7 numbers"),
    ("", "expected 7 numbers"),
])
def test_garbled_line_fails(tmp_path, capsys, line, reason):
    write(tmp_path, curves())
    path = tmp_path / rbl.FILE_NAME
    lines = path.read_text().splitlines()
    lines[500] = line
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert f"{rbl.FILE_NAME}:501: " in err and reason in err


def test_header_as_ngspice_writes_it_is_read(tmp_path, capsys):
    write(tmp_path, curves())
    path = tmp_path / rbl.FILE_NAME
    lines = path.read_text().splitlines()
    lines[0] = NGSPICE_HEADER
    path.write_text("\n".join(lines) + "\n")
    status, out, _ = run(tmp_path, capsys)
    assert status == 0
    assert figures(out)["fall_ns"] == pytest.approx(0.1, abs=1e-4)


def test_dout_in_the_current_column_is_refused(tmp_path, capsys):
    # a deck writing DOUT where the current belongs; near 0 V it would pass as a tiny current
    names = ("time", "rwl_v", "rbl_v", "read_a", "dout_v", "cap_v", "cap_a")
    columns = curves(read_a=lambda time_s: np.full_like(time_s, 1e-6))
    status, out, err = run(write(tmp_path, columns, names), capsys)
    assert (status, out) == (1, "")
    assert "columns named 'time rwl_v rbl_v read_a dout_v" in err


@pytest.mark.parametrize("names, header", [
    (rbl.NAMES, False),
    (("time", "rwl_v", "rbl_v", "dout_v", "read_a", "cap_v"), True),
    (rbl.NAMES + ("time",), True),
])
def test_file_without_the_expected_names_fails(tmp_path, capsys, names, header):
    columns = dict(curves())
    status, out, err = run(write(tmp_path, columns, names, header), capsys)
    assert (status, out) == (1, "")
    assert f"{rbl.FILE_NAME}:1: columns named" in err


def test_time_that_does_not_rise_fails(tmp_path, capsys):
    columns = curves()
    columns["time"][600:] -= STEP_S
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert f"{rbl.FILE_NAME}:602: time does not rise strictly" in err


def test_bench_on_the_schematic_column_at_ss(tmp_path, models, capsys, run_bench):
    # the schematic has no wire and no junctions (ad = pd = 0), so the wire's 30 fF is added
    header = (f".lib {models} ss\n.param mc_mm_switch=0\n.temp 27\n.param vdd={VDD_V}\n"
              f".include {COLUMN_NETLIST}\n"
              f"cwire_fall rbl_fall 0 {WIRE_CAP_F:g}\ncwire_cap rbl_cap 0 {WIRE_CAP_F:g}\n")
    run_bench(tmp_path, DECK, header)
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    found = figures(out)
    # the added 30 fF and the column's gate overlaps, under 10 fF
    assert WIRE_CAP_F * 1e15 < found["cap_ff"] < WIRE_CAP_F * 1e15 + 10, found
    assert RATIO_LOW < found["estimate_ratio"] < RATIO_HIGH, found


@pytest.mark.parametrize("case, reads", [("short", False), ("dout", False), ("early", True),
                                         ("sound", True)])
def test_a_column_that_does_not_read_is_told_apart(tmp_path, case, reads):
    # the margin study counts a column that does not read as a failing row
    columns = curves(drop_v=0.199 if case == "short" else 0.4,
                     rbl_start_s=0.8e-9 if case == "early" else None)
    if case == "dout":
        columns["dout_v"][:] = 0.0
    path = write(tmp_path, columns) / rbl.FILE_NAME
    if case == "sound":
        assert rbl.measure(path, VDD_V).fall_ns == pytest.approx(0.1, abs=1e-4)
        return
    with pytest.raises(rbl.NoFall) as raised:
        rbl.measure(path, VDD_V)
    assert isinstance(raised.value, rbl.ReadFails) is not reads


@pytest.mark.xfail(strict=True, reason="a name says what the deck wrote, not what it holds: "
                                       "DOUT a few uV over 0 V under the name read_a reads as "
                                       "a few uA of read current")
def test_dout_under_the_read_current_name_is_refused(tmp_path, capsys):
    columns = curves()
    columns["read_a"] = np.clip(columns["dout_v"], 0, None) + 3e-6
    status, out, _ = run(write(tmp_path, columns), capsys)
    assert status != 0 and out == ""
