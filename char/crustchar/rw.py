from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from crustchar import post
from crustchar.post import PostError
from crustchar.wrdata import RAIL_MARGIN_V

STROBE_FILE = "rw_strobes.txt"
VOLTAGE_NAMES = (
    "q_before_write0_v", "qb_before_write0_v",
    "q_after_write0_v", "qb_after_write0_v",
    "rbl_read0_v",
    "q_before_write1_v", "qb_before_write1_v",
    "q_after_write1_v", "qb_after_write1_v",
    "rbl_before_read1_v",
    "rbl_read1_v",
    "q_after_read1_v", "qb_after_read1_v",
)
CURRENT_NAMES = ("read1_a",)
END_NAME = "tran_end_s"
# the bench's last strobe, state after read 1
LAST_STROBE_S = 10.9e-9
# the window of read1_a opens before RWL rises, where the pin carries only leakage, so its
# largest current is never far below zero; a read stack that fits the cell passes well under 1 mA
READ_CURRENT_LOW_A = -1e-6
READ_CURRENT_HIGH_A = 1e-3


class RwError(PostError):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    reading: str


def parse_number(text: str, what: str) -> float:
    return post.number(text, what, RwError)


def read_strobes(path: Path, vdd_v: float) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise RwError(f"{path}: missing")
    known = VOLTAGE_NAMES + CURRENT_NAMES + (END_NAME,)
    low_v, high_v = -RAIL_MARGIN_V, vdd_v + RAIL_MARGIN_V
    strobes: dict[str, float] = {}
    text = path.read_text(encoding="ascii", errors="replace")
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 2:
            raise RwError(f"{where}: expected 'name value', read {line.strip()[:60]!r}")
        name, value_text = fields
        if name not in known:
            raise RwError(f"{where}: unknown strobe {name!r}")
        if name in strobes:
            raise RwError(f"{where}: {name} given twice")
        value = parse_number(value_text, f"{where}: {name}")
        if name in VOLTAGE_NAMES and not low_v <= value <= high_v:
            raise RwError(f"{where}: {name} = {value:g} V lies outside {low_v:g} .. {high_v:g} V "
                          f"(VDD {vdd_v:g} V)")
        if name in CURRENT_NAMES and not READ_CURRENT_LOW_A <= value <= READ_CURRENT_HIGH_A:
            raise RwError(f"{where}: {name} = {value:g} A lies outside {READ_CURRENT_LOW_A:g} .. "
                          f"{READ_CURRENT_HIGH_A:g} A")
        strobes[name] = value
    missing = [name for name in known if name not in strobes]
    if missing:
        raise RwError(f"{path}: no {', '.join(missing)}")
    if strobes[END_NAME] < LAST_STROBE_S:
        raise RwError(f"{path}: the transient ends at {strobes[END_NAME] * 1e9:g} ns, before the "
                      f"last strobe at {LAST_STROBE_S * 1e9:g} ns")
    return strobes


def checks(strobes: dict[str, float], vdd_v: float) -> list[Check]:
    half_v = vdd_v / 2

    def state(when: str, q_high: bool) -> Check:
        q_v, qb_v = strobes[f"q_{when}_v"], strobes[f"qb_{when}_v"]
        difference_v = q_v - qb_v
        passed = difference_v > half_v if q_high else difference_v < -half_v
        return Check(f"q_{'high' if q_high else 'low'}_{when}", passed,
                     f"Q - QB = {difference_v * 1e3:.3f} mV")

    def rbl(name: str, high: bool) -> Check:
        rbl_v = strobes[f"rbl_{name}_v"]
        passed = rbl_v > half_v if high else rbl_v < half_v
        return Check(f"rbl_{'high' if high else 'low'}_{name}", passed,
                     f"RBL = {rbl_v * 1e3:.3f} mV")

    # the precharge before read 1 makes sure that a low RBL there was pulled down by the cell,
    # and the state after read 1 catches a read that upsets the cell
    return [
        state("before_write0", q_high=True),
        state("after_write0", q_high=False),
        rbl("read0", high=True),
        state("before_write1", q_high=False),
        state("after_write1", q_high=True),
        rbl("before_read1", high=True),
        rbl("read1", high=False),
        state("after_read1", q_high=True),
    ]


def figure_lines(strobes: dict[str, float], ok: bool) -> list[str]:
    return [f"ok = {int(ok)}",
            f"q_after_write0_mv = {strobes['q_after_write0_v'] * 1e3:.3f}",
            f"q_after_write1_mv = {strobes['q_after_write1_v'] * 1e3:.3f}",
            f"rbl_read0_mv = {strobes['rbl_read0_v'] * 1e3:.3f}",
            f"rbl_read1_mv = {strobes['rbl_read1_v'] * 1e3:.3f}",
            f"read_ua = {strobes['read1_a'] * 1e6:.3f}"]


EPILOG = f"""\
reads FOLDER/{STROBE_FILE}, one 'name value' a line as benches/rw.sp writes it, every name
once: Q and QB before and after each write and after read 1, RBL at each read strobe and
before read 1 (V), and read1_a, the largest current into the cell's RBL pin while RWL is high
for the stored 1 (A), and tran_end_s, the transient's last time point (s)

printed:
  ok = 1 where each state and read check passes, else ok = 0
  q_after_write0_mv, q_after_write1_mv, rbl_read0_mv, rbl_read1_mv, read_ua

exit status:
  0   figures printed; the checks that failed are named on stderr
  1   no figure: no folder or supply, a missing file, a missing, repeated or unknown name,
      a value that is not a finite number, or one outside the rails by more than
      {RAIL_MARGIN_V:g} V (the current outside {READ_CURRENT_LOW_A:g} .. {READ_CURRENT_HIGH_A:g} A),
      or a transient that ended before the last strobe
  2   bad arguments
"""


def measure(folder: Path, vdd_v: float) -> tuple[list[str], list[str]]:
    strobes = read_strobes(Path(folder) / STROBE_FILE, vdd_v)
    results = checks(strobes, vdd_v)
    notes = [f"{check.name} failed: {check.reading}" for check in results if not check.passed]
    return figure_lines(strobes, all(check.passed for check in results)), notes


def main(argv=None) -> int:
    return post.main(
        "rw",
        "Write-read figures of the rw bench: 1 where the cell took both writes and\n"
        "read each value back on RBL, with the analog figures beside it.",
        EPILOG, STROBE_FILE, measure, argv)

if __name__ == "__main__":
    sys.exit(main())
