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
TEMPERATURE_C = 27
GMIN_S = 1e-15
ABSTOL_A = 1e-15
# operating-point iteration limit
ITL1 = 200
# a bench takes about 5 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900
IDSAT_TERMINALS_TOLERANCE = 0.01
SIGNIFICANT_DIGITS = 6
MISMATCH_SWITCH = "mc_mm_switch"

PACKAGE_FOLDER = Path(__file__).resolve().parent
DECK_TEMPLATE = PACKAGE_FOLDER / "device_op.cir"
DEFAULT_TABLE = PACKAGE_FOLDER.parent / "device_table.toml"
DEFAULT_OUT = Path("/tmp/char_runs")

# kit mode, one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# fail on any warning too, since the combined library prints none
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
    pass


@dataclass(frozen=True)
class Device:
    key: str  # prefix of the table's keys
    model: str
    # a source's branch current flows into an nfet's drain and out of a pfet's
    drain_sign: int
    body_node: str  # also the source's rail
    vdrain_v: float
    vgate_on_v: float
    vgate_half_v: float

    def vsource_nodes(self, source_node: str) -> str:
        """Nodes of the 0 V source in series with a source, whose current flows from + to -."""
        return f"{source_node} 0" if self.body_node == "0" else f"{self.body_node} {source_node}"


DEVICES = (
    Device("nfet", "sky130_fd_pr__nfet_01v8", -1, "0", VDD_V, VDD_V, VDD_V / 2),
    Device("pfet", "sky130_fd_pr__pfet_01v8", +1, "vdd", 0.0, 0.0, VDD_V / 2),
)
DEVICE_BY_KEY = {device.key: device for device in DEVICES}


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
        """The channel (at the source) and GIDL, without the drain junction."""
        return self.ioff_source_a + self.ioff_gidl_a


def models_file(pdk_root: Path, pdk: str) -> Path:
    """The kit's combined model library, the one signoff simulates with."""
    path = Path(pdk_root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"models file {path} not found (PDK_ROOT={pdk_root}, pdk={pdk})")
    return path


def lib_sections(models: Path) -> list[str]:
    sections = []
    for line in Path(models).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".lib":
            sections.append(fields[1])
    return sections


def check_sections(models: Path, corners) -> None:
    present = set(lib_sections(models))
    missing = [corner for corner in corners if corner not in present]
    if missing:
        raise BenchError(f"{models} has no .lib section {', '.join(missing)}")


def write_deck(run_folder: Path, corner: str, device: Device, models: Path) -> Path:
    run_folder.mkdir(parents=True, exist_ok=True)
    # remove an older run's outputs
    for stale in ("bench.raw", "bench.log"):
        (run_folder / stale).unlink(missing_ok=True)
    deck = string.Template(DECK_TEMPLATE.read_text()).substitute(
        model=device.model,
        corner=corner,
        models_file=models,
        w_um=W_UM,
        l_um=L_UM,
        vdd_v=VDD_V,
        temp_c=TEMPERATURE_C,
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
    path = run_folder / "bench.cir"
    path.write_text(deck)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    return path


def check_log(text: str, where: str = "ngspice log") -> None:
    for line in text.splitlines():
        stripped = line.strip()
        if ERROR_WORDS.search(stripped) or "warning" in stripped.lower():
            raise BenchError(f"{where}: {stripped}")


def ngspice_version(ngspice: str = "ngspice") -> str:
    try:
        process = subprocess.run([ngspice, "--version"], capture_output=True, text=True,
                                 timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{ngspice} --version failed: {error}") from error
    match = re.search(r"ngspice-\S+", process.stdout)
    if process.returncode != 0 or not match:
        raise BenchError(f"{ngspice} --version gave no version (exit {process.returncode})")
    return match.group(0)


def run_ngspice(run_folder: Path, deck: Path, ngspice: str = "ngspice",
                timeout_s: float = NGSPICE_TIMEOUT_S) -> str:
    log_path = run_folder / "bench.log"
    try:
        with open(log_path, "w") as log:
            process = subprocess.run([ngspice, "-b", deck.name], cwd=run_folder,
                                     stdin=subprocess.DEVNULL, stdout=log,
                                     stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError as error:
        raise BenchError(f"{ngspice} not found on PATH") from error
    except subprocess.TimeoutExpired as error:
        message = f"{run_folder}: ngspice still running after {timeout_s} s, stopped"
        raise BenchError(message) from error
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        # reason, else the log's tail
        reason = [line for line in lines if ERROR_WORDS.search(line)][:1] or lines[-3:]
        raise BenchError(f"{run_folder}: ngspice exited {process.returncode}: "
                         f"{' | '.join(reason)}")
    check_log(text, str(log_path))
    return text


def read_op_figures(raw_path: Path, names=FIGURE_NAMES) -> dict[str, float]:
    from spicelib import RawRead  # late import, spicelib loads slowly

    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise BenchError(f"raw file {raw_path} not found")
    try:
        raw = RawRead(str(raw_path), dialect="ngspice", verbose=False)
    except Exception as error:  # any spicelib parse failure
        message = f"raw file {raw_path} unparsed: {type(error).__name__}: {error}"
        raise BenchError(message) from error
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
    """A conducting device's current is positive: the deck sets each sign per device."""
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
    # zero for the nfet
    if not (math.isfinite(gidl) and gidl >= 0.0):
        raise BenchError(f"{where} ioff gidl = {gidl!r} A: not a finite current >= 0")
    ioff = check_current(f"{where} ioff", figures.ioff_a)
    ioff_drain = check_current(f"{where} ioff at the drain", figures.ioff_drain_a)
    # terminals differ by substrate current
    if not abs(idsat_source / idsat - 1) <= IDSAT_TERMINALS_TOLERANCE:
        raise BenchError(f"{where}: idsat {idsat!r} A at the drain, {idsat_source!r} A at the "
                         f"source, more than {IDSAT_TERMINALS_TOLERANCE:.0%} apart")
    # off current below on current
    if ioff >= idsat:
        raise BenchError(f"{where}: ioff {ioff!r} A not below idsat {idsat!r} A")
    # off drain adds its junction
    if ioff_drain < ioff * (1 - 1e-9):
        raise BenchError(f"{where}: ioff {ioff!r} A above the drain's {ioff_drain!r} A")
    idhalf = check_current(f"{where} idhalf", figures.idhalf_drain_a)
    # idhalf between ioff and idsat
    if not ioff < idhalf < idsat:
        raise BenchError(f"{where}: idhalf {idhalf!r} A not between ioff {ioff!r} A and "
                         f"idsat {idsat!r} A")
    return figures


def run_bench(out_folder: Path, corner: str, device_key: str, models: Path,
              ngspice: str = "ngspice") -> BenchFigures:
    device = DEVICE_BY_KEY[device_key]
    run_folder = Path(out_folder) / f"{corner}_{device.key}_01v8"
    deck = write_deck(run_folder, corner, device, models)
    run_ngspice(run_folder, deck, ngspice)
    figures = read_op_figures(run_folder / "bench.raw")
    return check_figures(BenchFigures(corner, device.key, **figures))


def round_significant(value: float, digits: int = SIGNIFICANT_DIGITS) -> float:
    return float(f"{value:.{digits - 1}e}")


def per_um(figures: BenchFigures) -> dict[str, float]:
    """Per um of drawn width: Idsat and Idhalf in uA/um, Ioff in pA/um."""
    row = {
        "idsat_ua_per_um": figures.idsat_drain_a * 1e6 / W_UM,
        "idhalf_ua_per_um": figures.idhalf_drain_a * 1e6 / W_UM,
        "ioff_pa_per_um": figures.ioff_a * 1e12 / W_UM,
    }
    where = f"{figures.corner} {figures.device}"
    return {key: round_significant(check_current(f"{where} {key}", value))
            for key, value in row.items()}


def table_row(nfet: BenchFigures, pfet: BenchFigures) -> dict[str, float]:
    if (nfet.device, pfet.device) != ("nfet", "pfet") or nfet.corner != pfet.corner:
        raise BenchError(f"row of {nfet.corner} {nfet.device} and {pfet.corner} {pfet.device}")
    row = {f"nfet_{key}": value for key, value in per_um(nfet).items()}
    row.update({f"pfet_{key}": value for key, value in per_um(pfet).items()})
    return row


def format_number(value: float) -> str:
    """A plain decimal without exponent, always with a point (a TOML float)."""
    check_current("table value", value)
    text = format(Decimal(f"{value:.{SIGNIFICANT_DIGITS - 1}e}"), "f")
    # add the point toml needs
    return text if "." in text else text + ".0"


def header_lines(models: Path, corners, ngspice: str) -> list[str]:
    return [
        "# Generated by char/crustchar/device_table.py (python3 -m crustchar.device_table) "
        "from ngspice runs; do not edit.",
        f"# Models {models}, .lib sections {' '.join(corners)}; each deck sets "
        f".param {MISMATCH_SWITCH}=0 (mismatch off; the sections set it to 0 as well).",
        f"# {ngspice} .op, .option gmin={GMIN_S:g} abstol={ABSTOL_A:g} itl1={ITL1}; Idsat: drain "
        "current at |Vgs| = VDD; Idhalf: at |Vgs| = VDD/2; both at |Vds| = VDD; Ioff: source "
        "current + the model's GIDL (no drain junction, which at ad = pd = 0 is the model's "
        "fixed 1e-14 A).",
    ]


def format_table(rows: dict[str, dict[str, float]], header: list[str]) -> str:
    if tuple(rows) != CORNERS:
        raise BenchError(f"sections {tuple(rows)}, not {CORNERS}")
    lines = list(header)
    lines += ["[meta]", f"w_um = {W_UM}", f"l_um = {L_UM}", f"vdd_v = {VDD_V}",
              f"temp_c = {TEMPERATURE_C}"]
    for corner, row in rows.items():
        lines += ["", f"[{corner}]"]
        if tuple(row) != TABLE_KEYS:
            raise BenchError(f"[{corner}] has keys {tuple(row)}, not {TABLE_KEYS}")
        lines += [f"{key} = {format_number(row[key])}" for key in TABLE_KEYS]
    return "\n".join(lines) + "\n"


def write_table(path: Path, rows: dict[str, dict[str, float]], header: list[str]) -> Path:
    # format first and rename last, so a refused value or a failed write leaves no table
    text = format_table(rows, header)
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def read_table(path: Path) -> dict:
    with open(path, "rb") as file:
        return tomllib.load(file)


def build_rows(out_folder: Path, models: Path, corners=CORNERS, jobs: int = 1,
               ngspice: str = "ngspice") -> dict[str, dict[str, float]]:
    benches = [(corner, device.key) for corner in corners for device in DEVICES]
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {bench: pool.submit(run_bench, out_folder, *bench, models, ngspice)
                   for bench in benches}
        # list every failure
        for (corner, device), future in futures.items():
            try:
                results[(corner, device)] = future.result()
            except BenchError as error:
                errors.append(f"{corner} {device}: {error}")
    if errors:
        raise BenchError("\n".join(errors))
    return {corner: table_row(results[(corner, "nfet")], results[(corner, "pfet")])
            for corner in corners}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m crustchar.device_table",
        description="Run ngspice on the kit's 1.8 V nfet and pfet (W = 0.42 um, L = 0.15 um, "
                    "27 C, VDD = 1.8 V) at tt, ss, ff, sf and fs, and write Idsat, Idhalf and "
                    "Ioff per um of width to the table. Each bench runs in its own folder "
                    "OUT/<corner>_<device>_01v8 (deck, .spiceinit, log, raw file).",
        epilog="Exit status 0 when the table is written, 1 when a bench fails (an ngspice "
               "error or warning, a missing or unparsed figure, a current that is not finite "
               "and positive), with no table written.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT,
                        help="folder for the run folders (default %(default)s)")
    parser.add_argument("--table", type=Path, default=DEFAULT_TABLE,
                        help="table to write (default char/device_table.toml)")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="kit root (default $PDK_ROOT)")
    parser.add_argument("--pdk", default="sky130A", help="kit variant (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=min(2 * len(CORNERS), os.cpu_count() or 1),
                        help="benches run at once, one ngspice thread each (default %(default)s)")
    parser.add_argument("--ngspice", default="ngspice", help="simulator (default %(default)s)")
    arguments = parser.parse_args(argv)

    start_s = time.monotonic()
    try:
        if arguments.pdk_root is None:
            raise BenchError("PDK_ROOT is not set and --pdk-root is not given")
        models = models_file(arguments.pdk_root, arguments.pdk)
        check_sections(models, CORNERS)
        version = ngspice_version(arguments.ngspice)
        rows = build_rows(arguments.out, models, CORNERS, arguments.jobs, arguments.ngspice)
        write_table(arguments.table, rows, header_lines(models, CORNERS, version))
    except BenchError as error:
        print(f"device_table: FAILED, no table written\n{error}", file=sys.stderr)
        return 1
    elapsed_s = time.monotonic() - start_s
    print(f"device_table: {2 * len(CORNERS)} benches, {arguments.jobs} at once, {elapsed_s:.1f} s; "
          f"wrote {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
