import os
import subprocess
from pathlib import Path

import pytest

from crustchar import device_table as dt

# tt nfet raw file
RAW_TT_NFET = """\
Title: * crustchar device bench: sky130_fd_pr__nfet_01v8 w=0.42 l=0.15, corner tt, 27 c, vdd 1.8 v
Date: Thu Dec 24 06:21:05  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Operating Point
Flags: real
No. Variables: 8
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tidsat_drain_a\tnotype
\t2\tidsat_source_a\tnotype
\t3\tioff_source_a\tnotype
\t4\tioff_gidl_a\tnotype
\t5\tioff_drain_a\tnotype
\t6\tvth_idsat_v\tnotype
\t7\tidhalf_drain_a\tnotype
Values:
 0\t1.800000000000000e+00
\t1.848921757106776e-04
\t1.848843841451035e-04
\t3.518417180669480e-14
\t0.000000000000000e+00
\t4.701100619897147e-14
\t7.833420730304232e-01
\t1.856911649841461e-05

"""


# a bench takes a minute or two on one core, so this only stops a hung run
BENCH_TIMEOUT_S = 900


def bench_log(folder: Path, deck: Path, header: str) -> str:
    """Runs a bench deck in folder with header after its title, as signoff does, and returns
    the log; a failed run or an ngspice error fails the test."""
    title, body = deck.read_text().split("\n", 1)
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    (folder / deck.name).write_text(f"{title}\n{header}{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=BENCH_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    return log


@pytest.fixture
def run_bench():
    return bench_log


@pytest.fixture
def raw_text():
    return RAW_TT_NFET


@pytest.fixture(scope="session")
def models():
    """The kit's combined library; without it a test fails, it is not skipped."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set: the kit's models are needed"
    return dt.models_file(Path(pdk_root), "sky130A")


DRV_DECK = Path(__file__).resolve().parents[2] / "benches" / "drv.sp"
CELL_NETLIST = Path(__file__).resolve().parents[2] / "views" / "spice" / "cc_bit8t.spice"
# a run takes about 10 s on one core, so this only stops a hung run
DRV_TIMEOUT_S = 900


@pytest.fixture(scope="session")
def tt_header(models):
    """The lines signoff puts before a bench at tt and a supply in V, with the schematic
    cell."""
    def header(vdd_v: float) -> str:
        return (f".lib {models} tt\n"
                ".param mc_mm_switch=0\n"
                ".temp 27\n"
                f".param vdd={vdd_v}\n"
                f".include {CELL_NETLIST}\n")
    return header


@pytest.fixture(scope="session")
def drv_tt_run(tmp_path_factory, tt_header):
    """Folder and log of benches/drv.sp run once on the schematic cell at tt, 1.8 V."""
    folder = tmp_path_factory.mktemp("drv_tt")
    title, body = DRV_DECK.read_text().split("\n", 1)
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    (folder / "drv.sp").write_text(f"{title}\n{tt_header(1.8)}{body}")
    done = subprocess.run(["ngspice", "-b", "drv.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=DRV_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "drv.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    return folder, log
