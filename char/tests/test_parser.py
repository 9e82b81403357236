"""The raw-file reader and the log check refuse what they can't read; they never return zero."""

import pytest

from crustchar import device_table as dt


def write(tmp_path, text, name="bench.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_the_figures_of_a_good_raw_file(tmp_path, raw_text):
    figures = dt.read_op_figures(write(tmp_path, raw_text))
    assert figures == {
        "idsat_drain_a": 1.965195453413237e-04,
        "idsat_source_a": 1.965047342689036e-04,
        "ioff_source_a": 3.518417112291138e-14,
        "ioff_gidl_a": 0.0,
        "ioff_drain_a": 4.700951936725015e-14,
        "vth_idsat_v": 7.744342330949278e-01,
        "idhalf_drain_a": 1.932147277305811e-05,
    }


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(dt.BenchError, match="not found"):
        dt.read_op_figures(tmp_path / "bench.raw")


def test_garbled_value_line_raises(tmp_path, raw_text):
    garbled = raw_text.replace("\t3.518417112291138e-14", "\t3.51841x7112291138e-14")
    assert garbled != raw_text
    with pytest.raises(dt.BenchError, match="unparsed"):
        dt.read_op_figures(write(tmp_path, garbled))


def test_value_line_cut_off_raises(tmp_path, raw_text):
    cut = raw_text.replace("\t7.744342330949278e-01\n", "")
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


def test_log_unknown_warning_raises():
    with pytest.raises(dt.BenchError, match="gmin stepping"):
        dt.check_log("Warning: Dynamic gmin stepping failed\n")


def test_log_known_kit_warning_passes():
    dt.check_log("Warning: m=xx on .subckt line will override multiplier m hierarchy!\n"
                 "No. of Data Rows : 1\n")
