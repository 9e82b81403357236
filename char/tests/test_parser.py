import pytest

from crustchar import device_table as dt

# tt nfet log, combined library
COMBINED_LOG = """\

Note: Compatibility modes selected: hs a


Circuit: * crustchar device bench: sky130_fd_pr__nfet_01v8 w=0.42 l=0.15, corner tt, 27 c, vdd 1.8 v

option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
ASCII raw file "bench.raw"
idsat_drain_a = 1.848922e-04
idsat_source_a = 1.848844e-04
ioff_source_a = 3.518417e-14
ioff_gidl_a = 0.000000e+00
ioff_drain_a = 4.701101e-14
vth_idsat_v = 7.833421e-01
idhalf_drain_a = 1.856912e-05
Note: Simulation executed from .control section 
"""


def write(tmp_path, text, name="bench.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_the_figures_of_a_good_raw_file(tmp_path, raw_text):
    figures = dt.read_op_figures(write(tmp_path, raw_text))
    # the literals in the file come back, so exact
    assert figures == {
        "idsat_drain_a": 1.848921757106776e-04,
        "idsat_source_a": 1.848843841451035e-04,
        "ioff_source_a": 3.518417180669480e-14,
        "ioff_gidl_a": 0.0,
        "ioff_drain_a": 4.701100619897147e-14,
        "vth_idsat_v": 7.833420730304232e-01,
        "idhalf_drain_a": 1.856911649841461e-05,
    }


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(dt.BenchError, match="not found"):
        dt.read_op_figures(tmp_path / "bench.raw")


def test_garbled_value_line_raises(tmp_path, raw_text):
    garbled = raw_text.replace("\t3.518417180669480e-14", "\t3.51841x7180669480e-14")
    assert garbled != raw_text
    with pytest.raises(dt.BenchError, match="unparsed"):
        dt.read_op_figures(write(tmp_path, garbled))


def test_value_line_cut_off_raises(tmp_path, raw_text):
    cut = raw_text.replace("\t7.833420730304232e-01\n", "")
    assert cut != raw_text
    with pytest.raises(dt.BenchError, match="unparsed"):
        dt.read_op_figures(write(tmp_path, cut))


def test_garbled_header_raises(tmp_path):
    with pytest.raises(dt.BenchError, match="unparsed"):
        dt.read_op_figures(write(tmp_path, "ngspice was here\n0.0 0.0\n"))


def test_missing_figure_raises(tmp_path, raw_text):
    renamed = raw_text.replace("\tioff_source_a\t", "\tioff_sourcx_a\t")
    with pytest.raises(dt.BenchError, match="no figure ioff_source_a"):
        dt.read_op_figures(write(tmp_path, renamed))


def test_log_error_line_raises():
    log = "Circuit: * bench\nError: unknown subckt: xm_idsat d g 0 0 nokit_nfet\n"
    with pytest.raises(dt.BenchError, match="unknown subckt"):
        dt.check_log(log)


def test_log_warning_raises():
    with pytest.raises(dt.BenchError, match="gmin stepping"):
        dt.check_log("Warning: Dynamic gmin stepping failed\n")


def test_log_of_a_combined_library_run_passes():
    dt.check_log(COMBINED_LOG)


def test_log_old_library_warning_raises():
    # printed by the ngspice library under ngbehavior=hsa, never by the combined one
    with pytest.raises(dt.BenchError, match="m=xx on .subckt line"):
        dt.check_log(COMBINED_LOG + "Warning: m=xx on .subckt line will override multiplier m "
                                    "hierarchy!\n")
