import pytest

import assemble

FEMTO = 1e-15
# the netlist writes capacitors to seven significant digits
CAP_TOLERANCE = 1e-6


def run(case, capsys) -> tuple[int, str]:
    out = case.path("out.spice")
    code = assemble.main([case.cell, str(case.folder), str(case.path("schematic.spice")),
                          "--out", str(out)])
    return code, capsys.readouterr().err


def assembled(case, capsys) -> str:
    code, err = run(case, capsys)
    assert code == 0, err
    return case.text("out.spice")


def elements(text: str, letter: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith(letter)]


def net(node: str) -> str:
    return node.split("__", 1)[0]


@pytest.mark.parametrize("name, farads", [
    ("A", 2.5 * FEMTO),
    ("a_210_340", 2.3 * FEMTO),
    ("VDD", 3.4 * FEMTO),
    ("VSS", 6.4 * FEMTO),
])
def test_net_capacitance_preserved(case, capsys, name, farads):
    total = 0.0
    for _, a, b, value in elements(assembled(case, capsys), "C"):
        if name in (net(a), net(b)) and net(a) != net(b):
            total += float(value)
    assert total == pytest.approx(farads, rel=CAP_TOLERANCE)


# rnode capacitances of A, A.n0, A.t0 and A.t1 are 4, 2, 1 and 1
@pytest.mark.parametrize("supply, shares", [
    ("VSS", {"A": 0.8, "A__n0": 0.4, "A__t0": 0.2, "A__t1": 0.2}),
    ("VDD", {"A": 0.2, "A__n0": 0.1, "A__t0": 0.05, "A__t1": 0.05}),
])
def test_supply_capacitor_spread(case, capsys, supply, shares):
    placed = {}
    for _, a, b, value in elements(assembled(case, capsys), "C"):
        if supply in (a, b) and "A" in (net(a), net(b)):
            placed[a if b == supply else b] = float(value) / FEMTO
    assert placed == pytest.approx(shares, rel=CAP_TOLERANCE)


# A's centre is (87.5, 0) and a_210_340's (365, 306.25). The nodes chosen, A.t0 and
# a_210_340.t0, are neither the heaviest, the first or last by name, the nearest to their
# own net's centre, nor the closest pair of nodes between the two nets.
@pytest.mark.parametrize("line", [
    "C2 A a_210_340# 0.5f",
    "C2 a_210_340# A 0.5f",
])
def test_coupling_at_nearest_nodes(case, capsys, line):
    case.edit("c.spice", "C2 A a_210_340# 0.5f", line)
    coupling = [(sorted((a, b)), float(value)) for _, a, b, value
                in elements(assembled(case, capsys), "C")
                if {net(a), net(b)} == {"A", "a_210_340"}]
    assert len(coupling) == 1
    nodes, farads = coupling[0]
    assert nodes == ["A__t0", "a_210_340__t0"]
    assert farads == pytest.approx(0.5 * FEMTO, rel=CAP_TOLERANCE)


@pytest.mark.parametrize("ports", ["A VDD VSS", "VDD VSS A"])
def test_ports_in_schematic_order(case, capsys, ports):
    case.edit("schematic.spice", ".subckt cc_t_pex A VDD VSS", f".subckt cc_t_pex {ports}")
    text = assembled(case, capsys)
    assert f".subckt cc_t_pex {ports}\n" in text


def test_dots_written_as_underscores(case, capsys):
    text = assembled(case, capsys)
    assert ("X0 a_210_340__t0 A__t0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 "
            "as=0.1197 ps=1.41 w=0.42 l=0.15\n") in text
    assert "R1 A__n0 A__t0 41.7\n" in text
    for kind in "XRC":
        for words in elements(text, kind):
            nodes = [word for word in words[1:] if "=" not in word]
            nodes = nodes[:-1] if kind == "X" else nodes[:2]
            assert not any("." in node for node in nodes), words


@pytest.mark.parametrize("kind, line", [
    ("r.spice", "X0 a_210_340.t0 A.t0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 "
                "as=0.1197 ps=1.41 w=0.42 l=0.15"),
    ("r.spice", "R1 A.n0 A.t0 41.7"),
    ("c.spice", "C0 A VSS 1.6f"),
], ids=["device", "resistor", "capacitor"])
def test_inline_comment(case, capsys, kind, line):
    base = assembled(case, capsys)
    case.edit(kind, line + "\n", line + " $ **FLOATING\n")
    assert assembled(case, capsys) == base


@pytest.mark.parametrize("kind", ["r.spice", "c.spice"])
def test_cut_short(case, capsys, kind):
    case.edit(kind, ".ends\n", "")
    code, err = run(case, capsys)
    assert code == 1
    assert "cut short" in err


@pytest.mark.parametrize("kind", ["r.spice", "c.spice", "res.ext", "schematic.spice"])
def test_missing_file(case, capsys, kind):
    case.path(kind).unlink()
    code, err = run(case, capsys)
    assert code == 1
    assert f"{case.cell}.{kind}: No such file" in err


FAILURES = {
    "negative capacitor": (
        "c.spice", "C3 a_210_340# VSS 1.8f", "C3 a_210_340# VSS -1.8f", "negative"),
    "unreadable capacitor": ("c.spice", "C0 A VSS 1.6f", "C0 A VSS 1,6f", "not a value"),
    "unreadable resistor": ("r.spice", "R1 A.n0 A.t0 41.7", "R1 A.n0 A.t0 41,7", "not a value"),
    "resistor on VSS": (
        "r.spice", "R5 a_210_340.n0 a_210_340.t2 25.1\n",
        "R5 a_210_340.n0 a_210_340.t2 25.1\nR6 VSS VSS.n0 0.52\n", "lies on VSS"),
    "device missing from the capacitance pass": (
        "c.spice", "X2 VSS a_210_340# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 "
        "ps=2.58 w=1 l=1\n", "", "3 devices and the capacitance pass 2"),
    "multi-node net with no rnode": (
        "res.ext",
        'rnode "a_210_340.n0" 0 4 500 300 0\nrnode "a_210_340.t0" 0 1 120 250 0\n'
        'rnode "a_210_340.t1" 0 2 250 300 0\nrnode "a_210_340.t2" 0 1 300 400 0\n',
        "", "net a_210_340 has 4 nodes"),
    "rnode with a fractional coordinate": (
        "res.ext", 'rnode "A.t1" 0 1 200 0 0', 'rnode "A.t1" 0 1 200.5 0 0', "rnode line"),
    "rnode without quotes": (
        "res.ext", 'rnode "A.t1" 0 1 200 0 0', "rnode A.t1 0 1 200 0 0", "rnode line"),
    "resistor of zero ohm": ("r.spice", "R1 A.n0 A.t0 41.7", "R1 A.n0 A.t0 0", "0 ohm"),
    "one node of a net with no rnode": (
        "res.ext", 'rnode "a_210_340.t2" 0 1 300 400 0\n', "",
        "1 of them, first a_210_340.t2"),
    "port the schematic lacks": (
        "schematic.spice", ".subckt cc_t_pex A VDD VSS", ".subckt cc_t_pex A VDD",
        "missing [], extra ['VSS']"),
}


@pytest.mark.parametrize("kind, old, new, reason", FAILURES.values(), ids=FAILURES.keys())
def test_failure(case, capsys, kind, old, new, reason):
    case.edit(kind, old, new)
    code, err = run(case, capsys)
    assert code == 1
    assert err.startswith(f"pex: {case.cell}: ")
    assert err.count("\n") == 1
    assert reason in err
    assert not case.path("out.spice").exists()


@pytest.mark.parametrize("text, farads", [("2meg", 2e6), ("2MEG", 2e6), ("3k", 3e3),
                                          ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("2m", 2e-3)])
def test_value_suffixes(text, farads):
    assert assemble.value(text, "here") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["2x", "f", "1..5", "nan"])
def test_value_refused(text):
    with pytest.raises(assemble.PexError, match="is not a value"):
        assemble.value(text, "here")
