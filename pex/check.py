#!/usr/bin/env python3
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from assemble import (PexError, Subckt, device_nodes, logical_lines, read_subckt,
                      schematic_ports, value)

SUPPLIES = ("VDD", "VSS")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
MIN_SIGNAL_RESISTORS = 1000
CAP_TOLERANCE = 0.05
# the project's netlist writes a net's other nodes as NET__SUFFIX; signoff's writes them as
# NET__MAGICNAME with Magic's own node name inside, which pairs the two by name
PROJECT_SEPARATOR = "__"
SIGNOFF_MAGIC_NAME = re.compile(r"__(a_n?\d+_n?\d+)[tn]\d+$")


@dataclass(frozen=True)
class Device:
    nodes: tuple[str, ...]
    model: str
    size: tuple[float, ...]


def parameters(words: list[str]) -> dict[str, str]:
    return dict(word.split("=", 1) for word in words if "=" in word)


def size(text: str) -> float:
    return round(value(text, "a device size"), 12)


def devices(subckt: Subckt) -> list[Device]:
    found = []
    for words in subckt.devices:
        nodes = device_nodes(words)
        plain = [word for word in words[1:] if "=" not in word]
        given = parameters(words)
        found.append(Device(tuple(nodes), plain[-1],
                            tuple(size(given.get(key, "1")) for key in ("w", "l", "nf", "m"))))
    return found


def schematic_devices(path: Path, cell: str) -> int:
    """Kit devices in cell, counted through every level of the schematic's subcircuits."""
    bodies: dict[str, list[list[str]]] = {}
    current: list[list[str]] | None = None
    for number, line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            current.append(words)
    if cell not in bodies:
        raise PexError(f"{path}: no subcircuit {cell}")

    counted: dict[str, int] = {}

    def count(name: str, depth: int) -> int:
        if name in counted:
            return counted[name]
        if depth > len(bodies):
            raise PexError(f"{path}: subcircuit {name} instantiates itself")
        total = 0
        for words in bodies[name]:
            model = [word for word in words[1:] if "=" not in word][-1]
            if KIT_DEVICE.match(model):
                total += 1
            elif model in bodies:
                total += count(model, depth + 1)
            else:
                raise PexError(f"{path}: {words[0]} in {name} is a {model}, neither a kit "
                               f"device nor a subcircuit of the file")
        counted[name] = total
        return total

    return count(cell, 0)


def project_net(node: str) -> str:
    return node.split(PROJECT_SEPARATOR, 1)[0]


def signoff_net(node: str) -> str:
    return node.split("__", 1)[0]


def net_capacitance(subckt: Subckt, net_of) -> dict[str, float]:
    totals: dict[str, float] = defaultdict(float)
    for a, b, farads in subckt.capacitors:
        a_net, b_net = net_of(a), net_of(b)
        if a_net != b_net:
            totals[a_net] += farads
            totals[b_net] += farads
    return totals


def split_networks(subckt: Subckt) -> dict[str, list[set[str]]]:
    """Nets whose nodes do not all join through the net's own resistors, with the pieces."""
    nodes: dict[str, set[str]] = defaultdict(set)
    for words in subckt.devices:
        for node in device_nodes(words):
            nodes[project_net(node)].add(node)
    for a, b, _ in subckt.capacitors:
        nodes[project_net(a)].add(a)
        nodes[project_net(b)].add(b)
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for _, a, b, _ in subckt.resistors:
        nodes[project_net(a)].add(a)
        nodes[project_net(b)].add(b)
        if project_net(a) == project_net(b):
            parent[root(a)] = root(b)
    split = {}
    for net, members in nodes.items():
        pieces: dict[str, set[str]] = defaultdict(set)
        for node in members:
            pieces[root(node)].add(node)
        if len(pieces) > 1:
            split[net] = sorted(pieces.values(), key=lambda piece: (-len(piece), sorted(piece)))
    return split


def pair_nets(ours: Subckt, theirs: Subckt) -> dict[str, str]:
    """Our net for each of signoff's, through the devices, which Magic writes in the same order
    from the same layout; every pair must agree with the names where both carry one."""
    our_devices, their_devices = devices(ours), devices(theirs)
    if len(our_devices) != len(their_devices):
        raise PexError(f"the project's netlist has {len(our_devices)} devices and signoff's "
                       f"{len(their_devices)}")
    pairs: dict[str, str] = {}
    back: dict[str, str] = {}
    for index, (mine, other) in enumerate(zip(our_devices, their_devices)):
        if (mine.model, mine.size, len(mine.nodes)) != (other.model, other.size,
                                                       len(other.nodes)):
            raise PexError(f"device {index} differs between the netlists ({mine.model} "
                           f"{mine.size} and {other.model} {other.size}): they cannot be paired")
        for our_node, their_node in zip(mine.nodes, other.nodes):
            our_net, their_net = project_net(our_node), signoff_net(their_node)
            if pairs.setdefault(their_net, our_net) != our_net or \
                    back.setdefault(our_net, their_net) != their_net:
                raise PexError(f"device {index} joins {our_net} to {their_net}, which is "
                               f"paired with {pairs[their_net]} (and {our_net} with "
                               f"{back[our_net]})")
    for node in {n for words in theirs.devices for n in device_nodes(words)} | \
            {n for a, b, _ in theirs.capacitors for n in (a, b)}:
        match = SIGNOFF_MAGIC_NAME.search(node)
        net = signoff_net(node)
        if match and net in pairs and pairs[net] != match.group(1):
            raise PexError(f"signoff's {node} is Magic's {match.group(1)}, but the devices "
                           f"pair {net} with {pairs[net]}")
    for port in ours.ports:
        if back.get(port, port) != port or pairs.get(port, port) != port:
            raise PexError(f"port {port} is paired with signoff's {back.get(port)}")
    return pairs


def check(netlist: Path, schematic: Path, reference: Path, cell: str,
          min_resistors: int = MIN_SIGNAL_RESISTORS,
          tolerance: float = CAP_TOLERANCE) -> tuple[list[str], tuple[float, str]]:
    """Findings that fail the project's netlist, empty when it passes, and the largest
    difference of a signal net's capacitance from signoff's with that net."""
    ours = read_subckt(netlist, cell)
    ports = schematic_ports(schematic, cell)
    problems = []

    missing = [port for port in ports if port not in ours.ports]
    extra = [port for port in ours.ports if port not in ports]
    if missing or extra:
        problems.append(f"ports missing {missing}, extra {extra}")

    wanted = schematic_devices(schematic, cell)
    if len(ours.devices) != wanted:
        problems.append(f"{len(ours.devices)} devices, the schematic has {wanted}")

    on_supply = [name for name, a, b, _ in ours.resistors
                 if {project_net(a), project_net(b)} & set(SUPPLIES)]
    if on_supply:
        problems.append(f"{len(on_supply)} resistors on VDD or VSS, first {on_supply[0]}")
    signal = len(ours.resistors) - len(on_supply)
    if signal <= min_resistors:
        problems.append(f"{signal} resistors on the signal nets, more than {min_resistors} "
                        f"needed")

    negative = [(a, b) for a, b, farads in ours.capacitors if farads < 0]
    if negative:
        problems.append(f"{len(negative)} negative capacitors, first between {negative[0][0]} "
                        f"and {negative[0][1]}")
    for net, pieces in sorted(split_networks(ours).items()):
        problems.append(f"net {net} falls into {len(pieces)} pieces through its resistors, "
                        f"one holding {sorted(pieces[-1])[0]}")

    theirs = read_subckt(reference, cell)
    pairs = pair_nets(ours, theirs)
    our_caps = net_capacitance(ours, project_net)
    their_caps = net_capacitance(theirs, signoff_net)
    unpaired = sorted(net for net in their_caps if net not in pairs)
    if unpaired:
        problems.append(f"signoff's nets {unpaired[:5]} touch no device, so they cannot be "
                        f"paired")
    worst = (0.0, "")
    for their_net, our_net in sorted(pairs.items()):
        if our_net in SUPPLIES:
            continue
        mine, other = our_caps.get(our_net, 0.0), their_caps.get(their_net, 0.0)
        if other == 0:
            if mine != 0:
                problems.append(f"net {our_net} has {mine * 1e15:.4g} fF and signoff's "
                                f"{their_net} none")
            continue
        difference = mine / other - 1
        if abs(difference) > abs(worst[0]):
            worst = (difference, our_net)
        if abs(difference) > tolerance:
            problems.append(f"net {our_net} has {mine * 1e15:.4g} fF, signoff's {their_net} "
                            f"{other * 1e15:.4g} fF: more than {tolerance:.0%} apart")
    return problems, worst


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="holds the project's extraction against the schematic and signoff's")
    parser.add_argument("cell")
    parser.add_argument("netlist", type=Path, help="the project's extracted netlist")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("reference", type=Path, help="signoff's rc netlist of the same cell")
    parser.add_argument("--min-resistors", type=int, default=MIN_SIGNAL_RESISTORS)
    args = parser.parse_args(argv)
    try:
        problems, worst = check(args.netlist, args.schematic, args.reference, args.cell,
                                args.min_resistors)
    except PexError as error:
        print(f"{args.cell}: {error}")
        return 1
    if problems:
        for problem in problems:
            print(f"{args.cell}: {problem}")
        return 1
    ours = read_subckt(args.netlist, args.cell)
    print(f"{args.cell}: pass ({len(ours.devices)} devices, {len(ours.resistors)} resistors, "
          f"{len(ours.capacitors)} capacitors, signal net capacitance within "
          f"{worst[0]:+.2e} of signoff's, largest on {worst[1] or 'no net'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
