import re
import subprocess
from pathlib import Path

import pytest

from crustchar import device_table as dt
from crustchar import rw

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "rw.sp"
CELL_NETLIST = ROOT / "views" / "spice" / "cc_bit8t.spice"
VDD_V = 1.8
HALF_V = VDD_V / 2
# just past a threshold
STEP_V = 1e-3
# a run takes about 6 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900
# the bench's peak against the dc operating point at RBL = VDD, which it reaches just before
# RBL starts to fall
READ_CURRENT_AGREEMENT = 0.05

# lines ngspice-45 wrote for the bench's echo of three strobes
NGSPICE_STROBES = ("q_before_write0_v 1.8\n"
                   "qb_before_write0_v 3.77722E-08\n"
                   "read1_a 0.000107998\n")

GOOD = {
    "q_before_write0_v": 1.8,
    "qb_before_write0_v": 3.77722e-08,
    "q_after_write0_v": 3.69668e-06,
    "qb_after_write0_v": 1.8,
    "rbl_read0_v": 1.79459,
    "q_before_write1_v": 3.69707e-08,
    "qb_before_write1_v": 1.8,
    "q_after_write1_v": 1.8,
    "qb_after_write1_v": 3.77655e-08,
    "rbl_before_read1_v": 1.8,
    "rbl_read1_v": 1.50979e-05,
    "read1_a": 0.000107998,
    "q_after_read1_v": 1.8,
    "qb_after_read1_v": 3.77699e-08,
    "tran_end_s": 1.1e-08,
}
GOOD_FIGURES = {
    "ok": 1.0,
    "q_after_write0_mv": 0.004,
    "q_after_write1_mv": 1800.0,
    "rbl_read0_mv": 1794.59,
    "rbl_read1_mv": 0.015,
    "read_ua": 107.998,
}
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{3}|[01])$")
# a line that reads as a figure
PRINTED_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.()#]*\s*=\s*\S+\s*$")


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def write_strobes(folder: Path, values: dict, text: str | None = None) -> Path:
    path = folder / rw.STROBE_FILE
    if text is None:
        text = "".join(f"{name} {value:g}\n" for name, value in values.items())
    path.write_text(text)
    return folder


def with_values(**changes) -> dict:
    values = dict(GOOD)
    for name, value in changes.items():
        assert name in values, name
        values[name] = value
    return values


def run_main(capsys, *argv):
    status = rw.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


def figures(stdout: str) -> dict[str, float]:
    lines = stdout.splitlines()
    assert [line.split()[0] for line in lines] == list(GOOD_FIGURES), stdout
    parsed = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line)
        assert match, line
        parsed[match[1]] = float(match[2])
    return parsed


def ok_of(tmp_path, capsys, values, *options) -> tuple[int, str]:
    write_strobes(tmp_path, values)
    status, stdout, stderr = run_main(capsys, str(tmp_path), *options)
    assert status == 0, stderr
    return int(figures(stdout)["ok"]), stderr


def test_good_run_prints_one_and_its_figures(tmp_path, capsys):
    write_strobes(tmp_path, GOOD)
    status, stdout, stderr = run_main(capsys, str(tmp_path))
    assert status == 0 and stderr == ""
    # the flag exact, the figures to far under the printed 0.001
    assert figures(stdout) == {name: value if name == "ok" else pytest.approx(value, abs=1e-6)
                               for name, value in GOOD_FIGURES.items()}


def test_reads_the_lines_ngspice_echo_writes(tmp_path):
    text = NGSPICE_STROBES + "".join(f"{name} {value:g}\n" for name, value in GOOD.items()
                                     if name not in ("q_before_write0_v", "qb_before_write0_v",
                                                     "read1_a"))
    strobes = rw.read_strobes(write_strobes(tmp_path, {}, text) / rw.STROBE_FILE, VDD_V)
    # the literals written come back, so exact
    assert strobes == GOOD


def test_default_folder_and_supply_come_from_signoff(tmp_path, capsys, monkeypatch):
    low_vdd_v = 1.2
    scaled = {name: value * low_vdd_v / VDD_V for name, value in GOOD.items()}
    scaled["tran_end_s"] = GOOD["tran_end_s"]
    write_strobes(tmp_path, scaled)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(low_vdd_v))
    status, stdout, stderr = run_main(capsys)
    assert status == 0, stderr
    assert figures(stdout)["ok"] == 1
    # a 1.8 V strobe lies past a 1.2 V supply's rail
    write_strobes(tmp_path, GOOD)
    status, stdout, stderr = run_main(capsys)
    assert status == 1 and stdout == ""
    assert "lies outside -0.1 .. 1.3 V" in stderr


@pytest.mark.parametrize("name, changes", [
    # the cell sat at 1 after the operating point and the first write did not flip it
    ("q_low_after_write0", {"q_after_write0_v": 1.8, "qb_after_write0_v": 0.0}),
    # the state was never set: Q = QB = 0.83 V
    ("q_high_before_write0", {"q_before_write0_v": 0.83, "qb_before_write0_v": 0.83}),
    ("rbl_low_read1", {"rbl_read1_v": 1.79}),
    ("rbl_high_read0", {"rbl_read0_v": 0.02}),
    ("q_low_before_write1", {"q_before_write1_v": 1.8, "qb_before_write1_v": 0.0}),
    ("q_high_after_write1", {"q_after_write1_v": 0.0, "qb_after_write1_v": 1.8}),
    ("rbl_high_before_read1", {"rbl_before_read1_v": 0.01}),
    ("q_high_after_read1", {"q_after_read1_v": 0.0, "qb_after_read1_v": 1.8}),
])
def test_a_failed_step_prints_zero_and_is_named(tmp_path, capsys, name, changes):
    ok, stderr = ok_of(tmp_path, capsys, with_values(**changes))
    assert ok == 0
    assert stderr.splitlines() == [line for line in stderr.splitlines() if name in line]
    assert f"{name} failed" in stderr


def test_first_write_that_does_not_flip_fails_however_far_it_moved(tmp_path, capsys):
    # q pulled half way and back: Q - QB still above zero
    ok, stderr = ok_of(tmp_path, capsys, with_values(q_after_write0_v=1.0, qb_after_write0_v=0.8))
    assert ok == 0 and "q_low_after_write0 failed: Q - QB = 200.000 mV" in stderr


# strobe time, and the sign of Q - QB that passes
STATE_HIGH = [("before_write0", +1), ("after_write1", +1), ("after_read1", +1)]
STATE_LOW = [("after_write0", -1), ("before_write1", -1)]


@pytest.mark.parametrize("when, sign", STATE_HIGH + STATE_LOW)
@pytest.mark.parametrize("side, expected", [("inside", 1), ("at", 0), ("outside", 0)])
@pytest.mark.parametrize("moved", ["q", "qb"])
def test_state_threshold(tmp_path, capsys, when, sign, side, expected, moved):
    offset_v = {"inside": STEP_V, "at": 0.0, "outside": -STEP_V}[side]
    difference_v = sign * (HALF_V + offset_v)
    if moved == "q":
        q_v, qb_v = (difference_v, 0.0) if sign > 0 else (VDD_V + difference_v, VDD_V)
    else:
        q_v, qb_v = (VDD_V, VDD_V - difference_v) if sign > 0 else (0.0, -difference_v)
    assert q_v - qb_v == pytest.approx(difference_v, abs=1e-12)
    values = with_values(**{f"q_{when}_v": q_v, f"qb_{when}_v": qb_v})
    ok, _ = ok_of(tmp_path, capsys, values)
    assert ok == expected


@pytest.mark.parametrize("name, high", [("rbl_read0_v", True), ("rbl_before_read1_v", True),
                                        ("rbl_read1_v", False)])
@pytest.mark.parametrize("side, expected", [("inside", 1), ("at", 0), ("outside", 0)])
def test_rbl_threshold(tmp_path, capsys, name, high, side, expected):
    offset_v = {"inside": STEP_V, "at": 0.0, "outside": -STEP_V}[side]
    value_v = HALF_V + offset_v if high else HALF_V - offset_v
    ok, _ = ok_of(tmp_path, capsys, with_values(**{name: value_v}))
    assert ok == expected


def test_threshold_follows_the_supply(tmp_path, capsys):
    # 0.95 V reads high at 1.8 V and low at 2.0 V
    values = with_values(rbl_read0_v=0.95)
    assert ok_of(tmp_path, capsys, values)[0] == 1
    assert ok_of(tmp_path, capsys, values, "--vdd", "2.0")[0] == 0


@pytest.mark.parametrize("name, value, passes", [
    ("rbl_read0_v", VDD_V + rw.RAIL_MARGIN_V - STEP_V, True),
    ("rbl_read0_v", VDD_V + rw.RAIL_MARGIN_V + STEP_V, False),
    ("rbl_read1_v", -rw.RAIL_MARGIN_V + STEP_V, True),
    ("rbl_read1_v", -rw.RAIL_MARGIN_V - STEP_V, False),
    ("read1_a", rw.READ_CURRENT_HIGH_A * 0.999, True),
    ("read1_a", rw.READ_CURRENT_HIGH_A * 1.001, False),
    ("read1_a", rw.READ_CURRENT_LOW_A * 0.999, True),
    ("read1_a", rw.READ_CURRENT_LOW_A * 1.001, False),
    ("tran_end_s", rw.LAST_STROBE_S, True),
    ("tran_end_s", rw.LAST_STROBE_S * 0.999, False),
])
def test_value_bounds(tmp_path, capsys, name, value, passes):
    write_strobes(tmp_path, with_values(**{name: value}))
    status, stdout, stderr = run_main(capsys, str(tmp_path))
    if passes:
        assert status == 0, stderr
    else:
        assert (status, stdout) == (1, "")
        assert "lies outside" in stderr or "before the last strobe" in stderr


def strobe_text(drop: str = "", line: str = "", extra: str = "") -> str:
    """The good file with one strobe dropped, or replaced by a line, and lines added."""
    lines = []
    for name, value in GOOD.items():
        if name == drop:
            lines.append(line)
        else:
            lines.append(f"{name} {value:g}\n")
    return "".join(lines) + extra


@pytest.mark.parametrize("text, reason", [
    (strobe_text(drop="rbl_read1_v"), "no rbl_read1_v"),
    (strobe_text(extra="read1_a 0.000107998\n"), "read1_a given twice"),
    (strobe_text(extra="rbl_read2_v 1.8\n"), "unknown strobe 'rbl_read2_v'"),
    (strobe_text(drop="rbl_read0_v", line="rbl_read0_v = 1.79\n"), "expected 'name value'"),
    (strobe_text(drop="rbl_read0_v", line="rbl_read0_v\n"), "expected 'name value'"),
    (strobe_text(extra="\n"), "expected 'name value'"),
    (strobe_text(drop="rbl_read0_v", line="rbl_read0_v 1.79V\n"), "is not a number"),
    (strobe_text(drop="rbl_read0_v", line="rbl_read0_v nan\n"), "is not a number"),
    (strobe_text(drop="rbl_read0_v", line="rbl_read0_v inf\n"), "is not a number"),
    (strobe_text(drop="q_before_write0_v", line="q_before_write0_v 1_8\n"), "is not a number"),
    (strobe_text(drop="read1_a", line="read1_a 1e999\n"), "is not finite"),
    ("", "no q_before_write0_v"),
])
def test_bad_strobe_file_prints_no_figure(tmp_path, capsys, text, reason):
    write_strobes(tmp_path, {}, text)
    status, stdout, stderr = run_main(capsys, str(tmp_path))
    assert (status, stdout) == (1, "")
    assert reason in stderr




@pytest.mark.parametrize("where, text", [("option", "1_8"), ("option", "nan"), ("option", "0"),
                                         ("env", "1_8"), ("env", "inf"), ("env", "-1.8"),
                                         ("env", "")])
def test_bad_supply_prints_no_figure(tmp_path, capsys, monkeypatch, where, text):
    write_strobes(tmp_path, GOOD)
    if where == "option":
        status, stdout, stderr = run_main(capsys, str(tmp_path), "--vdd", text)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
        status, stdout, stderr = run_main(capsys, str(tmp_path))
    assert (status, stdout) == (1, "")
    assert "--vdd" in stderr if where == "option" else "SIGNOFF_VDD" in stderr



def run_deck(run_folder: Path, models: Path, body: str, name: str) -> str:
    (run_folder / ".spiceinit").write_text(dt.SPICEINIT)
    deck = run_folder / name
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (run_folder / f"{deck.stem}.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    return log


def header(models: Path) -> str:
    return (f".lib {models} tt\n"
            ".param mc_mm_switch=0\n"
            ".temp 27\n"
            f".param vdd={VDD_V}\n"
            f".include {CELL_NETLIST}\n")


def dc_read_current_a(run_folder: Path, models: Path) -> float:
    deck = ("* read current of cc_bit8t at a dc operating point: RWL, Q and RBL at VDD\n"
            + header(models) + """\
vvdd vdd 0 {vdd}
vvss vss 0 0
vwwl wwl 0 0
vrwl rwl 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vq q_force 0 {vdd}
rq q_force xdut.q 1e-3
xdut wwl rwl wbl wblb rbl vdd vss cc_bit8t
.control
op
let read_a = -i(vrbl)
echo "dc_read_a $&read_a"
.endc
.end
""")
    log = run_deck(run_folder, models, deck, "read_current.cir")
    match = re.search(r"^dc_read_a (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return rw.parse_number(match[1], "dc_read_a")


def test_bench_writes_and_reads_the_schematic_cell_at_tt(tmp_path, models, capsys):
    title, body = DECK.read_text().split("\n", 1)
    log = run_deck(tmp_path, models, f"{title}\n{header(models)}{body}", "rw.sp")
    stray = [line for line in log.splitlines() if PRINTED_FIGURE.match(line)]
    assert stray == [], stray

    status, stdout, stderr = run_main(capsys, str(tmp_path), "--vdd", str(VDD_V))
    assert status == 0 and stderr == "", stderr
    got = figures(stdout)
    print(stdout)
    assert got["ok"] == 1
    assert abs(got["q_after_write0_mv"]) < 1
    assert abs(got["q_after_write1_mv"] - VDD_V * 1e3) < 1
    assert VDD_V * 1e3 - 50 < got["rbl_read0_mv"] <= VDD_V * 1e3 + 1
    assert 0 <= got["rbl_read1_mv"] < 50
    assert 30 < got["read_ua"] < 300

    dc_a = dc_read_current_a(tmp_path, models)
    print(f"read current: bench {got['read_ua']:.3f} uA, dc operating point {dc_a * 1e6:.3f} uA")
    assert abs(got["read_ua"] * 1e-6 - dc_a) <= READ_CURRENT_AGREEMENT * dc_a
