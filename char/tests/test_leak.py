import re
import subprocess
from pathlib import Path

import pytest

from crustchar import device_table as dt
from crustchar import leak

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "leak.sp"
CELL_NETLIST = ROOT / "views" / "spice" / "cc_bit8t.spice"
VDD_V = 1.8
HALF_V = VDD_V / 2
# just past a threshold
STEP_V = 1e-3
PAST = 1e-3
# a run takes about 5 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900

GMIN_S = 1e-15
GMIN2_S = 1e-14
RELTOL = 1e-6
ABSTOL_A = 1e-17
# per state, from the schematic cell at tt: wbl, wblb and rbl, the rest is vdd
BITLINES_A = {"q1": (1.18e-14, 4.70e-14, 4.70e-14), "q0": (4.70e-14, 1.18e-14, 2.48e-14)}
Q1_A = 14.690e-12
Q0_A = 14.668e-12
GMIN_CURRENT_A = 1.08e-14

# lines ngspice-45 printed for the bench
NGSPICE_LINES = ("reltol = 1.000000000000000e-06\n"
                 "q1_wwl_a = -0.000000000000000e+00\n"
                 "q1_vss_a = -1.46898613788963e-11\n")

FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+\.\d{6}|[01])$")
# a line that reads as a figure
PRINTED_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.()#]*\s*=\s*\S+\s*$")


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def make_values(q0_a=Q0_A, q1_a=Q1_A, gmin_q0_a=GMIN_CURRENT_A, gmin_q1_a=GMIN_CURRENT_A,
                imbalance_a=0.0, reltol=RELTOL, abstol_a=ABSTOL_A) -> dict[str, float]:
    """A file's values: each state's leakage at gmin, and at gmin2 raised by gmin's current."""
    values = {"reltol": reltol, "abstol_a": abstol_a, "gmin_s": GMIN_S, "gmin2_s": GMIN2_S}
    rise = (GMIN2_S - GMIN_S) / GMIN_S
    for point in leak.POINTS:
        for state, leakage_a, gmin_a in (("q1", q1_a, gmin_q1_a), ("q0", q0_a, gmin_q0_a)):
            total_a = leakage_a + (rise * gmin_a if point else 0.0)
            q_v, qb_v = (VDD_V, 3.4e-8) if state == "q1" else (3.4e-8, VDD_V)
            wbl_a, wblb_a, rbl_a = BITLINES_A[state]
            values.update({
                f"{state}_q{point}_v": q_v, f"{state}_qb{point}_v": qb_v,
                f"{state}_vdd{point}_a": total_a - wbl_a - wblb_a - rbl_a,
                f"{state}_wbl{point}_a": wbl_a, f"{state}_wblb{point}_a": wblb_a,
                f"{state}_rbl{point}_a": rbl_a,
                f"{state}_vss{point}_a": -total_a + imbalance_a,
                f"{state}_wwl{point}_a": 0.0, f"{state}_rwl{point}_a": 0.0,
            })
    return values


def with_values(**changes) -> dict[str, float]:
    values = make_values()
    for name, value in changes.items():
        assert name in values, name
        values[name] = value
    return values


def write_file(folder: Path, values: dict | None = None, text: str | None = None) -> Path:
    if text is None:
        text = "".join(f"{name} = {value!r}\n" for name, value in values.items())
    (folder / leak.LEAK_FILE).write_text(text)
    return folder


def run_main(capsys, *argv):
    status = leak.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


def figures(stdout: str) -> dict[str, float]:
    lines = stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["q0_pa", "q1_pa", "worst_pa", "worse_state",
                                                   "gap_pa", "resolution_pa"], stdout
    parsed = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line)
        assert match, line
        parsed[match[1]] = float(match[2])
    return parsed


def hand_resolution_a(values: dict[str, float]) -> float:
    """The sum that char/README.md gives, written out apart from the module."""
    reltol, abstol_a = values["reltol"], values["abstol_a"]
    scale = values["gmin_s"] / (values["gmin2_s"] - values["gmin_s"])

    def uncertainty(point):
        total = 0.0
        for state in ("q0", "q1"):
            for source in ("vdd", "wbl", "wblb", "rbl"):
                total += reltol * abs(values[f"{state}_{source}{point}_a"]) + abstol_a
            total += abs(sum(values[f"{state}_{source}{point}_a"] for source in
                             ("vdd", "vss", "wwl", "rwl", "wbl", "wblb", "rbl")))
        return total

    def leakage(state, point):
        return sum(values[f"{state}_{source}{point}_a"]
                   for source in ("vdd", "wbl", "wblb", "rbl"))

    gmin_q1 = (leakage("q1", "_gmin2") - leakage("q1", "")) * scale
    gmin_q0 = (leakage("q0", "_gmin2") - leakage("q0", "")) * scale
    gmin_share_uncertainty = (uncertainty("") + uncertainty("_gmin2")) * scale
    return uncertainty("") + abs(gmin_q1 - gmin_q0) + gmin_share_uncertainty


def result_of(values) -> leak.Leakage:
    return leak.leakage(values, VDD_V)


def test_good_run_prints_six_figures(tmp_path, capsys):
    values = make_values()
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, values)))
    assert status == 0 and stderr == "", stderr
    got = figures(stdout)
    assert got["q0_pa"] == pytest.approx(14.668, abs=1e-6)
    assert got["q1_pa"] == pytest.approx(14.690, abs=1e-6)
    assert got["worst_pa"] == pytest.approx(got["q1_pa"], abs=1e-9)
    assert got["worse_state"] == 1
    assert got["gap_pa"] == pytest.approx(0.022, abs=2e-6)
    assert got["resolution_pa"] == pytest.approx(hand_resolution_a(values) * 1e12, abs=1e-6)


def test_reads_the_lines_ngspice_print_writes(tmp_path):
    values = make_values()
    for line in NGSPICE_LINES.splitlines():
        name, _, text = line.split()
        values[name] = float(text)
    text = NGSPICE_LINES + "".join(f"{name} = {value!r}\n" for name, value in values.items()
                                   if name not in ("reltol", "q1_wwl_a", "q1_vss_a"))
    read = leak.read_values(write_file(tmp_path, text=text) / leak.LEAK_FILE, VDD_V)
    # the literals written come back, so exact
    assert read == values
    assert read["q1_vss_a"] == -1.46898613788963e-11


@pytest.mark.parametrize("q0_a, q1_a, worse", [(14.6e-12, 14.7e-12, 1), (14.7e-12, 14.6e-12, 0),
                                               (1e-12, 30e-12, 1), (30e-12, 1e-12, 0)])
def test_unequal_leakages_name_the_greater(q0_a, q1_a, worse):
    result = result_of(make_values(q0_a=q0_a, q1_a=q1_a))
    assert result.worse_state == worse
    # abs=0, as approx otherwise adds 1e-12 absolute, more than these currents
    assert result.worst_a == pytest.approx(max(q0_a, q1_a), rel=1e-9, abs=0)
    assert result.gap_a == pytest.approx(abs(q1_a - q0_a), rel=1e-9, abs=0)
    assert result.decided


def test_equal_leakages_are_not_decided(tmp_path, capsys):
    values = make_values(q0_a=Q1_A, q1_a=Q1_A)
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, values)))
    assert status == 0
    got = figures(stdout)
    assert got["gap_pa"] == pytest.approx(0.0, abs=1e-9) and got["resolution_pa"] > 0
    assert "inside the resolution" in stderr and "not decided" in stderr
    assert not result_of(values).decided


@pytest.mark.parametrize("upper", ["q1", "q0"])
@pytest.mark.parametrize("factor, decided", [(1 + PAST, True), (1 - PAST, False)])
def test_gap_either_side_of_the_resolution(upper, factor, decided):
    resolution_a = hand_resolution_a(make_values(q0_a=Q0_A, q1_a=Q0_A))
    other = {"q1": "q0", "q0": "q1"}[upper]
    values = make_values(**{f"{other}_a": Q0_A, f"{upper}_a": Q0_A + factor * resolution_a})
    result = result_of(values)
    assert result.resolution_a == pytest.approx(hand_resolution_a(values), rel=1e-9, abs=0)
    # the move shifts the resolution by about reltol, far under PAST
    assert result.resolution_a == pytest.approx(resolution_a, rel=PAST / 100, abs=0)
    assert result.decided is decided
    assert result.worse_state == int(upper[1])


def test_resolution_counts_imbalance_and_gmin_share():
    plain = result_of(make_values())
    imbalanced = make_values(imbalance_a=3e-15)
    assert result_of(imbalanced).resolution_a == pytest.approx(hand_resolution_a(imbalanced),
                                                               rel=1e-9, abs=0)
    # two states and two points, the second weighed by gmin / (gmin2 - gmin)
    assert result_of(imbalanced).resolution_a - plain.resolution_a == pytest.approx(
        2 * 3e-15 + (4 * 3e-15) / 9, rel=1e-6, abs=0)
    unequal = make_values(gmin_q1_a=GMIN_CURRENT_A + 1e-16)
    assert result_of(unequal).resolution_a - plain.resolution_a == pytest.approx(
        1e-16, rel=1e-3, abs=0)


def test_resolution_follows_the_run_options():
    loose = make_values(reltol=1e-3)
    result = result_of(loose)
    assert result.resolution_a == pytest.approx(hand_resolution_a(loose), rel=1e-9, abs=0)
    # the default reltol cannot tell the schematic's states apart
    assert not result.decided


@pytest.mark.parametrize("name, value", [
    ("q1_q_v", 3.4e-8), ("q1_qb_v", VDD_V),
    ("q0_q_v", VDD_V), ("q0_qb_v", 3.4e-8),
    ("q1_q_gmin2_v", 0.83), ("q0_qb_gmin2_v", 0.83),
])
def test_a_state_that_flipped_or_collapsed_gives_no_figure(tmp_path, capsys, name, value):
    values = with_values(**{name: value})
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, values)))
    assert status == leak.EXIT_NOT_HELD and stdout == ""
    assert "did not hold" in stderr


@pytest.mark.parametrize("state, sign", [("q1", 1), ("q0", -1)])
@pytest.mark.parametrize("side, held", [(+1, True), (-1, False)])
def test_state_threshold(tmp_path, capsys, state, sign, side, held):
    q_v = HALF_V + side * STEP_V if sign > 0 else 0.0
    qb_v = 0.0 if sign > 0 else HALF_V + side * STEP_V
    values = with_values(**{f"{state}_q_v": q_v, f"{state}_qb_v": qb_v})
    status, stdout, _ = run_main(capsys, str(write_file(tmp_path, values)))
    assert (status == 0 and stdout != "") if held else (status == leak.EXIT_NOT_HELD and
                                                        stdout == "")


@pytest.mark.parametrize("factor, passes", [(1 - PAST, True), (1 + PAST, False)])
def test_imbalance_limit(tmp_path, capsys, factor, passes):
    values = make_values(imbalance_a=factor * leak.IMBALANCE_LIMIT * Q0_A)
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, values)))
    if passes:
        assert status == 0, stderr
    else:
        assert status == 1 and stdout == "" and "add up to" in stderr


@pytest.mark.parametrize("name", ["q0_vdd_a", "q1_wbl_a", "q0_rbl_gmin2_a", "q1_vss_a"])
def test_a_mis_signed_source_gives_no_figure(tmp_path, capsys, name):
    values = make_values()
    values[name] = -values[name]
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, values)))
    assert status == 1 and stdout == "" and "sign is wrong" in stderr


@pytest.mark.parametrize("name, sign", [("q1_wbl_a", -1), ("q0_wwl_a", +1), ("q1_rwl_gmin2_a", +1)])
@pytest.mark.parametrize("factor, passes", [(1 - PAST, True), (1 + PAST, False)])
def test_sign_limit(tmp_path, capsys, name, sign, factor, passes):
    # a current whose wrong-way part just reaches its tolerance, reltol x |I| + abstol
    current_a = sign * factor * ABSTOL_A / (1 - RELTOL)
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path,
                                                             with_values(**{name: current_a}))))
    if passes:
        assert status == 0, stderr
    else:
        assert status == 1 and stdout == "" and "sign is wrong" in stderr


def file_text(drop: str = "", line: str | None = None, extra: str = "") -> str:
    """line takes the place of the line whose name it starts with, or of q1_vdd_a's."""
    values = make_values()
    lines = [f"{name} = {value!r}" for name, value in values.items() if name != drop]
    if line is not None:
        name = line.split()[0] if line.split() and line.split()[0] in values else "q1_vdd_a"
        lines[list(values).index(name)] = line
    return "\n".join(lines + ([extra] if extra else [])) + "\n"


@pytest.mark.parametrize("text, reason", [
    (file_text(drop="q0_rbl_a"), "no q0_rbl_a"),
    (file_text(drop="gmin2_s"), "no gmin2_s"),
    (file_text(extra="q1_vdd_a = 1e-11"), "given twice"),
    (file_text(extra="q1_vdd_pa = 1e-11"), "unknown name"),
    (file_text(line="q1_vdd_a = garbled"), "not a number"),
    (file_text(line="q1_vdd_a = nan"), "not a number"),
    (file_text(line="q1_vdd_a = inf"), "not a number"),
    (file_text(line="q1_vdd_a = 1_4e-11"), "not a number"),
    (file_text(line="q1_vdd_a = 1e999"), "not finite"),
    (file_text(line="q1_vdd_a 1.4e-11"), "expected 'name = value'"),
    (file_text(line="q1_vdd_a = 1.4e-11 A"), "expected 'name = value'"),
    (file_text(line=""), "expected 'name = value'"),
    (file_text(line="q1_q_v = 1.91"), "outside"),
    (file_text(line="q0_q_v = -0.11"), "outside"),
    ("", "no reltol"),
])
def test_bad_file_prints_no_figure(tmp_path, capsys, text, reason):
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, text=text)))
    assert status == 1 and stdout == ""
    assert reason in stderr


@pytest.mark.parametrize("changes, reason", [
    ({"reltol": 0.0}, "reltol"),
    ({"reltol": 1.0}, "reltol"),
    ({"abstol_a": -1e-17}, "abstol"),
    ({"gmin_s": -1e-15}, "gmin"),
    ({"gmin2_s": GMIN_S}, "not above"),
    ({"q1_vdd_a": 0.0, "q1_wbl_a": 0.0, "q1_wblb_a": 0.0, "q1_rbl_a": 0.0, "q1_vss_a": 0.0},
     "not above zero"),
])
def test_bad_options_or_leakage_print_no_figure(tmp_path, capsys, changes, reason):
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, with_values(**changes))))
    assert status == 1 and stdout == ""
    assert reason in stderr



def test_folder_and_supply_come_from_signoff(tmp_path, capsys, monkeypatch):
    write_file(tmp_path, make_values())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # a 1.8 V node lies past a 1.2 V supply's rail
    status, stdout, stderr = run_main(capsys)
    assert status == 1 and stdout == "" and "outside" in stderr
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD_V))
    status, stdout, _ = run_main(capsys)
    assert status == 0 and figures(stdout)["worse_state"] == 1




def header(models: Path) -> str:
    return (f".lib {models} tt\n"
            ".param mc_mm_switch=0\n"
            ".temp 27\n"
            f".param vdd={VDD_V}\n"
            f".include {CELL_NETLIST}\n")


def run_bench(run_folder: Path, models: Path) -> str:
    title, body = DECK.read_text().split("\n", 1)
    (run_folder / ".spiceinit").write_text(dt.SPICEINIT)
    deck = run_folder / "leak.sp"
    deck.write_text(f"{title}\n{header(models)}{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (run_folder / "leak.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    return log


def test_bench_on_the_schematic_cell_at_tt(tmp_path, models, capsys):
    log = run_bench(tmp_path, models)
    stray = [line for line in log.splitlines() if PRINTED_FIGURE.match(line)]
    assert stray == [], stray

    values = leak.read_values(tmp_path / leak.LEAK_FILE, VDD_V)
    assert (values["reltol"], values["abstol_a"], values["gmin_s"]) == pytest.approx(
        (1e-6, 1e-17, 1e-15), rel=1e-9, abs=0)
    assert values["gmin2_s"] == pytest.approx(10 * values["gmin_s"], rel=1e-12, abs=0)

    status, stdout, stderr = run_main(capsys, str(tmp_path), "--vdd", str(VDD_V))
    assert status == 0, stderr
    got = figures(stdout)
    print(stdout)
    # a pfet's off current, 14.5 pA at tt, and a little more
    assert 10 < got["q0_pa"] < 20 and 10 < got["q1_pa"] < 20
    assert got["resolution_pa"] < got["gap_pa"] < 1
    result = leak.leakage(values, VDD_V)
    # gmin puts 1.8 fA across each of six or more junctions at VDD in each state
    for gmin_a in (result.gmin_q0_a, result.gmin_q1_a):
        assert 6 * GMIN_S * VDD_V * 0.9 < gmin_a < 16 * GMIN_S * VDD_V
