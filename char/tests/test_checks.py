import math

import pytest

from crustchar import device_table as dt


@pytest.mark.parametrize("value_a", [0.0, -0.0, -1e-12, float("nan"), float("inf"), float("-inf")])
def test_current_refused(value_a):
    with pytest.raises(dt.BenchError, match="not a finite positive current"):
        dt.check_current("idsat", value_a)


def test_smallest_positive_current_accepted():
    tiny_a = math.nextafter(0.0, 1.0)
    # returned as given, so exact
    assert dt.check_current("ioff", tiny_a) == tiny_a


def figures(idsat_a, ioff_a, idsat_source_a=None, ioff_drain_a=None, ioff_gidl_a=0.0,
            idhalf_a=None):
    return dt.BenchFigures("tt", "nfet", idsat_drain_a=idsat_a,
                           idsat_source_a=idsat_a if idsat_source_a is None else idsat_source_a,
                           ioff_source_a=ioff_a, ioff_gidl_a=ioff_gidl_a,
                           ioff_drain_a=ioff_a if ioff_drain_a is None else ioff_drain_a,
                           vth_idsat_v=0.77,
                           idhalf_drain_a=idsat_a / 10 if idhalf_a is None else idhalf_a)


@pytest.mark.parametrize("idsat_a, ioff_a", [(2e-4, 0.0), (2e-4, -5e-14), (2e-4, float("nan")),
                                             (0.0, 5e-14), (-2e-4, 5e-14), (float("nan"), 5e-14)])
def test_bench_figures_refused(idsat_a, ioff_a):
    with pytest.raises(dt.BenchError, match="not a finite positive current"):
        dt.check_figures(figures(idsat_a, ioff_a))


@pytest.mark.parametrize("idsat_source_a, ioff_drain_a", [(0.0, 5e-14), (2e-4, 0.0),
                                                          (float("nan"), 5e-14), (2e-4, -5e-14)])
def test_second_terminal_refused(idsat_source_a, ioff_drain_a):
    with pytest.raises(dt.BenchError, match="not a finite positive current"):
        dt.check_figures(figures(2e-4, 5e-14, idsat_source_a, ioff_drain_a))


def test_idsat_terminals_one_percent_apart():
    dt.check_figures(figures(2e-4, 5e-14, idsat_source_a=2e-4 * 0.9901))
    dt.check_figures(figures(2e-4, 5e-14, idsat_source_a=2e-4 * 1.0099))
    for factor in (0.9899, 1.0101, 0.5):
        with pytest.raises(dt.BenchError, match="apart"):
            dt.check_figures(figures(2e-4, 5e-14, idsat_source_a=2e-4 * factor))


@pytest.mark.parametrize("gidl_a", [-1e-30, float("nan"), float("inf")])
def test_gidl_refused(gidl_a):
    with pytest.raises(dt.BenchError, match="gidl"):
        dt.check_figures(figures(2e-4, 5e-14, ioff_drain_a=1e-13, ioff_gidl_a=gidl_a))


def test_zero_gidl_accepted_and_added_to_ioff():
    alone = dt.check_figures(figures(2e-4, 5e-14, ioff_gidl_a=0.0))
    # abs=0, as approx otherwise adds 1e-12 absolute, more than these currents
    assert alone.ioff_a == pytest.approx(5e-14, rel=1e-9, abs=0)
    both = dt.check_figures(figures(2e-4, 5e-14, ioff_drain_a=1e-13, ioff_gidl_a=3e-14))
    assert both.ioff_a == pytest.approx(8e-14, rel=1e-9, abs=0)


def test_drain_carrying_less_than_ioff_refused():
    with pytest.raises(dt.BenchError, match="above the drain"):
        dt.check_figures(figures(2e-4, 5e-14, ioff_drain_a=7.9e-14, ioff_gidl_a=3e-14))
    dt.check_figures(figures(2e-4, 5e-14, ioff_drain_a=8e-14, ioff_gidl_a=3e-14))


def test_off_current_not_below_on_current_refused():
    with pytest.raises(dt.BenchError, match="not below idsat"):
        dt.check_figures(figures(2e-4, 2e-4))
    # just below idsat, idhalf between
    dt.check_figures(figures(2e-4, 1.998e-4, idhalf_a=1.999e-4))


def test_table_refuses_a_nan_and_writes_nothing(tmp_path):
    rows = {corner: dict.fromkeys(dt.TABLE_KEYS, 1.0) for corner in dt.CORNERS}
    rows["sf"]["pfet_ioff_pa_per_um"] = float("nan")
    path = tmp_path / "device_table.toml"
    with pytest.raises(dt.BenchError):
        dt.write_table(path, rows, ["# test"])
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("idhalf_a", [2e-4, 2.1e-4, 5e-14, 4e-14, 0.0, float("nan")])
def test_idhalf_outside_ioff_to_idsat_refused(idhalf_a):
    # at or past either end
    with pytest.raises(dt.BenchError):
        dt.check_figures(figures(2e-4, 5e-14, idhalf_a=idhalf_a))


def test_idhalf_just_inside_accepted():
    dt.check_figures(figures(2e-4, 5e-14, idhalf_a=1.999e-4))
    dt.check_figures(figures(2e-4, 5e-14, idhalf_a=5.001e-14))
