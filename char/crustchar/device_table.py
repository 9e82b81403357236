"""Device table for the cell's sizing routine: Idsat and Ioff of the kit's 1.8 V nfet and pfet.

For each corner (tt, ss, ff, sf, fs) and device (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8)
at W = 0.42 um, L = 0.15 um, 27 C, VDD = 1.8 V, one ngspice operating point (deck: device_op.cir)
gives
    Idsat: drain current at |Vgs| = |Vds| = VDD, source and body at the rail,
    Idhalf: drain current at |Vgs| = VDD/2, |Vds| = VDD: with Idsat it fixes the threshold of
           the sizing routine's square-law model (sqrt(Id) extrapolated to zero),
    Ioff:  at Vgs = 0, |Vds| = VDD, the source terminal's current (the channel) plus the
           model's gate-induced drain leakage (GIDL, drain to body); the drain terminal's
           current would add the drain junction, which at the kit's default ad = pd = 0 is
           the model's fixed 1e-14 A plus gmin, not a per-width figure,
written per um of drawn width to char/device_table.toml.

    cd char && python3 -m crustchar.device_table --out /tmp/char_runs

Every bench runs in its own folder OUT/<corner>_<device>_01v8/ (deck, .spiceinit, log, raw file).
Any ngspice error, a missing or unparsed figure, or a non-finite or non-positive current exits
non-zero and writes no table; the table is written under a temporary name and renamed.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import string
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
W_UM = 0.42
L_UM = 0.15
VDD_V = 1.8
TEMP_C = 27
GMIN_S = 1e-15
ABSTOL_A = 1e-15
# count-based limit: Newton iterations for the operating point (ngspice's itl1)
ITL1 = 200
# a hung ngspice is an error, never a pass; one bench takes about 15 s on one core
NGSPICE_TIMEOUT_S = 900
# Idsat read at the drain and at the source must agree: they differ by the substrate current
IDSAT_TERMINALS_TOLERANCE = 0.01
SIGNIFICANT_DIGITS = 6
MISMATCH_SWITCH = "mc_mm_switch"

PACKAGE_DIR = Path(__file__).resolve().parent
DECK_TEMPLATE = PACKAGE_DIR / "device_op.cir"
DEFAULT_TABLE = PACKAGE_DIR.parent / "device_table.toml"
DEFAULT_OUT = Path("/tmp/char_runs")

# lines of .spiceinit in each run folder: the kit's compatibility mode, one thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the only warning the kit's models print under ngbehavior=hsa; any other warning is an error
KNOWN_WARNINGS = ("Warning: m=xx on .subckt line will override multiplier m hierarchy!",)
ERROR_WORDS = re.compile(
    r"error|abort|fatal|singular|iteration limit|too small|not found|could not|cannot|"
    r"can't|unknown|no such|failed|undefined|interrupted|no convergence",
    re.IGNORECASE,
)

FIGURE_NAMES = ("idsat_drain_a", "idsat_source_a", "ioff_source_a", "ioff_gidl_a", "ioff_drain_a",
                "vth_idsat_v", "idhalf_drain_a")
TABLE_KEYS = (
    "nfet_idsat_ua_per_um",
    "nfet_idhalf_ua_per_um",
    "nfet_ioff_pa_per_um",
    "pfet_idsat_ua_per_um",
    "pfet_idhalf_ua_per_um",
    "pfet_ioff_pa_per_um",
)


class BenchError(RuntimeError):
    """A bench that could not give a figure: the message names the bench and the reason."""


@dataclass(frozen=True)
class Device:
    key: str  # prefix of the table's keys
    model: str
    # drain current sign: the source's branch current flows into an nfet drain, out of a pfet's
    drain_sign: int
    body_node: str  # body, and the rail the source sits at: 0 for the nfet, vdd for the pfet
    vdrain_v: float
    vgate_on_v: float
    vgate_half_v: float

    def vsource_nodes(self, source_node: str) -> str:
        """Nodes of the 0 V source in series with a source: current flows from + to -."""
        return f"{source_node} 0" if self.body_node == "0" else f"{self.body_node} {source_node}"


DEVICES = (
    Device("nfet", "sky130_fd_pr__nfet_01v8", -1, "0", VDD_V, VDD_V, VDD_V / 2),
    Device("pfet", "sky130_fd_pr__pfet_01v8", +1, "vdd", 0.0, 0.0, VDD_V / 2),
)
DEVICE_BY_KEY = {d.key: d for d in DEVICES}


@dataclass(frozen=True)
class BenchFigures:
    corner: str
    device: str
    idsat_drain_a: float
    idsat_source_a: float
    ioff_source_a: float
    ioff_gidl_a: float
    ioff_drain_a: float
    vth_idsat_v: float
    idhalf_drain_a: float

    @property
    def ioff_a(self) -> float:
        """The table's Ioff: the channel (at the source) and GIDL, without the drain junction."""
        return self.ioff_source_a + self.ioff_gidl_a


def models_file(pdk_root: Path, pdk: str) -> Path:
    """The kit's ngspice model library; a missing file is an error naming the path."""
    path = Path(pdk_root) / pdk / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"models file {path} not found (PDK_ROOT={pdk_root}, pdk={pdk})")
    return path


def lib_sections(models: Path) -> list[str]:
    """Section names of a .lib file, in file order (the `.lib NAME` lines)."""
    sections = []
    for line in Path(models).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".lib":
            sections.append(fields[1])
    return sections


def check_sections(models: Path, corners) -> None:
    present = set(lib_sections(models))
    missing = [c for c in corners if c not in present]
    if missing:
        raise BenchError(f"{models} has no .lib section {', '.join(missing)}")


def write_deck(run_dir: Path, corner: str, device: Device, models: Path) -> Path:
    """Write the bench's deck and .spiceinit into run_dir; remove the outputs of an older run."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("bench.raw", "bench.log"):
        (run_dir / stale).unlink(missing_ok=True)
    deck = string.Template(DECK_TEMPLATE.read_text()).substitute(
        model=device.model,
        corner=corner,
        models_file=models,
        w_um=W_UM,
        l_um=L_UM,
        vdd_v=VDD_V,
        temp_c=TEMP_C,
        gmin=GMIN_S,
        abstol=ABSTOL_A,
        itl1=ITL1,
        body_node=device.body_node,
        vsource_idsat_nodes=device.vsource_nodes("s_idsat"),
        vsource_ioff_nodes=device.vsource_nodes("s_ioff"),
        vdrain_v=device.vdrain_v,
        vgate_on_v=device.vgate_on_v,
        vgate_half_v=device.vgate_half_v,
        drain_sign=device.drain_sign,
    )
    path = run_dir / "bench.cir"
    path.write_text(deck)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return path


def check_log(text: str, where: str = "ngspice log") -> None:
    """Refuse a log with an error line or a warning not known to be harmless."""
    for line in text.splitlines():
        stripped = line.strip()
        if stripped in KNOWN_WARNINGS:
            continue
        if ERROR_WORDS.search(stripped) or "warning" in stripped.lower():
            raise BenchError(f"{where}: {stripped}")


def ngspice_version(ngspice: str = "ngspice") -> str:
    """The simulator's name and version (`ngspice --version`), for the table's header."""
    try:
        proc = subprocess.run([ngspice, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"{ngspice} --version failed: {exc}") from exc
    match = re.search(r"ngspice-\S+", proc.stdout)
    if proc.returncode != 0 or not match:
        raise BenchError(f"{ngspice} --version gave no version (exit {proc.returncode})")
    return match.group(0)


def run_ngspice(run_dir: Path, deck: Path, ngspice: str = "ngspice",
                timeout_s: float = NGSPICE_TIMEOUT_S) -> str:
    """Run ngspice in batch in run_dir; its stdout and stderr go to bench.log. Returns the log."""
    log_path = run_dir / "bench.log"
    try:
        with open(log_path, "w") as log:
            proc = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError as exc:
        raise BenchError(f"{ngspice} not found on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{run_dir}: ngspice still running after {timeout_s} s, stopped") from exc
    text = log_path.read_text(errors="replace")
    if proc.returncode != 0:
        lines = [l.strip() for l in text.splitlines() if l.strip()]
        # the first error line says why; without one, the last lines of the log
        reason = [l for l in lines if ERROR_WORDS.search(l)][:1] or lines[-3:]
        raise BenchError(f"{run_dir}: ngspice exited {proc.returncode}: {' | '.join(reason)}")
    check_log(text, str(log_path))
    return text


def read_op_figures(raw_path: Path, names=FIGURE_NAMES) -> dict[str, float]:
    """Read one-point figures from an ngspice raw file through spicelib.

    A missing file, a file spicelib can't parse, a missing name or a name without exactly one
    finite value raises BenchError; nothing is ever read as zero.
    """
    from spicelib import RawRead  # imported here: spicelib loads slowly

    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise BenchError(f"raw file {raw_path} not found")
    try:
        raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
    except Exception as exc:  # spicelib raises ValueError, SpiceReadException, ...
        raise BenchError(f"raw file {raw_path} unparsed: {type(exc).__name__}: {exc}") from exc
    present = raw.get_trace_names()
    figures = {}
    for name in names:
        if name not in present:
            raise BenchError(f"raw file {raw_path}: no figure {name} (has {present})")
        wave = np.asarray(raw.get_trace(name).get_wave(0), dtype=float)
        if wave.shape != (1,):
            raise BenchError(f"raw file {raw_path}: {name} has {wave.size} values, not 1")
        value = float(wave[0])
        if not math.isfinite(value):
            raise BenchError(f"raw file {raw_path}: {name} = {value}")
        figures[name] = value
    return figures


def check_current(name: str, value_a: float) -> float:
    """A current must be finite and positive (each sign is set per device in the deck)."""
    value_a = float(value_a)
    if not math.isfinite(value_a) or value_a <= 0.0:
        raise BenchError(f"{name} = {value_a!r} A: not a finite positive current")
    return value_a


def check_figures(figures: BenchFigures) -> BenchFigures:
    where = f"{figures.corner} {figures.device}"
    idsat = check_current(f"{where} idsat at the drain", figures.idsat_drain_a)
    idsat_source = check_current(f"{where} idsat at the source", figures.idsat_source_a)
    check_current(f"{where} ioff at the source", figures.ioff_source_a)
    gidl = float(figures.ioff_gidl_a)
    # GIDL is zero where the model has it switched off (the nfet), never negative
    if not (math.isfinite(gidl) and gidl >= 0.0):
        raise BenchError(f"{where} ioff gidl = {gidl!r} A: not a finite current >= 0")
    ioff = check_current(f"{where} ioff", figures.ioff_a)
    ioff_drain = check_current(f"{where} ioff at the drain", figures.ioff_drain_a)
    # drain and source of the on device carry the same current but for the substrate current:
    # a larger gap means a terminal is wired or read wrong
    if not abs(idsat_source / idsat - 1) <= IDSAT_TERMINALS_TOLERANCE:
        raise BenchError(f"{where}: idsat {idsat!r} A at the drain, {idsat_source!r} A at the "
                         f"source, more than {IDSAT_TERMINALS_TOLERANCE:.0%} apart")
    # an off current at or above the on current means the bias or the device is wrong
    if ioff >= idsat:
        raise BenchError(f"{where}: ioff {ioff!r} A not below idsat {idsat!r} A")
    # the off device's drain carries the channel, GIDL and its junction: never less than ioff
    if ioff_drain < ioff * (1 - 1e-9):
        raise BenchError(f"{where}: ioff {ioff!r} A above the drain's {ioff_drain!r} A")
    idhalf = check_current(f"{where} idhalf", figures.idhalf_drain_a)
    # half the gate drive must give less current than the full drive, and more than none
    if not ioff < idhalf < idsat:
        raise BenchError(f"{where}: idhalf {idhalf!r} A not between ioff {ioff!r} A and idsat {idsat!r} A")
    return figures


def run_bench(out_dir: Path, corner: str, device_key: str, models: Path,
              ngspice: str = "ngspice") -> BenchFigures:
    """One corner and device: deck, ngspice, raw file, checked figures."""
    device = DEVICE_BY_KEY[device_key]
    run_dir = Path(out_dir) / f"{corner}_{device.key}_01v8"
    deck = write_deck(run_dir, corner, device, models)
    run_ngspice(run_dir, deck, ngspice)
    figures = read_op_figures(run_dir / "bench.raw")
    return check_figures(BenchFigures(corner, device.key, **figures))


def round_sig(value: float, digits: int = SIGNIFICANT_DIGITS) -> float:
    return float(f"{value:.{digits - 1}e}")


def per_um(figures: BenchFigures) -> dict[str, float]:
    """Per um of drawn width, to SIGNIFICANT_DIGITS: Idsat in uA/um, Ioff in pA/um."""
    row = {
        "idsat_ua_per_um": figures.idsat_drain_a * 1e6 / W_UM,
        "idhalf_ua_per_um": figures.idhalf_drain_a * 1e6 / W_UM,
        "ioff_pa_per_um": figures.ioff_a * 1e12 / W_UM,
    }
    where = f"{figures.corner} {figures.device}"
    return {key: round_sig(check_current(f"{where} {key}", value)) for key, value in row.items()}


def table_row(nfet: BenchFigures, pfet: BenchFigures) -> dict[str, float]:
    """One corner's section: the nfet's figures, then the pfet's, each under its own keys."""
    if (nfet.device, pfet.device) != ("nfet", "pfet") or nfet.corner != pfet.corner:
        raise BenchError(f"row of {nfet.corner} {nfet.device} and {pfet.corner} {pfet.device}")
    row = {f"nfet_{key}": value for key, value in per_um(nfet).items()}
    row.update({f"pfet_{key}": value for key, value in per_um(pfet).items()})
    return row


def format_number(value: float) -> str:
    """A plain decimal (no exponent) with SIGNIFICANT_DIGITS, always with a point (a TOML float)."""
    check_current("table value", value)
    text = format(Decimal(f"{value:.{SIGNIFICANT_DIGITS - 1}e}"), "f")
    # a value with SIGNIFICANT_DIGITS or more integer digits has no point
    return text if "." in text else text + ".0"


def header_lines(models: Path, corners, ngspice: str) -> list[str]:
    return [
        "# Generated by char/crustchar/device_table.py (python3 -m crustchar.device_table) "
        "from ngspice runs; do not edit.",
        f"# Models {models}, .lib sections {' '.join(corners)}; each deck sets "
        f".param {MISMATCH_SWITCH}=0 (mismatch off; the sections set it to 0 as well).",
        f"# {ngspice} .op, .option gmin={GMIN_S:g} abstol={ABSTOL_A:g} itl1={ITL1}; Idsat: drain "
        "current at |Vgs| = VDD; Idhalf: at |Vgs| = VDD/2; both at |Vds| = VDD; Ioff: source current + the model's GIDL (no drain junction, which at "
        "ad = pd = 0 is the model's fixed 1e-14 A).",
    ]


def format_table(rows: dict[str, dict[str, float]], header: list[str]) -> str:
    if tuple(rows) != CORNERS:
        raise BenchError(f"sections {tuple(rows)}, not {CORNERS}")
    lines = list(header)
    lines += ["[meta]", f"w_um = {W_UM}", f"l_um = {L_UM}", f"vdd_v = {VDD_V}",
              f"temp_c = {TEMP_C}"]
    for corner, row in rows.items():
        lines += ["", f"[{corner}]"]
        if tuple(row) != TABLE_KEYS:
            raise BenchError(f"[{corner}] has keys {tuple(row)}, not {TABLE_KEYS}")
        lines += [f"{key} = {format_number(row[key])}" for key in TABLE_KEYS]
    return "\n".join(lines) + "\n"


def write_table(path: Path, rows: dict[str, dict[str, float]], header: list[str]) -> Path:
    """Format first, then write under a temporary name and rename: a refused value, or a
    failed write, leaves no table."""
    text = format_table(rows, header)
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def read_table(path: Path) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def build_rows(out_dir: Path, models: Path, corners=CORNERS, jobs: int = 1,
               ngspice: str = "ngspice") -> dict[str, dict[str, float]]:
    """Run every bench (jobs at a time); any failed bench raises with every failure listed."""
    benches = [(c, d.key) for c in corners for d in DEVICES]
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {b: pool.submit(run_bench, out_dir, b[0], b[1], models, ngspice) for b in benches}
        for bench, future in futures.items():
            try:
                results[bench] = future.result()
            except BenchError as exc:
                errors.append(f"{bench[0]} {bench[1]}: {exc}")
    if errors:
        raise BenchError("\n".join(errors))
    return {c: table_row(results[(c, "nfet")], results[(c, "pfet")]) for c in corners}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m crustchar.device_table",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="folder for the run folders (default %(default)s)")
    parser.add_argument("--table", type=Path, default=DEFAULT_TABLE,
                        help="table to write (default char/device_table.toml)")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="kit root (default $PDK_ROOT)")
    parser.add_argument("--pdk", default="sky130A", help="kit variant (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=min(2 * len(CORNERS), os.cpu_count() or 1),
                        help="benches run at once, one ngspice thread each (default %(default)s)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    start_s = time.monotonic()
    try:
        if args.pdk_root is None:
            raise BenchError("PDK_ROOT is not set and --pdk-root is not given")
        models = models_file(args.pdk_root, args.pdk)
        check_sections(models, CORNERS)
        version = ngspice_version(args.ngspice)
        rows = build_rows(args.out, models, CORNERS, args.jobs, args.ngspice)
        write_table(args.table, rows, header_lines(models, CORNERS, version))
    except BenchError as exc:
        print(f"device_table: FAILED, no table written\n{exc}", file=sys.stderr)
        return 1
    elapsed_s = time.monotonic() - start_s
    print(f"device_table: {2 * len(CORNERS)} benches, {args.jobs} at once, {elapsed_s:.1f} s; "
          f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
