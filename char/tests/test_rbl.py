import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from crustchar import device_table as dt
from crustchar import rbl

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "rbl.sp"
CELL_NETLIST = ROOT / "views" / "spice" / "cc_bit8t.spice"
VDD_V = 1.8
STEP_S = 1e-12
# RWL from 1.00 to 1.05 ns, so it crosses VDD/2 at 1.025 ns
RWL_RISE_S = 1.0e-9
RWL_HALF_S = 1.025e-9
END_S = 9e-9
# the bench's RBL load
RBL_CAP_F = 30e-15
# the fall uses the peak current and adds the RWL edge, so it lies above C x dV / I by about a
# third on the schematic; a factor of 2 either way falls outside
HAND_LOW, HAND_HIGH = 0.9, 1.6
# a run takes about 8 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def curves(fall_ns=0.1, drop_v=0.4, rbl_start_s=None, read_a=None, dout_ns=None,
           sag_v=0.0, rwl_falls=False):
    """Time, RWL and RBL with RBL leaving VDD as RWL crosses VDD/2 and passing 200 mV down
    fall_ns later, falling drop_v in all; then the read current and DOUT where given."""
    time_s = np.arange(0, END_S + STEP_S / 2, STEP_S)
    rwl_points = ([0, RWL_RISE_S, RWL_RISE_S + 50e-12, END_S], [0, 0, VDD_V, VDD_V])
    if rwl_falls:
        rwl_points = (rwl_points[0], [VDD_V, VDD_V, 0, 0])
    rwl_v = np.interp(time_s, *rwl_points)
    start_s = RWL_HALF_S if rbl_start_s is None else rbl_start_s
    slope = 0.2 / (fall_ns * 1e-9)
    top_v = VDD_V - sag_v
    rbl_v = np.interp(time_s, [0, 0.5e-9, 0.6e-9, start_s, start_s + drop_v / slope, END_S],
                      [VDD_V, VDD_V, top_v, top_v, top_v - drop_v, top_v - drop_v])
    columns = [time_s, rwl_v, time_s, rbl_v]
    if read_a is not None:
        columns += [time_s, read_a(time_s)]
    if dout_ns is not None:
        dout_half_s = RWL_HALF_S + dout_ns * 1e-9
        columns += [time_s, np.interp(time_s, [0, dout_half_s - 25e-12, dout_half_s + 25e-12,
                                               END_S], [0, 0, VDD_V, VDD_V])]
    return np.column_stack(columns)


def write(folder: Path, data: np.ndarray) -> Path:
    lines = [" ".join(f"{value:.8e}" for value in row) for row in data]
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
    assert figures(out) == {"fall_ns": pytest.approx(fall_ns, abs=1e-4)}


@pytest.mark.parametrize("drop_v, status", [(0.201, 0), (0.199, rbl.EXIT_NO_FALL)])
def test_fall_must_reach_200_mv(tmp_path, capsys, drop_v, status):
    got, out, err = run(write(tmp_path, curves(drop_v=drop_v)), capsys)
    assert got == status
    if status:
        assert out == "" and "never falls 200 mV" in err


def test_fall_before_the_read_is_refused(tmp_path, capsys):
    # RBL leaves VDD 0.2 ns before RWL rises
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


def test_unprecharged_rbl_is_refused(tmp_path, capsys):
    data = curves()
    data[:, 3] = 0.5
    status, out, err = run(write(tmp_path, data), capsys)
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


@pytest.mark.parametrize("current_a", [-1e-6, 1.1e-3])
def test_read_current_outside_its_range_is_refused(tmp_path, capsys, current_a):
    data = curves(read_a=lambda time_s: np.full_like(time_s, current_a))
    status, out, _ = run(write(tmp_path, data), capsys)
    assert (status, out) == (1, "")


def test_dout_delay(tmp_path, capsys):
    data = curves(read_a=lambda time_s: np.full_like(time_s, 80e-6), dout_ns=0.25)
    status, out, _ = run(write(tmp_path, data), capsys)
    assert status == 0
    assert figures(out) == {"fall_ns": pytest.approx(0.1, abs=1e-4),
                            "read_ua": pytest.approx(80.0), "dout_ns": pytest.approx(0.25,
                                                                                     abs=1e-4)}


@pytest.mark.parametrize("dout", ["never", "high", "early"])
def test_dout_that_does_not_follow_the_read_is_refused(tmp_path, capsys, dout):
    data = curves(read_a=lambda time_s: np.full_like(time_s, 80e-6), dout_ns=0.25)
    if dout == "never":
        data[:, 7] = 0.0
    elif dout == "high":
        data[:, 7] = VDD_V
    else:
        data[:, 7] = np.interp(data[:, 0], [0, 1.02e-9, 1.021e-9, END_S], [0, 0, VDD_V, VDD_V])
    status, out, _ = run(write(tmp_path, data), capsys)
    assert (status, out) == (rbl.EXIT_NO_FALL, "")


def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert "missing" in err


@pytest.mark.parametrize("line, reason", [
    ("1.0e-09 0.0 1.0e-09 1.8x", "expected 4 numbers"),
    ("1.0e-09 nan 1.0e-09 1.8", "expected 4 numbers"),
    ("1.0e-09 0.0 1.1e-09 1.8", "scale columns differ"),
    ("1.0e-09 0.0 1.0e-09 2.5", "lies outside"),
    ("1.0e-09 0.0 1.0e-09", "expected 4 numbers"),
    ("", "expected 4 numbers"),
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


@pytest.mark.parametrize("columns", [2, 5, 10])
def test_wrong_column_count_fails(tmp_path, capsys, columns):
    (tmp_path / rbl.FILE_NAME).write_text("0.0 " * columns + "\n")
    status, out, _ = run(tmp_path, capsys)
    assert (status, out) == (1, "")


def test_time_that_does_not_rise_fails(tmp_path, capsys):
    data = curves()
    data[600:, [0, 2]] -= STEP_S
    status, out, err = run(write(tmp_path, data), capsys)
    assert (status, out) == (1, "")
    assert "time does not rise strictly" in err


def test_bench_on_the_schematic_column_at_ss(tmp_path, models, capsys):
    title, body = DECK.read_text().split("\n", 1)
    header = (f".lib {models} ss\n.param mc_mm_switch=0\n.temp 27\n.param vdd={VDD_V}\n"
              f".include {CELL_NETLIST}\n")
    (tmp_path / ".spiceinit").write_text(dt.SPICEINIT)
    (tmp_path / "rbl.sp").write_text(f"{title}\n{header}{body}")
    done = subprocess.run(["ngspice", "-b", "rbl.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    found = figures(out)
    assert set(found) == {"fall_ns", "read_ua"}
    hand_ns = RBL_CAP_F * rbl.FALL_V / (found["read_ua"] * 1e-6) * 1e9
    assert HAND_LOW < found["fall_ns"] / hand_ns < HAND_HIGH, (found, hand_ns)


@pytest.mark.xfail(strict=True, reason="the columns carry no names, so a DOUT near 0 V in the "
                                       "current's place reads as a tiny read current")
def test_dout_in_the_current_column_is_refused(tmp_path, capsys):
    data = curves(read_a=lambda time_s: np.full_like(time_s, 1e-6))
    status, out, _ = run(write(tmp_path, data), capsys)
    assert status != 0 and out == ""
