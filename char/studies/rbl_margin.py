from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

from crustchar import device_table as dt
from crustchar import rbl

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "rbl.sp"
CELL_NETLIST = ROOT / "views" / "spice" / "cc_bit8t.spice"
DEFAULT_REPORT = Path(__file__).resolve().parent / "rbl_margin.md"
DEFAULT_OUT = Path("/tmp/rbl_margin_runs")
COMMAND = "python3 -m studies.rbl_margin"

CELL = "cc_bit8t"
READ_STACK = ("XRD", "XRA")
WIDTH_UM = 0.42
LENGTH_UM = 0.15
CORNER = "ss"
VDD_V = 1.8
TEMPERATURE_C = 27
# the rbl_fall row's limit
FALL_MAX_NS = 3.0
# W/L divided by each factor, halving first, then finer steps past 32 where the fall nears
# the limit; 128 (19.2 um) is the bound
FACTORS = (1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 64, 96, 128)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    factor: int
    fall_ns: float | None = None
    read_ua: float | None = None
    reason: str = ""

    @property
    def length_um(self) -> float:
        return round(LENGTH_UM * self.factor, 6)

    @property
    def verdict(self) -> str:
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
    cell = folder / f"{CELL}.spice"
    cell.write_text(lengthened_netlist(CELL_NETLIST.read_text(), length_um))
    bench = BENCH.read_text().splitlines()
    deck = [
        f"* rbl bench on 16 schematic {CELL} at {CORNER}, RD and RA "
        f"{WIDTH_UM:g}/{length_text(length_um)} um",
        f".lib {models} {CORNER}",
        ".param mc_mm_switch=0",
        f".temp {TEMPERATURE_C}",
        f".param vdd={VDD_V}",
        f".include {cell.name}",
        *bench[1:],
        "",
    ]
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    path = folder / "run.sp"
    path.write_text("\n".join(deck))
    return path


def measure(out: Path, models: Path, factor: int) -> Row:
    length_um = Row(factor).length_um
    folder = out / f"l_{length_text(length_um)}um"
    try:
        deck = write_run(folder, models, length_um)
        dt.run_ngspice(folder, deck)
        fall = rbl.measure(folder / rbl.FILE_NAME, VDD_V)
    except (dt.BenchError, rbl.RblError) as error:
        # the run folder is the study's scratch, so the report names the file alone
        reason = str(error).replace(f"{folder}/", "")
        return Row(factor, reason=" ".join(reason.split()))
    return Row(factor, fall.fall_ns, fall.read_ua)


def step(factors: Iterable[int], run: Callable[[int], Row]) -> list[Row]:
    """Rows from the strongest stack down, stopping at the first fall over the limit."""
    rows: list[Row] = []
    for factor in sorted(factors):
        row = run(factor)
        rows.append(row)
        if row.verdict == "fail":
            break
    return rows


def first_failing(rows: Iterable[Row]) -> Row | None:
    failing = [row for row in rows if row.verdict == "fail"]
    return min(failing, key=lambda row: row.factor) if failing else None


def refused_before(rows: Iterable[Row], failing: Row | None) -> list[Row]:
    return sorted((row for row in rows if row.verdict == "refused"
                   and (failing is None or row.factor < failing.factor)),
                  key=lambda row: row.factor)


def number_text(value: float | None, digits: int) -> str:
    return "" if value is None else f"{value:.{digits}f}"


def report(rows: list[Row], models_name: str, ngspice: str) -> str:
    failing = first_failing(rows)
    refused = refused_before(rows, failing)
    lines = [
        f"Generated by `{COMMAND}` (run in char/) from ngspice runs; do not edit.",
        "",
        "# RBL fall against read-stack strength",
        "",
        f"The rbl bench `benches/rbl.sp` on its schematic column of 16 {CELL} at {CORNER}, "
        f"{VDD_V:g} V, {TEMPERATURE_C} C, with RD and RA of every cell at {WIDTH_UM:g} um, "
        f"the kit's minimum width, and their length multiplied by each factor, so that the "
        f"stack's W/L is divided by it. Every other device is as in "
        f"`views/spice/{CELL}.spice`. Models: the kit's {models_name}, mismatch off; "
        f"{ngspice}. `crustchar.rbl` reads each run, and a fall passes at {FALL_MAX_NS:g} ns or "
        f"less, the rbl_fall row's limit. The study steps the factor up from 1 and stops at "
        f"the first fall over the limit or at the last factor, {FACTORS[-1]}.",
        "",
        "| W/L divided by | RD, RA length (um) | fall (ns) | read current (uA) | "
        f"against {FALL_MAX_NS:g} ns |",
        "|---|---|---|---|---|",
    ]
    for row in sorted(rows, key=lambda row: row.factor):
        verdict = row.verdict if row.verdict != "refused" else f"refused: {row.reason}"
        lines.append(f"| {row.factor} | {length_text(row.length_um)} | "
                     f"{number_text(row.fall_ns, 4)} | {number_text(row.read_ua, 2)} | "
                     f"{verdict} |")
    lines.append("")
    if failing is None and refused:
        lines.append(f"No measured factor gives a fall over {FALL_MAX_NS:g} ns.")
    elif failing is None:
        lines.append(f"No factor up to {max(row.factor for row in rows)} gives a fall over "
                     f"{FALL_MAX_NS:g} ns.")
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
            last = max(passing, key=lambda row: row.factor) if passing else None
            held = "" if last is None else \
                f" The weakest stack measured to hold the limit is factor {last.factor} " \
                f"({length_text(last.length_um)} um, {last.fall_ns:.4f} ns)."
            lines.append(f"The runs at factor {factors} gave no figure, so the margin past "
                         f"them is not measured.{held}")
    if any("lies outside" in row.reason for row in refused):
        lines.extend(["", "In the runs refused for a value past the rails, RBL rose more "
                      "than 0.1 V over the supply after RWL rose. The longer gate's larger "
                      "capacitance from RWL to RBL is the likely path."])
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description=f"RBL fall of the schematic column at {CORNER} against the read stack's "
                    f"W/L, through benches/rbl.sp and crustchar.rbl, with RD and RA at "
                    f"{WIDTH_UM:g} um and their length multiplied by "
                    f"{', '.join(str(factor) for factor in FACTORS)}, stopping at the first "
                    f"fall over {FALL_MAX_NS:g} ns. Each factor runs in OUT/l_<length>um.",
        epilog="Exit status 0 when the report names the first failing factor, 1 when no "
               "factor fails, when a run at a smaller factor gave no figure, or when the kit "
               "or ngspice is missing.")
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
    print(f"first failing factor {failing.factor} ({length_text(failing.length_um)} um, "
          f"{failing.fall_ns:.4f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
