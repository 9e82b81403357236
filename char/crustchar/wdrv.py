from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import post, wrdata
from crustchar.post import PostError
from crustchar.wrdata import crossing_s

FILE_NAME = "wdrv.txt"
NAMES = ("time", "we_v", "din_v", "wbl_v", "wblb_v", "wbl_a", "wblb_a", "hold_wbl_a",
         "hold_wblb_a")
VOLTAGES = ("we_v", "din_v", "wbl_v", "wblb_v")
SIDES = ("wbl", "wblb")
LOW_FRACTION, HIGH_FRACTION = 0.1, 0.9
# an input is settled within this fraction of the supply from its rail, so that the held
# driver's current is read with WE at VDD and not on the edge
INPUT_RAIL_FRACTION = 1e-3
# (WBL, WBLB) for each (WE, DIN)
TRUTH_TABLE = {(0, 0): (1, 1), (0, 1): (1, 1), (1, 0): (0, 1), (1, 1): (1, 0)}
# a pull-down that fits the column pitch sinks well under 10 mA
PULL_DOWN_HIGH_A = 10e-3

EXIT_NO_FALL = 3


class WdrvError(PostError):
    pass


class NoFall(WdrvError):
    exit_status = EXIT_NO_FALL


@dataclass(frozen=True)
class Side:
    fall_ns: float
    cap_ff: float
    pull_down_ua: float
    # cap_ff x 0.9 VDD / pull_down_ua
    estimate_ns: float


@dataclass(frozen=True)
class Result:
    sides: dict[str, Side]
    wrong: list[str]

    @property
    def later(self) -> Side:
        return max(self.sides.values(), key=lambda side: side.fall_ns)

    @property
    def ok(self) -> int:
        return 0 if self.wrong else 1


def read_curves(path: Path, vdd_v: float) -> dict[str, np.ndarray]:
    try:
        curves = wrdata.read_named(path, vdd_v, NAMES, VOLTAGES)
        wrdata.check_time_rises(path, curves["time"])
    except wrdata.WrdataError as error:
        raise WdrvError(str(error)) from None
    return curves


def logic(value_v: np.ndarray, vdd_v: float, fraction: float = LOW_FRACTION) -> np.ndarray:
    """1 within `fraction` of the supply from VDD, 0 within it from 0, -1 between."""
    return np.where(value_v > (1 - fraction) * vdd_v, 1,
                    np.where(value_v < fraction * vdd_v, 0, -1))


def settled_points(we: np.ndarray, din: np.ndarray) -> list[tuple[int, int, int]]:
    """(WE, DIN, sample) for the last sample of each stretch in which both inputs stay at
    one rail, before either leaves it."""
    points = []
    for index in range(we.size):
        if we[index] < 0 or din[index] < 0:
            continue
        last = index == we.size - 1
        if last or (we[index + 1], din[index + 1]) != (we[index], din[index]):
            points.append((int(we[index]), int(din[index]), index))
    return points


def check_truth_table(path: Path, curves: dict[str, np.ndarray], points, vdd_v: float
                      ) -> list[str]:
    """The settled points that break the truth table, each with its reading."""
    for combination in TRUTH_TABLE:
        if not any(point[:2] == combination for point in points):
            raise WdrvError(f"{path}: no settled point with WE = {combination[0]} and DIN = "
                            f"{combination[1]}")
    wrong = []
    time_s = curves["time"]
    for we, din, index in points:
        expected = TRUTH_TABLE[(we, din)]
        read = tuple(int(logic(curves[f"{side}_v"][index:index + 1], vdd_v)[0])
                     for side in SIDES)
        if read != expected:
            wrong.append(f"WE = {we}, DIN = {din} at {time_s[index] * 1e9:g} ns: WBL "
                         f"{curves['wbl_v'][index]:.4g} V and WBLB "
                         f"{curves['wblb_v'][index]:.4g} V, expected "
                         f"{'VDD' if expected[0] else '0'} and "
                         f"{'VDD' if expected[1] else '0'}")
    return wrong


def measure(path: Path, vdd_v: float) -> Result:
    curves = read_curves(path, vdd_v)
    time_s, we_v = curves["time"], curves["we_v"]
    half_v, low_v, high_v = vdd_v / 2, LOW_FRACTION * vdd_v, HIGH_FRACTION * vdd_v
    we = logic(we_v, vdd_v, INPUT_RAIL_FRACTION)
    din = logic(curves["din_v"], vdd_v, INPUT_RAIL_FRACTION)
    points = settled_points(we, din)
    wrong = check_truth_table(path, curves, points, vdd_v)

    # one WE rise with each value of DIN
    above = we_v > half_v
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    by_din: dict[int, int] = {}
    for rise in rises:
        value = int(din[rise])
        if value < 0 or value in by_din:
            raise WdrvError(f"{path}:{rise + 2}: WE rises with DIN at "
                            f"{curves['din_v'][rise]:g} V: the bench raises WE once with DIN "
                            f"settled at each value")
        by_din[value] = int(rise)
    if len(by_din) != 2:
        raise WdrvError(f"{path}: WE rises {rises.size} times, not once with DIN at each value")

    sides = {}
    for value, rise in by_din.items():
        name = "wblb" if value else "wbl"
        side_v, side_a = curves[f"{name}_v"], curves[f"{name}_a"]
        we_half_s = crossing_s(time_s, we_v, half_v, True, rise - 1)
        # the settled points either side of the edge
        earlier = [index for w, d, index in points if index < rise and (w, d) == (0, value)]
        later = [index for w, d, index in points if index >= rise and (w, d) == (1, value)]
        if not earlier or not later:
            raise WdrvError(f"{path}: WE rising at {we_half_s * 1e9:g} ns has no settled point "
                            f"with DIN = {value} {'before' if not earlier else 'after'} it")
        start, end = max(earlier), min(later)
        we_falls = [int(fall) for fall in falls if fall > rise]
        if not side_v[start] > high_v:
            raise NoFall(f"{path}:{start + 2}: {name.upper()} is {side_v[start]:g} V before WE "
                         f"rises with DIN = {value}, not high")
        fallen_s = crossing_s(time_s, side_v, low_v, False, start)
        limit_s = time_s[we_falls[0]] if we_falls else time_s[-1]
        if fallen_s is None or fallen_s > limit_s:
            raise NoFall(f"{path}: {name.upper()} does not fall to {LOW_FRACTION:g} x VDD while "
                         f"WE is high with DIN = {value}")
        if fallen_s < we_half_s:
            raise NoFall(f"{path}: {name.upper()} is down at {fallen_s * 1e9:g} ns, before WE "
                         f"crosses VDD/2 at {we_half_s * 1e9:g} ns")

        span = slice(start, end + 1)
        charge_c = float(np.trapezoid(side_a[span], time_s[span]))
        swing_v = float(side_v[end] - side_v[start])
        cap_f = charge_c / swing_v if swing_v else 0.0
        if not cap_f > 0:
            raise WdrvError(f"{path}: {name.upper()} takes {charge_c:g} C over a {swing_v:g} V "
                            f"swing, so {name}_a is not the current into it")
        pull_down_a = float(curves[f"hold_{name}_a"][end])
        if not 0 < pull_down_a <= PULL_DOWN_HIGH_A:
            raise WdrvError(f"{path}:{end + 2}: hold_{name}_a is {pull_down_a:g} A with WE "
                            f"high and DIN = {value}, outside 0 .. {PULL_DOWN_HIGH_A:g} A")
        sides[name] = Side((fallen_s - we_half_s) * 1e9, cap_f * 1e15, pull_down_a * 1e6,
                           cap_f * HIGH_FRACTION * vdd_v / pull_down_a * 1e9)
    return Result(sides, wrong)


def figure_lines(result: Result) -> tuple[list[str], list[str]]:
    later = result.later
    lines = [
        f"fall_ns = {later.fall_ns:.4f}",
        f"fall_wbl_ns = {result.sides['wbl'].fall_ns:.4f}",
        f"fall_wblb_ns = {result.sides['wblb'].fall_ns:.4f}",
        f"ok = {result.ok}",
        f"cap_ff = {later.cap_ff:.3f}",
        f"pull_down_ua = {later.pull_down_ua:.3f}",
        f"estimate_ns = {later.estimate_ns:.4f}",
        f"estimate_ratio = {later.fall_ns / later.estimate_ns:.3f}",
    ]
    notes = [f"truth table broken at {point}" for point in result.wrong]
    return lines, notes


EPILOG = f"""\
reads FOLDER/{FILE_NAME}, written by wrdata with wr_vecnames and wr_singlescale, its first
line naming the columns {' '.join(NAMES)}:
  we_v, din_v               the driver's inputs (V)
  wbl_v, wblb_v             the bitlines at the array (V)
  wbl_a, wblb_a             the currents from the driver into them (A)
  hold_wbl_a, hold_wblb_a   the currents into the bitline pins of a second driver whose
                            bitlines are held at VDD (A)

printed:
  fall_ns          the later of fall_wbl_ns and fall_wblb_ns
  fall_wbl_ns      WE rising through VDD/2 with DIN low to WBL falling through
                   {LOW_FRACTION:g} x VDD
  fall_wblb_ns     the same with DIN high, for WBLB
  ok               1 where every settled point keeps the truth table, else 0 with the points
                   on stderr; a point is the last sample before WE or DIN leaves its rail,
                   and a bitline is high over {HIGH_FRACTION:g} x VDD and low under
                   {LOW_FRACTION:g} x VDD
  cap_ff           the later side's charge over its swing, from its settled points either
                   side of the fall
  pull_down_ua     the held driver's current on that side with WE high
  estimate_ns      cap_ff x {HIGH_FRACTION:g} VDD / pull_down_ua
  estimate_ratio   fall_ns / estimate_ns

exit status:
  0   figures printed
  1   no figure: no folder or supply, a missing file, other column names, a garbled or
      non-finite line, a voltage more than {wrdata.RAIL_MARGIN_V:g} V past the rails, time
      not rising, a WE/DIN combination without a settled point, WE not rising once with DIN
      settled at each value, a bitline charge that is not positive or a held current outside
      0 .. {PULL_DOWN_HIGH_A:g} A
  2   bad arguments
  3   no figure: the falling bitline not high before WE rises, not down to
      {LOW_FRACTION:g} x VDD while WE is high, or down before WE crosses VDD/2
"""


def main(argv=None) -> int:
    return post.main(
        "wdrv",
        "Bitline fall and truth table of the wdrv bench, with the bitline's capacitance and\n"
        "the fall it predicts from the pull-down's current.",
        EPILOG, FILE_NAME,
        lambda folder, vdd_v: figure_lines(measure(Path(folder) / FILE_NAME, vdd_v)), argv)


if __name__ == "__main__":
    sys.exit(main())
