import numpy as np
import pytest

from crustchar import rbl
from studies import rbl_margin as rm

NETLIST = """\
* cc_bit8t: generated
.subckt cc_bit8t WWL RWL WBL WBLB RBL VDD VSS
XPD1 VSS QB Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRD m Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cc_bit8t
"""
MODELS_NAME = "libs.tech/combined/sky130.lib.spice"
REFUSED = "rbl.txt:1175: rbl_v 2.20001 V lies outside -0.1 .. 2.2 V (VDD 1.8 V)"
NEVER = "rbl.txt: RBL never falls 200 mV under its precharged 1.80807 V (lowest 1.67457 V by 16 ns)"


def stub(falls_ns: dict[int, float | str | None]):
    """A run that gives each factor its fall, None for a run the post script refused and
    "never" for one in which RBL never falls 200 mV."""
    calls = []

    def run(factor):
        calls.append(factor)
        fall_ns = falls_ns[factor]
        if fall_ns is None:
            return rm.Row(factor, reason=REFUSED)
        if fall_ns == "never":
            return rm.Row(factor, peak_mv=72.0, read_fails=True, reason=NEVER)
        return rm.Row(factor, fall_ns, 8.0 / fall_ns, 0.5, 35.6, 1.25, 9.1)

    return run, calls


def test_lengthened_netlist_changes_the_read_stack_alone():
    lengthened = rm.lengthened_netlist(NETLIST, 0.3)
    changed = [(old, new) for old, new in zip(NETLIST.splitlines(), lengthened.splitlines())
               if old != new]
    assert [new.split()[0] for _, new in changed] == ["XRD", "XRA"]
    for old, new in changed:
        assert new == old.replace("l=0.15", "l=0.3")
    assert len(lengthened.splitlines()) == len(NETLIST.splitlines())


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", ""),
    NETLIST + "XRD m Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
    NETLIST.replace("XRD m Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                    "XRD m Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42"),
    # a wider stack is not the one the study is for
    NETLIST.replace("XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.42",
                    "XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.84"),
])
def test_netlist_without_one_minimum_rd_and_ra_is_refused(netlist):
    with pytest.raises(rm.StudyError):
        rm.lengthened_netlist(netlist, 0.3)


@pytest.mark.parametrize("fall_ns, verdict", [(2.999, "pass"), (3.0, "pass"), (3.001, "fail"),
                                              (None, "refused")])
def test_verdict_against_3_ns(fall_ns, verdict):
    assert rm.Row(2, fall_ns).verdict == verdict


def test_length_follows_the_factor():
    assert [rm.Row(factor).length_um for factor in (1, 2, 128)] == pytest.approx(
        [0.15, 0.3, 19.2], rel=1e-9)


@pytest.mark.parametrize("beyond, measured", [(0, [1, 2, 4, 8]), (2, [1, 2, 4, 8, 16, 32])])
def test_stepping_stops_past_the_first_failing_factor(beyond, measured):
    falls = {1: 0.09, 2: 0.12, 4: 0.21, 8: 3.001, 16: 1.0, 32: 6.0, 40: 7.0}
    run, calls = stub(falls)
    rows = rm.step(falls, run, beyond)
    assert calls == measured
    assert rm.first_failing(rows).factor == 8


@pytest.mark.parametrize("order", [1, -1])
def test_run_in_which_the_column_does_not_read_is_a_fail(order):
    falls = dict([(1, 0.09), (16, 2.9), (24, "never"), (32, 3.5)][::order])
    run, calls = stub(falls)
    rows = rm.step(falls, run, beyond=1)
    assert calls == [1, 16, 24, 32]
    assert [row.verdict for row in rows] == ["pass", "pass", "fail", "fail"]
    assert rm.first_failing(rows).factor == 24
    lines = rm.report(rows, MODELS_NAME, "ngspice-45").splitlines()
    assert f"| 24 | 3.6 |  |  |  |  |  | 72.0 | fail: {NEVER} |" in lines
    assert "The first failing factor is 24 (3.6 um), where the column does not read." in lines
    assert lines[-3].startswith("Where the column does not read, RBL settles where")
    assert lines[-1].startswith("RBL rises over the supply as RWL rises, by up to 72.0 mV")


@pytest.mark.parametrize("order", [1, -1])
def test_first_failing_factor_is_the_smallest_over_3_ns(order):
    rows = [rm.Row(factor, fall_ns) for factor, fall_ns in
            ((4, 2.9), (32, 8.0), (8, 3.1), (16, 2.95), (24, 5.0))][::order]
    assert rm.first_failing(rows).factor == 8
    # a longer fall at a larger factor does not move it
    assert max(rows, key=lambda row: row.fall_ns).factor == 32


def test_refused_run_is_a_row_with_its_reason():
    falls = {1: 0.09, 2: None, 4: 0.21, 8: 3.5}
    run, _ = stub(falls)
    rows = rm.step(falls, run)
    assert [row.verdict for row in rows] == ["pass", "refused", "pass", "fail"]
    text = rm.report(rows, MODELS_NAME, "ngspice-45")
    assert f"| 2 | 0.3 |  |  |  |  |  |  | refused: {REFUSED} |" in text
    assert [row.factor for row in rm.refused_before(rows, rm.first_failing(rows))] == [2]
    assert "The runs at factor 2 gave no figure, so a smaller factor may fail." in text


def test_refusals_without_a_failing_factor_name_the_last_pass():
    falls = {1: 0.09, 32: 2.47, 40: None, 64: None}
    run, _ = stub(falls)
    rows = rm.step(falls, run)
    assert rm.first_failing(rows) is None
    lines = rm.report(rows, MODELS_NAME, "ngspice-45").splitlines()
    assert "No measured factor gives a fall over 3 ns." in lines
    assert ("The runs at factor 40, 64 gave no figure, so the margin past them is not "
            "measured. The weakest stack measured to hold the limit is factor 32 (4.8 um, "
            "2.4700 ns).") in lines
    assert "RBL rose more than 0.4 V over the supply" in lines[-1]


def test_report_says_it_is_generated_and_names_the_failing_factor():
    falls = {1: 0.0934, 2: 0.12, 4: 3.2}
    run, _ = stub(falls)
    text = rm.report(rm.step(falls, run), MODELS_NAME, "ngspice-45")
    lines = text.splitlines()
    assert lines[0] == ("Generated by `python3 -m studies.rbl_margin` (run in char/) from "
                        "ngspice runs; do not edit.")
    assert "| 1 | 0.15 | 0.0934 | 85.65 | 35.60 | 1.250 | 0.5000 | 9.1 | pass |" in lines
    assert "| 4 | 0.6 | 3.2000 | 2.50 | 35.60 | 1.250 | 0.5000 | 9.1 | fail |" in lines
    assert "The first failing factor is 4 (0.6 um, 3.2000 ns)." in lines
    assert lines[-1].startswith("RBL rises over the supply as RWL rises, by up to 9.1 mV")


def test_report_without_a_failing_factor_says_so():
    falls = {1: 0.09, 2: 0.12}
    run, _ = stub(falls)
    text = rm.report(rm.step(falls, run), MODELS_NAME, "ngspice-45")
    assert "No factor up to 2 gives a fall over 3 ns." in text.splitlines()


def test_missing_kit_writes_no_report(tmp_path, capsys):
    report = tmp_path / "rbl_margin.md"
    status = rm.main(["--pdk-root", str(tmp_path), "--pdk", "nokit", "--out",
                      str(tmp_path / "runs"), "--report", str(report)])
    assert status == 1
    assert "nokit/libs.tech/combined/sky130.lib.spice not found" in capsys.readouterr().err
    assert not report.exists()


def test_deck_carries_the_wire_and_the_lengthened_column(tmp_path, models):
    deck = rm.write_run(tmp_path, models, 0.3).read_text().splitlines()
    assert deck[6:8] == ["cwire_rbl_fall rbl_fall 0 30f", "cwire_rbl_cap rbl_cap 0 30f"]
    assert ".include cc_col16.spice" in deck
    column = (tmp_path / "cc_col16.spice").read_text().splitlines()
    assert "XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3" in column


def test_bench_without_the_wire_nets_is_refused(tmp_path, models, monkeypatch):
    bench = tmp_path / "rbl.sp"
    bench.write_text(rm.BENCH.read_text().replace("rbl_cap", "rbl_triangle"))
    monkeypatch.setattr(rm, "BENCH", bench)
    with pytest.raises(rm.StudyError, match="no net rbl_cap"):
        rm.write_run(tmp_path / "run", models, 0.3)


def test_missing_column_writes_no_report(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(rm, "COLUMN_NETLIST", tmp_path / "cc_col16.spice")
    report = tmp_path / "rbl_margin.md"
    status = rm.main(["--out", str(tmp_path / "runs"), "--report", str(report)])
    assert status == 1
    assert "cc_col16.spice: missing" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("before_v, after_v, peak_mv", [(1.85, 1.86, 60.0), (1.88, 1.84, 40.0)])
def test_peak_is_taken_after_rwl_rises(tmp_path, before_v, after_v, peak_mv):
    time_s = np.arange(0, 2e-9, 1e-11)
    rwl_v = np.where(time_s >= 1e-9, 1.8, 0.0)
    rbl_v = np.full_like(time_s, 1.8)
    rbl_v[50] = before_v
    rbl_v[150] = after_v
    columns = {"time": time_s, "rwl_v": rwl_v, "rbl_v": rbl_v}
    rows = np.column_stack([columns.get(name, np.zeros_like(time_s)) for name in rbl.NAMES])
    path = tmp_path / rbl.FILE_NAME
    path.write_text(" ".join(rbl.NAMES) + "\n" +
                    "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")
    assert rm.peak_mv(path) == pytest.approx(peak_mv, abs=1e-6)


def test_halved_stack_through_ngspice_and_the_post_script(tmp_path, models):
    row = rm.measure(tmp_path, models, 2)
    column = (tmp_path / "l_0.3um" / "cc_col16.spice").read_text()
    assert "XRA RBL RWL m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3" in column.splitlines()
    assert row.verdict == "pass", row
    # slower than the full stack's schematic fall, 0.1042 ns in the study's report
    assert 0.1042 < row.fall_ns < rm.FALL_MAX_NS, row
    # the added 30 fF and the column's own, under 10 fF
    assert 30 < row.cap_ff < 40, row


def test_failed_simulation_is_a_refused_row(tmp_path):
    # a library without the kit's devices
    fake = tmp_path / "nokit.lib.spice"
    fake.write_text(".lib ss\n.param nokit_corner=1\n.endl ss\n")
    row = rm.measure(tmp_path, fake, 2)
    assert row.verdict == "refused" and "unknown subckt" in row.reason, row
