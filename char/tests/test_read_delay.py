import re
from pathlib import Path

import pytest

from crustchar import device_table as dt
from studies import read_delay as rd

COLUMNS = range(8)
RUN = "a probe of the pattern bench"
# round figures, so the terms can be worked by hand
ROUND = rd.Inputs(driver_ns=0.1, threshold_v=0.8, read_ua=50.0, column_cap_ff=20.0,
                  column_wire_ff=10.0, load_ff=2.0, keeper_gate_ff=3.0, pfet_ua_per_um=100.0)


def rbl_net(column: int) -> str:
    return f"a_{905 - 61 * column}_{17 + column}"


def block(rbl_ff=(8.0,) * 8, dout_ff=(2.0,) * 8, dout_first=(), without=(),
          nfet_width="0.42") -> str:
    """A hand-written block: per column the sense inverter, the keeper, one read stack and
    Magic-style node names, with capacitors inside each net's own network that must not
    count."""
    ports = " ".join([f"RSEL{j}" for j in COLUMNS] + [f"DOUT{j}" for j in COLUMNS])
    lines = ["* cc_sram8x8: written by hand for the tests", f".subckt cc_sram8x8 {ports} VDD VSS"]
    for j in COLUMNS:
        rbl, dout = rbl_net(j), f"DOUT{j}"
        nfet = f"{dout}__t0 {rbl}__t10 VSS" if j in dout_first else f"VSS {rbl}__t10 {dout}__t0"
        pfet = f"{dout}__t1 {rbl}__t11 VDD" if j in dout_first else f"VDD {rbl}__t11 {dout}__t1"
        devices = {
            "nfet": f"XN{j} {nfet} VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 "
                    f"ps=1.41 w={nfet_width} l=0.15",
            "pfet": f"XP{j} {pfet} VDD sky130_fd_pr__pfet_01v8 ad=0.57 pd=4.57 as=0.57 ps=4.57 "
                    f"w=2 l=0.15",
        }
        lines += [devices[kind] for kind in ("nfet", "pfet") if (j, kind) not in without]
        lines += [
            f"XK{j} VDD {dout}__t2 {rbl}__t8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.85",
            f"XRA{j} {rbl}__t0 RWL0__t{j} m{j} VSS sky130_fd_pr__nfet_01v8 w=0.42",
            f"+ l=0.15",
            f"R{j} {rbl}__t0 {rbl}__n0 12.5",
            f"CA{j} {rbl}__n0 VSS {(rbl_ff[j] - 1) * 1e-15:.6e}",
            f"CB{j} {rbl}__t8 VDD 1f",
            f"CC{j} {rbl}__t0 {rbl}__t10 5e-15",
            f"CD{j} {dout}__t0 VSS {dout_ff[j] * 1e-15:.6e}",
            f"CE{j} {dout}__t0 {dout}__t2 7e-15",
        ]
    lines.append(".ends cc_sram8x8")
    return "\n".join(lines) + "\n"


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cc_sram8x8.spice"
    path.write_text(text)
    return path


def run(tmp_path: Path, netlist: Path, measured: str, *extra: str):
    report = tmp_path / "read_delay.md"
    status = rd.main(["--measured-ns", measured, "--run", RUN, "--netlist", str(netlist),
                      "--report", str(report), "--pdk-root", str(tmp_path / "nokit"), *extra])
    return status, report


def project_hand_ns(netlist: Path) -> float:
    inputs = rd.project_inputs(rd.KIT_OXIDE, rd.read_pfet_current(dt.DEFAULT_TABLE))
    return rd.compare(rd.read_netlist(netlist), inputs, 1.0, RUN).worst.hand_ns


def test_terms_against_a_figure_worked_by_hand():
    column = rd.Column(0, "rbl", rbl_wire_ff=4.0, dout_wire_ff=1.0)
    figure = rd.figure(column, ROUND)
    # C_rbl = 4 + (20 - 10) = 14 fF, t_rbl = 14 fF x (1.8 - 0.8) V / 50 uA
    assert figure.rbl_cap_ff == pytest.approx(14.0, rel=1e-12)
    assert figure.rbl_ns == pytest.approx(0.28, rel=1e-12)
    # C_dout = 1 + 2 + 3 = 6 fF, t_sense = 6 fF x 0.9 V / (100 uA/um x 2 um)
    assert figure.dout_cap_ff == pytest.approx(6.0, rel=1e-12)
    assert figure.sense_ns == pytest.approx(0.027, rel=1e-12)
    assert figure.hand_ns == pytest.approx(0.1 + 0.28 + 0.027, rel=1e-12)


def test_project_inputs_against_a_figure_worked_by_hand():
    inputs = rd.project_inputs(rd.KIT_OXIDE, 142.17)
    figure = rd.figure(rd.Column(0, "rbl", rbl_wire_ff=8.0, dout_wire_ff=2.0), inputs)
    # Cox = 3.9 x 8.8541878128e-12 F/m / 4.23e-9 m = 8.16344 fF/um2, over 0.42 x 0.85 um2
    assert inputs.keeper_gate_ff == pytest.approx(2.914346, rel=1e-5)
    # C_rbl = 8 + (17.755 - 8.797) = 16.958 fF, t_rbl = 16.958 x 0.8705 / 81.465 = 0.181206 ns
    assert figure.rbl_ns == pytest.approx(0.181206, rel=1e-5)
    # C_dout = 2 + 2 + 2.914346 fF, t_sense = 6.914346 x 0.9 / 284.34 = 0.0218855 ns
    assert figure.sense_ns == pytest.approx(0.0218855, rel=1e-5)
    assert figure.hand_ns == pytest.approx(0.1404 + 0.181206 + 0.0218855, rel=1e-5)


def test_wire_capacitance_leaves_out_a_nets_own_network(tmp_path):
    netlist = rd.read_netlist(write(tmp_path, block()))
    # CA and CB on RBL, CD on DOUT; CC and CE lie inside one net
    assert netlist.wire_ff[rbl_net(3)] == pytest.approx(8.0, rel=1e-9)
    assert netlist.wire_ff["DOUT3"] == pytest.approx(2.0, rel=1e-9)
    assert netlist.wire_ff["VSS"] == pytest.approx(8 * (7.0 + 2.0), rel=1e-9)


@pytest.mark.parametrize("text, farads", [("9.817000e-17", 9.817e-17), ("2f", 2e-15),
                                          ("1.5fF", 1.5e-15), ("0.42u", 4.2e-7),
                                          ("3meg", 3e6)])
def test_spice_values(text, farads):
    assert rd.spice_value(text, "here") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["nan", "1_8", "f", "2 f"])
def test_garbled_value_is_refused(text):
    with pytest.raises(rd.StudyError, match="is not a value"):
        rd.spice_value(text, "here")


@pytest.mark.parametrize("dout_first", [(), (0, 5), tuple(COLUMNS)])
def test_rbl_is_found_through_the_sense_inverters_gate(tmp_path, dout_first):
    found = rd.columns(rd.read_netlist(write(tmp_path, block(dout_first=dout_first))))
    assert [column.rbl_net for column in found] == [rbl_net(j) for j in COLUMNS]
    assert [column.index for column in found] == list(COLUMNS)


@pytest.mark.parametrize("larger, smaller", [(2, 6), (6, 2)])
def test_the_worst_column_is_the_one_with_more_rbl_wire(tmp_path, larger, smaller):
    rbl_ff = [8.0] * 8
    rbl_ff[larger], rbl_ff[smaller] = 8.5, 7.0
    netlist = rd.read_netlist(write(tmp_path, block(rbl_ff=rbl_ff)))
    comparison = rd.compare(netlist, ROUND, 0.5, RUN)
    assert comparison.worst.column.index == larger
    # 0.5 fF more than the others over 50 uA and 1 V
    assert comparison.worst.rbl_ns == pytest.approx(
        min(item.rbl_ns for item in comparison.figures) + 1.5 * 1.0 / 50, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1, 4), (4, 1)])
def test_the_worst_column_is_taken_on_the_sum(tmp_path, first, second):
    rbl_ff, dout_ff = [8.0] * 8, [2.0] * 8
    # 0.5 fF on RBL adds 0.01 ns; 2 fF on DOUT adds 0.009 ns
    rbl_ff[first] = 8.5
    dout_ff[second] = 4.0
    netlist = rd.read_netlist(write(tmp_path, block(rbl_ff=rbl_ff, dout_ff=dout_ff)))
    figures = rd.compare(netlist, ROUND, 0.5, RUN).figures
    assert max(figures, key=rd.hand_ns).column.index == first
    assert figures[first].hand_ns - figures[second].hand_ns == pytest.approx(0.001, rel=1e-6)


@pytest.mark.parametrize("bound, step, status", [
    (rd.RATIO_LOW, 1 + 1e-6, 0), (rd.RATIO_LOW, 1 - 1e-6, rd.EXIT_OUTSIDE),
    (rd.RATIO_HIGH, 1 - 1e-6, 0), (rd.RATIO_HIGH, 1 + 1e-6, rd.EXIT_OUTSIDE),
])
def test_measured_figure_either_side_of_each_bound(tmp_path, capsys, bound, step, status):
    netlist = write(tmp_path, block())
    measured = project_hand_ns(netlist) * bound * step
    assert run(tmp_path, netlist, repr(measured))[0] == status
    lines = capsys.readouterr()
    assert ("lies outside 0.8 to 2.4" in lines.err) == (status != 0)
    assert f"| read_ns / read_hand | {bound * step:.3f} |" in lines.out


@pytest.mark.parametrize("factor, status", [(1, 0), (2, rd.EXIT_OUTSIDE),
                                            (0.5, rd.EXIT_OUTSIDE)])
def test_measured_delay_doubled_or_halved_falls_outside(tmp_path, factor, status):
    # the wires of the real block's worst column
    netlist = write(tmp_path, block(rbl_ff=(8.023,) * 8, dout_ff=(2.09,) * 8))
    status_found, report = run(tmp_path, netlist, f"{0.4656 * factor:g}")
    assert status_found == status
    # the report is written either way
    assert report.is_file()


def test_report_says_it_is_generated_and_keeps_the_command(tmp_path):
    netlist = write(tmp_path, block())
    status, report = run(tmp_path, netlist, "0.4")
    assert status == 0
    lines = report.read_text().splitlines()
    assert lines[0] == (f"Generated by `python3 -m studies.read_delay` (run in char/) from "
                        f"{netlist}; do not edit.")
    assert lines[-1] == (f"    cd char && ../build/venv/bin/python -m studies.read_delay "
                         f"--measured-ns 0.4 --run '{RUN}' --netlist {netlist} --report "
                         f"{report} --pdk-root {tmp_path / 'nokit'}")
    assert f"| read_ns (ns) | 0.4 | measured, {RUN} |" in lines
    assert f"| 5 | `{rbl_net(5)}` | 8.000 | 2.000 |" in "\n".join(lines)


def test_missing_netlist_writes_no_report(tmp_path, capsys):
    status, report = run(tmp_path, tmp_path / "cc_sram8x8.spice", "0.4656")
    assert status == 1
    assert "cc_sram8x8.spice: missing" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("text, message", [
    (block(without=[(3, "pfet")]), "no sense inverter on DOUT3"),
    (block(without=[(0, "nfet")]), "no sense inverter on DOUT0"),
    (block(nfet_width="0.84"), "no sense inverter on DOUT0"),
    (block().replace("XP6 VDD a_539_23__t11", "XP6 VDD a_1_1__t11"),
     "the sense devices on DOUT6 are not one inverter"),
    (block().replace(" DOUT7 VDD VSS", " VDD VSS"), "has no port DOUT7"),
    (block().replace(".subckt cc_sram8x8", ".subckt cc_other"), "no subcircuit cc_sram8x8"),
])
def test_netlist_without_a_sense_inverter_writes_no_report(tmp_path, capsys, text, message):
    status, report = run(tmp_path, write(tmp_path, text), "0.4656")
    assert status == 1
    assert message in capsys.readouterr().err
    assert not report.exists()


def test_rbl_without_capacitance_writes_no_report(tmp_path, capsys):
    text = "\n".join(line for line in block().splitlines()
                     if not line.startswith(("CA4 ", "CB4 ")))
    status, report = run(tmp_path, write(tmp_path, text), "0.4656")
    assert status == 1
    assert f"{rbl_net(4)}'s wire capacitance (fF) in cc_sram8x8.spice = 0.0 is not a positive " \
           f"number" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("measured", ["0", "-0.4656", "nan", "inf", "1_8"])
def test_non_positive_measured_delay_writes_no_report(tmp_path, capsys, measured):
    status, report = run(tmp_path, write(tmp_path, block()), measured)
    assert status == 1
    assert "is not a positive number" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("current", ["0.0", "-142.17"])
def test_non_positive_pfet_current_writes_no_report(tmp_path, capsys, current):
    before, after = dt.DEFAULT_TABLE.read_text().split("[ss]\n")
    after = re.sub(r"pfet_idsat_ua_per_um = \S+", f"pfet_idsat_ua_per_um = {current}", after,
                   count=1)
    table = tmp_path / "device_table.toml"
    table.write_text(f"{before}[ss]\n{after}")
    status, report = run(tmp_path, write(tmp_path, block()), "0.4656", "--table", str(table))
    assert status == 1
    assert f"[ss] pfet_idsat_ua_per_um = {float(current)!r} is not a positive number" in \
        capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("change, name", [
    ({"read_ua": 0.0}, "read_ua"),
    ({"keeper_gate_ff": -3.0}, "keeper_gate_ff"),
    ({"column_wire_ff": 20.0}, "column_cap_ff - column_wire_ff"),
    ({"threshold_v": 1.8}, "vdd_v - threshold_v"),
    ({"driver_ns": float("nan")}, "driver_ns"),
])
def test_non_positive_input_is_refused(tmp_path, change, name):
    inputs = rd.Inputs(**{**ROUND.__dict__, **change})
    netlist = rd.read_netlist(write(tmp_path, block()))
    with pytest.raises(rd.StudyError, match=f"^{name} = .* is not a positive number$"):
        rd.compare(netlist, inputs, 0.5, RUN)


def kit(tmp_path: Path, pfet_cards: list[str]) -> Path:
    card = tmp_path / "kit" / "sky130A" / rd.MODEL_CARD
    card.parent.mkdir(parents=True)
    card.write_text("\n".join([
        ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1",
        ".model nshort_model.1 nmos",
        "+ level = 54 epsrox = 3.9 toxe = 4.148E-9",
        ".ends sky130_fd_pr__nfet_01v8",
        ".subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1",
        "* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom)",
        *(f".model pshort_model.{index} pmos\n+ rgatemod = 0 {card}"
          for index, card in enumerate(pfet_cards, 1)),
        ".ends sky130_fd_pr__pfet_01v8",
    ]) + "\n")
    return tmp_path / "kit"


def test_oxide_is_read_from_the_pfets_cards(tmp_path):
    oxide = rd.read_oxide(kit(tmp_path, ["epsrox = 3.9 toxe = 4.23E-9"] * 3), "sky130A")
    assert oxide.toxe_m == pytest.approx(4.23e-9, rel=1e-12)
    assert oxide.epsrox == pytest.approx(3.9, rel=1e-12)
    assert oxide.source.endswith(f"$PDK_ROOT/sky130A/{rd.MODEL_CARD}")


@pytest.mark.parametrize("cards, message", [
    (["epsrox = 3.9 toxe = 4.23E-9", "epsrox = 3.9 toxe = 4.3E-9"], "gives toxe"),
    (["epsrox = 3.9"], "gives toxe nowhere"),
    (["epsrox = 3.9 toxe = {4.38e-09+MC_MM_SWITCH}"], "is not a value"),
])
def test_pfet_cards_without_one_oxide_are_refused(tmp_path, cards, message):
    with pytest.raises(rd.StudyError, match=message):
        rd.read_oxide(kit(tmp_path, cards), "sky130A")


def test_without_the_kit_the_held_oxide_is_used_and_named(tmp_path):
    assert rd.read_oxide(tmp_path, "sky130A") == rd.KIT_OXIDE
    assert rd.read_oxide(None, "sky130A") == rd.KIT_OXIDE
    assert "not found" in rd.KIT_OXIDE.source


def test_held_oxide_matches_the_installed_kit(models):
    oxide = rd.read_oxide(models.parents[3], "sky130A")
    assert oxide.toxe_m == pytest.approx(rd.KIT_OXIDE.toxe_m, rel=1e-9)
    assert oxide.epsrox == pytest.approx(rd.KIT_OXIDE.epsrox, rel=1e-9)


def test_each_term_and_the_measured_delay_off_by_two():
    figure = rd.figure(rd.Column(0, "rbl", rbl_wire_ff=4.0, dout_wire_ff=1.0), ROUND)
    comparison = rd.Comparison((figure,), 0.814, RUN)
    # read_hand = 0.1 + 0.28 + 0.027 = 0.407 ns, so the ratio is 2
    assert comparison.ratio == pytest.approx(2.0, rel=1e-9)
    expected = [(0.814 / 0.507, 0.814 / 0.357), (0.814 / 0.687, 0.814 / 0.267),
                (0.814 / 0.434, 0.814 / 0.3935), (4.0, 1.0)]
    for (_, up, down), (up_expected, down_expected) in zip(rd.scaled_ratios(comparison),
                                                           expected):
        assert (up, down) == (pytest.approx(up_expected, rel=1e-9),
                              pytest.approx(down_expected, rel=1e-9))
