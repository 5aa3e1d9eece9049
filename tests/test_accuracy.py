import importlib.util
import tomllib
from pathlib import Path

import numpy as np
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


# switch edges

PERIOD = 1 / 3.5e6
START = 260e-9


def gate_table(shift=0.0, drop_cycle=None):
    # each leg's pull-up gate low and pull-down gate low for 100 ns in each of eight cycles, 1 ns edges
    t = np.arange(0.0, START + 8 * PERIOD, 0.05e-9)
    def gate(offset, low_for):
        value = np.full_like(t, 3.3)
        for cycle in range(8):
            if cycle == drop_cycle:
                continue
            begin = START + cycle * PERIOD + offset + shift
            value = np.minimum(value, np.clip(np.abs(t - (begin + low_for / 2)) - low_for / 2, 0, 1e-9) * 3.3e9)
        return value
    table = {"time": t, "vddh": np.full_like(t, 3.3)}
    table["gpp"] = gate(20e-9, 100e-9)
    table["gpn"] = gate(20e-9 + PERIOD / 2, 100e-9)
    # a pull-down gate is high while on, so it is low while its leg's pull-up is on, 3 ns either side
    table["gnp"] = gate(17e-9, 106e-9)
    table["gnn"] = gate(17e-9 + PERIOD / 2, 106e-9)
    return table


def test_switch_edges_in_the_middle_six_cycles():
    times = accuracy.switch_times(gate_table(), START)
    assert set(times) == {f"{name}_{edge}" for name in ("up_p", "up_n", "down_p", "down_n") for edge in ("on", "off")}
    assert all(len(found) == 6 for found in times.values())
    # the pull-up turns on where its gate falls to 2.9 V, 0.4/3.3 of its 1 ns edge after the edge starts
    first = START + PERIOD + 20e-9
    assert times["up_p_on"][0] == pytest.approx(first - 1e-9 + 0.4 / 3.3 * 1e-9, abs=2e-12)
    # the pull-down turns off where its gate falls through 0.4 V, 3 ns earlier
    assert times["down_p_off"][0] == pytest.approx(first - 3e-9 - 0.4 / 3.3 * 1e-9, abs=2e-12)
    assert times["up_p_off"][0] > times["up_p_on"][0] and times["down_p_on"][0] > times["up_p_off"][0]


@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_switch_differences_in_both_orders(shift):
    chosen = accuracy.switch_times(gate_table(shift), START)
    fine = accuracy.switch_times(gate_table(), START)
    differences = accuracy.switch_differences(chosen, fine)
    assert all(value == pytest.approx(shift * 1e12, abs=1.0) for value in differences.values())
    reverse = accuracy.switch_differences(fine, chosen)
    assert all(value == pytest.approx(-shift * 1e12, abs=1.0) for value in reverse.values())


def test_switch_missing_an_edge_fails():
    chosen = accuracy.switch_times(gate_table(drop_cycle=3), START)
    fine = accuracy.switch_times(gate_table(), START)
    with pytest.raises(accuracy.AccuracyError, match="5 edges in the chosen run and 6"):
        accuracy.switch_differences(chosen, fine)
    with pytest.raises(accuracy.AccuracyError, match="none"):
        accuracy.switch_differences(chosen, {})
