"""Shared fixtures: a raw file as ngspice writes it, and the kit's models file."""

import os
from pathlib import Path

import pytest

from crustchar import device_table as dt

# the ascii raw file of the tt nfet bench, as ngspice-45 wrote it (set filetype=ascii; write)
RAW_TT_NFET = """\
Title: * crustchar device bench: sky130_fd_pr__nfet_01v8 w=0.42 l=0.15, corner tt, 27 c, vdd 1.8 v
Date: Thu Dec 24 04:32:43  2026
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
\t1.965195453413237e-04
\t1.965047342689036e-04
\t3.518417112291138e-14
\t0.000000000000000e+00
\t4.700951936725015e-14
\t7.744342330949278e-01
\t1.932147277305811e-05

"""


@pytest.fixture
def raw_text():
    return RAW_TT_NFET


@pytest.fixture(scope="session")
def models():
    """The kit's sky130.lib.spice under $PDK_ROOT; without it the test fails, it is not skipped."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set: the kit's models are needed"
    return dt.models_file(Path(pdk_root), "sky130A")
