from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import wrdata
from crustchar.post import DEFAULT_VDD_V, PostError, run_folder, supply

BENCHES = ("hold", "read", "disturb")
# count |v_A - v_B| up to ngspice's 1 uV node tolerance as a crossing, not a lobe
DV_ZERO_V = 1e-6
SQRT2 = math.sqrt(2.0)

EXIT_ONE_STABLE_STATE = 3


class SnmError(PostError):
    pass


class OneStableState(SnmError):
    exit_status = EXIT_ONE_STABLE_STATE


@dataclass(frozen=True)
class Sweep:
    """One wrdata file, in volts."""

    path: Path
    sweep_v: np.ndarray
    forced_v: np.ndarray
    recorded_v: np.ndarray


@dataclass(frozen=True)
class Lobes:
    lobe0_v: float  # q high, lower-right lobe
    lobe1_v: float  # q low, upper-left lobe
    # opposite corners, for plots
    square0: tuple[float, float, float, float] | None = None
    square1: tuple[float, float, float, float] | None = None
    # q and qb of a stable state between the stored ones
    third_state: tuple[float, float] | None = None

    @property
    def snm_v(self) -> float:
        return min(self.lobe0_v, self.lobe1_v)

    @property
    def stable_states(self) -> int:
        return 2 if self.third_state is None else 3


def _first_bad_step(values: np.ndarray, sign: float) -> int | None:
    """Index i (from 0) of the first step values[i] to values[i + 1] not strictly in sign."""
    bad = np.nonzero(np.diff(values) * sign <= 0)[0]
    return int(bad[0]) if bad.size else None


def read_wrdata(path: Path, vdd_v: float) -> Sweep:
    path = Path(path)
    try:
        data = wrdata.read_rows(path, vdd_v)
    except wrdata.WrdataError as error:
        raise SnmError(str(error)) from None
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
    """u and v of a curve, ordered by rising u."""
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
    """Maximal runs (sign, first, last) of the non-zero signs; a zero inside a run is kept."""
    runs: list[tuple[int, int, int]] = []
    for index in np.nonzero(signs)[0]:
        sign = int(signs[index])
        if runs and runs[-1][0] == sign:
            runs[-1] = (sign, runs[-1][1], int(index))
        else:
            runs.append((sign, int(index), int(index)))
    return runs


def lobes(curve_a: Sweep, curve_b: Sweep) -> Lobes:
    """The side of the largest square in each lobe, in volts."""
    # q along x
    u_a, v_a = rotate(curve_a.forced_v, curve_a.recorded_v, curve_a)
    u_b, v_b = rotate(curve_b.recorded_v, curve_b.forced_v, curve_b)
    u_low, u_high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not u_high > u_low:
        raise SnmError(f"{curve_a.path} and {curve_b.path}: the curves share no range of u")

    # grid of both curves' samples
    u = np.union1d(np.concatenate([u_a, u_b]), [u_low, u_high])
    u = u[(u >= u_low) & (u <= u_high)]
    dv = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    signs = np.where(dv > DV_ZERO_V, 1, np.where(dv < -DV_ZERO_V, -1, 0))
    runs = _runs(signs)
    middles = [index for index in range(len(runs) - 1)
               if runs[index][0] > 0 and runs[index + 1][0] < 0]
    where = f"{curve_a.path} and {curve_b.path}"
    if not middles:
        if not runs:
            raise OneStableState(f"{where}: the curves do not part (|v_A - v_B| <= "
                                 f"{DV_ZERO_V * 1e6:g} uV everywhere): no lobe")
        # the dominant sign names the state left, dv > 0 on the q-low side
        q_low_left = dv[int(np.argmax(abs(dv)))] > 0
        state, missing = ("Q low", "lobe0 (Q high)") if q_low_left else \
            ("Q high", "lobe1 (Q low)")
        raise OneStableState(f"{where}: the curves cross once, the cell has one stable state "
                             f"({state}): {missing} is missing; no SNM figure")

    # The sweeps run on past each stored state to the rails, where the curves part again
    # without closing a lobe: a first run below zero from the first point of u, a last run
    # above zero to its last point. Those runs are no lobes and are dropped.
    inner = runs
    if inner[0][0] < 0 and inner[0][1] == 0:
        inner = inner[1:]
    if inner[-1][0] > 0 and inner[-1][2] == len(u) - 1:
        inner = inner[:-1]
    if inner[0][0] < 0 or inner[-1][0] > 0 or len(inner) > 4:
        pattern = " ".join("+" if sign > 0 else "-" for sign, _, _ in inner)
        raise SnmError(f"{where}: the curves cross {len(inner) + 1} times, with lobes "
                       f"{pattern} from Q low to Q high: three crossings (lobes + -) or five "
                       f"(+ - + -, a third stable state between the stored ones) expected")

    # outer lobes, which close on the stored states
    _, first1, last1 = inner[0]
    _, first0, last0 = inner[-1]
    peak1 = first1 + int(np.argmax(dv[first1:last1 + 1]))
    peak0 = first0 + int(np.argmax(-dv[first0:last0 + 1]))
    for name, peak in (("lobe1 (Q low)", peak1), ("lobe0 (Q high)", peak0)):
        if peak in (0, len(u) - 1):
            raise SnmError(f"{where}: the largest square of {name} sits at the end of the "
                           f"curves' shared u range: the sweeps do not reach the stable point "
                           f"that closes the lobe")

    def square(peak: int) -> tuple[float, float, float, float]:
        # diagonal along v at u[peak]
        corners = [((u[peak] + v) / SQRT2, (v - u[peak]) / SQRT2)
                   for v in (np.interp(u[peak], u_a, v_a), np.interp(u[peak], u_b, v_b))]
        (x_a, y_a), (x_b, y_b) = corners
        return (float(min(x_a, x_b)), float(min(y_a, y_b)), float(max(x_a, x_b)),
                float(max(y_a, y_b)))

    third_state = None
    if len(inner) == 4:
        # dv from - to + between the inner lobes
        below, above = inner[1][2], inner[2][1]
        u_third = u[below] + (u[above] - u[below]) * dv[below] / (dv[below] - dv[above])
        v_third = np.interp(u_third, u_a, v_a)
        third_state = (float(u_third + v_third) / SQRT2, float(v_third - u_third) / SQRT2)

    return Lobes(lobe0_v=float(-dv[peak0]) / SQRT2, lobe1_v=float(dv[peak1]) / SQRT2,
                 square0=square(peak0), square1=square(peak1), third_state=third_state)


def figure_lines(result: Lobes) -> list[str]:
    return [f"snm_mv = {result.snm_v * 1e3:.2f}",
            f"lobe0_mv = {result.lobe0_v * 1e3:.2f}",
            f"lobe1_mv = {result.lobe1_v * 1e3:.2f}",
            f"stable_states = {result.stable_states}"]


def snm(bench: str, folder: Path, vdd_v: float = DEFAULT_VDD_V) -> Lobes:
    folder = Path(folder)
    curve_a = read_wrdata(folder / f"{bench}_a.txt", vdd_v)
    curve_b = read_wrdata(folder / f"{bench}_b.txt", vdd_v)
    return lobes(curve_a, curve_b)


EPILOG = """\
files read from FOLDER, as ngspice-45's wrdata writes them (no header line, one block,
four numbers a line):
  BENCH_a.txt   sweep, Q, sweep, QB    Q forced, QB recorded
  BENCH_b.txt   sweep, QB, sweep, Q    QB forced, Q recorded

printed, the lobes in mV with two decimals:
  snm_mv = the smaller lobe
  lobe0_mv = the lobe that closes on the stored state with Q high
  lobe1_mv = the lobe that closes on the stored state with Q low
  stable_states = 2, or 3 where the curves cross five times

Where the curves cross three times the cell has two stable states, the stored ones, with
one lobe beside each. Where they cross five times it has a third stable state between the
stored ones. Each stored state's lobe is then the outer lobe on its side, since noise
larger than that lobe moves the cell to the third state and the data is lost. The two
inner lobes, around the third state, are not printed.

exit status:
  0   figures printed
  1   no figure: no folder or supply, an unreadable file, a curve that rises at slope 1
      or more, curves that cross other than three or five times, an outer lobe that runs
      the wrong way, or a lobe the sweeps do not close
  2   bad arguments
  3   no figure: the curves cross once or coincide, the cell has one stable state
"""


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m crustchar.snm",
        description="Static noise margin of the hold, read or disturb bench: the side of the\n"
                    "largest square in each lobe of the butterfly, found on axes rotated by 45\n"
                    "degrees.",
        epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=BENCHES, help="the bench whose sweeps are read")
    parser.add_argument("folder", nargs="?", type=Path,
                        help="run folder holding BENCH_a.txt and BENCH_b.txt "
                             "(default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=None,
                        help=f"supply in V (default: $SIGNOFF_VDD, else {DEFAULT_VDD_V})")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.folder)
        vdd_v = supply(arguments.vdd)
        lines = figure_lines(snm(arguments.bench, folder, vdd_v))
    except PostError as error:
        print(f"crustchar.snm: {arguments.bench}: {error}", file=sys.stderr)
        return error.exit_status
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
