from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import device_table, post, wrdata
from crustchar.post import PostError
from crustchar.wrdata import NUMBER, crossing_s

FILE_NAME = "wl.txt"
NAMES = ("time", "in_v", "wl_v", "wl_a")
VOLTAGES = ("in_v", "wl_v")
LOW_FRACTION, HIGH_FRACTION = 0.1, 0.9
# the 10 % to 90 % rise of an RC line is ln 9 = 2.2 RC
RC_FACTOR = math.log(9)
DRIVER_CELL = "cc_wl_driver"
DRIVER_OUTPUT = "WL"
DEFAULT_DRIVER = Path(__file__).resolve().parents[2] / "views" / "spice" / f"{DRIVER_CELL}.spice"
PULL_UP_MODEL = "sky130_fd_pr__pfet_01v8"
KIT_MODELS = ("sky130_fd_pr__nfet_01v8", PULL_UP_MODEL)
# the table holds for a supply this close to its own
TABLE_SUPPLY_TOLERANCE_V = 1e-3

EXIT_NO_EDGE = 3


class WlError(PostError):
    pass


class NoEdge(WlError):
    exit_status = EXIT_NO_EDGE


@dataclass(frozen=True)
class PullUp:
    width_um: float
    length_um: float
    devices: int


@dataclass(frozen=True)
class Edges:
    rise_ns: float
    fall_ns: float
    delay_ns: float
    cap_ff: float


def spice_lines(path: Path) -> list[tuple[int, str]]:
    """The file's lines with continuations joined and comments dropped, each with the number
    of its first line."""
    lines: list[tuple[int, str]] = []
    text = path.read_text(encoding="ascii", errors="replace")
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WlError(f"{path}:{number}: a continuation with no line before it")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {stripped[1:]}")
            continue
        lines.append((number, stripped))
    return lines


def subcircuits(path: Path) -> dict[str, tuple[list[str], list[tuple[int, list[str]]]]]:
    """Each .subckt of the file by lower-case name: its ports and its instance lines."""
    found: dict[str, tuple[list[str], list[tuple[int, list[str]]]]] = {}
    current = None
    for number, line in spice_lines(path):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None or len(fields) < 2:
                raise WlError(f"{path}:{number}: a .subckt inside another or without a name")
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            if current is None:
                raise WlError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None:
            if not fields[0].startswith("x"):
                raise WlError(f"{path}:{number}: {fields[0]!r} is neither a kit device nor a "
                              f"subcircuit instance")
            found[current][1].append((number, fields))
    if current is not None:
        raise WlError(f"{path}: .subckt {current} has no .ends")
    return found


def pull_up(path: Path, cell: str = DRIVER_CELL, output: str = DRIVER_OUTPUT) -> PullUp:
    """The pfets whose drain or source is the cell's output, through every level of the
    file's hierarchy: their total width and their one length."""
    path = Path(path)
    if not path.is_file():
        raise WlError(f"{path}: missing")
    cells = subcircuits(path)
    if cell.lower() not in cells:
        raise WlError(f"{path}: no .subckt {cell}")
    ports, _ = cells[cell.lower()]
    if output.lower() not in ports:
        raise WlError(f"{path}: {cell} has no port {output}")
    widths: list[float] = []
    lengths: set[float] = set()

    def walk(name: str, nets: dict[str, str], prefix: str, depth: int) -> None:
        if depth > len(cells):
            raise WlError(f"{path}: {cell} instantiates itself")
        for number, fields in cells[name][1]:
            where = f"{path}:{number}"
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            model = positional[-1]
            terminals = [nets.get(net, f"{prefix}{net}") for net in positional[:-1]]
            if model in KIT_MODELS:
                if len(terminals) != 4 or set(parameters) != {"w", "l"}:
                    raise WlError(f"{where}: a kit device needs four nets and w and l alone, "
                                  f"read {' '.join(fields)[:80]!r}")
                values = {}
                for key, text in parameters.items():
                    if not NUMBER.fullmatch(text) or not float(text) > 0:
                        raise WlError(f"{where}: {key}={text} is not a positive width in um")
                    values[key] = float(text)
                drain, _, source, _ = terminals
                if model == PULL_UP_MODEL and output.lower() in (drain, source):
                    widths.append(values["w"])
                    lengths.add(values["l"])
            elif model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(terminals) or parameters:
                    raise WlError(f"{where}: {model} takes {len(child_ports)} nets and no "
                                  f"parameter, read {' '.join(fields)[:80]!r}")
                walk(model, dict(zip(child_ports, terminals)), f"{prefix}{fields[0]}.",
                     depth + 1)
            else:
                raise WlError(f"{where}: {model!r} is neither a kit device nor a subcircuit of "
                              f"the file")

    walk(cell.lower(), {port: port for port in ports}, "", 0)
    if not widths:
        raise WlError(f"{path}: no pfet of {cell} has its drain or source on {output}")
    if len(lengths) != 1:
        raise WlError(f"{path}: the pull-up of {cell} has lengths "
                      f"{', '.join(f'{length:g}' for length in sorted(lengths))} um, not one")
    return PullUp(sum(widths), lengths.pop(), len(widths))


def read_curves(path: Path, vdd_v: float) -> dict[str, np.ndarray]:
    try:
        curves = wrdata.read_named(path, vdd_v, NAMES, VOLTAGES)
        wrdata.check_time_rises(path, curves["time"])
    except wrdata.WrdataError as error:
        raise WlError(str(error)) from None
    return curves


def measure(path: Path, vdd_v: float) -> Edges:
    curves = read_curves(path, vdd_v)
    time_s, in_v, wl_v = curves["time"], curves["in_v"], curves["wl_v"]
    low_v, half_v, high_v = LOW_FRACTION * vdd_v, vdd_v / 2, HIGH_FRACTION * vdd_v

    # one pulse on IN
    if not in_v[0] < low_v:
        raise WlError(f"{path}:2: IN starts at {in_v[0]:g} V, not low")
    above = in_v > half_v
    turns = np.nonzero(np.diff(above))[0]
    if turns.size != 2:
        raise WlError(f"{path}: IN crosses VDD/2 ({half_v:g} V) {turns.size} times, not once up "
                      f"and once down")
    if not in_v[turns[0] + 1:turns[1] + 1].max() >= high_v or not in_v[-1] < low_v:
        raise WlError(f"{path}: IN does not reach {HIGH_FRACTION:g} x VDD between its crossings "
                      f"and end under {LOW_FRACTION:g} x VDD")
    # the first sample of each edge, where IN has left its rail by a tenth of the supply
    rise_start = int(np.nonzero(in_v >= low_v)[0][0])
    fall_start = int(np.nonzero(in_v[:turns[1] + 1] >= high_v)[0][-1]) + 1
    in_rise_s = crossing_s(time_s, in_v, half_v, True)
    in_fall_s = crossing_s(time_s, in_v, half_v, False, int(turns[0]) + 1)

    # rising edge
    before = rise_start - 1
    if not wl_v[before] < low_v:
        raise NoEdge(f"{path}:{before + 2}: WL is {wl_v[before]:g} V as IN rises, not under "
                     f"{LOW_FRACTION:g} x VDD")
    rise = [crossing_s(time_s, wl_v, level, True, rise_start) for level in
            (low_v, half_v, high_v)]
    if rise[2] is None or rise[2] >= time_s[fall_start]:
        raise NoEdge(f"{path}: WL does not rise to {HIGH_FRACTION:g} x VDD before IN falls "
                     f"(highest {wl_v[rise_start:fall_start].max():g} V)")
    if not rise[1] > in_rise_s:
        raise NoEdge(f"{path}: WL crosses VDD/2 at {rise[1] * 1e9:g} ns, not after IN does at "
                     f"{in_rise_s * 1e9:g} ns")

    # falling edge
    before = fall_start - 1
    if not wl_v[before] > high_v:
        raise NoEdge(f"{path}:{before + 2}: WL is {wl_v[before]:g} V as IN falls, not over "
                     f"{HIGH_FRACTION:g} x VDD")
    fall = [crossing_s(time_s, wl_v, level, False, fall_start) for level in (high_v, low_v)]
    if fall[1] is None:
        raise NoEdge(f"{path}: WL does not fall to {LOW_FRACTION:g} x VDD after IN falls "
                     f"(lowest {wl_v[fall_start:].min():g} V)")
    if not fall[0] > in_fall_s:
        raise NoEdge(f"{path}: WL falls through {HIGH_FRACTION:g} x VDD at "
                     f"{fall[0] * 1e9:g} ns, before IN crosses VDD/2 at {in_fall_s * 1e9:g} ns")

    # charge over swing from the settled low to the settled high
    span = slice(rise_start - 1, fall_start)
    charge_c = float(np.trapezoid(curves["wl_a"][span], time_s[span]))
    swing_v = float(wl_v[fall_start - 1] - wl_v[rise_start - 1])
    cap_f = charge_c / swing_v
    if not cap_f > 0:
        raise WlError(f"{path}: the line takes {charge_c:g} C over a {swing_v:g} V rise, so "
                      f"wl_a is not the current into it")
    return Edges((rise[2] - rise[0]) * 1e9, (fall[1] - fall[0]) * 1e9,
                 (rise[1] - in_rise_s) * 1e9, cap_f * 1e15)


def process_corner(option: str | None) -> str:
    """--process, else $SIGNOFF_PROCESS."""
    process = option if option is not None else os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise WlError("no process corner: give --process or set SIGNOFF_PROCESS")
    return process


def pull_up_current_ua_per_um(table: dict, process: str, length_um: float,
                              vdd_v: float) -> float | None:
    """The table's pfet Idsat at the process, or None where the table does not hold at this
    supply."""
    meta = table.get("meta", {})
    if process not in table or "pfet_idsat_ua_per_um" not in table[process]:
        raise WlError(f"the device table has no pfet_idsat_ua_per_um for process {process!r}")
    if not math.isclose(length_um, meta.get("l_um", math.nan), abs_tol=1e-9):
        raise WlError(f"the pull-up's length is {length_um:g} um and the device table's "
                      f"{meta.get('l_um')} um")
    if abs(vdd_v - meta.get("vdd_v", math.nan)) > TABLE_SUPPLY_TOLERANCE_V:
        return None
    return float(table[process]["pfet_idsat_ua_per_um"])


def figure_lines(edges: Edges, pull: PullUp, idsat_ua_per_um: float | None,
                 vdd_v: float) -> tuple[list[str], list[str]]:
    lines = [
        f"rise_ns = {edges.rise_ns:.4f}",
        f"fall_ns = {edges.fall_ns:.4f}",
        f"delay_ns = {edges.delay_ns:.4f}",
        f"cap_ff = {edges.cap_ff:.3f}",
        f"pull_up_um = {pull.width_um:.3f}",
    ]
    if idsat_ua_per_um is None:
        return lines, [f"the device table holds at its own supply, not {vdd_v:g} V, so no "
                       f"estimate is printed"]
    resistance_ohm = vdd_v / (idsat_ua_per_um * 1e-6 * pull.width_um)
    estimate_ns = RC_FACTOR * resistance_ohm * edges.cap_ff * 1e-15 * 1e9
    lines += [
        f"pull_up_ohm = {resistance_ohm:.1f}",
        f"estimate_ns = {estimate_ns:.4f}",
        f"estimate_ratio = {edges.rise_ns / estimate_ns:.3f}",
    ]
    return lines, []


def add_arguments(parser) -> None:
    parser.add_argument("--process", default=None,
                        help="process corner of the device table (default: $SIGNOFF_PROCESS)")
    parser.add_argument("--driver", type=Path, default=DEFAULT_DRIVER,
                        help=f"SPICE file holding {DRIVER_CELL} (default: {DEFAULT_DRIVER})")


def run(folder: Path, vdd_v: float, arguments) -> tuple[list[str], list[str]]:
    edges = measure(Path(folder) / FILE_NAME, vdd_v)
    process = process_corner(arguments.process)
    pull = pull_up(arguments.driver)
    table = device_table.read_table(device_table.DEFAULT_TABLE)
    idsat = pull_up_current_ua_per_um(table, process, pull.length_um, vdd_v)
    return figure_lines(edges, pull, idsat, vdd_v)


EPILOG = f"""\
reads FOLDER/{FILE_NAME}, written by wrdata with wr_vecnames and wr_singlescale, its first
line naming the columns {' '.join(NAMES)}:
  in_v    the driver's input, one pulse from 0 to VDD and back (V)
  wl_v    the word line at the driven end (V)
  wl_a    the current from the driver into the line (A)
and the pull-up of {DRIVER_CELL} (the pfets with drain or source on {DRIVER_OUTPUT}) from the
--driver file, with its Idsat from the device table at the process.

printed:
  rise_ns          WL from {LOW_FRACTION:g} to {HIGH_FRACTION:g} x VDD after IN rises
  fall_ns          WL from {HIGH_FRACTION:g} to {LOW_FRACTION:g} x VDD after IN falls
  delay_ns         IN rising through VDD/2 to WL rising through VDD/2
  cap_ff           the line's charge over its swing, from WL settled low to WL settled high
  pull_up_um       the pull-up's total width
  pull_up_ohm      VDD / (Idsat per um x pull_up_um)
  estimate_ns      {RC_FACTOR:.3f} x pull_up_ohm x cap_ff
  estimate_ratio   rise_ns / estimate_ns
The last three are left out, with a note, at a supply other than the table's.

exit status:
  0   figures printed
  1   no figure: no folder, supply or process, a missing file, other column names, a garbled
      or non-finite line, a voltage more than {wrdata.RAIL_MARGIN_V:g} V past the rails, time
      not rising, IN not one pulse from low, a line charge that is not positive, or a driver
      file without the pull-up
  2   bad arguments
  3   no figure: WL not low as IN rises or not high as IN falls, not reaching
      {HIGH_FRACTION:g} x VDD before IN falls or {LOW_FRACTION:g} x VDD after it, or moving
      before IN does
"""


def main(argv=None) -> int:
    return post.main(
        "wl",
        "Word-line rise, fall and delay of the wl bench, with the line's capacitance and the\n"
        "rise it predicts from the driver's pull-up.",
        EPILOG, FILE_NAME, run, argv, add_arguments)


if __name__ == "__main__":
    sys.exit(main())
