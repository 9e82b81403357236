import math
import re
from pathlib import Path

import numpy as np
import pytest

from crustchar import device_table as dt
from crustchar import wl

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "wl.sp"
ARRAY_NETLIST = ROOT / "views" / "spice" / "cc_array16x16.spice"
DRIVER_NETLIST = ROOT / "views" / "spice" / "cc_wl_driver.spice"
VDD_V = 1.8
STEP_S = 1e-12
END_S = 2.4e-9
# IN rises from 0.20 to 0.25 ns and falls from 1.40 to 1.45 ns, as in the bench
IN_POINTS_S = (0.2e-9, 0.25e-9, 1.4e-9, 1.45e-9)
IN_RISE_HALF_S = 0.225e-9
IN_FALL_HALF_S = 1.425e-9
CAP_F = 32e-15
# eight 0.75 um fingers on WL
PULL_UP_UM = 6.0
DRIVER = """\
.subckt cc_wl_driver IN WL VDD VSS
XN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN2 WL N1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
""" + "".join(f"XP2{index} {'WL N1 VDD' if index % 2 else 'VDD N1 WL'} VDD "
              f"sky130_fd_pr__pfet_01v8 w=0.75 l=0.15\n" for index in range(8)) + """\
.ends cc_wl_driver
"""
# just past a threshold
STEP_V = 1e-3
# the wire the schematic lacks, about the extracted line's 32 fF less its 32 gates
WIRE_CAP_F = 20e-15
# the wl_estimate row's bounds less its driver's junctions, which the schematic lacks: about the
# ratio measured here (0.663), so that a capacitance or current off by a factor of 2, the fall
# taken for the rise (0.52) or R taken from the pull-down (0.97) falls outside
RATIO_LOW, RATIO_HIGH = 0.55, 0.85


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)


def ramp(time_s, half_s, edge_ns, start_v, end_v):
    """A straight edge through the middle of start_v and end_v at half_s whose 10 % to 90 %
    part takes edge_ns."""
    length_s = edge_ns * 1e-9 / 0.8
    return np.interp(time_s, [half_s - length_s / 2, half_s + length_s / 2], [start_v, end_v])


def curves(rise_ns=0.09, fall_ns=0.07, delay_ns=0.11, fall_delay_ns=0.08, vdd_v=VDD_V,
           cap_f=CAP_F, low_v=0.0, high_v=None, bottom_v=0.0):
    """IN as in the bench, WL rising delay_ns after it from low_v to high_v and falling
    fall_delay_ns after it to bottom_v, and the current C dV/dt into the line."""
    high_v = vdd_v if high_v is None else high_v
    time_s = np.arange(0, END_S + STEP_S / 2, STEP_S)
    in_v = np.interp(time_s, (0,) + IN_POINTS_S + (END_S,), [0, 0, vdd_v, vdd_v, 0, 0])
    rise_half_s = IN_RISE_HALF_S * vdd_v / VDD_V + delay_ns * 1e-9
    up = ramp(time_s, rise_half_s, rise_ns, low_v, high_v)
    down = ramp(time_s, IN_FALL_HALF_S + fall_delay_ns * 1e-9, fall_ns, high_v, bottom_v)
    wl_v = np.where(time_s < (IN_RISE_HALF_S + IN_FALL_HALF_S) / 2, up, down)
    return {"time": time_s, "in_v": in_v, "wl_v": wl_v,
            "wl_a": cap_f * np.gradient(wl_v, time_s)}


def write(folder: Path, columns: dict, names=wl.NAMES) -> Path:
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row)
              for row in np.column_stack([columns[name] for name in names])]
    (folder / wl.FILE_NAME).write_text("\n".join(lines) + "\n")
    return folder


def driver(folder: Path, text: str = DRIVER) -> Path:
    path = folder / "driver.spice"
    path.write_text(text)
    return path


def run(folder: Path, capsys, *extra, vdd_v=VDD_V, process="ss", driver_text=DRIVER):
    argv = [str(folder), "--vdd", str(vdd_v), "--driver", str(driver(folder, driver_text))]
    if process is not None:
        argv += ["--process", process]
    status = wl.main(argv + list(extra))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text: str) -> dict[str, float]:
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def estimate_ns(cap_f=CAP_F, process="ss", width_um=PULL_UP_UM):
    idsat_a = dt.read_table(dt.DEFAULT_TABLE)[process]["pfet_idsat_ua_per_um"] * 1e-6
    return math.log(9) * VDD_V / (idsat_a * width_um) * cap_f * 1e9


@pytest.mark.parametrize("rise_ns", [0.0919, 0.199, 0.201])
def test_rise_is_printed_as_measured(tmp_path, capsys, rise_ns):
    status, out, _ = run(write(tmp_path, curves(rise_ns=rise_ns)), capsys)
    assert status == 0
    found = figures(out)
    assert list(found) == ["rise_ns", "fall_ns", "delay_ns", "cap_ff", "pull_up_um",
                           "pull_up_ohm", "estimate_ns", "estimate_ratio"]
    assert found["rise_ns"] == pytest.approx(rise_ns, abs=1e-4)
    assert found["fall_ns"] == pytest.approx(0.07, abs=1e-4)
    assert found["delay_ns"] == pytest.approx(0.11, abs=1e-4)


@pytest.mark.parametrize("rise_ns, fall_ns", [(0.15, 0.05), (0.05, 0.15)])
def test_each_edge_is_measured_on_its_own(tmp_path, capsys, rise_ns, fall_ns):
    status, out, _ = run(write(tmp_path, curves(rise_ns=rise_ns, fall_ns=fall_ns)), capsys)
    assert status == 0
    found = figures(out)
    assert found["rise_ns"] == pytest.approx(rise_ns, abs=1e-4)
    assert found["fall_ns"] == pytest.approx(fall_ns, abs=1e-4)


@pytest.mark.parametrize("cap_f", [16e-15, 32e-15])
def test_capacitance_and_estimate(tmp_path, capsys, cap_f):
    status, out, _ = run(write(tmp_path, curves(rise_ns=0.1, cap_f=cap_f)), capsys)
    assert status == 0
    found = figures(out)
    assert found["cap_ff"] == pytest.approx(cap_f * 1e15, rel=1e-3)
    assert found["pull_up_um"] == pytest.approx(PULL_UP_UM, abs=1e-3)
    assert found["estimate_ns"] == pytest.approx(estimate_ns(cap_f), rel=1e-3)
    assert found["estimate_ratio"] == pytest.approx(0.1 / estimate_ns(cap_f), rel=2e-3)


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_process_from_signoff(tmp_path, capsys, monkeypatch, process):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    status, out, _ = run(write(tmp_path, curves()), capsys, process=None)
    assert status == 0
    assert figures(out)["estimate_ns"] == pytest.approx(estimate_ns(process=process), rel=1e-3)


@pytest.mark.parametrize("process, reason", [(None, "no process corner"),
                                             ("xx", "no pfet_idsat_ua_per_um for process 'xx'")])
def test_without_a_known_process_no_figure(tmp_path, capsys, process, reason):
    status, out, err = run(write(tmp_path, curves()), capsys, process=process)
    assert (status, out) == (1, "")
    assert reason in err


def test_another_supply_leaves_the_estimate_out(tmp_path, capsys):
    status, out, err = run(write(tmp_path, curves(vdd_v=1.2)), capsys, vdd_v=1.2)
    assert status == 0
    assert list(figures(out)) == ["rise_ns", "fall_ns", "delay_ns", "cap_ff", "pull_up_um"]
    assert "no estimate" in err


@pytest.mark.parametrize("low_v, status", [(0.18 - STEP_V, 0), (0.18 + STEP_V, wl.EXIT_NO_EDGE)])
def test_wl_must_be_low_as_in_rises(tmp_path, capsys, low_v, status):
    got, out, err = run(write(tmp_path, curves(low_v=low_v)), capsys)
    assert got == status
    if status:
        assert out == "" and "as IN rises, not under" in err


@pytest.mark.parametrize("high_v, status", [(1.62 + STEP_V, 0), (1.62 - STEP_V, wl.EXIT_NO_EDGE)])
def test_wl_must_reach_ninety_percent(tmp_path, capsys, high_v, status):
    got, out, err = run(write(tmp_path, curves(high_v=high_v)), capsys)
    assert got == status
    if status:
        assert out == "" and "does not rise to 0.9 x VDD" in err


@pytest.mark.parametrize("bottom_v, status", [(0.18 - STEP_V, 0),
                                              (0.18 + STEP_V, wl.EXIT_NO_EDGE)])
def test_wl_must_fall_to_ten_percent(tmp_path, capsys, bottom_v, status):
    got, out, err = run(write(tmp_path, curves(bottom_v=bottom_v)), capsys)
    assert got == status
    if status:
        assert out == "" and "does not fall to 0.1 x VDD" in err


def test_rise_that_ends_after_in_falls_is_refused(tmp_path, capsys):
    # WL reaches 90 % at 1.43 ns, after IN has started to fall at 1.40 ns
    status, out, err = run(write(tmp_path, curves(rise_ns=1.6, delay_ns=0.2,
                                                  fall_delay_ns=0.5)), capsys)
    assert (status, out) == (wl.EXIT_NO_EDGE, "")


def test_inverting_driver_is_refused(tmp_path, capsys):
    columns = curves()
    columns["wl_v"] = VDD_V - columns["wl_v"]
    columns["wl_a"] = -columns["wl_a"]
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (wl.EXIT_NO_EDGE, "")
    assert "as IN rises, not under" in err


def test_wl_ahead_of_in_is_refused(tmp_path, capsys):
    # WL leaves 10 % after IN does but crosses VDD/2 10 ps before it
    status, out, err = run(write(tmp_path, curves(rise_ns=0.01, delay_ns=-0.01)), capsys)
    assert (status, out) == (wl.EXIT_NO_EDGE, "")
    assert "not after IN" in err


def test_fall_ahead_of_in_is_refused(tmp_path, capsys):
    status, out, err = run(write(tmp_path, curves(fall_ns=0.01, fall_delay_ns=-0.01)), capsys)
    assert (status, out) == (wl.EXIT_NO_EDGE, "")
    assert "before IN crosses VDD/2" in err


@pytest.mark.parametrize("shape, reason", [
    ("starts high", "IN starts at 1.8 V"),
    ("two pulses", "IN crosses VDD/2 (0.9 V) 4 times"),
    ("never falls", "IN crosses VDD/2 (0.9 V) 1 times"),
    ("short pulse", "IN does not reach 0.9 x VDD"),
])
def test_in_that_is_not_one_pulse_fails(tmp_path, capsys, shape, reason):
    columns = curves()
    time_s = columns["time"]
    if shape == "starts high":
        columns["in_v"] = VDD_V - columns["in_v"]
    elif shape == "two pulses":
        columns["in_v"] = np.where(time_s > 2.0e-9, np.interp(time_s, [2.0e-9, 2.05e-9, 2.2e-9,
                                   2.25e-9], [0, VDD_V, VDD_V, 0]), columns["in_v"])
    elif shape == "never falls":
        columns["in_v"] = np.interp(time_s, IN_POINTS_S[:2], [0, VDD_V])
    else:
        columns["in_v"] = np.minimum(columns["in_v"], 1.6)
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert reason in err


def test_current_out_of_the_line_is_refused(tmp_path, capsys):
    columns = curves()
    columns["wl_a"] = -columns["wl_a"]
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert "wl_a is not the current into it" in err


def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert f"{wl.FILE_NAME}: missing" in err


@pytest.mark.parametrize("line, reason", [
    ("3.0e-10 1.8 1.8 1.0e-6x", "expected 4 numbers"),
    ("3.0e-10 1.8 nan 1.0e-6", "expected 4 numbers"),
    ("3.0e-10 1.8 1.91 1.0e-6", "wl_v 1.91 V lies outside -0.1 .. 1.9 V"),
    ("3.0e-10 -0.11 1.8 1.0e-6", "in_v -0.11 V lies outside"),
    ("3.0e-10 1.8 1.8", "expected 4 numbers"),
    ("", "expected 4 numbers"),
])
def test_garbled_line_fails(tmp_path, capsys, line, reason):
    write(tmp_path, curves())
    path = tmp_path / wl.FILE_NAME
    lines = path.read_text().splitlines()
    lines[300] = line
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(tmp_path, capsys)
    assert (status, out) == (1, "")
    assert f"{wl.FILE_NAME}:301: " in err and reason in err


@pytest.mark.parametrize("names", [("time", "in_v", "wl_v"), ("time", "in_v", "wl_a", "wl_v"),
                                   ("in_v", "wl_v", "wl_a")])
def test_missing_or_misplaced_column_fails(tmp_path, capsys, names):
    columns = curves()
    status, out, err = run(write(tmp_path, columns, names), capsys)
    assert (status, out) == (1, "")
    assert f"{wl.FILE_NAME}:1: columns named" in err


def test_time_that_does_not_rise_fails(tmp_path, capsys):
    columns = curves()
    columns["time"][600:] -= STEP_S
    status, out, err = run(write(tmp_path, columns), capsys)
    assert (status, out) == (1, "")
    assert f"{wl.FILE_NAME}:602: time does not rise strictly" in err


def test_pull_up_through_the_hierarchy(tmp_path):
    text = """\
* a buffer of two inverter cells
.subckt inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XP1 VDD A Y VDD sky130_fd_pr__pfet_01v8
+ w=0.75 l=0.15
.ends inv
.subckt cc_wl_driver IN WL VDD VSS
Xfirst IN N1 VDD VSS inv
Xsecond N1 WL VDD VSS inv
Xthird N1 WL VDD VSS inv
.ends cc_wl_driver
"""
    pull = wl.pull_up(driver(tmp_path, text))
    # the inner inverter's pfets drive N1, not WL
    assert pull.width_um == pytest.approx(3.0, abs=1e-9)
    assert (pull.length_um, pull.devices) == (0.15, 4)


@pytest.mark.parametrize("text, reason", [
    (DRIVER.replace("w=0.75 l=0.15\n", "w=0.75 l=0.15 m=2\n", 1), "w and l alone"),
    (DRIVER.replace("w=0.75 l=0.15\n", "w=0.75 l=0.18\n", 1), "lengths 0.15, 0.18 um"),
    (DRIVER.replace("w=0.75 l=0.15\n", "w=0.75u l=0.15\n", 1), "w=0.75u is not"),
    (DRIVER.replace("sky130_fd_pr__pfet_01v8 w=0.75", "sky130_fd_pr__pfet_01v8_lvt w=0.75", 1),
     "neither a kit device nor a subcircuit"),
    (DRIVER.replace("cc_wl_driver", "cc_other"), "no .subckt cc_wl_driver"),
    (DRIVER.replace("IN WL VDD", "IN OUT VDD", 1), "has no port WL"),
    ("\n".join(line for line in DRIVER.splitlines() if not line.startswith("XP2")),
     "no pfet of cc_wl_driver has its drain or source on WL"),
    (DRIVER.replace(".ends cc_wl_driver\n", ""), "has no .ends"),
])
def test_driver_file_without_a_clear_pull_up_fails(tmp_path, capsys, text, reason):
    status, out, err = run(write(tmp_path, curves()), capsys, driver_text=text)
    assert (status, out) == (1, "")
    assert reason in err


def test_missing_driver_file_fails(tmp_path, capsys):
    write(tmp_path, curves())
    status = wl.main([str(tmp_path), "--process", "ss", "--driver", str(tmp_path / "none")])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert "none: missing" in captured.err


def test_default_driver_is_the_committed_view():
    assert wl.DEFAULT_DRIVER == DRIVER_NETLIST


def test_bench_on_the_schematic_row_at_ss(tmp_path, models, capsys, run_bench):
    # the schematic has no wire and no junctions (ad = pd = 0), so the wire's 20 fF is added
    header = (f".lib {models} ss\n.param mc_mm_switch=0\n.temp 27\n.param vdd={VDD_V}\n"
              f".option klu\n.include {ARRAY_NETLIST}\n.include {DRIVER_NETLIST}\n"
              f"cwire wwl0 0 {WIRE_CAP_F:g}\n")
    run_bench(tmp_path, DECK, header)
    status = wl.main([str(tmp_path), "--vdd", str(VDD_V), "--process", "ss"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    found = figures(captured.out)
    # the added 20 fF and 32 gates of 0.42 x 0.15 um, under 1 fF each
    assert WIRE_CAP_F * 1e15 < found["cap_ff"] < WIRE_CAP_F * 1e15 + 32, found
    assert found["estimate_ns"] == pytest.approx(
        estimate_ns(found["cap_ff"] * 1e-15, width_um=found["pull_up_um"]), rel=2e-3)
    assert RATIO_LOW < found["estimate_ratio"] < RATIO_HIGH, found
