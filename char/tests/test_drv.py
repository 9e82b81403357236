import re
from pathlib import Path

import pytest

from crustchar import drv

VDD_V = 1.8
STEP_V = 0.01
COUNT = 179
HALF_V = VDD_V / 2
# just past a threshold
NUDGE_V = 1e-3
FIGURE_LINE = re.compile(r"^(\w+) = (\d+\.\d|[01])$")
# far under the printed 0.1 mV
TOLERANCE_MV = 1e-6
# a line that reads as a figure
PRINTED_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.()#]*\s*=\s*\S+\s*$")

# the last two steps ngspice-45 wrote for the bench at tt on the schematic cell
NGSPICE_STEPS = (
    "step 157 0.23 0.229809 0.122762 1.8 3.36201E-08 0.122762 0.229809 3.36201E-08 1.8\n"
    "step 158 0.22 0.204052 0.204052 3.36201E-08 1.8 0.204053 0.204052 3.36201E-08 1.8\n"
)


def kept_one(supply_v: float, nominal_v: float = VDD_V, low_v: float = 0.0) -> tuple:
    """Q and QB at the end of the hold, then after the return; low_v is the low node in the
    hold."""
    return (supply_v, low_v, nominal_v, 0.0)


def kept_zero(supply_v: float, nominal_v: float = VDD_V, low_v: float = 0.0) -> tuple:
    return (low_v, supply_v, 0.0, nominal_v)


# decayed to the middle in the hold, back as 0 or undecided
DECAYED_ONE = (0.1, 0.1, 0.0, VDD_V)
DECAYED_ZERO = (0.1, 0.1, 0.83, 0.83)
# kept through the hold, flipped by the return
FLIPPED_ONE = (0.2, 0.0, 0.0, VDD_V)
FLIPPED_ZERO = (0.0, 0.2, VDD_V, 0.0)


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def supply_of(index: int, nominal_v: float = VDD_V) -> float:
    return round(nominal_v - index * STEP_V, 6)


def step_line(index: int, one, zero, nominal_v: float = VDD_V) -> str:
    values = " ".join(f"{value:g}" for value in (*one, *zero))
    return f"step {index} {supply_of(index, nominal_v):g} {values}\n"


def header(nominal_v: float = VDD_V, count: int = COUNT, floor_v: float = drv.FLOOR_V) -> str:
    return f"nominal_v {nominal_v:g}\nstep_v {STEP_V:g}\ncount {count}\nfloor_v {floor_v:g}\n"


def search_text(steps: int, one=None, zero=None, nominal_v: float = VDD_V,
                count: int = COUNT, low_v: float = 0.0) -> str:
    """steps kept steps; one and zero, where given, are the last step's states."""
    lines = [header(nominal_v, count)]
    for index in range(steps):
        supply_v = supply_of(index, nominal_v)
        lines.append(step_line(index, kept_one(supply_v, nominal_v, low_v),
                               kept_zero(supply_v, nominal_v, low_v), nominal_v))
    total = steps
    if one is not None or zero is not None:
        supply_v = supply_of(steps, nominal_v)
        lines.append(step_line(steps, one or kept_one(supply_v, nominal_v),
                               zero or kept_zero(supply_v, nominal_v), nominal_v))
        total += 1
    lines.append(f"done {total}\n")
    return "".join(lines)


def lost_at(supply_mv: float, one=None, zero=None) -> str:
    """A search whose first loss falls at supply_mv."""
    index = round((VDD_V * 1e3 - supply_mv) / (STEP_V * 1e3))
    return search_text(index, one=one or kept_one(supply_of(index)),
                       zero=zero or kept_zero(supply_of(index)))


def write(folder: Path, text: str) -> Path:
    (folder / drv.STEP_FILE).write_text(text)
    return folder


def run_main(capsys, *argv):
    status = drv.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


def figures(stdout: str) -> dict[str, float]:
    parsed = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, line
        parsed[match[1]] = float(match[2])
    return parsed


def figures_of(tmp_path, capsys, text, *options) -> tuple[dict[str, float], str]:
    write(tmp_path, text)
    status, stdout, stderr = run_main(capsys, str(tmp_path), *options)
    assert status == 0, stderr
    return figures(stdout), stderr


def refused(tmp_path, capsys, text, *options, status=1) -> str:
    write(tmp_path, text)
    got, stdout, stderr = run_main(capsys, str(tmp_path), *options)
    assert (got, stdout) == (status, ""), stderr
    return stderr


def test_reads_the_lines_ngspice_wrote(tmp_path, capsys):
    text = search_text(157).replace("done 157\n", NGSPICE_STEPS + "done 159\n")
    got, stderr = figures_of(tmp_path, capsys, text)
    assert got == {"drv_mv": pytest.approx(230.0, abs=TOLERANCE_MV), "drv_bound": 0,
                   "lost_mv": pytest.approx(220.0, abs=TOLERANCE_MV), "lost_q1": 1,
                   "lost_q0": 1}
    assert "Q = 1 and Q = 0 lost first, at 220.0 mV" in stderr


@pytest.mark.parametrize("lost_mv, drv_mv", [(510, 520), (500, 510), (490, 500), (480, 490)])
def test_figures_near_the_limit_are_printed_as_measured(tmp_path, capsys, lost_mv, drv_mv):
    got, _ = figures_of(tmp_path, capsys, lost_at(lost_mv, one=DECAYED_ONE))
    assert (got["drv_mv"], got["lost_mv"]) == pytest.approx((drv_mv, lost_mv), abs=TOLERANCE_MV)
    assert got["drv_bound"] == 0


@pytest.mark.parametrize("one, zero, lost_q1, lost_q0, first", [
    (DECAYED_ONE, None, 1, 0, "Q = 1 lost first"),
    (None, DECAYED_ZERO, 0, 1, "Q = 0 lost first"),
    (FLIPPED_ONE, None, 1, 0, "Q = 1 lost first"),
    (None, FLIPPED_ZERO, 0, 1, "Q = 0 lost first"),
    (DECAYED_ONE, FLIPPED_ZERO, 1, 1, "Q = 1 and Q = 0 lost first"),
])
def test_names_the_state_lost_first(tmp_path, capsys, one, zero, lost_q1, lost_q0, first):
    got, stderr = figures_of(tmp_path, capsys, lost_at(300, one=one, zero=zero))
    assert (got["drv_mv"], got["lost_mv"]) == pytest.approx((310, 300), abs=TOLERANCE_MV)
    assert (got["lost_q1"], got["lost_q0"]) == (lost_q1, lost_q0)
    assert f"{first}, at 300.0 mV" in stderr


@pytest.mark.parametrize("first_mv, second_mv", [(400, 300), (300, 400)])
def test_each_state_lost_first_in_both_orders(tmp_path, capsys, first_mv, second_mv):
    # the deck stops at the first loss, so the other state's loss is a separate search
    got_one, _ = figures_of(tmp_path, capsys, lost_at(first_mv, one=DECAYED_ONE))
    got_zero, _ = figures_of(tmp_path, capsys, lost_at(second_mv, zero=DECAYED_ZERO))
    assert got_one["drv_mv"] == pytest.approx(first_mv + 10, abs=TOLERANCE_MV)
    assert got_zero["drv_mv"] == pytest.approx(second_mv + 10, abs=TOLERANCE_MV)
    assert got_one["lost_q1"] == 1 and got_zero["lost_q0"] == 1


# the margin toward the stored state: at the end of the hold against the floor, and after the
# return against VDD/2
@pytest.mark.parametrize("state", ["one", "zero"])
@pytest.mark.parametrize("where, threshold_v", [("hold", drv.FLOOR_V), ("end", HALF_V)])
@pytest.mark.parametrize("offset_v, kept", [(NUDGE_V, True), (0.0, False), (-NUDGE_V, False)])
def test_state_threshold(tmp_path, capsys, state, where, threshold_v, offset_v, kept):
    margin_v = threshold_v + offset_v
    hold = (margin_v, 0.0) if where == "hold" else (0.3, 0.0)
    end = (margin_v, 0.0) if where == "end" else (VDD_V, 0.0)
    values = (*hold, *end) if state == "one" else (hold[1], hold[0], end[1], end[0])
    text = lost_at(300, **{state: values})
    if kept:
        # the search stopped there with both states kept
        refused(tmp_path, capsys, text)
    else:
        got, _ = figures_of(tmp_path, capsys, text)
        assert got["lost_mv"] == pytest.approx(300, abs=TOLERANCE_MV)
        assert got[f"lost_q{1 if state == 'one' else 0}"] == 1


def test_undecided_return_counts_as_lost(tmp_path, capsys):
    got, stderr = figures_of(tmp_path, capsys, lost_at(250, zero=(0.0, 0.25, 0.9, 0.9)))
    assert got["lost_mv"] == pytest.approx(250, abs=TOLERANCE_MV)
    assert (got["lost_q0"], got["lost_q1"]) == (1, 0)
    assert "and 0.000 mV after the return (kept above 900 mV)" in stderr


def test_no_loss_within_the_steps_is_a_marked_bound(tmp_path, capsys):
    got, stderr = figures_of(tmp_path, capsys, search_text(COUNT))
    assert got == {"drv_mv": pytest.approx(20.0, abs=TOLERANCE_MV), "drv_bound": 1}
    assert "no state lost down to 20.0 mV, the last step: drv_mv is an upper bound" in stderr


def test_no_loss_down_to_the_last_positive_supply_is_a_bound(tmp_path, capsys):
    # 1.2 V in 10 mV steps reaches 10 mV after 120 of the 179 steps; the low node 50 mV
    # under ground keeps a 10 mV supply's state above the floor
    text = search_text(120, nominal_v=1.2, low_v=-0.05)
    got, _ = figures_of(tmp_path, capsys, text, "--vdd", "1.2")
    assert got == {"drv_mv": pytest.approx(10.0, abs=TOLERANCE_MV), "drv_bound": 1}


def test_loss_at_the_first_step_gives_no_figure(tmp_path, capsys):
    stderr = refused(tmp_path, capsys, search_text(0, one=DECAYED_ONE), status=3)
    assert "lost at the first step, 1800.0 mV" in stderr


def test_default_folder_and_supply_come_from_signoff(tmp_path, capsys, monkeypatch):
    write(tmp_path, search_text(50, zero=DECAYED_ZERO, nominal_v=1.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    status, stdout, stderr = run_main(capsys)
    assert status == 0, stderr
    assert figures(stdout)["drv_mv"] == pytest.approx(710.0, abs=TOLERANCE_MV)



def kept_search() -> str:
    return lost_at(300, one=DECAYED_ONE)


@pytest.mark.parametrize("case, edit, message", [
    ("garbled step", lambda text: text.replace("step 3 ", "stpe 3 ", 1), "expected 'step"),
    ("word for a number", lambda text: text.replace("step 3 1.77 1.77", "step 3 1.77 high", 1),
     "'high' is not a finite number"),
    ("short step", lambda text: text.replace(" 1.8\nstep 4 ", "\nstep 4 ", 1), "expected 'step"),
    ("nan", lambda text: text.replace("step 3 1.77 1.77", "step 3 1.77 nan", 1),
     "'nan' is not a finite number"),
    ("inf", lambda text: text.replace("step 3 1.77 1.77", "step 3 1.77 inf", 1),
     "'inf' is not a finite number"),
    ("underscore", lambda text: text.replace("step 3 1.77 1.77", "step 3 1.77 1_7", 1),
     "'1_7' is not a finite number"),
    ("swapped steps", lambda text: text.replace("step 3 ", "step x ").replace(
        "step 4 ", "step 3 ").replace("step x ", "step 4 "), "out of order"),
    ("skipped step", lambda text: re.sub(r"step 3 .*\n", "", text), "out of order"),
    ("off the grid", lambda text: text.replace("step 3 1.77 ", "step 3 1.765 ", 1),
     "not 1.77 V"),
    ("past the rail", lambda text: text.replace("step 3 1.77 1.77", "step 3 1.77 1.95", 1),
     "lies outside"),
    ("no closing line", lambda text: text.replace("done 151\n", ""), "did not finish"),
    ("closing count", lambda text: text.replace("done 151", "done 150"), "counted 150"),
    ("header out of order", lambda text: text.replace("step_v 0.01\ncount 179",
                                                      "count 179\nstep_v 0.01"),
     "expected 'step_v value'"),
    ("other floor", lambda text: text.replace("floor_v 0.01", "floor_v 0.001"),
     "judged the hold against 0.001 V"),
    ("other nominal", lambda text: text.replace("nominal_v 1.8", "nominal_v 1.2"),
     "the deck ran from 1.2 V"),
    ("empty", lambda text: "", "too few"),
])
def test_garbled_input_fails(tmp_path, capsys, case, edit, message):
    stderr = refused(tmp_path, capsys, edit(kept_search()))
    assert message in stderr, (case, stderr)


def test_steps_after_the_first_loss_fail(tmp_path, capsys):
    text = lost_at(300, one=DECAYED_ONE).replace("done 151\n", step_line(
        151, kept_one(0.29), kept_zero(0.29)) + "done 152\n")
    assert "went on for 1 steps after the first loss at 300.0 mV" in refused(tmp_path, capsys,
                                                                             text)


def test_search_that_stopped_early_without_a_loss_fails(tmp_path, capsys):
    assert "stopped after 300.0 mV with both states kept" in refused(
        tmp_path, capsys, search_text(151))


def test_more_steps_than_the_count_fail(tmp_path, capsys):
    assert "more than the count 5" in refused(tmp_path, capsys, search_text(6, count=5))


def test_nominal_supply_must_match_the_given_one(tmp_path, capsys):
    assert "the supply given is 1.2 V" in refused(tmp_path, capsys, kept_search(), "--vdd", "1.2")



def test_bench_keeps_both_states_down_to_its_figure_at_tt(drv_tt_run, capsys):
    folder, log = drv_tt_run
    stray = [line for line in log.splitlines() if PRINTED_FIGURE.match(line)]
    assert stray == [], stray

    status, stdout, stderr = run_main(capsys, str(folder), "--vdd", str(VDD_V))
    assert status == 0, stderr
    got = figures(stdout)
    print(stdout + stderr)
    assert got["drv_bound"] == 0
    # a latch keeps no state under a few kT/q, and the first step kept both
    assert 50 < got["drv_mv"] < VDD_V * 1e3
    assert got["lost_mv"] == pytest.approx(got["drv_mv"] - STEP_V * 1e3, abs=TOLERANCE_MV)

    search = drv.read_steps(folder / drv.STEP_FILE, VDD_V)
    first = search.steps[0]
    assert first.supply_v == pytest.approx(VDD_V, abs=1e-9)
    for state in first.states:
        assert state.hold_dv_v > VDD_V - 0.01 and state.end_dv_v > VDD_V - 0.01
    # at the last kept step each state holds most of the supply
    kept = search.steps[-2]
    for state in kept.states:
        assert state.hold_dv_v > kept.supply_v / 4
