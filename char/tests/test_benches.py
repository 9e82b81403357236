import os
from pathlib import Path

import pytest

from crustchar import device_table as dt


def fake_kit(root: Path, sections) -> Path:
    models = root / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* no devices\n" + "".join(f".lib {name}\n.param nokit_corner=1\n"
                                                 f".endl {name}\n" for name in sections))
    return models


def test_kit_has_the_five_corner_sections(models):
    sections = dt.lib_sections(models)
    assert [corner for corner in dt.CORNERS if corner in sections] == list(dt.CORNERS)


def test_deck_switches_mismatch_off_after_the_corner_section(tmp_path, models):
    deck = dt.write_deck(tmp_path, "ss", dt.DEVICE_BY_KEY["pfet"], models).read_text()
    lines = deck.splitlines()
    lib = lines.index(f".lib {models} ss")
    assert lines.index(".param mc_mm_switch=0") > lib
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_missing_kit_writes_no_table(tmp_path, capsys):
    table = tmp_path / "device_table.toml"
    status = dt.main(["--pdk-root", os.environ["PDK_ROOT"], "--pdk", "nokit", "--out",
                      str(tmp_path), "--table", str(table)])
    assert status == 1
    assert "nokit/libs.tech/combined/sky130.lib.spice not found" in capsys.readouterr().err
    assert not table.exists()


def test_missing_corner_section_writes_no_table(tmp_path, capsys):
    fake_kit(tmp_path, ["tt", "ff"])
    table = tmp_path / "device_table.toml"
    status = dt.main(["--pdk-root", str(tmp_path), "--pdk", "nokit", "--out",
                      str(tmp_path / "runs"), "--table", str(table)])
    assert status == 1
    assert "has no .lib section ss, sf, fs" in capsys.readouterr().err
    assert not table.exists()


def test_ngspice_error_on_a_library_without_the_device_fails_the_bench(tmp_path):
    models = fake_kit(tmp_path, ["tt"])
    with pytest.raises(dt.BenchError, match="unknown subckt"):
        dt.run_bench(tmp_path / "runs", "tt", "nfet", models)
    assert not (tmp_path / "runs" / "tt_nfet_01v8" / "bench.raw").exists()


def test_missing_ngspice_fails_the_bench(tmp_path, models):
    with pytest.raises(dt.BenchError, match="nokit-ngspice not found"):
        dt.run_bench(tmp_path, "tt", "nfet", models, ngspice="nokit-ngspice")
