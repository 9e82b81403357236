"""Static noise margin of the hold and read benches: the largest square in each butterfly lobe.

    python3 -m crustchar.snm BENCH [FOLDER] [--vdd VDD_V]

BENCH is `hold` or `read`; FOLDER defaults to $SIGNOFF_DIR (one of the two must be given);
VDD_V defaults to $SIGNOFF_VDD if set, else 1.8. The bench's two DC sweeps are read from
FOLDER, each as ngspice-45's `wrdata` writes it (no header line: `wr_vecnames` unset, both
scales written: `wr_singlescale` unset, one block), four numbers a line:

    <bench>_a.txt   q_sweep   q_v   q_sweep   qb_v     the sweep that forces Q: curve A, QB = f2(Q)
    <bench>_b.txt   qb_sweep  qb_v  qb_sweep  q_v      the sweep that forces QB: curve B, Q = f1(QB)

Both curves are drawn in one plane, x = Q (column 2 of A, column 4 of B) and y = QB (column 4
of A, column 2 of B): the butterfly.

Method (rotated axes): u = (x - y)/sqrt(2), v = (x + y)/sqrt(2). A line of slope +1 has
constant u, so at each u the segment from curve B to curve A along that line is the diagonal
of an axis-parallel square of side |v_A - v_B|/sqrt(2). For non-increasing transfer curves that
square lies inside the lobe: its lower-left corner on the lower-left boundary curve and its
upper-right corner on the other bound the rest of the square, since each curve falls away from
its corner. The largest square of a lobe is therefore max |v_A - v_B| / sqrt(2) over the u
range of that lobe. Both curves are resampled by linear interpolation on one u grid, the union
of both curves' own u samples within the range they share: the difference of two piecewise-
linear functions peaks at a breakpoint, so this grid finds the exact maximum of the
interpolated curves. A curve is refused if its u does not rise or fall strictly along its
sweep (a transfer slope at or above +1: the rotated curve folds back and is not a function of
u). A curve with a rising stretch of slope between 0 and +1 is taken, though there the square
is no longer sure to clear that curve: the hold and read curves of a cell fall everywhere.

Lobes, with dv = v_A - v_B along rising u (u < 0 is the upper-left half of the plane):
    lobe1: Q low, QB high (the stored 0 on Q), the upper-left lobe, where curve A bounds the
           lobe on the upper right: dv > 0;
    lobe0: Q high, QB low (the stored 1 on Q), the lower-right lobe, where curve B bounds the
           lobe on the upper right: dv < 0.
The middle crossing (the metastable point) is the one place where dv goes from positive to
negative as u rises; the crossings at the two stable points go from negative to positive (or
lie at the ends of the shared u range). lobe1 is the run of dv > 0 just below the middle
crossing, lobe0 the run of dv < 0 just above it. Samples with |dv| at or below DV_ZERO_V count
as zero (simulator noise near the stable points); they neither start nor end a lobe.

Refused, with a one-line reason on stderr, a non-zero exit and no figure on stdout:
    - no middle crossing: the curves cross once (or not at all), the cell has one stable state.
      A lobe of zero or negative size is no lobe: it is never printed as 0 or as a negative
      number; the reason line names the lobe that is missing and the state that is left.
      Exit status 3.
    - more than one middle crossing (the curves cross five or more times): exit status 1.
    - a lobe whose largest square sits at an end of the shared u range: the sweeps do not
      reach the stable point that closes that lobe, so the square is not bounded: exit 1.
    - any unreadable file: missing, empty, a line that is not exactly four finite numbers, the
      two scale columns differing, a sweep or forced node that is not strictly monotonic,
      fewer than MIN_POINTS lines, a value outside -0.1 .. VDD + 0.1 V: exit 1, naming the file
      and line.

Printed, one per line, in mV with two decimals:
    snm_mv = <the smaller lobe>
    lobe0_mv = <the lobe where Q is high>
    lobe1_mv = <the lobe where Q is low>
(the sign-off tool files them under the bench's name: hold.snm_mv, read.lobe0_mv, ...)
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = ("hold", "read")
DEFAULT_VDD_V = 1.8
# values may lie this far outside the rails (an ngspice node overshoots a rail by microvolts)
RAIL_MARGIN_V = 0.1
MIN_POINTS = 10
# ngspice-45 wrdata with two vectors: scale, value, scale, value
COLUMNS = 4
# |v_A - v_B| at or below this is a crossing, not a lobe: ngspice's node tolerance is 1 uV
DV_ZERO_V = 1e-6
SQRT2 = math.sqrt(2.0)

# one number as ngspice writes it (%e); Python's float() would also take nan, inf and 1_0
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

EXIT_BAD_INPUT = 1
EXIT_ONE_STABLE_STATE = 3


class SnmError(Exception):
    """A file or a pair of curves from which no SNM figure can be given."""

    exit_status = EXIT_BAD_INPUT


class OneStableState(SnmError):
    """The curves cross once: no passing figure exists."""

    exit_status = EXIT_ONE_STABLE_STATE


@dataclass(frozen=True)
class Sweep:
    """One wrdata file: the sweep (scale), the forced node and the recorded node, in volts."""

    path: Path
    sweep_v: np.ndarray
    forced_v: np.ndarray
    recorded_v: np.ndarray


@dataclass(frozen=True)
class Lobes:
    lobe0_v: float  # Q high, QB low: the lower-right lobe
    lobe1_v: float  # Q low, QB high: the upper-left lobe
    # each lobe's largest square as (q0_v, qb0_v, q1_v, qb1_v), its two opposite corners on the
    # curves, for plots; the square's sides lie along the Q and QB axes
    square0: tuple[float, float, float, float] | None = None
    square1: tuple[float, float, float, float] | None = None

    @property
    def snm_v(self) -> float:
        return min(self.lobe0_v, self.lobe1_v)


def _first_bad_step(values: np.ndarray, sign: float) -> int | None:
    """Index i (0-based) of the first step values[i] -> values[i+1] that is not strictly in sign."""
    bad = np.nonzero(np.diff(values) * sign <= 0)[0]
    return int(bad[0]) if bad.size else None


def read_wrdata(path: Path, vdd_v: float) -> Sweep:
    """Read one two-vector wrdata file of a DC sweep; refuse what ngspice-45 would not write."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: missing")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise SnmError(f"{path}: empty")
    lo_v, hi_v = -RAIL_MARGIN_V, vdd_v + RAIL_MARGIN_V
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != COLUMNS or not all(NUMBER.fullmatch(f) for f in fields):
            raise SnmError(f"{path}:{number}: expected {COLUMNS} numbers (wrdata of two vectors, "
                           f"no header), read {line.strip()[:60]!r}")
        values = [float(f) for f in fields]
        if not all(math.isfinite(v) for v in values):
            raise SnmError(f"{path}:{number}: a number is not finite: {line.strip()[:60]!r}")
        if values[0] != values[2]:
            raise SnmError(f"{path}:{number}: the two scale columns differ ({fields[0]} and "
                           f"{fields[2]}): not one sweep written by wrdata")
        outside = [v for v in values if not lo_v <= v <= hi_v]
        if outside:
            raise SnmError(f"{path}:{number}: {outside[0]:g} V lies outside {lo_v:g} .. "
                           f"{hi_v:g} V (VDD {vdd_v:g} V)")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    sweep_v, forced_v = data[:, 0], data[:, 1]
    sign = 1.0 if sweep_v[-1] > sweep_v[0] else -1.0
    for column, name in ((sweep_v, "sweep"), (forced_v, "forced node")):
        bad = _first_bad_step(column, sign)
        if bad is not None:
            raise SnmError(f"{path}:{bad + 2}: the {name} is not strictly monotonic "
                           f"({column[bad]:g} V then {column[bad + 1]:g} V): one sweep, one "
                           f"block expected")
    return Sweep(path, sweep_v, forced_v, data[:, 3])


def rotate(x_v: np.ndarray, y_v: np.ndarray, sweep: Sweep) -> tuple[np.ndarray, np.ndarray]:
    """u, v of a curve, ordered by rising u; refused if u is not strictly monotonic."""
    u = (x_v - y_v) / SQRT2
    v = (x_v + y_v) / SQRT2
    sign = 1.0 if u[-1] > u[0] else -1.0
    bad = _first_bad_step(u, sign)
    if bad is not None:
        raise SnmError(f"{sweep.path}:{bad + 2}: the curve folds back in the rotated frame "
                       f"(transfer slope at or above +1 between lines {bad + 1} and {bad + 2}): "
                       f"the rotated-axis method needs a curve that is a function of u")
    if sign < 0:
        u, v = u[::-1], v[::-1]
    return u, v


def _runs(signs: np.ndarray) -> list[tuple[int, int, int]]:
    """Maximal runs (sign, first, last) of the non-zero signs, zeros skipped but kept inside."""
    runs: list[tuple[int, int, int]] = []
    for i in np.nonzero(signs)[0]:
        s = int(signs[i])
        if runs and runs[-1][0] == s:
            runs[-1] = (s, runs[-1][1], int(i))
        else:
            runs.append((s, int(i), int(i)))
    return runs


def lobes(curve_a: Sweep, curve_b: Sweep) -> Lobes:
    """The side of the largest square in each lobe, in volts (see the module's docstring)."""
    # curve A: x = Q forced, y = QB recorded; curve B: y = QB forced, x = Q recorded
    u_a, v_a = rotate(curve_a.forced_v, curve_a.recorded_v, curve_a)
    u_b, v_b = rotate(curve_b.recorded_v, curve_b.forced_v, curve_b)
    u_lo, u_hi = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not u_hi > u_lo:
        raise SnmError(f"{curve_a.path} and {curve_b.path}: the curves share no range of u")
    u = np.union1d(np.concatenate([u_a, u_b]), [u_lo, u_hi])
    u = u[(u >= u_lo) & (u <= u_hi)]
    dv = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    signs = np.where(dv > DV_ZERO_V, 1, np.where(dv < -DV_ZERO_V, -1, 0))
    runs = _runs(signs)
    middles = [k for k in range(len(runs) - 1) if runs[k][0] > 0 and runs[k + 1][0] < 0]
    where = f"{curve_a.path} and {curve_b.path}"
    if not middles:
        if not runs:
            raise OneStableState(f"{where}: the curves do not part (|v_A - v_B| <= "
                                 f"{DV_ZERO_V * 1e6:g} uV everywhere): no lobe")
        # the sign that dominates tells which state is left: dv > 0 is the Q-low side
        q_low_left = dv[int(np.argmax(abs(dv)))] > 0
        state, missing = ("Q low", "lobe0 (Q high)") if q_low_left else \
            ("Q high", "lobe1 (Q low)")
        raise OneStableState(f"{where}: the curves cross once, the cell has one stable state "
                             f"({state}): {missing} is missing; no SNM figure")
    if len(middles) > 1:
        raise SnmError(f"{where}: {len(middles)} middle crossings (dv from + to -), one "
                       f"expected: the curves cross more than three times")
    k = middles[0]
    _, first1, last1 = runs[k]
    _, first0, last0 = runs[k + 1]
    peak1 = first1 + int(np.argmax(dv[first1:last1 + 1]))
    peak0 = first0 + int(np.argmax(-dv[first0:last0 + 1]))
    for name, peak in (("lobe1 (Q low)", peak1), ("lobe0 (Q high)", peak0)):
        if peak in (0, len(u) - 1):
            raise SnmError(f"{where}: the largest square of {name} sits at the end of the "
                           f"curves' shared u range: the sweeps do not reach the stable point "
                           f"that closes the lobe")
    def square(peak: int) -> tuple[float, float, float, float]:
        # the diagonal runs along v at u[peak], from curve B's point to curve A's
        va, vb = float(np.interp(u[peak], u_a, v_a)), float(np.interp(u[peak], u_b, v_b))
        xy = [((u[peak] + v) / SQRT2, (v - u[peak]) / SQRT2) for v in (va, vb)]
        (xa, ya), (xb, yb) = xy
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    return Lobes(lobe0_v=float(-dv[peak0]) / SQRT2, lobe1_v=float(dv[peak1]) / SQRT2,
                 square0=square(peak0), square1=square(peak1))


def figure_lines(bench: str, result: Lobes) -> list[str]:
    return [f"snm_mv = {result.snm_v * 1e3:.2f}",
            f"lobe0_mv = {result.lobe0_v * 1e3:.2f}",
            f"lobe1_mv = {result.lobe1_v * 1e3:.2f}"]


def snm(bench: str, folder: Path, vdd_v: float = DEFAULT_VDD_V) -> Lobes:
    folder = Path(folder)
    curve_a = read_wrdata(folder / f"{bench}_a.txt", vdd_v)
    curve_b = read_wrdata(folder / f"{bench}_b.txt", vdd_v)
    return lobes(curve_a, curve_b)


def default_vdd() -> float:
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        return DEFAULT_VDD_V
    try:
        value = float(text)
    except ValueError:
        raise SnmError(f"SIGNOFF_VDD={text!r} is not a number") from None
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m crustchar.snm",
        description="SNM of a butterfly: the largest square in each lobe (rotated axes).")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("folder", nargs="?", type=Path,
                        help="run folder holding BENCH_a.txt and BENCH_b.txt "
                             "(default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help=f"supply in V (default: $SIGNOFF_VDD, else {DEFAULT_VDD_V})")
    args = parser.parse_args(argv)
    try:
        folder = args.folder
        if folder is None:
            env = os.environ.get("SIGNOFF_DIR")
            if not env:
                raise SnmError("no run folder: give FOLDER or set SIGNOFF_DIR")
            folder = Path(env)
        vdd_v = args.vdd if args.vdd is not None else default_vdd()
        if not (math.isfinite(vdd_v) and vdd_v > 0):
            raise SnmError(f"VDD {vdd_v:g} V is not a positive supply")
        lines = figure_lines(args.bench, snm(args.bench, folder, vdd_v))
    except SnmError as err:
        print(f"crustchar.snm: {args.bench}: {err}", file=sys.stderr)
        return err.exit_status
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
