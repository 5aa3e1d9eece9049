import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "blocks" / "mismatch_table.py"
CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "mismatch_values.csv"

spec = importlib.util.spec_from_file_location("mismatch_table", SCRIPT)
mismatch_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_table)


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def lines_of(block, text):
    return {line.split()[1]: line.split() for line in text.splitlines() if line.startswith(block + " ")}


def dead_lines(text):
    rows = text.split("# dead time")[1].splitlines()[2:]
    return {line.split()[0]: [float(field) for field in line.split()[1:]] for line in rows if line.strip()}


# known answers

def test_three_sigma_is_quadrature_of_both_edges():
    assert mismatch_table.three_sigma([0.03, 0.04]) == pytest.approx(0.15)
    assert mismatch_table.three_sigma([0.04, 0.03]) == pytest.approx(0.15)
    assert mismatch_table.three_sigma([0.05, 0.12]) == pytest.approx(0.39)


def test_table_keeps_edges_and_signs_apart():
    result = run(VALUES, "--blocks", "nov", "--samples", "3")
    assert result.returncode == 0, result.stderr
    nov = lines_of("nov", result.stdout)
    assert nov["tt"][2:] == ["lead", "0.0010", "0.0300", "trail", "-0.0040", "0.0400", "0.1500"]
    assert nov["slow"][2:] == ["lead", "-0.0020", "0.0400", "trail", "0.0010", "0.0300", "0.1500"]
    assert nov["slow_cold"][-1] == "0.3900"


def test_dead_time_takes_the_worst_sample_wherever_it_sits():
    result = run(VALUES, "--blocks", "nov", "--samples", "3")
    assert result.returncode == 0, result.stderr
    dead = dead_lines(result.stdout)
    assert dead["tt"] == [3.1, 3.9, 4.2]
    assert dead["slow"] == [3.2, 4.1, 4.3]
    assert dead["fast"] == [3.25, 3.95, 4.45]
    assert dead["slow_cold"] == [3.05, 4.05, 3.3]


# missing or garbled input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "values.csv", "--blocks", "nov", "--samples", "3")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_block_without_rows_fails():
    result = run(VALUES, "--blocks", "nov,ls", "--samples", "3")
    assert result.returncode == 1
    assert "ls_skew_fall_mean at tt: no figure" in result.stderr
    assert "FAILED" in result.stdout


def test_wrong_sample_count_fails():
    result = run(VALUES, "--blocks", "nov", "--samples", "30")
    assert result.returncode == 1
    assert "nov_skew_lead_sigma at tt: 3 samples, not 30" in result.stderr
    assert "nov_dead_least at tt: 3 samples, not 30" in result.stderr


def test_lost_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    kept = [line for line in VALUES.read_text().splitlines() if line != "nov_dead_least,tt sample 2,3.1,ns,schematic"]
    path.write_text("\n".join(kept) + "\n")
    result = run(path, "--blocks", "nov", "--samples", "3")
    assert result.returncode == 1
    assert "nov_dead_least at tt: 2 samples, not 3" in result.stderr


@pytest.mark.parametrize("bad, message", [
    ('nov_skew_lead_sigma,"tt, sigma of 3 samples",nan,ns,schematic', "not finite"),
    ('nov_skew_lead_sigma,"tt, sigma of 3 samples",,ns,schematic', "is not a number"),
    ('nov_skew_lead_sigma,tt at 3 samples,0.03,ns,schematic', "cannot read where"),
])
def test_garbled_line_fails(tmp_path, bad, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + bad + "\n")
    result = run(path, "--blocks", "nov", "--samples", "3")
    assert result.returncode == 1
    assert message in result.stderr


def test_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    shutil.copy(CASES / "garbled.dat", path)
    result = run(path, "--blocks", "nov", "--samples", "3")
    assert result.returncode == 1
    assert "no row, where and value columns" in result.stderr


def test_unknown_block_fails():
    result = run(VALUES, "--blocks", "nov,core", "--samples", "3")
    assert result.returncode == 2


def test_one_corner_leaves_the_others_out(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "mismatch_values.csv"), "--corners", "tt"],
                            capture_output=True, text=True)
    rows = [line.split()[1] for line in result.stdout.splitlines() if line and not line.startswith("#")
            and line.split()[0] in ("input", "nov", "ls", "drv", "leg")]
    assert rows and set(rows) == {"tt"}


def test_unknown_corner_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "mismatch_values.csv"), "--corners", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode == 2
