from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

import numpy as np

from crustchar import device_table as dt
from crustchar import rbl
from studies import stepping

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "rbl.sp"
COLUMN = "cc_col16"
COLUMN_NETLIST = ROOT / "views" / "spice" / f"{COLUMN}.spice"
DEFAULT_REPORT = Path(__file__).resolve().parent / "rbl_margin.md"
DEFAULT_OUT = Path("/tmp/rbl_margin_runs")
COMMAND = "python3 -m studies.rbl_margin"

CELL = "cc_bit8t"
READ_STACK = ("XRD", "XRA")
WIDTH_UM = 0.42
LENGTH_UM = 0.15
CORNER = "ss"
# the wire that the schematic lacks, on the RBL of the bench's free and triangle columns
WIRE_CAP_F = 30e-15
WIRE_NETS = ("rbl_fall", "rbl_cap")
VDD_V = 1.8
TEMPERATURE_C = 27
# the rbl_fall row's limit
FALL_MAX_NS = 3.0
# W/L divided by each factor, halving first, then steps of 8 past 16 and wider ones past 64;
# 128 (19.2 um) is the bound
FACTORS = (1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 64, 96, 128)
# factors measured past the first failing one, to show the trend holds
BEYOND = 2


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    factor: int
    fall_ns: float | None = None
    read_ua: float | None = None
    dout_ns: float | None = None
    cap_ff: float | None = None
    estimate_ratio: float | None = None
    # highest RBL after RWL starts to rise, over VDD
    peak_mv: float | None = None
    # RBL stopped short of 200 mV down or DOUT never rose, so signoff would print no figure
    read_fails: bool = False
    reason: str = ""

    @property
    def length_um(self) -> float:
        return round(LENGTH_UM * self.factor, 6)

    @property
    def verdict(self) -> str:
        if self.read_fails:
            return "fail"
        if self.fall_ns is None:
            return "refused"
        return "pass" if self.fall_ns <= FALL_MAX_NS else "fail"


def length_text(length_um: float) -> str:
    return f"{length_um:g}"


def lengthened_netlist(text: str, length_um: float) -> str:
    """The cell's netlist with RD and RA at length_um and every other line unchanged."""
    lines = text.splitlines(keepends=True)
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in READ_STACK:
            lengths = [field for field in fields if field.startswith("l=")]
            widths = [field for field in fields if field.startswith("w=")]
            if len(lengths) != 1 or fields[0] in found:
                raise StudyError(f"{fields[0]}: one line with one l= expected, read {line!r}")
            if widths != [f"w={WIDTH_UM:g}"]:
                raise StudyError(f"{fields[0]}: w={WIDTH_UM:g} expected, read {line!r}")
            fields[fields.index(lengths[0])] = f"l={length_text(length_um)}"
            lines[index] = " ".join(fields) + "\n"
            found.append(fields[0])
    if sorted(found) != sorted(READ_STACK):
        raise StudyError(f"the netlist holds {sorted(found)}, not {sorted(READ_STACK)}")
    return "".join(lines)


def write_run(folder: Path, models: Path, length_um: float) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    # an older run's curves must not be read as this one's
    (folder / rbl.FILE_NAME).unlink(missing_ok=True)
    if not COLUMN_NETLIST.is_file():
        raise dt.BenchError(f"{COLUMN_NETLIST}: missing, the study needs the column's schematic")
    column = folder / f"{COLUMN}.spice"
    column.write_text(lengthened_netlist(COLUMN_NETLIST.read_text(), length_um))
    bench = BENCH.read_text().splitlines()
    missing = [net for net in WIRE_NETS if not any(net in line.split() for line in bench)]
    if missing:
        raise StudyError(f"{BENCH}: no net {', '.join(missing)} to carry the wire")
    deck = [
        f"* rbl bench on the schematic {COLUMN} at {CORNER}, RD and RA "
        f"{WIDTH_UM:g}/{length_text(length_um)} um, {WIRE_CAP_F * 1e15:g} fF of wire on RBL",
        f".lib {models} {CORNER}",
        ".param mc_mm_switch=0",
        f".temp {TEMPERATURE_C}",
        f".param vdd={VDD_V}",
        f".include {column.name}",
        *(f"cwire_{net} {net} 0 {WIRE_CAP_F * 1e15:g}f" for net in WIRE_NETS),
        *bench[1:],
        "",
    ]
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    path = folder / "run.sp"
    path.write_text("\n".join(deck))
    return path


def peak_mv(path: Path) -> float | None:
    """Highest RBL over VDD once RWL has started to rise, where the file reads."""
    try:
        curves = rbl.read_curves(path, VDD_V)
    except rbl.RblError:
        return None
    rising = np.nonzero(curves["rwl_v"] >= rbl.RISE_START_FRACTION * VDD_V)[0]
    if not rising.size:
        return None
    return (float(curves["rbl_v"][rising[0]:].max()) - VDD_V) * 1e3


def measure(out: Path, models: Path, factor: int) -> Row:
    length_um = Row(factor).length_um
    folder = out / f"l_{length_text(length_um)}um"
    path = folder / rbl.FILE_NAME
    try:
        deck = write_run(folder, models, length_um)
        dt.run_ngspice(folder, deck)
        fall = rbl.measure(path, VDD_V)
    except (dt.BenchError, rbl.RblError) as error:
        # the run folder is the study's scratch, so the report names the file alone
        reason = " ".join(str(error).replace(f"{folder}/", "").split())
        read_fails = isinstance(error, rbl.ReadFails)
        return Row(factor, peak_mv=peak_mv(path), read_fails=read_fails, reason=reason)
    return Row(factor, fall.fall_ns, fall.read_ua, fall.dout_ns, fall.cap_ff,
               fall.estimate_ratio, peak_mv(path))


def factor_of(row: Row) -> float:
    return row.factor


def step(factors: Iterable[int], run: Callable[[int], Row], beyond: int = BEYOND) -> list[Row]:
    """Rows from the strongest stack down, stopping `beyond` factors past the first failing
    one."""
    return stepping.step(factors, run, beyond)


def first_failing(rows: Iterable[Row]) -> Row | None:
    return stepping.first_failing(rows, factor_of)


def refused_before(rows: Iterable[Row], failing: Row | None) -> list[Row]:
    return stepping.refused_before(rows, failing, factor_of)


def number_text(value: float | None, digits: int) -> str:
    return "" if value is None else f"{value:.{digits}f}"


def verdict_text(row: Row) -> str:
    if row.read_fails:
        return f"fail: {row.reason}"
    if row.verdict == "refused":
        return f"refused: {row.reason}"
    return row.verdict


def report(rows: list[Row], models_name: str, ngspice: str) -> str:
    failing = first_failing(rows)
    refused = refused_before(rows, failing)
    lines = [
        f"Generated by `{COMMAND}` (run in char/) from ngspice runs; do not edit.",
        "",
        "# RBL fall against read-stack strength",
        "",
        f"The rbl bench `benches/rbl.sp` on the schematic `views/spice/{COLUMN}.spice` at "
        f"{CORNER}, {VDD_V:g} V, {TEMPERATURE_C} C, with RD and RA of every cell at "
        f"{WIDTH_UM:g} um, the kit's minimum width, and their length multiplied by each "
        f"factor, so that the stack's W/L is divided by it. Every other device is as in the "
        f"schematic, the precharge device, the keeper and the sense inverter among them. The "
        f"schematic has no wire, and its devices carry no junction area, so "
        f"{WIRE_CAP_F * 1e15:g} fF on RBL stands for the wire and junctions of the extracted "
        f"column. Models: the kit's {models_name}, mismatch off; {ngspice}.",
        "",
        f"`crustchar.rbl` reads each run. A fall passes at {FALL_MAX_NS:g} ns or less, the "
        f"rbl_fall row's limit. A run also fails when the column does not read, that is when "
        f"RBL never falls 200 mV in the run, which lasts about twice the limit after RWL "
        f"rises, or when DOUT never rises: the post script then prints no figure, so signoff "
        f"would count the row as missed. The RBL capacitance comes from the bench's "
        f"triangle and holds the {WIRE_CAP_F * 1e15:g} fF, the estimate is that capacitance "
        f"times 200 mV over the read current, and the peak is the highest RBL over the supply "
        f"once RWL starts to rise. The study steps the factor up from 1 and stops {BEYOND} "
        f"factors past the first that fails, or at the last factor, {FACTORS[-1]}.",
        "",
        "| W/L divided by | RD, RA length (um) | fall (ns) | read current (uA) | "
        "RBL capacitance (fF) | fall over estimate | DOUT delay (ns) | RBL peak over VDD (mV) | "
        f"against {FALL_MAX_NS:g} ns |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in sorted(rows, key=factor_of):
        lines.append(f"| {row.factor} | {length_text(row.length_um)} | {number_text(row.fall_ns, 4)} | "
                     f"{number_text(row.read_ua, 2)} | {number_text(row.cap_ff, 2)} | "
                     f"{number_text(row.estimate_ratio, 3)} | {number_text(row.dout_ns, 4)} | "
                     f"{number_text(row.peak_mv, 1)} | {verdict_text(row)} |")
    lines.append("")
    if failing is None and refused:
        lines.append(f"No measured factor gives a fall over {FALL_MAX_NS:g} ns.")
    elif failing is None:
        lines.append(f"No factor up to {max(row.factor for row in rows)} gives a fall over "
                     f"{FALL_MAX_NS:g} ns.")
    elif failing.read_fails:
        lines.append(f"The first failing factor is {failing.factor} "
                     f"({length_text(failing.length_um)} um), where the column does not read.")
    else:
        lines.append(f"The first failing factor is {failing.factor} "
                     f"({length_text(failing.length_um)} um, {failing.fall_ns:.4f} ns).")
    if refused:
        factors = ", ".join(str(row.factor) for row in refused)
        if failing is not None:
            lines.append(f"The runs at factor {factors} gave no figure, so a smaller factor "
                         f"may fail.")
        else:
            passing = [row for row in rows if row.verdict == "pass"]
            last = max(passing, key=factor_of) if passing else None
            held = "" if last is None else \
                f" The weakest stack measured to hold the limit is factor {last.factor} " \
                f"({length_text(last.length_um)} um, {last.fall_ns:.4f} ns)."
            lines.append(f"The runs at factor {factors} gave no figure, so the margin past "
                         f"them is not measured.{held}")
    if any(row.read_fails for row in rows):
        lines.extend(["", "Where the column does not read, RBL settles where the read stack's "
                      "current meets the keeper's, whose gate DOUT holds low until RBL falls "
                      "past the sense inverter's threshold."])
    peaks = [row.peak_mv for row in rows if row.peak_mv is not None]
    if any("rbl_v" in row.reason and "lies outside" in row.reason for row in rows):
        lines.extend(["", f"In the runs refused for a value past the rails, RBL rose more "
                      f"than {rbl.RBL_OVER_V:g} V over the supply."])
    elif peaks and max(peaks) > 0:
        lines.extend(["", f"RBL rises over the supply as RWL rises, by up to "
                      f"{max(peaks):.1f} mV here, more as the stack lengthens, and no run "
                      f"reached the post script's bound of {rbl.RBL_OVER_V:g} V. The likely "
                      f"source is the "
                      f"channel charge that RA draws from RBL as RWL turns it on, which grows "
                      f"with its gate area, while the keeper returns RBL to VDD."])
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description=f"RBL fall of the schematic column at {CORNER} against the read stack's "
                    f"W/L, through benches/rbl.sp and crustchar.rbl, with RD and RA at "
                    f"{WIDTH_UM:g} um and their length multiplied by "
                    f"{', '.join(str(factor) for factor in FACTORS)}, stopping {BEYOND} "
                    f"factors past the first fall over {FALL_MAX_NS:g} ns or the first run in "
                    f"which the column does not read. Each factor runs in OUT/l_<length>um.",
        epilog="Exit status 0 when the report names the first failing factor, 1 when no "
               "factor fails, when a run at a smaller factor gave no figure, or when the kit, "
               "ngspice or the column's schematic is missing.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="folder for the run folders (default %(default)s)")
    parser.add_argument("--report", type=Path, default=DEFAULT_REPORT,
                        help="report to write (default char/studies/rbl_margin.md)")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="kit root (default $PDK_ROOT)")
    parser.add_argument("--pdk", default="sky130A", help="kit variant (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.pdk_root is None:
            raise dt.BenchError("PDK_ROOT is not set and --pdk-root is not given")
        models = dt.models_file(arguments.pdk_root, arguments.pdk)
        dt.check_sections(models, [CORNER])
        ngspice = dt.ngspice_version()
        if not COLUMN_NETLIST.is_file():
            raise dt.BenchError(f"{COLUMN_NETLIST}: missing, the study needs the column's "
                                f"schematic")
    except dt.BenchError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    def run(factor: int) -> Row:
        row = measure(arguments.out, models, factor)
        print(f"x{factor}: {number_text(row.fall_ns, 4) or row.reason}", file=sys.stderr)
        return row

    rows = step(FACTORS, run)
    models_name = "/".join(models.parts[-3:])
    arguments.report.write_text(report(rows, models_name, ngspice))
    failing = first_failing(rows)
    if failing is None or refused_before(rows, failing):
        print(f"{COMMAND}: no first failing factor, see {arguments.report}", file=sys.stderr)
        return 1
    print(f"first failing factor {failing.factor} ({length_text(failing.length_um)} um): "
          f"{failing.reason or f'{failing.fall_ns:.4f} ns'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
