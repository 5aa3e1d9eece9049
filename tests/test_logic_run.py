import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)

GAUSSIAN_LINE = "gaussian in1    589.286   10.0  17.857    9.500  2.625 pass"


def test_figure_reads_its_count():
    text = "steady width offset -0.921 ns\nfailures = 3\nunknown_outputs = 0\n"
    assert logic_run.figure(text, "failures") == 3
    assert logic_run.figure(text, "unknown_outputs") == 0


def test_missing_figure_fails():
    with pytest.raises(logic_run.RunError):
        logic_run.figure("simulated 72.3 us\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(logic_run.RunError):
        logic_run.figure("failures = 0\nfailures = 2\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 2.5"])
def test_garbled_figure_fails(line):
    with pytest.raises(logic_run.RunError):
        logic_run.figure(line + "\n", "failures")


def test_gaussian_lines_keep_commands_only():
    text = "\n".join([GAUSSIAN_LINE, GAUSSIAN_LINE.replace("in1", "in2"), "gaussian commands failed: 0", "failures = 0"])
    assert logic_run.gaussian_lines(text) == [GAUSSIAN_LINE, GAUSSIAN_LINE.replace("in1", "in2")]


@pytest.mark.parametrize("text", ["failures = 0\n", "gaussian in3 1.0 10.0 17.857 9.5 2.6 pass\n",
                                  "gaussian in1 589.286 10.0\n"])
def test_garbled_or_missing_gaussian_lines_fail(text):
    with pytest.raises(logic_run.RunError):
        logic_run.gaussian_lines(text)


def test_run_errors_are_recognised():
    assert logic_run.RUN_ERRORS.match("VVP ERROR: %cmp/u operand width mismatch")
    assert logic_run.RUN_ERRORS.match("FATAL: bench.sv:72: unknown case")
    assert not logic_run.RUN_ERRORS.match("FAIL en rises 35.715 ns after lset falls")


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_run.main(["bench"]) != 0


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert logic_run.main(["bench", "--out", str(tmp_path)]) != 0


def test_missing_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_run, "MODEL", tmp_path / "absent" / "amrix_model.sv")
    assert logic_run.main(["bench", "--out", str(tmp_path)]) != 0
    assert not (tmp_path / "amrix_logic_tb.vvp").exists()
