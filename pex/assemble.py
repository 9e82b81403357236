#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-zA-Z]?)[a-zA-Z]*$",
                   re.IGNORECASE)
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$')
NODE_NAME_SEPARATOR = "__"


class PexError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[list[str]]
    resistors: list[tuple[str, str, str, float]]
    capacitors: list[tuple[str, str, float]]


@dataclass(frozen=True)
class Rnode:
    cap: float
    x: int
    y: int


def value(text: str, where: str) -> float:
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in UNITS:
        raise PexError(f"{where}: '{text}' is not a value")
    number = float(match.group(1)) * UNITS[match.group(2).lower()]
    if not math.isfinite(number):
        raise PexError(f"{where}: '{text}' is not a finite value")
    return number


def logical_lines(path: Path) -> list[tuple[int, str]]:
    try:
        text = path.read_text()
    except OSError as error:
        raise PexError(f"{path}: {error.strerror}") from None
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PexError(f"{path}:{number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_subckt(path: Path, cell: str) -> Subckt:
    """The subcircuit cell of a flat Magic netlist: devices, resistors and capacitors."""
    found: Subckt | None = None
    ended = False
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found is not None:
                raise PexError(f"{where}: a second .subckt; the netlist must be flat")
            if len(words) < 2 or words[1] != cell:
                raise PexError(f"{where}: the subcircuit is not {cell}")
            found = Subckt(cell, words[2:], [], [], [])
        elif head == ".ends":
            if found is None:
                raise PexError(f"{where}: .ends before .subckt")
            ended = True
        elif head == ".end":
            continue
        elif found is None or ended:
            raise PexError(f"{where}: '{words[0]}' outside the subcircuit")
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise PexError(f"{where}: a device with no nodes")
            found.devices.append(words)
        elif head[0] == "r":
            if len(words) != 4:
                raise PexError(f"{where}: a resistor needs two nodes and a value")
            ohms = value(words[3], where)
            if ohms <= 0:
                raise PexError(f"{where}: resistor {words[0]} of {ohms:g} ohm")
            found.resistors.append((words[0], words[1], words[2], ohms))
        elif head[0] == "c":
            if len(words) != 4:
                raise PexError(f"{where}: a capacitor needs two nodes and a value")
            found.capacitors.append((words[1], words[2], value(words[3], where)))
        else:
            raise PexError(f"{where}: '{words[0]}' is not a device, resistor or capacitor")
    if found is None:
        raise PexError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise PexError(f"{path}: the subcircuit {cell} has no .ends; the file is cut short")
    return found


def device_nodes(words: list[str]) -> list[str]:
    """The nodes of a subcircuit device line: every word between the name and the model."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


def read_rnodes(path: Path) -> dict[str, Rnode]:
    try:
        text = path.read_text()
    except OSError as error:
        raise PexError(f"{path}: {error.strerror}") from None
    rnodes: dict[str, Rnode] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("rnode"):
            continue
        match = RNODE.match(line)
        if not match:
            raise PexError(f"{path}:{number}: an rnode line that cannot be read")
        name = match.group(1)
        cap = value(match.group(3), f"{path}:{number}")
        rnodes[name] = Rnode(cap, int(match.group(4)), int(match.group(5)))
    if not rnodes:
        raise PexError(f"{path}: no rnode line; extresist wrote no network")
    return rnodes


def schematic_ports(path: Path, cell: str) -> list[str]:
    for number, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise PexError(f"{path}: no subcircuit {cell}")


def c_net(node: str) -> str:
    return node[:-1] if node.endswith("#") else node


def r_net(node: str) -> str:
    return node.split(".", 1)[0]


# extresist moves coupling capacitance to the substrate, and ext2spice then keeps some of the
# original coupling capacitors as well, so the resistance pass's own capacitors count coupling
# twice on some nets and drop it on others. Its capacitors are replaced by the capacitance
# pass's. A capacitor to a net of one node (a supply, a short net) is spread over the other
# net's nodes in proportion to what extresist gave each node. A capacitor between two networks
# joins each net's node nearest the other net's centre, which keeps the first-order delay of two
# parallel lines and puts a crossing at the crossing, in a tenth of the capacitors that
# spreading both ends would take.
def spread_capacitors(resistive: Subckt, capacitive: Subckt,
                      rnodes: dict[str, Rnode]) -> dict[tuple[str, str], float]:
    nodes: dict[str, set[str]] = defaultdict(set)
    for words in resistive.devices:
        for node in device_nodes(words):
            nodes[r_net(node)].add(node)
    for _, a, b, _ in resistive.resistors:
        nodes[r_net(a)].add(a)
        nodes[r_net(b)].add(b)

    weights: dict[str, list[tuple[str, float]]] = {}

    def net_weights(net: str) -> list[tuple[str, float]]:
        if net in weights:
            return weights[net]
        members = sorted(nodes.get(net, {net}))
        located = [node for node in members if node in rnodes]
        if len(members) == 1 and not located:
            weights[net] = [(members[0], 1.0)]
            return weights[net]
        if len(located) < len(members):
            lost = [node for node in members if node not in rnodes]
            raise PexError(f"net {net} has {len(members)} nodes and {len(lost)} of them, "
                           f"first {lost[0]}, are not in the resistance pass's rnode list")
        total = sum(rnodes[node].cap for node in located)
        if total > 0:
            share = [(node, rnodes[node].cap / total) for node in located if rnodes[node].cap > 0]
        else:
            share = [(node, 1.0 / len(located)) for node in located]
        weights[net] = share
        return share

    def centre(net: str) -> tuple[float, float] | None:
        share = [(node, weight) for node, weight in net_weights(net) if node in rnodes]
        if not share:
            return None
        total = sum(weight for _, weight in share)
        return (sum(rnodes[node].x * weight for node, weight in share) / total,
                sum(rnodes[node].y * weight for node, weight in share) / total)

    def nearest(net: str, point: tuple[float, float] | None) -> str:
        share = net_weights(net)
        if point is None or not all(node in rnodes for node, _ in share):
            return max(share, key=lambda item: (item[1], item[0]))[0]
        return min((node for node, _ in share),
                   key=lambda node: ((rnodes[node].x - point[0]) ** 2
                                     + (rnodes[node].y - point[1]) ** 2, node))

    placed: dict[tuple[str, str], float] = defaultdict(float)

    def put(a: str, b: str, farads: float) -> None:
        placed[(a, b) if a <= b else (b, a)] += farads

    for a_node, b_node, farads in capacitive.capacitors:
        a, b = c_net(a_node), c_net(b_node)
        if farads == 0 or a == b:
            continue
        if farads < 0:
            raise PexError(f"a negative capacitor of {farads:g} F between {a} and {b}")
        a_share, b_share = net_weights(a), net_weights(b)
        if len(b_share) == 1:
            for node, weight in a_share:
                put(node, b_share[0][0], farads * weight)
        elif len(a_share) == 1:
            for node, weight in b_share:
                put(a_share[0][0], node, farads * weight)
        else:
            put(nearest(a, centre(b)), nearest(b, centre(a)), farads)
    return placed


def check_nets(resistive: Subckt, capacitive: Subckt) -> None:
    """The two passes must describe the same circuit: the same ports and devices."""
    if sorted(resistive.ports) != sorted(capacitive.ports):
        raise PexError(f"the two passes have different ports: {sorted(resistive.ports)} and "
                       f"{sorted(capacitive.ports)}")
    if len(resistive.devices) != len(capacitive.devices):
        raise PexError(f"the resistance pass has {len(resistive.devices)} devices and the "
                       f"capacitance pass {len(capacitive.devices)}")
    for supply in SUPPLIES:
        for name, a, b, _ in resistive.resistors:
            if supply in (r_net(a), r_net(b)):
                raise PexError(f"resistor {name} lies on {supply}, which must stay one node")


def spice_node(node: str) -> str:
    return node.replace(".", NODE_NAME_SEPARATOR)


def write_netlist(cell: str, ports: list[str], resistive: Subckt,
                  placed: dict[tuple[str, str], float], source: str) -> str:
    if sorted(ports) != sorted(resistive.ports):
        missing = sorted(set(ports) - set(resistive.ports))
        extra = sorted(set(resistive.ports) - set(ports))
        raise PexError(f"the layout's ports differ from the schematic's: missing {missing}, "
                       f"extra {extra}")
    lines = [f"* {cell}: generated by pex/extract.tcl and pex/assemble.py from {source}; "
             "do not edit.",
             "* Signal nets carry Magic's resistor networks and every capacitor of Magic's "
             "capacitance pass; VDD and VSS are one node each.",
             f".subckt {cell} {' '.join(ports)}"]
    for words in resistive.devices:
        count = len(device_nodes(words))
        converted = [words[0]] + [spice_node(word) for word in words[1:count + 1]]
        lines.append(" ".join(converted + words[count + 1:]))
    for name, a, b, ohms in resistive.resistors:
        lines.append(f"{name} {spice_node(a)} {spice_node(b)} {ohms:.6g}")
    for index, ((a, b), farads) in enumerate(sorted(placed.items())):
        lines.append(f"C{index} {spice_node(a)} {spice_node(b)} {farads:.6e}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="the netlist of Magic's resistance pass with the capacitance pass's capacitors")
    parser.add_argument("cell")
    parser.add_argument("folder", type=Path, help="where extract.tcl wrote its files")
    parser.add_argument("schematic", type=Path, help="the cell's SPICE, for the port order")
    parser.add_argument("--source", default="the block's GDS")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        resistive = read_subckt(args.folder / f"{args.cell}.r.spice", args.cell)
        capacitive = read_subckt(args.folder / f"{args.cell}.c.spice", args.cell)
        rnodes = read_rnodes(args.folder / f"{args.cell}.res.ext")
        check_nets(resistive, capacitive)
        ports = schematic_ports(args.schematic, args.cell)
        placed = spread_capacitors(resistive, capacitive, rnodes)
        text = write_netlist(args.cell, ports, resistive, placed, args.source)
    except PexError as error:
        print(f"pex: {args.cell}: {error}", file=sys.stderr)
        return 1
    temporary = args.out.with_name(args.out.name + ".part")
    temporary.write_text(text)
    temporary.replace(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
