from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import post, wrdata
from crustchar.pattern_deck import COLUMNS, DATA_FILE, PATTERNS, ROWS, bit
from crustchar.post import PostError
from crustchar.wrdata import crossing_s

FILE_NAME = DATA_FILE
STROBE = "v(strobe)"
SELECTS = tuple(f"v(rsel{row})" for row in range(ROWS))
OUTPUTS = tuple(f"v(dout{column})" for column in range(COLUMNS))
NAMES = ("time", STROBE) + SELECTS + OUTPUTS
VOLTAGES = NAMES[1:]
READS = len(PATTERNS) * ROWS

EXIT_NO_READ = 3


class PatternError(PostError):
    pass


class NoRead(PatternError):
    exit_status = EXIT_NO_READ


@dataclass(frozen=True)
class Read:
    pattern: str
    row: int
    column: int
    expected: int
    strobed_v: float
    # DOUT below VDD/2 as RSEL rose
    precharged: bool
    ok: bool
    # RSEL rising through VDD/2 to DOUT rising through it, for a read of 1 that is ok
    delay_s: float | None
    margin_v: float


def read_curves(path: Path, vdd_v: float) -> dict[str, np.ndarray]:
    """The named columns of pattern.txt, time rising strictly."""
    try:
        curves = wrdata.read_named(path, vdd_v, NAMES, VOLTAGES)
        wrdata.check_time_rises(path, curves["time"])
    except wrdata.WrdataError as error:
        raise PatternError(str(error)) from None
    return curves


def rising_crossings_s(time_s: np.ndarray, value: np.ndarray, level: float) -> np.ndarray:
    """Every time that value rises through level, interpolated as crossing_s does."""
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1, v0, v1 = time_s[index], time_s[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def select_rise_s(path: Path, curves: dict[str, np.ndarray], half_v: float, number: int,
                  strobe_s: float) -> float:
    """The strobe's RSEL, which must be the only one high, and the time it rose."""
    pattern, row = PATTERNS[number // ROWS], number % ROWS
    time_s = curves["time"]
    high = [index for index, name in enumerate(SELECTS)
            if np.interp(strobe_s, time_s, curves[name]) > half_v]
    where = f"{path}: strobe {number + 1} at {strobe_s * 1e9:.4f} ns"
    if high != [row]:
        rows = ", ".join(str(index) for index in high) or "none"
        raise PatternError(f"{where} reads row {row} of {pattern}, but the rows with RSEL "
                           f"above VDD/2 are {rows}")
    rises_s = rising_crossings_s(time_s, curves[SELECTS[row]], half_v)
    earlier_s = rises_s[rises_s <= strobe_s]
    if not earlier_s.size:
        raise PatternError(f"{where}: RSEL{row} is high but never rose through VDD/2 before it")
    return float(earlier_s[-1])


def measure(path: Path, vdd_v: float) -> list[Read]:
    curves = read_curves(path, vdd_v)
    time_s = curves["time"]
    half_v = vdd_v / 2

    strobes_s = rising_crossings_s(time_s, curves[STROBE], half_v)
    if strobes_s.size != READS:
        raise PatternError(f"{path}: {strobes_s.size} strobes ({STROBE} rising through VDD/2), "
                           f"expected {READS}, {ROWS} reads of each of {len(PATTERNS)} patterns")

    reads = []
    for number, strobe_s in enumerate(strobes_s):
        pattern, row = PATTERNS[number // ROWS], number % ROWS
        select_s = select_rise_s(path, curves, half_v, number, float(strobe_s))
        start = int(np.searchsorted(time_s, select_s))
        for column, name in enumerate(OUTPUTS):
            dout_v = curves[name]
            expected = bit(pattern, row, column)
            strobed_v = float(np.interp(strobe_s, time_s, dout_v))
            precharged = bool(np.interp(select_s, time_s, dout_v) < half_v)
            ok = precharged and int(strobed_v > half_v) == expected
            delay_s = None
            if ok and expected:
                delay_s = crossing_s(time_s, dout_v, half_v, True, start) - select_s
            margin_v = strobed_v - half_v if expected else half_v - strobed_v
            reads.append(Read(pattern, row, column, expected, strobed_v, precharged, ok,
                              delay_s, margin_v))

    if not any(read.delay_s is not None for read in reads):
        raise NoRead(f"{path}: no read of 1 is right, so there is no read time")
    return reads


def notes(reads: list[Read]) -> list[str]:
    out = []
    for read in reads:
        if read.ok:
            continue
        where = f"{read.pattern} row {read.row} column {read.column}"
        if not read.precharged:
            out.append(f"{where}: DOUT already above VDD/2 as RSEL rose, not precharged")
        else:
            out.append(f"{where}: read {1 - read.expected}, expected {read.expected} (DOUT "
                       f"{read.strobed_v:.4f} V at the strobe)")
    return out


def figure_lines(reads: list[Read]) -> list[str]:
    read_s = max(read.delay_s for read in reads if read.delay_s is not None)
    margin_v = min(read.margin_v for read in reads)
    return [
        f"bits_ok = {sum(read.ok for read in reads)}",
        f"bits_checked = {len(reads)}",
        f"read_ns = {read_s * 1e9:.4f}",
        f"margin_mv = {margin_v * 1e3:.1f}",
    ]


def report(folder: Path, vdd_v: float) -> tuple[list[str], list[str]]:
    reads = measure(Path(folder) / FILE_NAME, vdd_v)
    return figure_lines(reads), notes(reads)


EPILOG = f"""\
reads FOLDER/{FILE_NAME}, written by wrdata with wr_vecnames and wr_singlescale, its first
line naming the columns time {STROBE} {SELECTS[0]} .. {SELECTS[-1]} {OUTPUTS[0]} .. {OUTPUTS[-1]}.
each rise of {STROBE} through VDD/2 strobes one read, rows 0 to {ROWS - 1} of each pattern
in turn ({', '.join(PATTERNS)}), and the read's RSEL must be the only
one above VDD/2 at its strobe. a bit is right when DOUT at the strobe lies on the written
side of VDD/2 and DOUT was below VDD/2 as that RSEL rose through VDD/2.

printed:
  bits_ok        the bits read right
  bits_checked   the bits strobed, {READS * COLUMNS}
  read_ns        the longest, over the right reads of 1, of RSEL rising through VDD/2 to
                 DOUT rising through VDD/2
  margin_mv      the least distance of a strobed DOUT from VDD/2 on the written side,
                 negative for a wrong bit

exit status:
  0   figures printed, with the wrong bits on stderr
  1   no figure: no folder or supply, a missing file, other column names, a garbled or
      non-finite line, a voltage more than {wrdata.RAIL_MARGIN_V:g} V past the rails, time
      not rising, other than {READS} strobes, or a strobe without its own RSEL alone high
  2   bad arguments
  {EXIT_NO_READ}   no figure: no read of 1 is right, so read_ns is undefined
"""


def main(argv=None) -> int:
    return post.main(
        "pattern",
        "Bits read back by the pattern bench on the 8x8 block, the read time\n"
        "and the strobe margin.",
        EPILOG, FILE_NAME, report, argv)


if __name__ == "__main__":
    sys.exit(main())
