from pathlib import Path

import pytest

import tables
from tables import levels, run
CASES = Path(__file__).resolve().parent / "cases"

COLUMNS = ("time", "cmdp", "cmdn", "hupbp", "hupbn", "hdnp", "hdnn", "vdd", "vddh")
VDD = 1.2
VDDH = 3.3
NS = 1e-9
STOP = 380 * NS
COMMANDS = {"p": (80 * NS, 180 * NS), "n": (230 * NS, 330 * NS)}


def leg(rise, fall, lead, trail, off=0.6 * NS, down_off=0.4 * NS):
    """The leg's command and its two shifter outputs, each 50 % crossing at the time given."""
    command = levels(0.0, [(rise, VDD), (fall, 0.0)], 1 * NS)
    pull_up = levels(VDDH, [(rise + lead, 0.0), (fall + off, VDDH)], 0.2 * NS)
    pull_down = levels(VDDH, [(rise + down_off, 0.0), (fall + trail, VDDH)], 0.2 * NS)
    return command, pull_up, pull_down


def write_table(path, lead_p, lead_n, trail_p, trail_n, **changes):
    columns = {"vdd": [(0.0, VDD)], "vddh": [(0.0, VDDH)]}
    for name, lead, trail in (("p", lead_p, trail_p), ("n", lead_n, trail_n)):
        rise, fall = COMMANDS[name]
        columns["cmd" + name], columns["hupb" + name], columns["hdn" + name] = leg(rise, fall, lead, trail)
    columns.update(changes)
    return tables.write_table(path, COLUMNS, columns, STOP)


def core(path):
    result, figures = run("core", "--start", 40e-9, "--file", path)
    assert result.returncode == 0, result.stderr
    return figures


def test_known_delays(tmp_path):
    figures = core(write_table(tmp_path / "core.dat", 5.0 * NS, 5.2 * NS, 6.0 * NS, 5.9 * NS))
    assert figures["lead_p_ns"] == pytest.approx(5.0, abs=1e-4)
    assert figures["lead_n_ns"] == pytest.approx(5.2, abs=1e-4)
    assert figures["trail_p_ns"] == pytest.approx(6.0, abs=1e-4)
    assert figures["trail_n_ns"] == pytest.approx(5.9, abs=1e-4)
    assert figures["lead_skew_ns"] == pytest.approx(0.2, abs=1e-4)
    assert figures["trail_skew_ns"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["skew_ns"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("lead_skew, trail_skew, expected", [
    (0.1, -0.3, -0.3), (-0.3, 0.1, -0.3), (0.3, -0.1, 0.3), (-0.1, 0.3, 0.3)])
def test_skew_is_the_larger_in_either_order(tmp_path, lead_skew, trail_skew, expected):
    path = write_table(tmp_path / "core.dat", 5 * NS, (5 + lead_skew) * NS, 6 * NS, (6 + trail_skew) * NS)
    assert core(path)["skew_ns"] == pytest.approx(expected, abs=1e-4)


def test_only_the_first_command_after_start_counts(tmp_path):
    rise, fall = COMMANDS["p"]
    command = levels(0.0, [(20 * NS, VDD), (30 * NS, 0.0), (rise, VDD), (fall, 0.0)], 1 * NS)
    pull_up = levels(VDDH, [(25 * NS, 0.0), (31 * NS, VDDH), (rise + 5 * NS, 0.0), (fall + 0.6 * NS, VDDH)], 0.2 * NS)
    path = write_table(tmp_path / "core.dat", 5 * NS, 5 * NS, 6 * NS, 6 * NS, cmdp=command, hupbp=pull_up)
    figures = core(path)
    assert figures["lead_p_ns"] == pytest.approx(5.0, abs=1e-4)
    assert figures["skew_ns"] == pytest.approx(0.0, abs=1e-4)


def test_pull_up_output_that_never_falls_fails(tmp_path):
    path = write_table(tmp_path / "core.dat", 5 * NS, 5 * NS, 6 * NS, 6 * NS, hupbn=[(0.0, VDDH)])
    result, figures = run("core", "--start", 40e-9, "--file", path)
    assert result.returncode != 0
    assert "does not fall" in result.stderr
    assert figures == {}


def test_pull_down_output_that_never_rises_fails(tmp_path):
    rise, _ = COMMANDS["p"]
    stuck = levels(VDDH, [(rise + 0.4 * NS, 0.0)], 0.2 * NS)
    path = write_table(tmp_path / "core.dat", 5 * NS, 5 * NS, 6 * NS, 6 * NS, hdnp=stuck)
    result, figures = run("core", "--start", 40e-9, "--file", path)
    assert result.returncode != 0
    assert "does not rise" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("case, message", [
    ("no_such_file.dat", "no such file"),
    ("missing_column.dat", "cmdp"),
    ("core_garbled.dat", "not a number"),
])
def test_bad_input_fails(case, message):
    result, figures = run("core", "--start", 40e-9, "--file", CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}
