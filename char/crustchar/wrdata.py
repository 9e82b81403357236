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
