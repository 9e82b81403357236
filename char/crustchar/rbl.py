from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import wrdata
from crustchar.post import DEFAULT_VDD_V, PostError, run_folder, supply

FILE_NAME = "rbl.txt"
# RWL, RBL, then the read current, then DOUT
VECTOR_COUNTS = (2, 3, 4)
FALL_V = 0.2
# RWL has started to rise once it passes a tenth of the supply
RISE_START_FRACTION = 0.1
# RBL may sag this much under its highest value before RWL rises; more is a fall that has
# already started, as from a swapped edge or a leaking row
SAG_V = 0.02
# a read stack that fits the cell passes well under 1 mA
READ_CURRENT_HIGH_A = 1e-3

EXIT_NO_FALL = 3


class RblError(PostError):
    pass


class NoFall(RblError):
    exit_status = EXIT_NO_FALL


@dataclass(frozen=True)
class Fall:
    fall_ns: float
    precharged_v: float
    read_ua: float | None = None
    dout_ns: float | None = None


def read_curves(path: Path, vdd_v: float) -> np.ndarray:
    """Time, RWL, RBL and, where given, the read current and DOUT, one column each."""
    path = Path(path)
    if not path.is_file():
        raise RblError(f"{path}: missing")
    first = path.read_text(encoding="ascii", errors="replace").split("\n", 1)[0].split()
    vectors = len(first) // 2
    if len(first) % 2 or vectors not in VECTOR_COUNTS:
        raise RblError(f"{path}:1: {len(first)} columns, expected 4, 6 or 8 (wrdata of RWL, "
                       f"RBL, the read current and DOUT, the last two optional)")
    try:
        data = wrdata.read_rows(path, vdd_v, vectors)
    except wrdata.WrdataError as error:
        raise RblError(str(error)) from None
    time_s = data[:, 0]
    stalled = np.nonzero(np.diff(time_s) <= 0)[0]
    if stalled.size:
        line = int(stalled[0]) + 2
        raise RblError(f"{path}:{line}: time does not rise strictly ({time_s[line - 2]:g} s "
                       f"then {time_s[line - 1]:g} s)")
    return np.column_stack([time_s, data[:, 1::2]])


def crossing_s(time_s: np.ndarray, value: np.ndarray, level: float, rising: bool,
               start: int = 0) -> float | None:
    """First time at or after sample `start` that value passes level, interpolated."""
    passed = value[start:] >= level if rising else value[start:] <= level
    hits = np.nonzero(passed)[0]
    if not hits.size:
        return None
    index = start + int(hits[0])
    if index == 0:
        return float(time_s[0])
    t0, t1, v0, v1 = time_s[index - 1], time_s[index], value[index - 1], value[index]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def measure(path: Path, vdd_v: float) -> Fall:
    curves = read_curves(path, vdd_v)
    time_s, rwl_v, rbl_v = curves[:, 0], curves[:, 1], curves[:, 2]
    half_v = vdd_v / 2
    start_v = RISE_START_FRACTION * vdd_v

    if not rwl_v[0] < start_v:
        raise RblError(f"{path}:1: RWL starts at {rwl_v[0]:g} V, not low: the read edge must "
                       f"rise in the file")
    rising = np.nonzero(rwl_v >= start_v)[0]
    rwl_s = crossing_s(time_s, rwl_v, half_v, True)
    if not rising.size or rwl_s is None:
        raise RblError(f"{path}: RWL never crosses VDD/2 ({half_v:g} V)")
    rise_start = int(rising[0])

    # the precharged level, the last RBL sample before RWL rises
    precharged_v = float(rbl_v[rise_start - 1])
    if not precharged_v > half_v:
        raise NoFall(f"{path}:{rise_start}: RBL is {precharged_v:g} V as RWL rises, not "
                     f"precharged above VDD/2")
    sag_v = float(rbl_v[:rise_start].max()) - precharged_v
    if sag_v > SAG_V:
        raise NoFall(f"{path}:{rise_start}: RBL has fallen {sag_v * 1e3:.1f} mV before RWL "
                     f"rises, more than {SAG_V * 1e3:g} mV: the fall starts before the read")

    target_v = precharged_v - FALL_V
    fallen_s = crossing_s(time_s, rbl_v, target_v, False, rise_start)
    if fallen_s is None:
        raise NoFall(f"{path}: RBL never falls {FALL_V * 1e3:g} mV under its precharged "
                     f"{precharged_v:g} V (lowest {rbl_v[rise_start:].min():g} V by "
                     f"{time_s[-1] * 1e9:g} ns)")
    if fallen_s < rwl_s:
        raise NoFall(f"{path}: RBL is {FALL_V * 1e3:g} mV down at {fallen_s * 1e9:g} ns, "
                     f"before RWL crosses VDD/2 at {rwl_s * 1e9:g} ns")

    read_ua = None
    if curves.shape[1] > 3:
        window = (time_s >= rwl_s) & (time_s <= fallen_s)
        read_a = float(curves[window, 3].max()) if window.any() else \
            float(np.interp(rwl_s, time_s, curves[:, 3]))
        if not 0 < read_a <= READ_CURRENT_HIGH_A:
            raise RblError(f"{path}: read current {read_a:g} A while RBL falls, outside "
                           f"0 .. {READ_CURRENT_HIGH_A:g} A")
        read_ua = read_a * 1e6

    dout_ns = None
    if curves.shape[1] > 4:
        dout_v = curves[:, 4]
        if not dout_v[rise_start - 1] < half_v:
            raise NoFall(f"{path}:{rise_start}: DOUT is {dout_v[rise_start - 1]:g} V as RWL "
                         f"rises, not low")
        dout_s = crossing_s(time_s, dout_v, half_v, True, rise_start)
        if dout_s is None:
            raise NoFall(f"{path}: DOUT never rises through VDD/2 after RWL rises")
        if dout_s < rwl_s:
            raise NoFall(f"{path}: DOUT crosses VDD/2 at {dout_s * 1e9:g} ns, before RWL does "
                         f"at {rwl_s * 1e9:g} ns")
        dout_ns = (dout_s - rwl_s) * 1e9
    return Fall((fallen_s - rwl_s) * 1e9, precharged_v, read_ua, dout_ns)


def figure_lines(fall: Fall) -> list[str]:
    lines = [f"fall_ns = {fall.fall_ns:.4f}"]
    if fall.read_ua is not None:
        lines.append(f"read_ua = {fall.read_ua:.3f}")
    if fall.dout_ns is not None:
        lines.append(f"dout_ns = {fall.dout_ns:.4f}")
    return lines


EPILOG = f"""\
reads FOLDER/{FILE_NAME}, written by wrdata without a header from one transient: time and RWL,
time and RBL, then optionally time and the current into the read row's RBL pin (A), then
optionally time and DOUT; DOUT comes only with the current (4, 6 or 8 columns)

printed:
  fall_ns   RWL rising through VDD/2 to RBL {FALL_V * 1e3:g} mV under its precharged level, the
            RBL sample just before RWL passes {RISE_START_FRACTION:g} x VDD
  read_ua   the largest read current from that crossing to the fall, where given
  dout_ns   RWL rising through VDD/2 to DOUT rising through VDD/2, where given

exit status:
  0   figures printed
  1   no figure: no folder or supply, a missing file, a garbled or non-finite line, a value
      past the rails, time not rising, RWL not starting low or not crossing VDD/2, or a read
      current outside 0 .. {READ_CURRENT_HIGH_A:g} A
  2   bad arguments
  3   no figure: RBL not precharged, sagging more than {SAG_V * 1e3:g} mV before RWL rises,
      never {FALL_V * 1e3:g} mV down, or down before RWL crosses VDD/2; DOUT not low before
      the read or never rising
"""


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m crustchar.rbl",
        description="RBL fall time of the rbl bench, with the read current and the DOUT delay\n"
                    "where the curves carry them.",
        epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", nargs="?", type=Path,
                        help=f"run folder holding {FILE_NAME} (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=None,
                        help=f"supply in V (default: $SIGNOFF_VDD, else {DEFAULT_VDD_V})")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.folder)
        vdd_v = supply(arguments.vdd)
        fall = measure(Path(folder) / FILE_NAME, vdd_v)
    except PostError as error:
        print(f"crustchar.rbl: {error}", file=sys.stderr)
        return error.exit_status
    print("\n".join(figure_lines(fall)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
