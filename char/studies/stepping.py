from __future__ import annotations

from typing import Callable, Iterable, TypeVar

Row = TypeVar("Row")


def step(values: Iterable[float], run: Callable[[float], Row], beyond: int) -> list[Row]:
    """Rows in rising order of value, stopping `beyond` values past the first failing one."""
    rows: list[Row] = []
    left = None
    for value in sorted(values):
        if left == 0:
            break
        row = run(value)
        rows.append(row)
        if left is not None:
            left -= 1
        elif row.verdict == "fail":
            left = beyond
    return rows


def first_failing(rows: Iterable[Row], value: Callable[[Row], float]) -> Row | None:
    failing = [row for row in rows if row.verdict == "fail"]
    return min(failing, key=value) if failing else None


def refused_before(rows: Iterable[Row], failing: Row | None,
                   value: Callable[[Row], float]) -> list[Row]:
    """Refused rows below the first failing one, or all of them when none fails."""
    return sorted((row for row in rows if row.verdict == "refused"
                   and (failing is None or value(row) < value(failing))), key=value)
