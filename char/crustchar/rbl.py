from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crustchar import post, wrdata
from crustchar.post import PostError
from crustchar.wrdata import crossing_s

FILE_NAME = "rbl.txt"
NAMES = ("time", "rwl_v", "rbl_v", "dout_v", "read_a", "cap_v", "cap_a")
# held to the rails by the reader; RBL has a bound of its own
VOLTAGES = ("rwl_v", "dout_v", "cap_v")
# RBL rises over VDD as PRE_B releases it and as RWL turns RA on, by about 0.2 V on the
# extracted column at ss; the bound stays under the 0.6 V or so that would forward-bias the
# precharge device's drain junction
RBL_OVER_V = 0.4
FALL_V = 0.2
# RWL has started to rise once it passes a tenth of the supply
RISE_START_FRACTION = 0.1
# RBL may sit this much under VDD as RWL rises; more is a fall that has already started, as
# from a swapped edge or a leaking row
SAG_V = 0.02
# a read stack that fits the cell passes well under 1 mA
READ_CURRENT_HIGH_A = 1e-3
# the triangle on xcap's RBL must go at least this far down from where it starts
TRIANGLE_DEPTH_MIN_V = 0.1
# currents and slopes come from the middle half of each side of the triangle
SIDE_LOW, SIDE_HIGH = 0.25, 0.75
SIDE_POINTS_MIN = 10

EXIT_NO_FALL = 3


class RblError(PostError):
    pass


class NoFall(RblError):
    exit_status = EXIT_NO_FALL


# the column does not read: RBL stops short of the fall, or DOUT never rises
class ReadFails(NoFall):
    pass


@dataclass(frozen=True)
class Fall:
    fall_ns: float
    precharged_v: float
    read_ua: float
    dout_ns: float
    cap_ff: float

    @property
    def estimate_ns(self) -> float:
        return self.cap_ff * 1e-15 * FALL_V / (self.read_ua * 1e-6) * 1e9

    @property
    def estimate_ratio(self) -> float:
        return self.fall_ns / self.estimate_ns


def read_curves(path: Path, vdd_v: float) -> dict[str, np.ndarray]:
    """The named columns of rbl.txt, time rising strictly."""
    try:
        curves = wrdata.read_named(path, vdd_v, NAMES, VOLTAGES)
        wrdata.check_time_rises(path, curves["time"])
    except wrdata.WrdataError as error:
        raise RblError(str(error)) from None
    rbl_v = curves["rbl_v"]
    low_v, high_v = -wrdata.RAIL_MARGIN_V, vdd_v + RBL_OVER_V
    outside = np.nonzero((rbl_v < low_v) | (rbl_v > high_v))[0]
    if outside.size:
        index = int(outside[0])
        raise RblError(f"{path}:{index + 2}: rbl_v {rbl_v[index]:g} V lies outside {low_v:g} .. "
                       f"{high_v:g} V (VDD {vdd_v:g} V)")
    return curves


def capacitance_f(path: Path, time_s: np.ndarray, cap_v: np.ndarray,
                  cap_a: np.ndarray) -> float:
    """C = (I_up - I_down) / (dV/dt up + |dV/dt| down) over the middle half of each side of
    the triangle, where a current that depends on the voltage alone cancels."""
    bottom = int(np.argmin(cap_v))
    depth_v = float(cap_v[0] - cap_v[bottom])
    if depth_v < TRIANGLE_DEPTH_MIN_V:
        raise RblError(f"{path}: cap_v goes {depth_v * 1e3:.1f} mV under its first value, not "
                       f"the {TRIANGLE_DEPTH_MIN_V * 1e3:g} mV or more of a triangle down from "
                       f"the precharged level and back")
    low_v = cap_v[bottom] + SIDE_LOW * depth_v
    high_v = cap_v[bottom] + SIDE_HIGH * depth_v
    index = np.arange(cap_v.size)
    middle = (cap_v >= low_v) & (cap_v <= high_v)
    sides = {"falling": middle & (index < bottom), "rising": middle & (index > bottom)}
    slopes, currents = {}, {}
    for name, side in sides.items():
        if side.sum() < SIDE_POINTS_MIN:
            raise RblError(f"{path}: the triangle on cap_v has {int(side.sum())} points on its "
                           f"{name} side between {low_v:g} and {high_v:g} V, at least "
                           f"{SIDE_POINTS_MIN} needed")
        slopes[name] = float(np.polyfit(time_s[side], cap_v[side], 1)[0])
        currents[name] = float(cap_a[side].mean())
    if not (slopes["falling"] < 0 < slopes["rising"]):
        raise RblError(f"{path}: the triangle on cap_v moves at {slopes['falling']:g} V/s on "
                       f"its falling side and {slopes['rising']:g} V/s on its rising side")
    cap_f = (currents["rising"] - currents["falling"]) / (slopes["rising"] - slopes["falling"])
    if not cap_f > 0:
        raise RblError(f"{path}: the triangle gives {cap_f * 1e15:g} fF: cap_a is "
                       f"{currents['falling']:g} A falling and {currents['rising']:g} A rising, "
                       f"so it is not the current into RBL")
    return cap_f


def measure(path: Path, vdd_v: float) -> Fall:
    curves = read_curves(path, vdd_v)
    time_s, rwl_v, rbl_v = curves["time"], curves["rwl_v"], curves["rbl_v"]
    half_v = vdd_v / 2
    start_v = RISE_START_FRACTION * vdd_v

    if not rwl_v[0] < start_v:
        raise RblError(f"{path}:2: RWL starts at {rwl_v[0]:g} V, not low: the read edge must "
                       f"rise in the file")
    rising = np.nonzero(rwl_v >= start_v)[0]
    rwl_s = crossing_s(time_s, rwl_v, half_v, True)
    if not rising.size or rwl_s is None:
        raise RblError(f"{path}: RWL never crosses VDD/2 ({half_v:g} V)")
    rise_start = int(rising[0])
    line = rise_start + 1

    # the precharged level, the last RBL sample before RWL rises
    precharged_v = float(rbl_v[rise_start - 1])
    if not precharged_v > half_v:
        raise NoFall(f"{path}:{line}: RBL is {precharged_v:g} V as RWL rises, not precharged "
                     f"above VDD/2")
    sag_v = vdd_v - precharged_v
    if sag_v > SAG_V:
        raise NoFall(f"{path}:{line}: RBL is {sag_v * 1e3:.1f} mV under VDD as RWL rises, more "
                     f"than {SAG_V * 1e3:g} mV: the fall starts before the read")

    target_v = precharged_v - FALL_V
    fallen_s = crossing_s(time_s, rbl_v, target_v, False, rise_start)
    if fallen_s is None:
        raise ReadFails(f"{path}: RBL never falls {FALL_V * 1e3:g} mV under its precharged "
                     f"{precharged_v:g} V (lowest {rbl_v[rise_start:].min():g} V by "
                     f"{time_s[-1] * 1e9:g} ns)")
    if fallen_s < rwl_s:
        raise NoFall(f"{path}: RBL is {FALL_V * 1e3:g} mV down at {fallen_s * 1e9:g} ns, "
                     f"before RWL crosses VDD/2 at {rwl_s * 1e9:g} ns")

    window = (time_s >= rwl_s) & (time_s <= fallen_s)
    read_a = float(curves["read_a"][window].max()) if window.any() else \
        float(np.interp(rwl_s, time_s, curves["read_a"]))
    if not 0 < read_a <= READ_CURRENT_HIGH_A:
        raise RblError(f"{path}: read current {read_a:g} A while RBL falls, outside "
                       f"0 .. {READ_CURRENT_HIGH_A:g} A")

    dout_v = curves["dout_v"]
    if not dout_v[rise_start - 1] < half_v:
        raise NoFall(f"{path}:{line}: DOUT is {dout_v[rise_start - 1]:g} V as RWL rises, not "
                     f"low")
    dout_s = crossing_s(time_s, dout_v, half_v, True, rise_start)
    if dout_s is None:
        raise ReadFails(f"{path}: DOUT never rises through VDD/2 after RWL rises (RBL "
                        f"lowest {rbl_v[rise_start:].min():g} V by {time_s[-1] * 1e9:g} ns)")
    if dout_s < rwl_s:
        raise NoFall(f"{path}: DOUT crosses VDD/2 at {dout_s * 1e9:g} ns, before RWL does at "
                     f"{rwl_s * 1e9:g} ns")

    cap_f = capacitance_f(path, time_s, curves["cap_v"], curves["cap_a"])
    return Fall((fallen_s - rwl_s) * 1e9, precharged_v, read_a * 1e6, (dout_s - rwl_s) * 1e9,
                cap_f * 1e15)


def figure_lines(fall: Fall) -> list[str]:
    return [
        f"fall_ns = {fall.fall_ns:.4f}",
        f"read_ua = {fall.read_ua:.3f}",
        f"dout_ns = {fall.dout_ns:.4f}",
        f"cap_ff = {fall.cap_ff:.3f}",
        f"estimate_ns = {fall.estimate_ns:.4f}",
        f"estimate_ratio = {fall.estimate_ratio:.3f}",
    ]


EPILOG = f"""\
reads FOLDER/{FILE_NAME}, written by wrdata with wr_vecnames and wr_singlescale, its first
line naming the columns {' '.join(NAMES)}:
  rwl_v, rbl_v, dout_v   RWL, RBL and DOUT of the column that reads with RBL free (V)
  read_a                 the current into the RBL of the column whose RBL is held at VDD (A)
  cap_v, cap_a           RBL of the column with every RWL low, driven by a triangle from the
                         precharged level down and back, and the current into it (V, A)

printed:
  fall_ns          RWL rising through VDD/2 to RBL {FALL_V * 1e3:g} mV under its precharged level,
                   the RBL sample just before RWL passes {RISE_START_FRACTION:g} x VDD
  read_ua          the largest read current from that crossing to the fall
  dout_ns          RWL rising through VDD/2 to DOUT rising through VDD/2
  cap_ff           RBL's capacitance, (I_up - I_down) / (dV/dt up + |dV/dt| down) over the
                   middle half of each side of the triangle
  estimate_ns      cap_ff x {FALL_V:g} V / read_ua
  estimate_ratio   fall_ns / estimate_ns

exit status:
  0   figures printed
  1   no figure: no folder or supply, a missing file, other column names, a garbled or
      non-finite line, a voltage more than {wrdata.RAIL_MARGIN_V:g} V past the rails or RBL
      more than {RBL_OVER_V:g} V over VDD, time not rising, RWL not starting low or not
      crossing VDD/2, a read current outside 0 .. {READ_CURRENT_HIGH_A:g} A, or no triangle
      {TRIANGLE_DEPTH_MIN_V * 1e3:g} mV deep with both sides giving a positive capacitance
  2   bad arguments
  3   no figure: RBL not precharged or more than {SAG_V * 1e3:g} mV under VDD as RWL rises,
      never {FALL_V * 1e3:g} mV down, or down before RWL crosses VDD/2; DOUT not low before
      the read or never rising
"""


def main(argv=None) -> int:
    return post.main(
        "rbl",
        "RBL fall time of the rbl bench, with the read current, the DOUT delay,\n"
        "the RBL capacitance and the fall it predicts.",
        EPILOG, FILE_NAME,
        lambda folder, vdd_v: (figure_lines(measure(Path(folder) / FILE_NAME, vdd_v)), []), argv)

if __name__ == "__main__":
    sys.exit(main())
