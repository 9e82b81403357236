import pytest

import check
from assemble import PexError

FEMTO = 1e-15
# the case's six signal resistors pass a limit of five
MIN_RESISTORS = 5

# the capacitance of A and a_210_340 in signoff's netlist, and in the project's without C1
# and C10, which the tests below set
SIGNOFF_A = 2.52 * FEMTO
SIGNOFF_MID = 2.28 * FEMTO
OUR_A_REST = 1.7 * FEMTO
OUR_MID_REST = 1.4 * FEMTO


def run(case, capsys, min_resistors: int = MIN_RESISTORS) -> tuple[int, str]:
    code = check.main([case.cell, str(case.path("pex.spice")),
                       str(case.path("schematic.spice")), str(case.path("rc.spice")),
                       "--min-resistors", str(min_resistors)])
    return code, capsys.readouterr().out


def findings(case) -> tuple[list[str], tuple[float, str]]:
    return check.check(case.path("pex.spice"), case.path("schematic.spice"),
                       case.path("rc.spice"), case.cell, MIN_RESISTORS)


def set_a(case, relative: float) -> None:
    farads = SIGNOFF_A * (1 + relative) - OUR_A_REST
    case.edit("pex.spice", "C1 A VSS 8.000000e-16", f"C1 A VSS {farads:.6e}")


def set_mid(case, relative: float) -> None:
    farads = SIGNOFF_MID * (1 + relative) - OUR_MID_REST
    case.edit("pex.spice", "C10 VSS a_210_340__n0 9.000000e-16",
              f"C10 VSS a_210_340__n0 {farads:.6e}")


def test_passes(case, capsys):
    code, out = run(case, capsys)
    assert code == 0, out
    assert out.startswith("cc_t_pex: pass (3 devices, 6 resistors, 14 capacitors")
    assert out.rstrip().endswith("largest on a_210_340)")


def test_port_missing(case, capsys):
    case.edit("pex.spice", ".subckt cc_t_pex A VDD VSS", ".subckt cc_t_pex VDD VSS")
    code, out = run(case, capsys)
    assert code == 1
    assert "ports missing ['A'], extra []" in out


@pytest.mark.parametrize("kind, old, new, reason", [
    ("pex.spice", "X2 VSS a_210_340__t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 "
                  "as=0.29 ps=2.58 w=1 l=1\n", "",
     "the project's netlist has 2 devices and signoff's 3"),
    ("schematic.spice", "XMLOAD VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n",
     "XMLOAD VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
     "XMLOAD2 VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n",
     "3 devices, the schematic has 4"),
], ids=["against signoff", "against the schematic"])
def test_device_too_few(case, capsys, kind, old, new, reason):
    case.edit(kind, old, new)
    code, out = run(case, capsys)
    assert code == 1
    assert reason in out


def test_resistor_on_vdd(case, capsys):
    case.edit("pex.spice", "R5 a_210_340__n0 a_210_340__t2 25.1\n",
              "R5 a_210_340__n0 a_210_340__t2 25.1\nR6 VDD VDD__n0 0.66\n")
    code, out = run(case, capsys)
    assert code == 1
    assert "1 resistors on VDD or VSS, first R6" in out


@pytest.mark.parametrize("limit, passes", [(6, False), (5, True)],
                         ids=["at the limit", "one over"])
def test_resistor_limit(case, capsys, limit, passes):
    code, out = run(case, capsys, min_resistors=limit)
    assert code == (0 if passes else 1), out
    if not passes:
        assert "6 resistors on the signal nets, more than 6 needed" in out


@pytest.mark.parametrize("relative, passes", [
    (0.049, True),
    (-0.049, True),
    (0.051, False),
    (-0.051, False),
])
def test_capacitance_tolerance(case, relative, passes):
    set_a(case, relative)
    problems, worst = findings(case)
    assert worst[0] == pytest.approx(relative, abs=1e-6)
    assert worst[1] == "A"
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].startswith("net A has ")


# signoff's A comes before its xstage_mid by name, so the larger difference is placed on the
# net checked first and on the net checked last, each with the other sign
@pytest.mark.parametrize("a, mid, largest", [
    (0.03, -0.04, "a_210_340"),
    (-0.04, 0.03, "A"),
])
def test_worst_difference(case, a, mid, largest):
    set_a(case, a)
    set_mid(case, mid)
    problems, worst = findings(case)
    assert problems == []
    assert worst[0] == pytest.approx(-0.04, abs=1e-6)
    assert worst[1] == largest


@pytest.mark.parametrize("old, new", [
    ("w=1 l=1\n", "w=1.2 l=1\n"),
    ("w=1 l=1\n", "w=1 l=0.8\n"),
], ids=["width", "length"])
def test_device_size_differs(case, old, new):
    case.edit("rc.spice", old, new)
    with pytest.raises(PexError, match="device 2 differs between the netlists"):
        findings(case)


@pytest.mark.parametrize("old, new", [
    ("X2 VSS__label3xt1 xstage_mid__a_210_340t1", "X2 VSS__label3xt1 xstage_mid__a_215_340t1"),
    ("Cw4 xstage_mid__a_210_340n0", "Cw4 xstage_mid__a_215_340n0"),
], ids=["device node", "capacitor node"])
def test_magic_name_contradicts_pairing(case, old, new):
    case.edit("rc.spice", old, new)
    with pytest.raises(PexError, match="is Magic's a_215_340, but the devices pair xstage_mid "
                                       "with a_210_340"):
        findings(case)


def test_reference_missing(case, capsys):
    case.path("rc.spice").unlink()
    code, out = run(case, capsys)
    assert code == 1
    assert "cc_t_pex.rc.spice: No such file" in out


def test_reference_cut_short(case, capsys):
    case.edit("rc.spice", "Cw6 VDD VSS 3.1e-15\n.ends cc_t_pex\n", "")
    code, out = run(case, capsys)
    assert code == 1
    assert "cut short" in out


def test_schematic_devices_through_two_levels(case):
    assert check.schematic_devices(case.path("schematic.spice"), case.cell) == 3


def test_undefined_subcircuit(case):
    case.edit("schematic.spice", "Xinv A Y VDD VSS cc_t_pex_inv", "Xinv A Y VDD VSS cc_t_pex_nand")
    with pytest.raises(PexError, match="Xinv in cc_t_pex_stage is a cc_t_pex_nand, neither a "
                                       "kit device nor a subcircuit"):
        check.schematic_devices(case.path("schematic.spice"), case.cell)


def test_network_in_two_pieces(case, capsys):
    case.edit("pex.spice", "R4 a_210_340__n0 a_210_340__t1 63.8\n", "")
    code, out = run(case, capsys, MIN_RESISTORS - 1)
    assert code == 1
    assert "net a_210_340 falls into 2 pieces through its resistors, one holding " \
           "a_210_340__t1" in out


def test_negative_capacitor_in_the_project_netlist(case, capsys):
    case.edit("pex.spice", "C0 A VDD 2.000000e-16", "C0 A VDD -2.000000e-16")
    code, out = run(case, capsys)
    assert code == 1
    assert "1 negative capacitors, first between A and VDD" in out


def test_sizes_compared_as_numbers(case, capsys):
    case.edit("rc.spice", "as=0.29 ps=2.58 w=1 l=1", "as=0.29 ps=2.58 w=1.0 l=1.00")
    code, out = run(case, capsys)
    assert code == 0, out


def test_port_paired_with_another_net(case, capsys):
    case.edit("rc.spice", "X1 xstage_mid__a_210_340t2 A__label1xt1",
              "X1 xstage_mid__a_210_340t2 B__label1xt1")
    case.edit("rc.spice", "X0 xstage_mid__a_210_340t0 A__label1xt0",
              "X0 xstage_mid__a_210_340t0 B__label1xt0")
    code, out = run(case, capsys)
    assert code == 1
    assert "port A is paired with signoff's B" in out


def test_negative_coordinate_in_a_magic_name(case, capsys):
    case.edit("rc.spice", "X2 VSS__label3xt1 xstage_mid__a_210_340t1",
              "X2 VSS__label3xt1 xstage_mid__a_n210_340t1")
    code, out = run(case, capsys)
    assert code == 1
    assert "is Magic's a_n210_340" in out
