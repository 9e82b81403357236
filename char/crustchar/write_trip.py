from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import post, wrdata
from crustchar.post import DEFAULT_VDD_V, PostError

FILE_NAME = "write.txt"
# the dc sweep starts at the supply it read from v(vdd), which ngspice prints to 9 digits
START_TOLERANCE_V = 1e-3

EXIT_NO_CLEAN_WRITE = 3


class WriteTripError(PostError):
    pass


class NoCleanWrite(WriteTripError):
    exit_status = EXIT_NO_CLEAN_WRITE


@dataclass(frozen=True)
class Trip:
    trip_v: float
    first_dv_v: float
    # WBL at the last point before the flip and the first after it
    held_v: float
    flipped_v: float


def read_sweep(path: Path, vdd_v: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """WBL, Q and QB of one sweep that starts at VDD and falls strictly."""
    try:
        data = wrdata.read_rows(path, vdd_v)
    except wrdata.WrdataError as error:
        raise WriteTripError(str(error)) from None
    wbl_v, q_v, qb_v = data[:, 0], data[:, 1], data[:, 3]
    if abs(wbl_v[0] - vdd_v) > START_TOLERANCE_V:
        raise WriteTripError(f"{path}:1: WBL starts at {wbl_v[0]:g} V, not at VDD {vdd_v:g} V")
    rising = np.nonzero(np.diff(wbl_v) >= 0)[0]
    if rising.size:
        line = int(rising[0]) + 2
        raise WriteTripError(f"{path}:{line}: WBL does not fall strictly ({wbl_v[line - 2]:g} V "
                             f"then {wbl_v[line - 1]:g} V): one sweep from VDD down expected")
    return wbl_v, q_v, qb_v


def find_trip(path: Path, wbl_v: np.ndarray, q_v: np.ndarray, qb_v: np.ndarray,
              vdd_v: float) -> Trip:
    dv = q_v - qb_v
    last = len(dv) - 1
    if not dv[0] > vdd_v / 2:
        raise NoCleanWrite(f"{path}:1: Q - QB = {dv[0]:.4g} V at the first point, not above "
                           f"VDD/2: the sweep does not start in the state Q = 1")

    # first point at or under zero
    crossed = np.nonzero(dv <= 0)[0]
    after = int(crossed[0]) if crossed.size else last + 1

    # The floor is VDD/4, not VDD/2: a sound cell's last point before the flip holds only
    # 0.80 to 0.97 V at 1.8 V, since the pass gate drags Q down, while a collapsed cell sits
    # near zero.
    floor_v = vdd_v / 4
    low = np.nonzero(dv[:after] <= floor_v)[0]
    if low.size:
        index = int(low[0])
        raise NoCleanWrite(f"{path}:{index + 1}: Q - QB = {dv[index]:.4g} V at WBL = "
                           f"{wbl_v[index]:.4g} V, not above VDD/4 before the crossing: the "
                           f"cell collapses (Q = {q_v[index]:.4g} V, QB = {qb_v[index]:.4g} V)")
    if after > last:
        raise NoCleanWrite(f"{path}: Q - QB stays above zero down to WBL = {wbl_v[-1]:.4g} V: "
                           f"the cell never flips")
    if after == 1:
        raise NoCleanWrite(f"{path}:2: Q - QB changes sign on the sweep's first step (WBL "
                           f"{wbl_v[0]:.4g} to {wbl_v[1]:.4g} V): a solver jump, not a trip")
    if after == last:
        raise NoCleanWrite(f"{path}:{last + 1}: Q - QB changes sign on the sweep's last step "
                           f"(WBL {wbl_v[-2]:.4g} to {wbl_v[-1]:.4g} V): the crossing is not "
                           f"inside the sweep")

    # one flip, then the written state to the end
    back = np.nonzero(dv[after:] > 0)[0]
    if back.size:
        index = after + int(back[0])
        changes = int(np.count_nonzero(np.diff(dv > 0)))
        raise NoCleanWrite(f"{path}:{index + 1}: Q - QB turns positive again at WBL = "
                           f"{wbl_v[index]:.4g} V after the flip ({changes} sign changes): one "
                           f"flip expected")
    weak = np.nonzero(-dv[after:] <= vdd_v / 2)[0]
    if weak.size:
        index = after + int(weak[0])
        raise NoCleanWrite(f"{path}:{index + 1}: QB - Q = {-dv[index]:.4g} V at WBL = "
                           f"{wbl_v[index]:.4g} V after the flip, not above VDD/2: the cell "
                           f"is not in the written state")

    # linear between the two points either side
    before = after - 1
    fraction = dv[before] / (dv[before] - dv[after])
    trip_v = wbl_v[before] + fraction * (wbl_v[after] - wbl_v[before])
    return Trip(float(trip_v), float(dv[0]), float(wbl_v[before]), float(wbl_v[after]))


def write_trip(folder: Path, vdd_v: float = DEFAULT_VDD_V) -> Trip:
    path = Path(folder) / FILE_NAME
    return find_trip(path, *read_sweep(path, vdd_v), vdd_v)


def figure_lines(trip: Trip) -> list[str]:
    return [f"trip_mv = {trip.trip_v * 1e3:.1f}",
            f"first_dv_mv = {trip.first_dv_v * 1e3:.1f}"]


EPILOG = f"""\
file read from FOLDER, as ngspice-45's wrdata writes it (no header line, one block,
four numbers a line):
  {FILE_NAME}   WBL, Q, WBL, QB    WBL from VDD falling strictly, at least {wrdata.MIN_POINTS} lines

printed, in mV with one decimal:
  trip_mv = WBL where Q - QB crosses zero, linear between the points either side
  first_dv_mv = Q - QB at the first point

exit status:
  0   figures printed
  1   no figure: no folder or supply, a missing or unreadable file, values past the rails,
      or WBL not starting at VDD or not falling strictly
  2   bad arguments
  3   no figure: the sweep does not show one clean write. Q - QB is not above VDD/2 at
      the first point, falls to VDD/4 or under before the crossing, never crosses zero,
      crosses on the first or last step, turns positive again, or is not under -VDD/2 at
      every point after the crossing
"""


def main(argv=None) -> int:
    return post.main(
        "write_trip",
        "Write trip of the write bench: the WBL voltage at which Q - QB changes\n"
        "sign as WBL falls from VDD with WWL and WBLB at VDD.",
        EPILOG, FILE_NAME, lambda folder, vdd_v: (figure_lines(write_trip(folder, vdd_v)), []), argv)

if __name__ == "__main__":
    sys.exit(main())
