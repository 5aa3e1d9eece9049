import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("accuracy", ROOT / "benches" / "accuracy.py")
accuracy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(accuracy)

CONFIG = """include = "signoff/amrix.limits.toml"

[spice]
options = "method=gear reltol=1e-3"

[[bench]]
name = "burst"
deck = "benches/burst.sp"
post = "python3 benches/measure.py burst --start 260e-9"
"""


# scratch configuration

def test_scratch_config_takes_the_options_from_vars(tmp_path):
    source = tmp_path / "amrix.toml"
    source.write_text(CONFIG)
    path, options, start = accuracy.scratch_config(source, tmp_path / "out")
    config = tomllib.loads(Path(path).read_text())
    assert options == "method=gear reltol=1e-3"
    assert start == pytest.approx(260e-9)
    assert config["spice"]["options"] == "$opts"
    assert config["vars"]["opts"] == options
    assert config["include"] == "signoff/amrix.limits.toml"
    copy = [bench for bench in config["bench"] if bench["name"] == "accuracy"]
    assert copy == [dict(name="accuracy", deck="benches/burst.sp",
                         post="python3 benches/measure.py burst --start 260e-9", minutes=60)]


@pytest.mark.parametrize("old, new, message", [
    ('options = "method=gear reltol=1e-3"\n', "", "no [spice] options"),
    (" --start 260e-9", "", "no --start"),
    ('name = "burst"', 'name = "wake"', "no single burst bench"),
])
def test_scratch_config_refuses_a_configuration_it_cannot_copy(tmp_path, old, new, message):
    source = tmp_path / "amrix.toml"
    source.write_text(CONFIG.replace(old, new))
    with pytest.raises(accuracy.AccuracyError, match=message.replace("[", r"\[").replace("]", r"\]")):
        accuracy.scratch_config(source, tmp_path / "out")


# one run's figures

def run_folder(tmp_path, log, table=None):
    run = tmp_path / "spec" / "accuracy" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if table is not None:
        (run / "burst.dat").write_text(table.read_text())
    return tmp_path


def test_stopped_run_is_reported(tmp_path):
    folder = run_folder(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1.66e-06\n",
                        CASES / "wrdata_format.dat")
    figures, reason = accuracy.sample_figures(folder, "tt", 1, 260e-9)
    assert figures is None
    assert "Timestep too small" in reason


@pytest.mark.parametrize("case, message", [("garbled.dat", "not a number"), (None, "no such file")])
def test_bad_table_is_reported(tmp_path, case, message):
    folder = run_folder(tmp_path, "No. of Data Rows : 3\n", None if case is None else CASES / case)
    figures, reason = accuracy.sample_figures(folder, "tt", 1, 260e-9)
    assert figures is None
    assert message in reason


def test_missing_run_is_reported(tmp_path):
    figures, reason = accuracy.sample_figures(tmp_path, "tt", 1, 260e-9)
    assert figures is None
    assert reason == "no run"
