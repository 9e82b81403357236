from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from crustchar import post
from crustchar.post import PostError
from crustchar.wrdata import RAIL_MARGIN_V, parse_number

STEP_FILE = "drv_steps.txt"
HEADER_NAMES = ("nominal_v", "step_v", "count", "floor_v")
# ngspice has no noise, so a state that decayed to microvolts in the hold may still come back
# on the return; kT/C noise on 1 fF is 2 mV rms at 27 C
FLOOR_V = 0.01
# the deck echoes supplies to 6 digits
SUPPLY_TOLERANCE_V = 1e-5
NOMINAL_TOLERANCE_V = 1e-6
INTEGER = re.compile(r"\d+")

EXIT_LOST_AT_NOMINAL = 3


class DrvError(PostError):
    pass


class LostAtNominal(DrvError):
    exit_status = EXIT_LOST_AT_NOMINAL


@dataclass(frozen=True)
class State:
    name: str
    # +1 where the stored Q is high
    sign: int
    hold_q_v: float
    hold_qb_v: float
    end_q_v: float
    end_qb_v: float

    @property
    def hold_dv_v(self) -> float:
        # plus zero, so an equal pair reads 0 and not -0
        return self.sign * (self.hold_q_v - self.hold_qb_v) + 0.0

    @property
    def end_dv_v(self) -> float:
        return self.sign * (self.end_q_v - self.end_qb_v) + 0.0

    def kept(self, nominal_v: float) -> bool:
        return self.hold_dv_v > FLOOR_V and self.end_dv_v > nominal_v / 2

    def reading(self, nominal_v: float) -> str:
        margin = "Q - QB" if self.sign > 0 else "QB - Q"
        return (f"{self.name}: {margin} was {self.hold_dv_v * 1e3:.3f} mV at the end of the hold "
                f"(kept above {FLOOR_V * 1e3:g} mV) and {self.end_dv_v * 1e3:.3f} mV after the "
                f"return (kept above {nominal_v / 2 * 1e3:g} mV)")


@dataclass(frozen=True)
class Step:
    index: int
    supply_v: float
    states: tuple[State, State]


@dataclass(frozen=True)
class Search:
    nominal_v: float
    step_v: float
    count: int
    steps: list[Step]


@dataclass(frozen=True)
class Retention:
    nominal_v: float
    drv_v: float
    # true where no state was lost, so drv_v is the lowest supply tried
    bound: bool
    lost_v: float | None = None
    lost: tuple[State, ...] = ()


def number(text: str, where: str) -> float:
    value = parse_number(text)
    if value is None:
        raise DrvError(f"{where}: {text!r} is not a finite number")
    return value


def integer(text: str, where: str) -> int:
    if not INTEGER.fullmatch(text):
        raise DrvError(f"{where}: {text!r} is not a whole number")
    return int(text)


def read_steps(path: Path, vdd_v: float) -> Search:
    path = Path(path)
    if not path.is_file():
        raise DrvError(f"{path}: missing")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    if len(lines) < len(HEADER_NAMES) + 2:
        raise DrvError(f"{path}: {len(lines)} lines, too few for the header, a step and the "
                       f"closing line: the search did not finish")

    # header
    header: dict[str, str] = {}
    for line_number, (line, name) in enumerate(zip(lines, HEADER_NAMES), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] != name:
            raise DrvError(f"{path}:{line_number}: expected '{name} value', read "
                           f"{line.strip()[:60]!r}")
        header[name] = fields[1]
    nominal_v = number(header["nominal_v"], f"{path}:1")
    step_v = number(header["step_v"], f"{path}:2")
    count = integer(header["count"], f"{path}:3")
    floor_v = number(header["floor_v"], f"{path}:4")
    if abs(nominal_v - vdd_v) > NOMINAL_TOLERANCE_V:
        raise DrvError(f"{path}:1: the deck ran from {nominal_v:g} V, the supply given is "
                       f"{vdd_v:g} V")
    if not step_v > 0 or count < 1:
        raise DrvError(f"{path}: step {step_v:g} V and count {count}: a positive step and at "
                       f"least one step expected")
    if floor_v != FLOOR_V:
        raise DrvError(f"{path}:4: the deck judged the hold against {floor_v:g} V, this script "
                       f"against {FLOOR_V:g} V")

    # closing line
    last = len(lines)
    fields = lines[-1].split()
    if len(fields) != 2 or fields[0] != "done":
        raise DrvError(f"{path}:{last}: expected 'done STEPS' last, read "
                       f"{lines[-1].strip()[:60]!r}: the search did not finish")
    done = integer(fields[1], f"{path}:{last}")

    # steps
    low_v, high_v = -RAIL_MARGIN_V, nominal_v + RAIL_MARGIN_V
    steps: list[Step] = []
    for line_number in range(len(HEADER_NAMES) + 1, last):
        line = lines[line_number - 1]
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 11 or fields[0] != "step":
            raise DrvError(f"{where}: expected 'step INDEX SUPPLY' and eight voltages, read "
                           f"{line.strip()[:60]!r}")
        index = integer(fields[1], where)
        supply_v = number(fields[2], where)
        values = [number(field, where) for field in fields[3:]]
        if index != len(steps):
            raise DrvError(f"{where}: step {index} where step {len(steps)} was due: the steps "
                           f"are out of order")
        expected_v = nominal_v - index * step_v
        if abs(supply_v - expected_v) > SUPPLY_TOLERANCE_V:
            raise DrvError(f"{where}: step {index} held {supply_v:g} V, not {expected_v:g} V")
        if not supply_v > 0:
            raise DrvError(f"{where}: step {index} held {supply_v:g} V, not a positive supply")
        outside = [value for value in values if not low_v <= value <= high_v]
        if outside:
            raise DrvError(f"{where}: {outside[0]:g} V lies outside {low_v:g} .. {high_v:g} V")
        one = State("Q = 1", +1, *values[:4])
        zero = State("Q = 0", -1, *values[4:])
        steps.append(Step(index, supply_v, (one, zero)))
    if not steps:
        raise DrvError(f"{path}: no step")
    if done != len(steps):
        raise DrvError(f"{path}:{last}: the deck counted {done} steps, the file holds "
                       f"{len(steps)}")
    if len(steps) > count:
        raise DrvError(f"{path}: {len(steps)} steps, more than the count {count}")
    return Search(nominal_v, step_v, count, steps)


def retention(search: Search, where: str = STEP_FILE) -> Retention:
    steps = search.steps
    first_loss = None
    for position, step in enumerate(steps):
        if not all(state.kept(search.nominal_v) for state in step.states):
            first_loss = position
            break

    if first_loss is None:
        # the deck stops before a supply at zero, which rounding leaves a little above it
        following_v = search.nominal_v - len(steps) * search.step_v
        if len(steps) < search.count and following_v > search.step_v / 2:
            raise DrvError(f"{where}: the search stopped after {steps[-1].supply_v * 1e3:.1f} mV "
                           f"with both states kept, {len(steps)} of {search.count} steps")
        return Retention(search.nominal_v, drv_v=steps[-1].supply_v, bound=True)

    lost_step = steps[first_loss]
    lost = tuple(state for state in lost_step.states if not state.kept(search.nominal_v))
    if first_loss == 0:
        readings = "; ".join(state.reading(search.nominal_v) for state in lost)
        raise LostAtNominal(f"{where}: lost at the first step, {lost_step.supply_v * 1e3:.1f} "
                            f"mV: {readings}; no figure")
    if first_loss != len(steps) - 1:
        raise DrvError(f"{where}: the search went on for {len(steps) - 1 - first_loss} steps "
                       f"after the first loss at {lost_step.supply_v * 1e3:.1f} mV")
    return Retention(search.nominal_v, drv_v=steps[first_loss - 1].supply_v, bound=False,
                     lost_v=lost_step.supply_v, lost=lost)


def figure_lines(result: Retention) -> list[str]:
    lines = [f"drv_mv = {result.drv_v * 1e3:.1f}", f"drv_bound = {int(result.bound)}"]
    if not result.bound:
        lines += [f"lost_mv = {result.lost_v * 1e3:.1f}",
                  f"lost_q1 = {int(any(state.sign > 0 for state in result.lost))}",
                  f"lost_q0 = {int(any(state.sign < 0 for state in result.lost))}"]
    return lines


def report_lines(result: Retention) -> list[str]:
    if result.bound:
        return [f"no state lost down to {result.drv_v * 1e3:.1f} mV, the last step: drv_mv "
                f"is an upper bound"]
    first = " and ".join(state.name for state in result.lost)
    return [f"{first} lost first, at {result.lost_v * 1e3:.1f} mV"] + \
        [state.reading(result.nominal_v) for state in result.lost]


EPILOG = f"""\
reads FOLDER/{STEP_FILE} as benches/drv.sp writes it: the lines
  nominal_v V, step_v V, count N, floor_v V
then one line a step from the nominal supply down
  step INDEX SUPPLY  Q QB (Q = 1, end of hold)  Q QB (Q = 1, after the return)
                     Q QB (Q = 0, end of hold)  Q QB (Q = 0, after the return)
and last 'done STEPS'

A state is kept where Q - QB, counted with the stored sign, is above {FLOOR_V * 1e3:g} mV at the
end of the hold and above VDD/2 after the return; a state under either is lost.

printed, supplies in mV:
  drv_mv = the lowest supply at which both states were kept
  drv_bound = 1 where no state was lost within the steps, so drv_mv is the lowest supply
      tried and an upper bound, else 0
  lost_mv = the supply of the first loss, lost_q1 and lost_q0 = 1 for each state lost
      there (no lost figures with drv_bound = 1)

exit status:
  0   figures printed; the state lost first is named on stderr
  1   no figure: no folder or supply, a missing file, a line out of place, a value that is
      not a finite number or lies more than {RAIL_MARGIN_V:g} V outside the rails, steps out of
      order or off the grid, a nominal supply or floor that differs from this script's, a
      search that stopped early or went on after a loss
  2   bad arguments
  3   no figure: a state was lost at the first step
"""


def measure(folder: Path, vdd_v: float) -> tuple[list[str], list[str]]:
    path = Path(folder) / STEP_FILE
    result = retention(read_steps(path, vdd_v), str(path))
    return figure_lines(result), report_lines(result)


def main(argv=None) -> int:
    return post.main(
        "drv",
        "Data-retention voltage of the drv bench: the lowest supply of its search\n"
        "at which both stored states survived the hold and came back.",
        EPILOG, STEP_FILE, measure, argv)

if __name__ == "__main__":
    sys.exit(main())
