from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from crustchar.wrdata import NUMBER

DEFAULT_RUN = Path("build/signoff/sram8t")
ROW = "hold_leak"
ROW_FIGURE = f"spec.{ROW}"
BENCH = "leak"
POST_LOG = "post.log"
# inputs that name the run
NAMED_INPUTS = ("benches/leak.sp", "build/gds/cc_bit8t.gds")
FIGURE_NAMES = ("q0_pa", "q1_pa", "worst_pa", "worse_state", "gap_pa", "resolution_pa")
# the post script's own messages on stderr, which signoff keeps in the same log
MESSAGE_PREFIX = "crustchar.leak: "
# the post script prints pA to six decimals, so two figures may each be half of that apart
ROUNDING_PA = 1e-6
# signoff keeps the row's figure to seven significant digits
ROW_TOLERANCE = 1e-6
STRETCH_NOTE = re.compile(rf"^stretch row {ROW}, (?P<status>[^:]+): \S+ pA \((?P<limit>[^)]+)\)")
COMMAND = "python3 -m crustchar.leakage"


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    q0_pa: float
    q1_pa: float
    worst_pa: float
    worse_state: int
    gap_pa: float
    resolution_pa: float

    @property
    def decided(self) -> bool:
        return self.gap_pa > self.resolution_pa


@dataclass(frozen=True)
class Run:
    folder: Path
    version: str
    verdict: str
    inputs: dict[str, str]
    row_pa: float
    row_status: str
    row_limit: str
    corners: list[Corner]


def read_figures(path: Path, corner: str) -> Corner:
    """The six figures of one post log, each once, with the post script's messages between."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    figures: dict[str, float] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}:{number}"
        if line.startswith(MESSAGE_PREFIX):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in FIGURE_NAMES:
            raise ReportError(f"{where}: not a figure of the leak post script: "
                              f"{line.strip()[:60]!r}")
        name, _, text = fields
        if name in figures:
            raise ReportError(f"{where}: {name} given twice")
        if not NUMBER.fullmatch(text):
            raise ReportError(f"{where}: {name} = {text!r} is not a number")
        figures[name] = float(text)
    missing = [name for name in FIGURE_NAMES if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if figures["worse_state"] not in (0, 1):
        raise ReportError(f"{path}: worse_state = {figures['worse_state']:g}, not 0 or 1")
    result = Corner(corner, figures["q0_pa"], figures["q1_pa"], figures["worst_pa"],
                    int(figures["worse_state"]), figures["gap_pa"], figures["resolution_pa"])
    check_consistent(path, result)
    return result


def check_consistent(path: Path, corner: Corner) -> None:
    if not corner.q0_pa > 0 or not corner.q1_pa > 0 or corner.resolution_pa < 0:
        raise ReportError(f"{path}: a leakage not above zero or a negative resolution")
    greater, lesser = max(corner.q0_pa, corner.q1_pa), min(corner.q0_pa, corner.q1_pa)
    if abs(corner.worst_pa - greater) > ROUNDING_PA:
        raise ReportError(f"{path}: worst_pa {corner.worst_pa} is not the greater of "
                          f"{corner.q0_pa} and {corner.q1_pa}")
    if abs(corner.gap_pa - (greater - lesser)) > 2 * ROUNDING_PA:
        raise ReportError(f"{path}: gap_pa {corner.gap_pa} is not {greater} - {lesser}")
    if corner.q0_pa != corner.q1_pa:
        larger = 1 if corner.q1_pa > corner.q0_pa else 0
        if corner.worse_state != larger:
            raise ReportError(f"{path}: worse_state {corner.worse_state}, but state {larger} "
                              f"leaks more")


def read_run(folder: Path) -> Run:
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise ReportError(f"{report_path}: missing")
    try:
        report = json.loads(report_path.read_text())
        figures = report["figures"]
        notes = report["checks"]["spec"]["notes"]
        inputs = report["inputs"]
        version, verdict = report["version"], report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report_path}: unread ({type(error).__name__}: {error})") from None
    if ROW_FIGURE not in figures:
        raise ReportError(f"{report_path}: no figure {ROW_FIGURE}")
    row_pa = figures[ROW_FIGURE]
    statuses = [match for note in notes if (match := STRETCH_NOTE.match(str(note)))]
    if len(statuses) != 1:
        raise ReportError(f"{report_path}: {len(statuses)} notes on the stretch row {ROW}, "
                          f"not one")

    bench_folder = folder / "spec" / BENCH
    corner_folders = sorted(path for path in bench_folder.glob("*") if path.is_dir())
    if not corner_folders:
        raise ReportError(f"{bench_folder}: no run folder")
    corners = [read_figures(path / POST_LOG, path.name) for path in corner_folders]
    worst_pa = max(corner.worst_pa for corner in corners)
    if not isinstance(row_pa, (int, float)) or abs(row_pa - worst_pa) > ROW_TOLERANCE * worst_pa:
        raise ReportError(f"{report_path}: {ROW_FIGURE} = {row_pa!r}, but the run folders' worst "
                          f"is {worst_pa} pA")
    return Run(folder, str(version), str(verdict),
               {name: str(inputs.get(name, "")) for name in NAMED_INPUTS}, float(row_pa),
               statuses[0]["status"], statuses[0]["limit"], corners)


def state_name(state: int) -> str:
    return f"Q = {state}"


def verdict_line(corner: Corner) -> str:
    if corner.decided:
        if corner.resolution_pa > 0:
            margin = f"{corner.gap_pa / corner.resolution_pa:.1f} times the resolution"
        else:
            margin = "above a resolution of zero"
        return (f"At {corner.name} the worse data state is {state_name(corner.worse_state)}, by a "
                f"gap {margin}.")
    return (f"At {corner.name} the worse data state is not decided: the gap lies inside the "
            f"solver's resolution, so this run cannot tell which state leaks more.")


def format_report(run: Run, command: str) -> str:
    hashes = ", ".join(f"{name} {digest[:12]}" for name, digest in run.inputs.items() if digest)
    lines = [
        f"Generated by `{command}` from the signoff run in {run.folder} (signoff {run.version}, "
        f"verdict {run.verdict}; inputs {hashes}); do not edit.",
        "",
        "# Hold leakage of cc_bit8t",
        "",
        "The leak bench (`benches/leak.sp`) holds one extracted cc_bit8t at Q = 1 and another at "
        "Q = 0 through a DC operating point, with WWL and RWL at 0 and WBL, WBLB and RBL at VDD. "
        "A state's leakage is the current that its VDD, WBL, WBLB and RBL sources deliver, "
        "`crustchar.leak` sums it, and the gap is the greater minus the lesser. The resolution is "
        "how far the solver's convergence test, its rounding and gmin can move the gap "
        "(char/README.md gives the sum). A state is named the worse only where the gap exceeds "
        "the resolution.",
        "",
        "| Corner | Q = 0 (pA) | Q = 1 (pA) | Worst (pA) | Gap (pA) | Resolution (pA) "
        "| Worse state |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in run.corners:
        worse = state_name(corner.worse_state) if corner.decided else "not decided"
        lines.append(f"| {corner.name} | {corner.q0_pa:.6f} | {corner.q1_pa:.6f} | "
                     f"{corner.worst_pa:.6f} | {corner.gap_pa:.6f} | {corner.resolution_pa:.6f} | "
                     f"{worse} |")
    lines += ["", *(verdict_line(corner) for corner in run.corners), "",
              f"The {ROW} row ({run.row_limit} pA, stretch) is {run.row_status} on the worst "
              f"figure."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="The leakage report: each data state's hold leakage from the leak bench's "
                    "run folders, the worse state, the gap and whether the gap lies inside the "
                    "solver's resolution.",
        epilog="Reads RUN/report.json (the hold_leak row's figure and note, and the run's "
               "inputs) and RUN/spec/leak/*/post.log (the post script's figures). Exit status "
               "0 when the report is written, 1 on a missing or unread file, a missing, "
               "repeated or garbled figure, figures that disagree with each other, or a row "
               "figure that is not the run folders' worst, with nothing written; 2 on bad "
               "arguments.")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN,
                        help="signoff's output folder (default %(default)s)")
    parser.add_argument("--out", type=Path, help="file to write (default: standard output)")
    arguments = parser.parse_args(argv)
    try:
        run = read_run(arguments.run)
    except ReportError as error:
        print(f"crustchar.leakage: {error}", file=sys.stderr)
        return 1
    command = COMMAND + ("" if arguments.run == DEFAULT_RUN else f" {arguments.run}")
    if arguments.out is not None:
        command += f" --out {arguments.out}"
    text = format_report(run, command)
    if arguments.out is None:
        sys.stdout.write(text)
    else:
        arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
