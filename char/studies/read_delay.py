from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, fields
from pathlib import Path

from crustchar import device_table as dt
from crustchar.wrdata import parse_number

ROOT = Path(__file__).resolve().parents[2]
BLOCK = "cc_sram8x8"
DEFAULT_NETLIST = ROOT / "build" / "pex" / f"{BLOCK}.spice"
DEFAULT_REPORT = Path(__file__).resolve().parent / "read_delay.md"
MODULE = "studies.read_delay"
COMMAND = f"python3 -m {MODULE}"

COLUMNS = 8
CORNER = "ss"
VDD_V = 1.8
# the rbl_estimate row's bounds
RATIO_LOW = 0.8
RATIO_HIGH = 2.4
EXIT_OUTSIDE = 3

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SENSE_WIDTHS_UM = {NFET: 0.42, PFET: 2.0}
KEEPER_W_UM = 0.42
KEEPER_L_UM = 0.85
NODE_SEPARATOR = "__"
WIDTH_TOLERANCE_UM = 1e-6

EPS0_F_PER_M = 8.8541878128e-12
MODEL_CARD = Path("libs.tech") / "combined" / "continuous" / "models_fet.spice"

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*",
                   re.IGNORECASE)
CARD_PARAMETER = re.compile(r"\b(toxe|epsrox)\s*=\s*(\S+)", re.IGNORECASE)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Given:
    value: float
    source: str


DRIVER = Given(0.1404, "wl.delay_ns at ss, the wl bench on the extracted cc_wl_driver into a "
                       "16-cell row of the extracted cc_array16x16, `signoff run` at 13e22a3 "
                       "(doc/datasheet.md, Timing)")
THRESHOLD = Given(0.9295, "the sense threshold at ss on the extracted cc_col16, keeper bench "
                          "(doc/datasheet.md, Periphery cells)")
READ = Given(81.465, "rbl.read_ua at ss, the read stack of the extracted cc_col16 with RBL held "
                     "at VDD (doc/datasheet.md, Read timing)")
COLUMN_CAP = Given(17.755, "rbl.cap_ff at ss on the extracted cc_col16 (doc/datasheet.md, "
                           "Read timing)")
COLUMN_WIRE = Given(8.797, "RBL's capacitors summed in build/extracted/cc_col16.spice, from "
                           "`signoff extract signoff/sram8t.toml cc_col16`")
LOAD = Given(2.0, "`cdoutj` on each DOUT in benches/pattern.sp")


@dataclass(frozen=True)
class Oxide:
    toxe_m: float
    epsrox: float
    source: str

    @property
    def cox_ff_per_um2(self) -> float:
        # 1 F/m2 is 1e3 fF/um2
        return self.epsrox * EPS0_F_PER_M / self.toxe_m * 1e3


# for a machine without the kit, the numbers its cards give where it is installed
KIT_OXIDE = Oxide(4.23e-9, 3.9, f"the kit's {MODEL_CARD} not found, so the value of every {PFET} "
                                f"card in it, held in the script")


@dataclass(frozen=True)
class Inputs:
    driver_ns: float
    threshold_v: float
    read_ua: float
    column_cap_ff: float
    column_wire_ff: float
    load_ff: float
    keeper_gate_ff: float
    pfet_ua_per_um: float
    vdd_v: float = VDD_V
    sense_pfet_um: float = SENSE_WIDTHS_UM[PFET]

    @property
    def rbl_devices_ff(self) -> float:
        return self.column_cap_ff - self.column_wire_ff

    def check(self) -> Inputs:
        for field in fields(self):
            positive(field.name, getattr(self, field.name))
        positive("column_cap_ff - column_wire_ff", self.rbl_devices_ff)
        positive("vdd_v - threshold_v", self.vdd_v - self.threshold_v)
        return self


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    width_um: float


@dataclass(frozen=True)
class Netlist:
    path: Path
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    wire_ff: dict[str, float]


@dataclass(frozen=True)
class Column:
    index: int
    rbl_net: str
    rbl_wire_ff: float
    dout_wire_ff: float


@dataclass(frozen=True)
class Figure:
    column: Column
    rbl_cap_ff: float
    dout_cap_ff: float
    driver_ns: float
    rbl_ns: float
    sense_ns: float

    @property
    def hand_ns(self) -> float:
        return self.driver_ns + self.rbl_ns + self.sense_ns


@dataclass(frozen=True)
class Comparison:
    figures: tuple[Figure, ...]
    measured_ns: float
    run: str

    @property
    def worst(self) -> Figure:
        return max(self.figures, key=hand_ns)

    @property
    def ratio(self) -> float:
        return self.measured_ns / self.worst.hand_ns

    @property
    def inside(self) -> bool:
        return within(self.ratio)


def hand_ns(figure: Figure) -> float:
    return figure.hand_ns


def within(ratio: float) -> bool:
    return RATIO_LOW <= ratio <= RATIO_HIGH


def positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} = {value!r} is not a positive number")
    return float(value)


def spice_value(text: str, where: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise StudyError(f"{where}: {text!r} is not a value")
    value = float(match.group(1)) * SCALES[(match.group(2) or "").lower()]
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not finite")
    return value


def net_of(node: str) -> str:
    return node.rpartition(NODE_SEPARATOR)[0] if NODE_SEPARATOR in node else node


def logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def read_netlist(path: Path) -> Netlist:
    """The block's ports, its kit fets and every net's wire capacitance in fF."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: missing, `make views` builds it")
    ports = None
    devices = []
    wire_ff: dict[str, float] = defaultdict(float)
    inside = False
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt" and len(words) > 1 and words[1] == BLOCK:
            inside = True
            ports = tuple(word for word in words[2:] if "=" not in word)
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("c"):
            if len(words) < 4:
                raise StudyError(f"{where}: a capacitor needs two nodes and a value")
            first, second = net_of(words[1]), net_of(words[2])
            # a capacitor within one net's resistor network is not load on it
            if first != second:
                farads = spice_value(words[3], where)
                wire_ff[first] += farads * 1e15
                wire_ff[second] += farads * 1e15
        elif head.startswith("x"):
            plain = [word for word in words if "=" not in word]
            if plain[-1] not in SENSE_WIDTHS_UM:
                continue
            if len(plain) != 6:
                raise StudyError(f"{where}: {plain[-1]} with {len(plain) - 2} nodes, not 4")
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in parameters:
                raise StudyError(f"{where}: {words[0]} has no w")
            devices.append(Device(words[0], tuple(plain[1:5]), plain[-1],
                                  spice_value(parameters["w"], where)))
    if ports is None:
        raise StudyError(f"{path}: no subcircuit {BLOCK}")
    return Netlist(path, ports, tuple(devices), dict(wire_ff))


def sense_gate(netlist: Netlist, index: int) -> str:
    """The gate net of column index's sense inverter, which is that column's RBL."""
    dout = f"DOUT{index}"
    if dout not in netlist.ports:
        raise StudyError(f"{netlist.path}: {BLOCK} has no port {dout}")
    found: dict[str, list[tuple[str, str]]] = {NFET: [], PFET: []}
    for device in netlist.devices:
        drain, gate, source, _ = (net_of(node) for node in device.nodes)
        # Magic writes the diffusions in either order, so DOUT may be drain or source
        if dout in (drain, source) and gate != dout and \
                abs(device.width_um - SENSE_WIDTHS_UM[device.model]) <= WIDTH_TOLERANCE_UM:
            found[device.model].append((device.name, gate))
    if not found[NFET] or not found[PFET]:
        raise StudyError(f"{netlist.path}: no sense inverter on {dout}, an {NFET} of "
                         f"w={SENSE_WIDTHS_UM[NFET]:g} and a {PFET} of "
                         f"w={SENSE_WIDTHS_UM[PFET]:g} each with a diffusion on it")
    devices = found[NFET] + found[PFET]
    gates = {gate for _, gate in devices}
    if len(devices) > 2 or len(gates) > 1:
        named = ", ".join(f"{name} (gate {gate})" for name, gate in devices)
        raise StudyError(f"{netlist.path}: the sense devices on {dout} are not one inverter: "
                         f"{named}")
    return gates.pop()


def wire(netlist: Netlist, net: str) -> float:
    return positive(f"{net}'s wire capacitance (fF) in {netlist.path.name}",
                    netlist.wire_ff.get(net, 0.0))


def columns(netlist: Netlist) -> list[Column]:
    found = []
    for index in range(COLUMNS):
        rbl_net = sense_gate(netlist, index)
        found.append(Column(index, rbl_net, wire(netlist, rbl_net),
                            wire(netlist, f"DOUT{index}")))
    return found


def read_oxide(pdk_root: Path | None, pdk: str) -> Oxide:
    """toxe and epsrox of the kit's pfet_01v8, the same in every card of the subcircuit."""
    path = None if pdk_root is None else Path(pdk_root) / pdk / MODEL_CARD
    if path is None or not path.is_file():
        return KIT_OXIDE
    values: dict[str, set[float]] = {"toxe": set(), "epsrox": set()}
    inside = False
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == PFET
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            for name, text in CARD_PARAMETER.findall(line):
                values[name.lower()].add(spice_value(text, f"{path}:{number}"))
    for name, found in values.items():
        if len(found) != 1:
            raise StudyError(f"{path}: {PFET} gives {name} {sorted(found) or 'nowhere'}, not "
                             f"one value")
    toxe_m, epsrox = values["toxe"].pop(), values["epsrox"].pop()
    positive(f"{path}: {PFET} toxe", toxe_m)
    positive(f"{path}: {PFET} epsrox", epsrox)
    return Oxide(toxe_m, epsrox, f"{PFET}'s cards in $PDK_ROOT/{pdk}/{MODEL_CARD}")


def read_pfet_current(path: Path) -> float:
    key = "pfet_idsat_ua_per_um"
    try:
        value = dt.read_table(path)[CORNER][key]
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    except KeyError:
        raise StudyError(f"{path}: no [{CORNER}] {key}") from None
    return positive(f"{path}: [{CORNER}] {key}", value)


def keeper_gate_ff(oxide: Oxide) -> float:
    return oxide.cox_ff_per_um2 * KEEPER_W_UM * KEEPER_L_UM


def project_inputs(oxide: Oxide, pfet_ua_per_um: float) -> Inputs:
    return Inputs(DRIVER.value, THRESHOLD.value, READ.value, COLUMN_CAP.value,
                  COLUMN_WIRE.value, LOAD.value, keeper_gate_ff(oxide), pfet_ua_per_um).check()


def figure(column: Column, inputs: Inputs) -> Figure:
    rbl_cap_ff = column.rbl_wire_ff + inputs.rbl_devices_ff
    dout_cap_ff = column.dout_wire_ff + inputs.load_ff + inputs.keeper_gate_ff
    # fF times V over uA is ns
    rbl_ns = rbl_cap_ff * (inputs.vdd_v - inputs.threshold_v) / inputs.read_ua
    sense_ns = dout_cap_ff * (inputs.vdd_v / 2) / (inputs.pfet_ua_per_um * inputs.sense_pfet_um)
    return Figure(column, rbl_cap_ff, dout_cap_ff, inputs.driver_ns, rbl_ns, sense_ns)


def compare(netlist: Netlist, inputs: Inputs, measured_ns: float, run: str) -> Comparison:
    inputs.check()
    figures = tuple(figure(column, inputs) for column in columns(netlist))
    return Comparison(figures, positive("measured read_ns", measured_ns), run)


def scaled_ratios(comparison: Comparison) -> list[tuple[str, float, float]]:
    """The ratio with each term of the worst column, and the measured delay, doubled and
    halved."""
    worst = comparison.worst
    rows = []
    for name, term_ns in (("t_driver", worst.driver_ns),
                          ("t_rbl, through C_rbl or I_read", worst.rbl_ns),
                          ("t_sense, through C_dout or I_p", worst.sense_ns)):
        rows.append((name, comparison.measured_ns / (worst.hand_ns + term_ns),
                     comparison.measured_ns / (worst.hand_ns - term_ns / 2)))
    rows.append(("the measured read_ns", 2 * comparison.ratio, comparison.ratio / 2))
    return rows


def listed(names: list[str], word: str) -> str:
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} {word} {names[-1]}"


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def inputs_table(inputs: Inputs, oxide: Oxide, table: Path) -> list[str]:
    rows = [
        ("VDD (V)", f"{inputs.vdd_v:g}", f"the supply at {CORNER}, as in the measured run"),
        ("V_M (V)", f"{inputs.threshold_v:g}", THRESHOLD.source),
        ("I_read (uA)", f"{inputs.read_ua:g}", READ.source),
        ("RBL capacitance of cc_col16 (fF)", f"{inputs.column_cap_ff:g}", COLUMN_CAP.source),
        ("RBL wire of cc_col16 (fF)", f"{inputs.column_wire_ff:g}", COLUMN_WIRE.source),
        ("devices on RBL (fF)", f"{inputs.rbl_devices_ff:.3f}", "the two above, the "
         "capacitance less the wire"),
        ("DOUT load (fF)", f"{inputs.load_ff:g}", LOAD.source),
        ("toxe (nm)", f"{oxide.toxe_m * 1e9:g}", oxide.source),
        ("epsrox", f"{oxide.epsrox:g}", "as toxe"),
        ("keeper gate (fF)", f"{inputs.keeper_gate_ff:.3f}",
         f"Cox x {KEEPER_W_UM:g} um x {KEEPER_L_UM:g} um, Cox = epsrox eps0 / toxe = "
         f"{oxide.cox_ff_per_um2:.3f} fF/um2"),
        ("I_p (uA/um)", f"{inputs.pfet_ua_per_um:g}",
         f"pfet_idsat_ua_per_um in [{CORNER}] of {shown(table)}"),
        ("W_p (um)", f"{inputs.sense_pfet_um:g}", "the sense inverter's pfet"),
    ]
    return ["| Input | Value | Source |", "|---|---|---|",
            *(f"| {name} | {value} | {source} |" for name, value, source in rows)]


def result_table(comparison: Comparison) -> list[str]:
    worst = comparison.worst
    rows = [
        ("t_driver (ns)", f"{worst.driver_ns:.4f}", DRIVER.source),
        ("t_rbl (ns)", f"{worst.rbl_ns:.4f}",
         f"C_rbl (VDD - V_M) / I_read, C_rbl = {worst.rbl_cap_ff:.3f} fF"),
        ("t_sense (ns)", f"{worst.sense_ns:.4f}",
         f"C_dout (VDD/2) / (I_p W_p), C_dout = {worst.dout_cap_ff:.3f} fF"),
        ("read_hand (ns)", f"{worst.hand_ns:.4f}",
         f"the sum, column {worst.column.index}, the largest of the block"),
        ("read_ns (ns)", f"{comparison.measured_ns:g}", f"measured, {comparison.run}"),
        ("read_ns / read_hand", f"{comparison.ratio:.3f}",
         f"{'inside' if comparison.inside else 'outside'} {RATIO_LOW:g} to {RATIO_HIGH:g}"),
    ]
    return ["| Figure | Value | Source |", "|---|---|---|",
            *(f"| {name} | {value} | {source} |" for name, value, source in rows)]


def report(comparison: Comparison, inputs: Inputs, oxide: Oxide, netlist: Path, table: Path,
           command: str) -> str:
    worst = comparison.worst
    lines = [
        f"Generated by `{COMMAND}` (run in char/) from {shown(netlist)}; do not edit.",
        "",
        "# Read delay against a hand figure",
        "",
        f"The pattern bench's `read_ns` on {BLOCK} is the latest time, over every read of a 1, "
        f"from RSEL rising through VDD/2 to DOUT rising through VDD/2. On that path the "
        f"word-line driver cc_wl_driver raises RWL, the row's read stack discharges RBL from its "
        f"precharged VDD, and the sense inverter raises DOUT once RBL passes its threshold. "
        f"The hand figure at {CORNER} and {inputs.vdd_v:g} V is the sum of three terms, "
        f"read_hand = t_driver + t_rbl + t_sense, taken for the column where it is largest.",
        "",
        "| Term | Formula |",
        "|---|---|",
        "| t_driver | the word-line driver's delay |",
        "| t_rbl | C_rbl (VDD - V_M) / I_read |",
        "| t_sense | C_dout (VDD/2) / (I_p W_p) |",
        "",
        "C_rbl is the wire capacitance of the column's RBL in the block's netlist plus the "
        "capacitance of the devices on RBL, which the 16-row column gives as its measured RBL "
        "capacitance less its wire. C_dout is DOUT's wire capacitance in the block's netlist, "
        "the deck's load and the keeper's gate. A net's wire capacitance is the sum of every "
        "capacitor with one end on the net, the node NET or NET__suffix, and the other end on "
        "another net. The RBL of column j is the gate net of its sense inverter, the "
        f"nfet of w={SENSE_WIDTHS_UM[NFET]:g} and the pfet of w={SENSE_WIDTHS_UM[PFET]:g} with "
        "a diffusion on DOUTj. Magic writes a device's two diffusions in either order, so "
        "either may be DOUTj.",
        "",
        "## Inputs",
        "",
        *inputs_table(inputs, oxide, table),
        "",
        "## Columns",
        "",
        "| Column | RBL net | RBL wire (fF) | DOUT wire (fF) | t_rbl (ns) | t_sense (ns) | "
        "read_hand (ns) |",
        "|---|---|---|---|---|---|---|",
        *(f"| {item.column.index} | `{item.column.rbl_net}` | {item.column.rbl_wire_ff:.3f} | "
          f"{item.column.dout_wire_ff:.3f} | {item.rbl_ns:.4f} | {item.sense_ns:.4f} | "
          f"{item.hand_ns:.4f} |" for item in comparison.figures),
        "",
        "## Result",
        "",
        *result_table(comparison),
        "",
        f"The bounds are those of the rbl_estimate row. The ratio sits over 1, since I_read is "
        f"the read stack's peak current, with RBL at VDD, and falls as RBL falls, I_p is the "
        f"pfet's current at full gate drive while the sense inverter's gate passes its "
        f"threshold slowly, C_dout leaves out the sense inverter's own drains, and the edges "
        f"of RSEL, RWL, RBL and DOUT add time of their own. Two inputs lean the other way. "
        f"t_driver comes from a write word line of 16 cells, two pass gates a cell, where the "
        f"block's RWL carries {COLUMNS} cells and one gate a cell, so it is an upper figure. "
        f"The devices on RBL come from the 16-row column, which has {16 - COLUMNS} more RA "
        f"drains than the block's column, so C_rbl is overstated by those junctions.",
        "",
        "## A factor of 2",
        "",
        f"The ratio for column {worst.column.index} with one term, or the measured delay, off "
        f"by a factor of 2.",
        "",
        "| Changed | doubled | halved |",
        "|---|---|---|",
    ]
    scaled = scaled_ratios(comparison)
    lines += [f"| {name} | {up:.3f} | {down:.3f} |" for name, up, down in scaled]
    caught = [name for name, up, down in scaled if not within(up) and not within(down)]
    missed = [(name.split(",")[0], within(up) and within(down)) for name, up, down in scaled
              if within(up) or within(down)]
    verdicts = []
    if caught:
        verdicts.append(f"The bounds catch a factor of 2 either way in "
                        f"{listed(caught, 'and')}.")
    if missed:
        ways = "either way" if all(both for _, both in missed) else "at least one way"
        verdicts.append(f"They miss one in {listed([name for name, _ in missed], 'or')} alone, "
                        f"{ways}, since each term is only part of the sum.")
    lines += ["", " ".join(verdicts)]
    lines += [
        "",
        "## Regenerating",
        "",
        f"    cd char && ../build/venv/bin/python -m {MODULE} {command}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    arguments_list = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description=f"The read delay of {BLOCK} at {CORNER}, {VDD_V:g} V by hand, "
                    f"t_driver + t_rbl + t_sense for the worst of its {COLUMNS} columns, "
                    f"against the pattern bench's read_ns. RBL's and DOUT's wire capacitance "
                    f"come from the block's extracted netlist, the pfet's current from the "
                    f"device table and the keeper's oxide from the kit's model card.",
        epilog=f"Exit status 0 when read_ns / read_hand lies from {RATIO_LOW:g} to "
               f"{RATIO_HIGH:g}, {EXIT_OUTSIDE} when it lies outside (the report is written), "
               f"1 with no report when the netlist is missing or holds no sense inverter on a "
               f"DOUT, or an input is not a positive number, 2 on bad arguments.")
    parser.add_argument("--measured-ns", required=True,
                        help=f"read_ns of the pattern bench at {CORNER}, {VDD_V:g} V")
    parser.add_argument("--run", required=True, help="the run that measured it, for the report")
    parser.add_argument("--netlist", type=Path, default=DEFAULT_NETLIST,
                        help=f"the block's extracted netlist (default build/pex/{BLOCK}.spice)")
    parser.add_argument("--table", type=Path, default=dt.DEFAULT_TABLE,
                        help="device table (default char/device_table.toml)")
    parser.add_argument("--report", type=Path, default=DEFAULT_REPORT,
                        help="report to write (default char/studies/read_delay.md)")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="kit root (default $PDK_ROOT)")
    parser.add_argument("--pdk", default="sky130A", help="kit variant (default %(default)s)")
    arguments = parser.parse_args(arguments_list)
    try:
        measured_ns = parse_number(arguments.measured_ns)
        if measured_ns is None:
            raise StudyError(f"--measured-ns {arguments.measured_ns!r} is not a positive number")
        if not arguments.run.strip():
            raise StudyError("--run names no run")
        oxide = read_oxide(arguments.pdk_root, arguments.pdk)
        inputs = project_inputs(oxide, read_pfet_current(arguments.table))
        comparison = compare(read_netlist(arguments.netlist), inputs, measured_ns, arguments.run)
    except StudyError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    command = shlex.join(arguments_list)
    arguments.report.write_text(report(comparison, inputs, oxide, arguments.netlist,
                                       arguments.table, command))
    print("\n".join(inputs_table(inputs, oxide, arguments.table)))
    print()
    print("\n".join(result_table(comparison)))
    if not comparison.inside:
        print(f"{COMMAND}: read_ns / read_hand = {comparison.ratio:.3f} lies outside "
              f"{RATIO_LOW:g} to {RATIO_HIGH:g}, see {arguments.report}", file=sys.stderr)
        return EXIT_OUTSIDE
    return 0


if __name__ == "__main__":
    sys.exit(main())
