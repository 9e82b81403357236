from crustchar import butterfly_plot
from tests.test_snm import disturb_pair, pwl_pair, third_state_stairs, write_butterfly


def test_good_curves_give_a_png_under_200_kb(tmp_path):
    folder = pwl_pair(tmp_path / "run", 0.7, 1.3, 0.7, 1.3)
    out = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(folder), "hold", str(out), "--title", "test"]) == 0
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1_000 < len(data) < 200_000


def test_missing_curves_write_nothing(tmp_path):
    out = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(tmp_path), "hold", str(out)]) != 0
    assert not out.exists()


def test_supply_with_an_underscore_writes_nothing(tmp_path, capsys):
    folder = pwl_pair(tmp_path / "run", 0.7, 1.3, 0.7, 1.3)
    out = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(folder), "hold", str(out), "--vdd", "1_8"]) == 1
    assert "--vdd '1_8' is not a positive supply" in capsys.readouterr().err
    assert not out.exists()


def test_disturb_run_gives_a_png(tmp_path):
    folder = disturb_pair(tmp_path / "run", 0.35, 0.35)
    out = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(folder), "disturb", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_five_crossings_give_a_png_with_the_third_state(tmp_path, capsys):
    folder = write_butterfly(tmp_path / "run", third_state_stairs(0.2, 1.2),
                             third_state_stairs(0.5, 1.2), bench="disturb")
    out = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(folder), "disturb", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert capsys.readouterr().out.endswith("snm_mv = 200.00, stable_states = 3\n")
