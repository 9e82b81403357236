from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path
from typing import Callable

from crustchar.wrdata import NUMBER, RAIL_MARGIN_V, parse_number

DEFAULT_VDD_V = 1.8
EXIT_BAD_INPUT = 1


class PostError(Exception):
    exit_status = EXIT_BAD_INPUT


def run_folder(folder: Path | None) -> Path:
    """FOLDER, else $SIGNOFF_DIR."""
    if folder is not None:
        return Path(folder)
    signoff_folder = os.environ.get("SIGNOFF_DIR")
    if not signoff_folder:
        raise PostError("no run folder: give FOLDER or set SIGNOFF_DIR")
    return Path(signoff_folder)


def supply(option: str | None) -> float:
    """--vdd, else $SIGNOFF_VDD, else the default, in V."""
    if option is not None:
        text, where = option, "--vdd"
    elif "SIGNOFF_VDD" in os.environ:
        text, where = os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"
    else:
        return DEFAULT_VDD_V
    value = parse_number(text)
    if value is None or value <= 0:
        raise PostError(f"{where} {text!r} is not a positive supply in V")
    return value


def number(text: str, what: str, error: type[PostError] = PostError) -> float:
    """A finite plain decimal, else `error` naming `what`."""
    if not NUMBER.fullmatch(text):
        raise error(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise error(f"{what}: {text!r} is not finite")
    return value


def read_values(path: Path, vdd_v: float, known: tuple[str, ...],
                error: type[PostError] = PostError) -> dict[str, float]:
    """The file's 'name = value' lines, as ngspice's print writes them, every known name once.
    A name ending in _v is a voltage and must lie within the rails."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: missing")
    low_v, high_v = -RAIL_MARGIN_V, vdd_v + RAIL_MARGIN_V
    values: dict[str, float] = {}
    text = path.read_text(encoding="ascii", errors="replace")
    for line_number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=":
            raise error(f"{where}: expected 'name = value', read {line.strip()[:60]!r}")
        name, _, value_text = fields
        if name not in known:
            raise error(f"{where}: unknown name {name!r}")
        if name in values:
            raise error(f"{where}: {name} given twice")
        value = number(value_text, f"{where}: {name}", error)
        if name.endswith("_v") and not low_v <= value <= high_v:
            raise error(f"{where}: {name} = {value:g} V lies outside {low_v:g} .. "
                        f"{high_v:g} V (VDD {vdd_v:g} V)")
        values[name] = value
    missing = [name for name in known if name not in values]
    if missing:
        raise error(f"{path}: no {', '.join(missing)}")
    return values


def main(name: str, description: str, epilog: str, holding: str,
         measure: Callable[..., tuple[list[str], list[str]]], argv=None,
         add_arguments: Callable[[argparse.ArgumentParser], None] | None = None) -> int:
    """The command line of a post script: measure(folder, vdd) gives the figure lines and the
    notes for stderr, or raises PostError for no figure. A script with options of its own adds
    them through add_arguments, and measure then takes the parsed arguments as well."""
    parser = argparse.ArgumentParser(
        prog=f"python3 -m crustchar.{name}", description=description, epilog=epilog,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", nargs="?", type=Path,
                        help=f"run folder holding {holding} (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=None,
                        help=f"supply in V (default: $SIGNOFF_VDD, else {DEFAULT_VDD_V})")
    if add_arguments is not None:
        add_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        folder, vdd_v = run_folder(arguments.folder), supply(arguments.vdd)
        lines, notes = (measure(folder, vdd_v) if add_arguments is None
                        else measure(folder, vdd_v, arguments))
    except PostError as error:
        print(f"crustchar.{name}: {error}", file=sys.stderr)
        return error.exit_status
    for note in notes:
        print(f"crustchar.{name}: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0
