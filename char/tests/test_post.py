import pytest

from crustchar import drv, keeper, leak, pattern, post, rbl, rw, wdrv, wl, write_trip

# each script and the file it reads from the run folder
SCRIPTS = [(write_trip, write_trip.FILE_NAME), (rw, rw.STROBE_FILE), (leak, leak.LEAK_FILE),
           (drv, drv.STEP_FILE), (rbl, rbl.FILE_NAME), (keeper, keeper.FILE_NAME),
           (wl, wl.FILE_NAME), (wdrv, wdrv.FILE_NAME), (pattern, pattern.FILE_NAME)]
NAMES = ("a_v", "b_a")


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def run(capsys, module, *argv):
    status = module.main(list(argv))
    stdout, stderr = capsys.readouterr()
    return status, stdout, stderr


@pytest.mark.parametrize("module, file_name", SCRIPTS)
def test_missing_file_prints_no_figure(tmp_path, capsys, module, file_name):
    status, stdout, stderr = run(capsys, module, str(tmp_path))
    assert (status, stdout) == (1, "")
    assert f"{file_name}: missing" in stderr
    assert stderr.startswith(f"crustchar.{module.__name__.split('.')[-1]}: ")


@pytest.mark.parametrize("module, file_name", SCRIPTS)
def test_no_folder_prints_no_figure(capsys, module, file_name):
    status, stdout, stderr = run(capsys, module)
    assert (status, stdout) == (1, "")
    assert "no run folder" in stderr and "SIGNOFF_DIR" in stderr


@pytest.mark.parametrize("module, file_name", SCRIPTS)
def test_bad_arguments_exit_two(capsys, module, file_name):
    with pytest.raises(SystemExit) as stop:
        module.main(["a", "b"])
    assert stop.value.code == 2


def test_options_of_a_script_reach_its_measure(tmp_path, capsys):
    def add_arguments(parser):
        parser.add_argument("--corner", default="tt")

    def measure(folder, vdd_v, arguments):
        return [f"x = {vdd_v:g}", f"corner = {arguments.corner}"], []
    status = post.main("x", "", "", "x.txt", measure, [str(tmp_path), "--corner", "ss"],
                       add_arguments)
    stdout, _ = capsys.readouterr()
    assert (status, stdout) == (0, "x = 1.8\ncorner = ss\n")


def test_notes_go_to_stderr_and_figures_to_stdout(tmp_path, capsys):
    def measure(folder, vdd_v):
        return [f"x = {vdd_v:g}"], ["first note", "second note"]
    status = post.main("x", "", "", "x.txt", measure, [str(tmp_path), "--vdd", "1.2"])
    stdout, stderr = capsys.readouterr()
    assert (status, stdout) == (0, "x = 1.2\n")
    assert stderr == "crustchar.x: first note\ncrustchar.x: second note\n"


class OwnError(post.PostError):
    exit_status = 3


def write(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    return path


def test_values_are_read_by_name_in_any_order(tmp_path):
    path = write(tmp_path, "b_a = -2e-12\na_v = 1.8\n")
    # the literals written come back, so exact
    assert post.read_values(path, 1.8, NAMES) == {"a_v": 1.8, "b_a": -2e-12}


@pytest.mark.parametrize("text, reason", [
    ("a_v = 1.8\n", "no b_a"),
    ("a_v = 1.8\nb_a = 1\nb_a = 2\n", "b_a given twice"),
    ("a_v = 1.8\nb_a = 1\nc_a = 2\n", "unknown name 'c_a'"),
    ("a_v = 1.8\nb_a 1\n", "expected 'name = value'"),
    ("a_v = 1.8\nb_a = nan\n", "is not a number"),
    ("a_v = 1.8\nb_a = 1e999\n", "is not finite"),
    ("a_v = 1.91\nb_a = 1\n", "lies outside"),
    ("a_v = -0.11\nb_a = 1\n", "lies outside"),
])
def test_a_garbled_file_is_refused_with_the_callers_error(tmp_path, text, reason):
    with pytest.raises(OwnError) as refused:
        post.read_values(write(tmp_path, text), 1.8, NAMES, OwnError)
    assert reason in str(refused.value)
    assert refused.value.exit_status == 3


def test_a_voltage_just_inside_the_rails_and_a_current_past_them_pass(tmp_path):
    values = post.read_values(write(tmp_path, "a_v = 1.899\nb_a = 5\n"), 1.8, NAMES)
    # the literals written come back, so exact
    assert values == {"a_v": 1.899, "b_a": 5.0}


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.read_values(tmp_path / "none.txt", 1.8, NAMES)
