from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from crustchar import post
from crustchar.post import PostError
from crustchar.wrdata import RAIL_MARGIN_V

FILE_NAME = "keeper.txt"
ROWS = 16
# the value written into rows 0 to 14 and into row 15 of each column
STORED = {
    "leak1": (1, 0),
    "leak0": (0, 0),
    "keep_on": (1, 0),
    "keep_off": (1, 0),
    "read1": (0, 1),
    "read0": (0, 0),
    "read_off": (0, 0),
}
COLUMNS = tuple(STORED)
POINTS = ("mid", "end", "base") + tuple(f"row{row}" for row in range(ROWS))
SCALARS = ("reltol", "abstol_a", "gmin_s", "threshold_v", "sense_dout_at_0_v",
           "sense_dout_at_vdd_v", "tran_end_s", "mid_s", "end_s", "last_s", "rbl_leak_v",
           "rbl_keep_v", "rbl_read_v", "leak1_dout_v", "leak0_dout_v")
# the bench's droop, and how far a held RBL may lie from its level ($& in ngspice keeps five
# or six digits)
DROOP_V = 0.1
LEVEL_TOLERANCE_V = 1e-3
# a row read back with RBL held draws this much above its baseline when it stores 1, and less
# than this when it stores 0; a read at ss draws 75 uA, a 0 row about 30 nA 0.4 ns into the read
ONE_LOW_A = 10e-6
ZERO_HIGH_A = 1e-6
# the settle has ended when a current moves less than this between the two samples
SETTLE_FRACTION = 0.01
# a current or difference counts when it is this many times its solver tolerance
RESOLVED_FACTOR = 10
PICOAMPERES = 1e12
MICROAMPERES = 1e6

EXIT_NO_FIGURE = 3


class KeeperError(PostError):
    pass


class NoFigure(KeeperError):
    exit_status = EXIT_NO_FIGURE


@dataclass(frozen=True)
class Margins:
    keeper_a: float
    leak_q1_a: float
    leak_q0_a: float
    leak_resolution_a: float
    read_a: float
    read_keeper_a: float
    threshold_v: float

    @property
    def leak_a(self) -> float:
        return max(self.leak_q1_a, self.leak_q0_a)

    @property
    def leak_value(self) -> int:
        return 1 if self.leak_q1_a > self.leak_q0_a else 0

    @property
    def leak_decided(self) -> bool:
        return abs(self.leak_q1_a - self.leak_q0_a) > self.leak_resolution_a

    @property
    def hold_ratio(self) -> float:
        return self.keeper_a / self.leak_a

    @property
    def read_ratio(self) -> float:
        return self.read_a / self.read_keeper_a


def expected_names() -> tuple[str, ...]:
    names = list(SCALARS)
    names += [f"{column}_{point}_a" for column in COLUMNS for point in POINTS]
    return tuple(names)


def read_values(path: Path, vdd_v: float) -> dict[str, float]:
    """The file's 'name = value' lines, as ngspice's print writes them, every name once."""
    return post.read_values(path, vdd_v, expected_names(), KeeperError)


class Tolerance:
    """ngspice's convergence test on one branch current."""

    def __init__(self, values: dict[str, float]):
        self.reltol = values["reltol"]
        self.abstol_a = values["abstol_a"]
        if not 0 < self.reltol < 1:
            raise KeeperError(f"reltol = {self.reltol:g}, not between 0 and 1")
        if self.abstol_a < 0:
            raise KeeperError(f"abstol = {self.abstol_a:g} A is negative")
        if values["gmin_s"] < 0:
            raise KeeperError(f"gmin = {values['gmin_s']:g} S is negative")

    def of(self, *currents_a: float) -> float:
        return sum(self.reltol * abs(current_a) + self.abstol_a for current_a in currents_a)


def check_run(values: dict[str, float], vdd_v: float) -> None:
    """The sense switches, each RBL sits at its level and the transient reached every sample."""
    half_v = vdd_v / 2
    if not values["sense_dout_at_0_v"] > half_v:
        raise NoFigure(f"DOUT is {values['sense_dout_at_0_v']:g} V with RBL at 0, not above "
                       f"VDD/2: the sense does not switch")
    if not values["sense_dout_at_vdd_v"] < half_v:
        raise NoFigure(f"DOUT is {values['sense_dout_at_vdd_v']:g} V with RBL at VDD, not "
                       f"under VDD/2: the sense does not switch")
    threshold_v = values["threshold_v"]
    if not 0 < threshold_v < vdd_v:
        raise NoFigure(f"the sense threshold {threshold_v:g} V lies outside 0 .. {vdd_v:g} V")
    for column in ("leak1", "leak0"):
        dout_v = values[f"{column}_dout_v"]
        if not dout_v < half_v:
            raise NoFigure(f"DOUT of {column} is {dout_v:g} V with RBL at VDD, not under VDD/2")
    levels = (("rbl_leak_v", vdd_v, "VDD"), ("rbl_keep_v", vdd_v - DROOP_V, "VDD - droop"),
              ("rbl_read_v", threshold_v, "the sense threshold"))
    for name, level_v, what in levels:
        if abs(values[name] - level_v) > LEVEL_TOLERANCE_V:
            raise KeeperError(f"{name} = {values[name]:g} V, not {what} ({level_v:g} V) within "
                              f"{LEVEL_TOLERANCE_V * 1e3:g} mV")
    if not 0 < values["mid_s"] < values["end_s"] < values["last_s"]:
        raise KeeperError(f"the samples are out of order: mid {values['mid_s']:g} s, end "
                          f"{values['end_s']:g} s, last {values['last_s']:g} s")
    if values["tran_end_s"] < values["last_s"]:
        raise KeeperError(f"the transient ended at {values['tran_end_s']:g} s, before the last "
                          f"sample at {values['last_s']:g} s")


def check_states(values: dict[str, float]) -> None:
    """Each row read back after the settle holds the value written into it."""
    for column, (rest, last) in STORED.items():
        base_a = values[f"{column}_base_a"]
        for row in range(ROWS):
            expected = last if row == ROWS - 1 else rest
            read_a = values[f"{column}_row{row}_a"] - base_a
            if read_a > ONE_LOW_A:
                stored = 1
            elif read_a < ZERO_HIGH_A:
                stored = 0
            else:
                raise NoFigure(f"{column} row {row} draws {read_a * MICROAMPERES:.4g} uA when "
                               f"read back, between {ZERO_HIGH_A * MICROAMPERES:g} and "
                               f"{ONE_LOW_A * MICROAMPERES:g} uA: its state is not decided")
            if stored != expected:
                raise NoFigure(f"{column} row {row} reads back {stored} "
                               f"({read_a * MICROAMPERES:.4g} uA), written {expected}")


def check_settled(values: dict[str, float], tolerance: Tolerance) -> None:
    for column in COLUMNS:
        mid_a, end_a = values[f"{column}_mid_a"], values[f"{column}_end_a"]
        allowed_a = SETTLE_FRACTION * abs(end_a) + tolerance.of(mid_a, end_a)
        if abs(end_a - mid_a) > allowed_a:
            raise NoFigure(f"{column} has not settled: {mid_a:.6g} A at {values['mid_s']:g} s, "
                           f"{end_a:.6g} A at {values['end_s']:g} s")


def resolved(name: str, value_a: float, resolution_a: float) -> float:
    """The current where it lies above zero by RESOLVED_FACTOR times its resolution."""
    if not value_a > RESOLVED_FACTOR * resolution_a:
        raise NoFigure(f"{name} is {value_a:.6g} A, not above {RESOLVED_FACTOR} x its solver "
                       f"tolerance {resolution_a:.3g} A")
    return value_a


def margins(values: dict[str, float], vdd_v: float) -> Margins:
    tolerance = Tolerance(values)
    check_run(values, vdd_v)
    check_states(values)
    check_settled(values, tolerance)
    end = {column: values[f"{column}_end_a"] for column in COLUMNS}

    def difference(name: str, minuend: str, subtrahend: str) -> float:
        value_a = end[minuend] - end[subtrahend]
        return resolved(name, value_a, tolerance.of(end[minuend], end[subtrahend]))

    return Margins(
        keeper_a=difference("the keeper current", "keep_off", "keep_on"),
        leak_q1_a=resolved("the leakage with rows storing 1", end["leak1"],
                           tolerance.of(end["leak1"])),
        leak_q0_a=resolved("the leakage with rows storing 0", end["leak0"],
                           tolerance.of(end["leak0"])),
        leak_resolution_a=tolerance.of(end["leak1"], end["leak0"]),
        read_a=difference("the read current", "read1", "read0"),
        read_keeper_a=difference("the keeper current at the threshold", "read_off", "read0"),
        threshold_v=values["threshold_v"],
    )


def figure_lines(result: Margins) -> list[str]:
    return [f"hold_ratio = {result.hold_ratio:.1f}",
            f"read_ratio = {result.read_ratio:.4f}",
            f"keeper_ua = {result.keeper_a * MICROAMPERES:.4f}",
            f"leak_pa = {result.leak_a * PICOAMPERES:.6f}",
            f"leak_q1_pa = {result.leak_q1_a * PICOAMPERES:.6f}",
            f"leak_q0_pa = {result.leak_q0_a * PICOAMPERES:.6f}",
            f"leak_value = {result.leak_value}",
            f"read_ua = {result.read_a * MICROAMPERES:.4f}",
            f"read_keeper_ua = {result.read_keeper_a * MICROAMPERES:.4f}",
            f"threshold_mv = {result.threshold_v * 1e3:.1f}"]


EPILOG = f"""\
reads FOLDER/{FILE_NAME}, one 'name = value' a line as benches/keeper.sp prints it, every name
once: the options the transient used, the sense threshold and DOUT at both ends of its sweep,
the sample times, the RBL levels, DOUT of the leak columns, and for each column
({', '.join(COLUMNS)}) the current its RBL source delivers at each sample (mid, end, base,
row0 .. row15)

printed:
  hold_ratio       keeper_ua over leak_pa
  read_ratio       read_ua over read_keeper_ua
  keeper_ua        the keeper's current with RBL at VDD - {DROOP_V * 1e3:g} mV: keep_off - keep_on
  leak_pa          the greater of leak_q1_pa and leak_q0_pa
  leak_q1_pa       RBL leakage at VDD with rows 0 to 14 storing 1 and row 15 reading a 0
  leak_q0_pa       the same with rows 0 to 14 storing 0
  leak_value       the stored value of the greater leakage, 0 on equal figures
  read_ua          row 15's read current with RBL at the threshold: read1 - read0
  read_keeper_ua   the keeper's current there: read_off - read0
  threshold_mv     the sense threshold, where DOUT equals RBL
the leaking value is decided only where the two leakages differ by more than their solver
tolerances; stderr says when they do not

exit status:
  0   figures printed
  1   no figure: no folder or supply, a missing file, a missing, repeated or unknown name, a
      line that is not 'name = value', a value that is not a finite number, a voltage more
      than {RAIL_MARGIN_V:g} V outside the rails, an option out of range, an RBL off its level
      by more than {LEVEL_TOLERANCE_V * 1e3:g} mV, samples out of order or past the transient
  2   bad arguments
  3   no figure: the sense does not switch, a row reads back a value not written or draws
      between {ZERO_HIGH_A * MICROAMPERES:g} and {ONE_LOW_A * MICROAMPERES:g} uA, a current moves more than {SETTLE_FRACTION:.0%} between
      the samples, or a current or difference is not above {RESOLVED_FACTOR} times its solver
      tolerance
"""


def measure(folder: Path, vdd_v: float) -> tuple[list[str], list[str]]:
    result = margins(read_values(Path(folder) / FILE_NAME, vdd_v), vdd_v)
    notes = []
    if not result.leak_decided:
        gap_a = abs(result.leak_q1_a - result.leak_q0_a)
        notes.append(f"the leakages differ by {gap_a * PICOAMPERES:.6f} pA, inside their tolerance "
                     f"{result.leak_resolution_a * PICOAMPERES:.6f} pA: the leaking value is not "
                     f"decided")
    return figure_lines(result), notes


def main(argv=None) -> int:
    return post.main("keeper", "Hold and read margins of the RBL keeper from the keeper bench.",
                     EPILOG, FILE_NAME, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
