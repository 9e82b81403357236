from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from crustchar import post
from crustchar.post import PostError
from crustchar.wrdata import RAIL_MARGIN_V

LEAK_FILE = "leak.txt"
STATES = ("q0", "q1")
# sources at VDD, whose currents make a state's leakage
SUMMED_SOURCES = ("vdd", "wbl", "wblb", "rbl")
SOURCES = ("vdd", "vss", "wwl", "rwl", "wbl", "wblb", "rbl")
# the operating point at the run's gmin, and the one at the raised gmin2
POINTS = ("", "_gmin2")
OPTION_NAMES = ("reltol", "abstol_a", "gmin_s", "gmin2_s")
# rounding leaves an instance's sources about 3 fA short of zero on the extracted cell, 2e-4 of
# its leakage, so an imbalance of 1 % is a current missing, signed wrongly or shared
IMBALANCE_LIMIT = 0.01
PICOAMPERES = 1e12

EXIT_NOT_HELD = 3


class LeakError(PostError):
    pass


class StateNotHeld(LeakError):
    exit_status = EXIT_NOT_HELD


@dataclass(frozen=True)
class Options:
    reltol: float
    abstol_a: float
    gmin_s: float
    gmin2_s: float

    def tolerance_a(self, current_a: float) -> float:
        """ngspice's convergence test on one branch current."""
        return self.reltol * abs(current_a) + self.abstol_a

    @property
    def gmin_scale(self) -> float:
        """gmin's current at the run's gmin per unit of its rise to gmin2."""
        return self.gmin_s / (self.gmin2_s - self.gmin_s)


@dataclass(frozen=True)
class Leakage:
    q0_a: float
    q1_a: float
    # each state's gmin current at the run's gmin
    gmin_q0_a: float
    gmin_q1_a: float
    # how far the two states' leakages may lie from the exact solution, at each point
    uncertainty_a: float
    uncertainty_gmin2_a: float
    gmin_scale: float

    @property
    def worst_a(self) -> float:
        return max(self.q0_a, self.q1_a)

    @property
    def worse_state(self) -> int:
        return 1 if self.q1_a > self.q0_a else 0

    @property
    def gap_a(self) -> float:
        return abs(self.q1_a - self.q0_a)

    @property
    def resolution_a(self) -> float:
        """The gap's own uncertainty, gmin's share of the gap and that share's uncertainty."""
        share_a = abs(self.gmin_q1_a - self.gmin_q0_a)
        share_uncertainty_a = (self.uncertainty_a + self.uncertainty_gmin2_a) * self.gmin_scale
        return self.uncertainty_a + share_a + share_uncertainty_a

    @property
    def decided(self) -> bool:
        return self.gap_a > self.resolution_a


def expected_names() -> tuple[str, ...]:
    names = list(OPTION_NAMES)
    for point in POINTS:
        for state in STATES:
            names += [f"{state}_q{point}_v", f"{state}_qb{point}_v"]
            names += [f"{state}_{source}{point}_a" for source in SOURCES]
    return tuple(names)


def read_values(path: Path, vdd_v: float) -> dict[str, float]:
    """The file's 'name = value' lines, as ngspice's print writes them, every name once."""
    return post.read_values(path, vdd_v, expected_names(), LeakError)


def read_options(values: dict[str, float]) -> Options:
    options = Options(*(values[name] for name in OPTION_NAMES))
    if not 0 < options.reltol < 1:
        raise LeakError(f"reltol = {options.reltol:g}, not between 0 and 1")
    if options.abstol_a < 0:
        raise LeakError(f"abstol = {options.abstol_a:g} A is negative")
    if options.gmin_s < 0:
        raise LeakError(f"gmin = {options.gmin_s:g} S is negative")
    if not options.gmin2_s > options.gmin_s:
        raise LeakError(f"the second point's gmin {options.gmin2_s:g} S is not above the run's "
                        f"{options.gmin_s:g} S")
    return options


def check_states(values: dict[str, float], vdd_v: float) -> None:
    """Q - QB beyond VDD/2 in each state's sense, at both points."""
    half_v = vdd_v / 2
    for point in POINTS:
        for state in STATES:
            difference_v = values[f"{state}_q{point}_v"] - values[f"{state}_qb{point}_v"]
            held = difference_v > half_v if state == "q1" else difference_v < -half_v
            if not held:
                at = "gmin2" if point else "the run's gmin"
                raise StateNotHeld(f"state {state[1]} did not hold through the operating point "
                                   f"at {at}: Q - QB = {difference_v * 1e3:.3f} mV")


def check_signs(values: dict[str, float], options: Options) -> None:
    """Every node lies between the rails, so a source at VDD only gives current and one at 0
    only takes it."""
    for point in POINTS:
        for state in STATES:
            for source in SOURCES:
                name = f"{state}_{source}{point}_a"
                delivered_a = values[name]
                at_vdd = source in SUMMED_SOURCES
                wrong_a = -delivered_a if at_vdd else delivered_a
                if wrong_a > options.tolerance_a(delivered_a):
                    raise LeakError(f"{name} = {delivered_a:.6g} A: a source at "
                                    f"{'VDD takes in' if at_vdd else '0 gives out'} current, "
                                    f"so its sign is wrong")


def state_leakage_a(values: dict[str, float], state: str, point: str) -> float:
    return sum(values[f"{state}_{source}{point}_a"] for source in SUMMED_SOURCES)


def imbalance_a(values: dict[str, float], state: str, point: str) -> float:
    """The sum of every source of one instance, zero but for rounding."""
    return sum(values[f"{state}_{source}{point}_a"] for source in SOURCES)


def uncertainty_a(values: dict[str, float], options: Options, point: str) -> float:
    """Both states' convergence tests on their summed sources, and their imbalances."""
    total_a = 0.0
    for state in STATES:
        total_a += sum(options.tolerance_a(values[f"{state}_{source}{point}_a"])
                       for source in SUMMED_SOURCES)
        total_a += abs(imbalance_a(values, state, point))
    return total_a


def leakage(values: dict[str, float], vdd_v: float) -> Leakage:
    options = read_options(values)
    check_states(values, vdd_v)
    check_signs(values, options)
    leakages = {(state, point): state_leakage_a(values, state, point)
                for state in STATES for point in POINTS}
    for (state, point), current_a in leakages.items():
        if not current_a > 0:
            raise LeakError(f"state {state[1]}{point} leaks {current_a:g} A, not above zero")
        imbalance = imbalance_a(values, state, point)
        if abs(imbalance) > IMBALANCE_LIMIT * current_a:
            raise LeakError(f"the sources of state {state[1]}{point} add up to {imbalance:.6g} A, "
                            f"more than {IMBALANCE_LIMIT:.0%} of its leakage {current_a:.6g} A: "
                            f"a current is missing, signed wrongly or shared")
    # gmin's current is linear in gmin while the node voltages stand still
    gmin_a = {state: (leakages[(state, "_gmin2")] - leakages[(state, "")]) * options.gmin_scale
              for state in STATES}
    return Leakage(q0_a=leakages[("q0", "")], q1_a=leakages[("q1", "")],
                   gmin_q0_a=gmin_a["q0"], gmin_q1_a=gmin_a["q1"],
                   uncertainty_a=uncertainty_a(values, options, ""),
                   uncertainty_gmin2_a=uncertainty_a(values, options, "_gmin2"),
                   gmin_scale=options.gmin_scale)


def figure_lines(result: Leakage) -> list[str]:
    def picoamperes(value_a: float) -> str:
        return f"{value_a * PICOAMPERES:.6f}"

    return [f"q0_pa = {picoamperes(result.q0_a)}",
            f"q1_pa = {picoamperes(result.q1_a)}",
            f"worst_pa = {picoamperes(result.worst_a)}",
            f"worse_state = {result.worse_state}",
            f"gap_pa = {picoamperes(result.gap_a)}",
            f"resolution_pa = {picoamperes(result.resolution_a)}"]


EPILOG = f"""\
reads FOLDER/{LEAK_FILE}, one 'name = value' a line as benches/leak.sp prints it, every name
once: the options the run used (reltol, abstol_a, gmin_s, gmin2_s), then for each state (q0,
q1) and each operating point (at gmin, and at gmin2 with the suffix _gmin2) Q and QB (V) and
the current delivered by each of the instance's sources vdd, vss, wwl, rwl, wbl, wblb, rbl (A)

printed, in pA but worse_state:
  q0_pa, q1_pa     each state's leakage, the current delivered by vdd, wbl, wblb and rbl at gmin
  worst_pa         the greater of the two
  worse_state      the state with the greater leakage, 0 on equal figures
  gap_pa           the greater minus the lesser
  resolution_pa    how far the solver's tolerances, its rounding and gmin can move the gap
                   (char/README.md gives the sum)
the worse state is decided only where gap_pa exceeds resolution_pa; stderr says when it does not

exit status:
  0   figures printed
  1   no figure: no folder or supply, a missing file, a missing, repeated or unknown name, a
      line that is not 'name = value', a value that is not a finite number, a voltage more
      than {RAIL_MARGIN_V:g} V outside the rails, an option out of range, a source at VDD that
      takes in current or one at 0 that gives it out, a leakage not above zero, or an instance
      whose sources miss zero by more than {IMBALANCE_LIMIT:.0%} of its leakage
  2   bad arguments
  3   no figure: a state that did not hold through an operating point
"""


def measure(folder: Path, vdd_v: float) -> tuple[list[str], list[str]]:
    result = leakage(read_values(Path(folder) / LEAK_FILE, vdd_v), vdd_v)
    notes = []
    if not result.decided:
        notes.append(f"the gap {result.gap_a * PICOAMPERES:.6f} pA lies inside the resolution "
                     f"{result.resolution_a * PICOAMPERES:.6f} pA: the worse state is not decided")
    return figure_lines(result), notes


def main(argv=None) -> int:
    return post.main(
        "leak",
        "Hold leakage of the leak bench in each data state, the worse state, the\n"
        "gap between the states and the solver's resolution of that gap.",
        EPILOG, LEAK_FILE, measure, argv)

if __name__ == "__main__":
    sys.exit(main())
