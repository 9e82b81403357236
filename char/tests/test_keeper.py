import re
import subprocess
from pathlib import Path

import pytest

from crustchar import device_table as dt
from crustchar import keeper

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "keeper.sp"
VIEWS = ROOT / "views" / "spice"
VDD_V = 1.8
HALF_V = VDD_V / 2
RELTOL = 1e-5
ABSTOL_A = 1e-15
# a bench run takes about 30 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900

# end currents delivered by each column's RBL source, from the schematic column at tt
END_A = {
    "leak1": 0.765790e-12,
    "leak0": 0.432970e-12,
    "keep_on": -4.557605e-6,
    "keep_off": -1.978886e-12,
    "read1": 77.172138e-6,
    "read0": -21.488376e-6,
    "read_off": -3.013023e-11,
}
ONE_A = 108e-6
ZERO_A = 30e-9
THRESHOLD_V = 0.92774

FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
FIGURE_NAMES = ["hold_ratio", "read_ratio", "keeper_ua", "leak_pa", "leak_q1_pa", "leak_q0_pa",
                "leak_value", "read_ua", "read_keeper_ua", "threshold_mv"]
# a line that reads as a figure
PRINTED_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.()#]*\s*=\s*\S+\s*$")


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def make_values(**end_a) -> dict[str, float]:
    """A settled run: each column at its end current throughout, its rows read back as
    written."""
    ends = dict(END_A, **end_a)
    values = {
        "sense_dout_at_0_v": 1.8, "sense_dout_at_vdd_v": 9.8e-7,
        "reltol": RELTOL, "abstol_a": ABSTOL_A, "gmin_s": 1e-17, "threshold_v": 0.9277397,
        "tran_end_s": 1.000000018, "mid_s": 0.5, "end_s": 1.0, "last_s": 1.00000001745,
        "rbl_leak_v": 1.8, "rbl_keep_v": 1.7, "rbl_read_v": THRESHOLD_V,
    }
    for column, (rest, last) in keeper.STORED.items():
        end = ends[column]
        values.update({f"{column}_mid_a": end, f"{column}_end_a": end,
                       f"{column}_base_a": end})
        for row in range(keeper.ROWS):
            stored = last if row == keeper.ROWS - 1 else rest
            values[f"{column}_row{row}_a"] = end + (ONE_A if stored else ZERO_A)
    values.update({"leak1_dout_v": 9.8e-7, "leak0_dout_v": 9.8e-7})
    return values


def with_values(values=None, **changes) -> dict[str, float]:
    values = dict(make_values() if values is None else values)
    for name, value in changes.items():
        assert name in values, name
        values[name] = value
    return values


def write_file(folder: Path, values: dict | None = None, text: str | None = None) -> Path:
    if text is None:
        text = "".join(f"{name} = {value:.15e}\n" for name, value in values.items())
    (folder / keeper.FILE_NAME).write_text(text)
    return folder


def run_main(capsys, *argv):
    status = keeper.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


def run_values(tmp_path, capsys, values):
    return run_main(capsys, str(write_file(tmp_path, values)))


def figures(stdout: str) -> dict[str, float]:
    lines = stdout.splitlines()
    assert [line.split()[0] for line in lines] == FIGURE_NAMES, stdout
    parsed = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line)
        assert match, line
        parsed[match[1]] = float(match[2])
    return parsed


def tolerance(*currents_a: float) -> float:
    return sum(RELTOL * abs(current_a) + ABSTOL_A for current_a in currents_a)


def test_good_run_prints_the_figures(tmp_path, capsys):
    status, stdout, stderr = run_values(tmp_path, capsys, make_values())
    assert status == 0 and stderr == "", stderr
    got = figures(stdout)
    keeper_a = END_A["keep_off"] - END_A["keep_on"]
    read_a = END_A["read1"] - END_A["read0"]
    read_keeper_a = END_A["read_off"] - END_A["read0"]
    assert got["keeper_ua"] == pytest.approx(keeper_a * 1e6, abs=1e-4)
    assert got["leak_pa"] == pytest.approx(0.765790, abs=1e-6)
    assert got["leak_q1_pa"] == pytest.approx(got["leak_pa"], abs=1e-9)
    assert got["leak_q0_pa"] == pytest.approx(0.432970, abs=1e-6)
    assert got["leak_value"] == 1
    assert got["hold_ratio"] == pytest.approx(keeper_a / END_A["leak1"], abs=0.1)
    assert got["read_ua"] == pytest.approx(read_a * 1e6, abs=1e-4)
    assert got["read_keeper_ua"] == pytest.approx(read_keeper_a * 1e6, abs=1e-4)
    assert got["read_ratio"] == pytest.approx(read_a / read_keeper_a, abs=1e-4)
    assert got["threshold_mv"] == pytest.approx(927.7, abs=0.05)


def test_reads_the_lines_ngspice_print_writes(tmp_path):
    text = "".join(f"{name} = {value:.15e}\n" for name, value in make_values().items())
    text = text.replace("keep_on_end_a = -4.557605000000000e-06",
                        "keep_on_end_a = -4.55760501954713e-06")
    write_file(tmp_path, text=text)
    values = keeper.read_values(tmp_path / keeper.FILE_NAME, VDD_V)
    # the literal written comes back, so exact
    assert values["keep_on_end_a"] == -4.55760501954713e-06


@pytest.mark.parametrize("leak1_a, leak0_a, value", [
    (0.7e-12, 0.4e-12, 1),
    (0.4e-12, 0.7e-12, 0),
])
def test_unequal_leakages_take_the_greater(tmp_path, capsys, leak1_a, leak0_a, value):
    status, stdout, stderr = run_values(tmp_path, capsys, make_values(leak1=leak1_a,
                                                                       leak0=leak0_a))
    assert status == 0 and stderr == ""
    got = figures(stdout)
    assert got["leak_value"] == value
    assert got["leak_pa"] == pytest.approx(0.7, abs=1e-6)
    keeper_a = END_A["keep_off"] - END_A["keep_on"]
    assert got["hold_ratio"] == pytest.approx(keeper_a / 0.7e-12, abs=0.1)


def test_equal_leakages_are_not_decided(tmp_path, capsys):
    status, stdout, stderr = run_values(tmp_path, capsys, make_values(leak1=0.5e-12,
                                                                       leak0=0.5e-12))
    assert status == 0
    assert figures(stdout)["leak_value"] == 0
    assert "not decided" in stderr


@pytest.mark.parametrize("factor, decided", [(1.01, True), (0.99, False)])
def test_leak_gap_either_side_of_its_tolerance(factor, decided):
    leak0_a = 0.2e-12
    # the gap's tolerance grows with the greater leakage by reltol, so solve for it
    gap_a = factor * (2 * ABSTOL_A + 2 * RELTOL * leak0_a) / (1 - factor * RELTOL)
    values = make_values(leak1=leak0_a + gap_a, leak0=leak0_a)
    assert keeper.margins(values, VDD_V).leak_decided is decided


def test_ratios_past_the_rows_limits_are_printed_as_measured(tmp_path, capsys):
    # signoff judges the rows; read 3.99 x and hold 999 x the keeper are printed, not refused
    read_keeper_a = 20e-6
    values = make_values(read1=3.99 * read_keeper_a - read_keeper_a, read0=-read_keeper_a,
                         read_off=0.0, keep_on=-0.999e-9, keep_off=0.0, leak1=1e-12,
                         leak0=0.5e-12)
    status, stdout, stderr = run_values(tmp_path, capsys, values)
    assert status == 0, stderr
    got = figures(stdout)
    assert got["read_ratio"] == pytest.approx(3.99, abs=1e-4)
    assert got["hold_ratio"] == pytest.approx(999.0, abs=0.1)


@pytest.mark.parametrize("name, value, passes", [
    ("sense_dout_at_0_v", HALF_V + 1e-3, True),
    ("sense_dout_at_0_v", HALF_V - 1e-3, False),
    ("sense_dout_at_vdd_v", HALF_V - 1e-3, True),
    ("sense_dout_at_vdd_v", HALF_V + 1e-3, False),
    ("leak1_dout_v", HALF_V - 1e-3, True),
    ("leak1_dout_v", HALF_V + 1e-3, False),
    ("leak0_dout_v", HALF_V + 1e-3, False),
])
def test_sense_limits(tmp_path, capsys, name, value, passes):
    status, stdout, stderr = run_values(tmp_path, capsys, with_values(**{name: value}))
    if passes:
        assert status == 0, stderr
    else:
        assert status == keeper.EXIT_NO_FIGURE and stdout == ""


@pytest.mark.parametrize("threshold_v, passes", [(1e-3, True), (0.0, False),
                                                 (VDD_V - 1e-3, True), (VDD_V, False)])
def test_threshold_inside_the_supply(tmp_path, capsys, threshold_v, passes):
    values = with_values(threshold_v=threshold_v, rbl_read_v=threshold_v)
    status, stdout, stderr = run_values(tmp_path, capsys, values)
    if passes:
        assert status == 0, stderr
    else:
        assert status == keeper.EXIT_NO_FIGURE and "threshold" in stderr


@pytest.mark.xfail(strict=True, reason="keeper.txt carries no point of the sense sweep, so the "
                   "script takes the threshold that the deck found on trust")
def test_a_threshold_off_the_sense_crossing_is_refused(tmp_path, capsys):
    # a sweep whose DOUT - RBL crosses zero more than once leaves the deck's count of points
    # past the crossing pointing at none of them; here the threshold lands at 0.2 V
    values = with_values(threshold_v=0.2, rbl_read_v=0.2)
    status, stdout, stderr = run_values(tmp_path, capsys, values)
    assert status == keeper.EXIT_NO_FIGURE and stdout == ""


@pytest.mark.parametrize("name, level_v", [("rbl_leak_v", VDD_V), ("rbl_keep_v", VDD_V - 0.1),
                                           ("rbl_read_v", 0.9277397)])
@pytest.mark.parametrize("offset_v, passes", [(0.99e-3, True), (-0.99e-3, True),
                                              (1.01e-3, False), (-1.01e-3, False)])
def test_rbl_level_limit(tmp_path, capsys, name, level_v, offset_v, passes):
    status, stdout, stderr = run_values(tmp_path, capsys, with_values(**{name: level_v + offset_v}))
    if passes:
        assert status == 0, stderr
    else:
        assert status == 1 and stdout == "" and name in stderr


@pytest.mark.parametrize("changes, passes", [
    ({"tran_end_s": 1.00000001745}, True),
    ({"tran_end_s": 1.00000001744}, False),
    ({"mid_s": 1.0}, False),
    ({"last_s": 1.0}, False),
    ({"mid_s": 0.0}, False),
])
def test_samples_in_order_inside_the_transient(tmp_path, capsys, changes, passes):
    status, stdout, stderr = run_values(tmp_path, capsys, with_values(**changes))
    if passes:
        assert status == 0, stderr
    else:
        assert status == 1 and stdout == ""


@pytest.mark.parametrize("column, row, read_a, passes", [
    ("leak1", 3, keeper.ONE_LOW_A * 1.01, True),
    ("leak1", 3, keeper.ONE_LOW_A * 0.99, False),
    ("read1", 15, keeper.ONE_LOW_A * 0.99, False),
    ("leak0", 7, keeper.ZERO_HIGH_A * 0.99, True),
    ("leak0", 7, keeper.ZERO_HIGH_A * 1.01, False),
    ("read0", 15, keeper.ZERO_HIGH_A * 1.01, False),
    ("keep_off", 15, ONE_A, False),
    ("leak1", 0, ZERO_A, False),
])
def test_read_back_limits(tmp_path, capsys, column, row, read_a, passes):
    values = make_values()
    values[f"{column}_row{row}_a"] = values[f"{column}_base_a"] + read_a
    status, stdout, stderr = run_values(tmp_path, capsys, values)
    if passes:
        assert status == 0, stderr
    else:
        assert status == keeper.EXIT_NO_FIGURE and stdout == ""
        assert f"{column} row {row}" in stderr


@pytest.mark.parametrize("column", keeper.COLUMNS)
@pytest.mark.parametrize("factor, passes", [(0.99, True), (1.01, False)])
def test_settle_limit(tmp_path, capsys, column, factor, passes):
    end_a = END_A[column]
    allowed_a = keeper.SETTLE_FRACTION * abs(end_a) + tolerance(end_a, end_a)
    # the tolerance of the moved sample grows with it by reltol, which 1 % covers
    values = with_values(**{f"{column}_mid_a": end_a + factor * allowed_a})
    status, stdout, stderr = run_values(tmp_path, capsys, values)
    if passes:
        assert status == 0, stderr
    else:
        assert status == keeper.EXIT_NO_FIGURE and "not settled" in stderr


@pytest.mark.parametrize("minuend, subtrahend", [("keep_off", "keep_on"), ("read1", "read0"),
                                                 ("read_off", "read0")])
@pytest.mark.parametrize("factor, passes", [(1.01, True), (0.99, False)])
def test_difference_against_its_resolution(tmp_path, capsys, minuend, subtrahend, factor,
                                           passes):
    base_a = END_A[subtrahend]
    # the difference d must exceed 10 x (tol(base + d) + tol(base)); base is negative and
    # d small against it, so |base + d| = |base| - d
    assert base_a < 0
    limit_a = (keeper.RESOLVED_FACTOR * (2 * ABSTOL_A + 2 * RELTOL * abs(base_a))
               / (1 + keeper.RESOLVED_FACTOR * RELTOL))
    values = make_values(**{minuend: base_a + factor * limit_a})
    try:
        margins_or_error = keeper.margins(values, VDD_V)
    except keeper.NoFigure as error:
        margins_or_error = error
    if passes:
        assert isinstance(margins_or_error, keeper.Margins), margins_or_error
    else:
        assert isinstance(margins_or_error, keeper.NoFigure)
        assert "solver tolerance" in str(margins_or_error)


@pytest.mark.parametrize("column", ["leak1", "leak0"])
@pytest.mark.parametrize("factor, passes", [(1.01, True), (0.99, False), (-1.0, False)])
def test_leakage_against_its_resolution(tmp_path, capsys, column, factor, passes):
    limit_a = keeper.RESOLVED_FACTOR * ABSTOL_A / (1 - keeper.RESOLVED_FACTOR * RELTOL)
    values = make_values(**{column: factor * limit_a})
    status, stdout, stderr = run_values(tmp_path, capsys, values)
    if passes:
        assert status == 0, stderr
    else:
        assert status == keeper.EXIT_NO_FIGURE and "solver tolerance" in stderr


def file_text(drop: str = "", line: str | None = None, extra: str = "") -> str:
    """line takes the place of the line whose name it starts with, or of keep_on_end_a's."""
    values = make_values()
    lines = [f"{name} = {value:.15e}" for name, value in values.items() if name != drop]
    if line is not None:
        names = [name for name in values if name != drop]
        name = line.split()[0] if line.split() and line.split()[0] in names else "keep_on_end_a"
        lines[names.index(name)] = line
    return "\n".join(lines + ([extra] if extra else [])) + "\n"


@pytest.mark.parametrize("text, reason", [
    (file_text(drop="read0_end_a"), "no read0_end_a"),
    (file_text(drop="threshold_v"), "no threshold_v"),
    (file_text(drop="leak1_row15_a"), "no leak1_row15_a"),
    (file_text(extra="keep_on_end_a = -4.5e-6"), "given twice"),
    (file_text(extra="keep_on_end_ua = -4.5"), "unknown name"),
    (file_text(line="keep_on_end_a = garbled"), "not a number"),
    (file_text(line="keep_on_end_a = nan"), "not a number"),
    (file_text(line="keep_on_end_a = inf"), "not a number"),
    (file_text(line="keep_on_end_a = -4_5e-6"), "not a number"),
    (file_text(line="keep_on_end_a = 1e999"), "not finite"),
    (file_text(line="keep_on_end_a -4.5e-6"), "expected 'name = value'"),
    (file_text(line="keep_on_end_a = -4.5e-6 A"), "expected 'name = value'"),
    (file_text(line=""), "expected 'name = value'"),
    (file_text(line="rbl_leak_v = 1.91"), "outside"),
    (file_text(line="leak0_dout_v = -0.11"), "outside"),
    ("", "no reltol"),
])
def test_bad_file_prints_no_figure(tmp_path, capsys, text, reason):
    status, stdout, stderr = run_main(capsys, str(write_file(tmp_path, text=text)))
    assert status == 1 and stdout == ""
    assert reason in stderr


@pytest.mark.parametrize("changes, reason", [
    ({"reltol": 0.0}, "reltol"),
    ({"reltol": 1.0}, "reltol"),
    ({"abstol_a": -1e-15}, "abstol"),
    ({"gmin_s": -1e-17}, "gmin"),
])
def test_bad_options_print_no_figure(tmp_path, capsys, changes, reason):
    status, stdout, stderr = run_values(tmp_path, capsys, with_values(**changes))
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
    assert status == 0 and figures(stdout)["leak_value"] == 1




def read_stack(netlist: Path) -> dict[str, list[str]]:
    """RD and RA of the cell as [drain, gate, source, body, model, w=.., l=..]."""
    devices = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XRD", "XRA"):
            assert len(fields) == 8, line
            devices[fields[0]] = fields[1:]
    assert sorted(devices) == ["XRA", "XRD"], f"{netlist}: {sorted(devices)}"
    assert devices["XRD"][:4] == ["m", "Q", "VSS", "VSS"], devices["XRD"]
    assert devices["XRA"][:4] == ["RBL", "RWL", "m", "VSS"], devices["XRA"]
    return devices


def stack_lines(devices, name: str, rbl: str, q: str, rwl: str) -> list[str]:
    _, _, _, _, rd_model, rd_w, rd_l = devices["XRD"]
    _, _, _, _, ra_model, ra_w, ra_l = devices["XRA"]
    return [f"xrd_{name} m_{name} {q} 0 0 {rd_model} {rd_w} {rd_l}",
            f"xra_{name} {rbl} {rwl} m_{name} 0 {ra_model} {ra_w} {ra_l}"]


def bare_deck(models: Path, corner: str) -> str:
    """The keeper rule's pieces apart: the cell's read stack as bare devices, the precharge
    cell with its keeper and the sense inverter, each with RBL at its own source."""
    devices = read_stack(VIEWS / "cc_bit8t.spice")
    lines = [f"* keeper second method at {corner}",
             f".lib {models} {corner}",
             ".param mc_mm_switch=0",
             ".temp 27",
             f".include {VIEWS / 'cc_rbl_precharge.spice'}",
             f".include {VIEWS / 'cc_sense.spice'}",
             f"vvdd vdd 0 {VDD_V}",
             f"vpre_b pre_b 0 {VDD_V}",
             f"vdout_high dout_high 0 {VDD_V}",
             "vdout_low dout_low 0 0",
             "vin sense_in 0 0",
             "xsense sense_in sense_out vdd 0 cc_sense",
             # unselected cell storing 1 and the read row storing 0, RBL at VDD
             f"vrbl_stored rbl_stored 0 {VDD_V}",
             f"vrbl_reading rbl_reading 0 {VDD_V}",
             *stack_lines(devices, "stored", "rbl_stored", "vdd", "0"),
             *stack_lines(devices, "reading", "rbl_reading", "0", "vdd"),
             # the keeper at the droop, on and off
             f"vrbl_keep_on rbl_keep_on 0 {VDD_V - 0.1}",
             f"vrbl_keep_off rbl_keep_off 0 {VDD_V - 0.1}",
             "xkeep_on rbl_keep_on pre_b dout_low vdd cc_rbl_precharge",
             "xkeep_off rbl_keep_off pre_b dout_high vdd cc_rbl_precharge",
             # the read and the keeper at the threshold
             f"vrbl_read rbl_read 0 {HALF_V}",
             f"vrbl_read_on rbl_read_on 0 {HALF_V}",
             f"vrbl_read_off rbl_read_off 0 {HALF_V}",
             *stack_lines(devices, "read", "rbl_read", "vdd", "vdd"),
             "xread_on rbl_read_on pre_b dout_low vdd cc_rbl_precharge",
             "xread_off rbl_read_off pre_b dout_high vdd cc_rbl_precharge",
             ".control",
             "option gmin=1e-17 abstol=1e-15 reltol=1e-5",
             "set numdgt=15",
             "dc vin 0 1.8 1m",
             "let difference = v(sense_out) - v(sense_in)",
             "meas dc threshold_v when difference=0",
             "print threshold_v",
             "alter vrbl_read dc = $&threshold_v",
             "alter vrbl_read_on dc = $&threshold_v",
             "alter vrbl_read_off dc = $&threshold_v",
             "op",
             "let leak_a = -15 * i(vrbl_stored) - i(vrbl_reading)",
             "let keeper_a = i(vrbl_keep_on) - i(vrbl_keep_off)",
             "let read_a = -i(vrbl_read)",
             "let read_keeper_a = i(vrbl_read_on) - i(vrbl_read_off)",
             "print leak_a keeper_a read_a read_keeper_a",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def start_ngspice(folder: Path, deck_name: str, text: str) -> subprocess.Popen:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    (folder / deck_name).write_text(text)
    return subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)


def finish(process: subprocess.Popen) -> str:
    log, _ = process.communicate(timeout=NGSPICE_TIMEOUT_S)
    assert process.returncode == 0, log[-2000:]
    dt.check_log(log)
    return log


def bench_text(models: Path, corner: str) -> str:
    title, body = DECK.read_text().split("\n", 1)
    header = (f".lib {models} {corner}\n"
              ".param mc_mm_switch=0\n"
              ".temp 27\n"
              f".param vdd={VDD_V}\n"
              f".include {VIEWS / 'cc_col16.spice'}\n")
    return f"{title}\n{header}{body}"


def printed(log: str, name: str) -> float:
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, f"no {name} in the log"
    return float(match[1])


def test_bench_on_the_schematic_column_against_the_bare_devices(tmp_path, models, capsys):
    # hold at sf, the leakiest corner for a 1 (the device table's nfet Ioff), read at ss
    runs = {}
    for corner in ("sf", "ss"):
        runs[corner] = (start_ngspice(tmp_path / f"bench_{corner}", "keeper.sp",
                                      bench_text(models, corner)),
                        start_ngspice(tmp_path / f"bare_{corner}", "bare.sp",
                                      bare_deck(models, corner)))
    got, bare = {}, {}
    for corner, (bench, pieces) in runs.items():
        stray = [line for line in finish(bench).splitlines() if PRINTED_FIGURE.match(line)]
        assert stray == [], stray
        log = finish(pieces)
        bare[corner] = {name: printed(log, name) for name in
                        ("threshold_v", "leak_a", "keeper_a", "read_a", "read_keeper_a")}
        status, stdout, stderr = run_main(capsys, str(tmp_path / f"bench_{corner}"))
        assert status == 0, stderr
        got[corner] = figures(stdout)
    print(got, bare)

    # the differences of the column's RBL currents against each piece measured alone
    for corner in ("sf", "ss"):
        assert got[corner]["threshold_mv"] == pytest.approx(
            bare[corner]["threshold_v"] * 1e3, abs=1.0)
        assert got[corner]["keeper_ua"] == pytest.approx(bare[corner]["keeper_a"] * 1e6,
                                                         rel=0.01)
        assert got[corner]["read_keeper_ua"] == pytest.approx(
            bare[corner]["read_keeper_a"] * 1e6, rel=0.01)
        assert got[corner]["read_ua"] == pytest.approx(bare[corner]["read_a"] * 1e6, rel=0.01)
    # the column adds the junctions on RBL of the keeper and the precharge device, at no bias
    assert got["sf"]["leak_value"] == 1
    assert got["sf"]["leak_pa"] == pytest.approx(bare["sf"]["leak_a"] * 1e12, rel=0.01)
    hold_ratio = bare["sf"]["keeper_a"] / bare["sf"]["leak_a"]
    read_ratio = bare["ss"]["read_a"] / bare["ss"]["read_keeper_a"]
    assert got["sf"]["hold_ratio"] == pytest.approx(hold_ratio, rel=0.02)
    assert got["ss"]["read_ratio"] == pytest.approx(read_ratio, rel=0.02)
