from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

# allow values past the rails, which an ngspice node overshoots by microvolts
RAIL_MARGIN_V = 0.1
MIN_POINTS = 10

# match numbers first, since Python's float() also takes nan, inf and 1_0
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WrdataError(Exception):
    pass


def parse_number(text: str) -> float | None:
    """A finite plain decimal, else None."""
    text = text.strip()
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_rows(path: Path, vdd_v: float, vectors: int = 2) -> np.ndarray:
    """The file's lines as rows of a scale and a value for each vector, one sweep with every
    scale column equal."""
    columns = 2 * vectors
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: missing")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise WrdataError(f"{path}: empty")
    low_v, high_v = -RAIL_MARGIN_V, vdd_v + RAIL_MARGIN_V
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns or not all(NUMBER.fullmatch(field) for field in fields):
            raise WrdataError(f"{path}:{number}: expected {columns} numbers (wrdata of "
                              f"{vectors} vectors, no header), read {line.strip()[:60]!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: a number is not finite: {line.strip()[:60]!r}")
        differing = [field for field in fields[2::2] if float(field) != values[0]]
        if differing:
            raise WrdataError(f"{path}:{number}: the scale columns differ ({fields[0]} and "
                              f"{differing[0]}): not one sweep written by wrdata")
        outside = [value for value in values if not low_v <= value <= high_v]
        if outside:
            raise WrdataError(f"{path}:{number}: {outside[0]:g} V lies outside {low_v:g} .. "
                              f"{high_v:g} V (VDD {vdd_v:g} V)")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise WrdataError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    return np.array(rows)


def read_named(path: Path, vdd_v: float, names: tuple[str, ...],
               voltages: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of a file written by wrdata with wr_vecnames and wr_singlescale, by name. The
    header must name exactly `names` in order, the first being the scale; only the columns in
    `voltages` are held to the rails."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: missing")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise WrdataError(f"{path}: empty")
    header = tuple(lines[0].split())
    if header != tuple(names):
        raise WrdataError(f"{path}:1: columns named {' '.join(header)[:120]!r}, expected "
                          f"{' '.join(names)!r} (wrdata with wr_vecnames and wr_singlescale)")
    low_v, high_v = -RAIL_MARGIN_V, vdd_v + RAIL_MARGIN_V
    checked = [names.index(name) for name in voltages]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or not all(NUMBER.fullmatch(field) for field in fields):
            raise WrdataError(f"{path}:{number}: expected {len(names)} numbers, read "
                              f"{line.strip()[:60]!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: a number is not finite: {line.strip()[:60]!r}")
        outside = [(names[index], values[index]) for index in checked
                   if not low_v <= values[index] <= high_v]
        if outside:
            name, value = outside[0]
            raise WrdataError(f"{path}:{number}: {name} {value:g} V lies outside {low_v:g} .. "
                              f"{high_v:g} V (VDD {vdd_v:g} V)")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise WrdataError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def check_time_rises(path: Path, time_s: np.ndarray) -> None:
    """Refuse a scale column that does not rise strictly, naming the file's line (the header
    is line 1)."""
    stalled = np.nonzero(np.diff(time_s) <= 0)[0]
    if stalled.size:
        line = int(stalled[0]) + 3
        raise WrdataError(f"{path}:{line}: time does not rise strictly ({time_s[line - 3]:g} s "
                          f"then {time_s[line - 2]:g} s)")


def crossing_s(time_s: np.ndarray, value: np.ndarray, level: float, rising: bool,
               start: int = 0) -> float | None:
    """First time at or after sample `start` that value passes level, interpolated."""
    passed = value[start:] >= level if rising else value[start:] <= level
    hits = np.nonzero(passed)[0]
    if not hits.size:
        return None
    index = start + int(hits[0])
    if index == 0:
        return float(time_s[0])
    t0, t1, v0, v1 = time_s[index - 1], time_s[index], value[index - 1], value[index]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
