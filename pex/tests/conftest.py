import shutil
import sys
from pathlib import Path

import pytest

PEX = Path(__file__).resolve().parents[1]
CASES = PEX.parent / "tests" / "cases" / "pex"
sys.path.insert(0, str(PEX))


class Case:
    """The files of tests/cases/pex copied into one folder, named by what follows the cell
    name: "c.spice", "r.spice" and "res.ext" from Magic, "schematic.spice", the project's
    netlist "pex.spice" and signoff's "rc.spice"."""

    cell = "cc_t_pex"

    def __init__(self, folder: Path):
        self.folder = folder
        for source in CASES.glob(f"{self.cell}.*"):
            shutil.copy(source, folder / source.name)

    def path(self, kind: str) -> Path:
        return self.folder / f"{self.cell}.{kind}"

    def text(self, kind: str) -> str:
        return self.path(kind).read_text()

    def edit(self, kind: str, old: str, new: str) -> None:
        # an edit that matched nothing would leave the passing case in place
        text = self.text(kind)
        assert text.count(old) == 1, f"'{old}' occurs {text.count(old)} times in {kind}"
        self.path(kind).write_text(text.replace(old, new))


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)
