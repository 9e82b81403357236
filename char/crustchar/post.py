from __future__ import annotations

import os
from pathlib import Path

from crustchar.wrdata import parse_number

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
