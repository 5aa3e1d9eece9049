import pytest

import tables
from tables import levels, run

COLUMNS = ("time", "cmd", "gp", "gn", "vddh")
VDDH = 3.3
NS = 1e-9
START, PITCH, COUNT = 20 * NS, 50 * NS, 3
STOP = START + COUNT * PITCH + 5 * NS
# short gate edges, so that the 0.4 V criterion moves a gap by under 2 ps
EDGE = 0.002 * NS


def write_table(path, gate_up, gate_down, **changes):
    """Gate changes as (time, volts); the pull-up is on with its gate low, the pull-down with its gate high."""
    columns = {"cmd": [(0.0, 0.0)], "vddh": [(0.0, VDDH)],
               "gp": levels(VDDH, gate_up, EDGE), "gn": levels(VDDH, gate_down, EDGE)}
    columns.update(changes)
    return tables.write_table(path, COLUMNS, columns, STOP)


def pulse(start, width, before, after):
    """A pull-up pulse in its window with the pull-down off `before` ns ahead of it and on `after` ns behind."""
    on, off = START + start * NS, START + (start + width) * NS
    return [(on, 0.0), (off, VDDH)], [(on - before * NS, 0.0), (off + after * NS, VDDH)]


def runt(path):
    result, figures = run("runt", "--start", START, "--pitch", PITCH, "--count", COUNT, "--file", path)
    assert result.returncode == 0, result.stderr
    return figures


def test_known_gaps_and_rest(tmp_path):
    # window 0 quiet, window 1 a pulse with 2 ns ahead and 3 ns behind, window 2 the same 50 ns on
    up1, down1 = pulse(55, 4, 2.0, 3.0)
    up2, down2 = pulse(105, 4, 2.5, 3.5)
    figures = runt(write_table(tmp_path / "runt.dat", up1 + up2, down1 + down2))
    assert figures["runt_dead_ns"] == pytest.approx(2.0, abs=3e-3)
    assert figures["runt_pulses"] == 2
    assert figures["runt_held"] == 0


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_least_gap_in_either_order(tmp_path, first, second):
    up1, down1 = pulse(55, 4, 3.0, first)
    up2, down2 = pulse(105, 4, 3.0, second)
    figures = runt(write_table(tmp_path / "runt.dat", up1 + up2, down1 + down2))
    assert figures["runt_dead_ns"] == pytest.approx(1.5, abs=3e-3)


def test_overlap_is_negative(tmp_path):
    up1, down1 = pulse(55, 4, 2.0, -1.0)
    figures = runt(write_table(tmp_path / "runt.dat", up1, down1))
    assert figures["runt_dead_ns"] == pytest.approx(-1.0, abs=3e-3)


def test_pull_up_left_on_is_held(tmp_path):
    # the pull-up turns on in window 1 and stays on, the pull-down stays off
    on = (START + 55 * NS)
    figures = runt(write_table(tmp_path / "runt.dat", [(on, 0.0)], [(on - 2 * NS, 0.0)]))
    assert figures["runt_held"] == 2
    assert figures["runt_pulses"] == 1


def test_pull_down_left_off_is_held(tmp_path):
    up1, down1 = pulse(55, 4, 2.0, 3.0)
    down1 = down1[:1]
    figures = runt(write_table(tmp_path / "runt.dat", up1, down1))
    assert figures["runt_held"] == 2


def test_no_hand_over_fails(tmp_path):
    result, _ = run("runt", "--start", START, "--pitch", PITCH, "--count", COUNT,
                    "--file", write_table(tmp_path / "runt.dat", [], [],
                                          cmd=levels(0.0, [(75 * NS, 1.2), (80 * NS, 0.0)], 1 * NS)))
    assert result.returncode == 2
    assert "never hands over" in result.stderr


def test_run_shorter_than_the_windows_fails(tmp_path):
    up1, down1 = pulse(55, 4, 2.0, 3.0)
    result, _ = run("runt", "--start", START, "--pitch", PITCH, "--count", COUNT + 1,
                    "--file", write_table(tmp_path / "runt.dat", up1, down1))
    assert result.returncode == 2
    assert "before the last" in result.stderr


def test_missing_column_fails(tmp_path):
    up1, down1 = pulse(55, 4, 2.0, 3.0)
    path = tables.write_table(tmp_path / "runt.dat", ("time", "cmd", "gp", "vddh"),
                              {"cmd": [(0.0, 0.0)], "vddh": [(0.0, VDDH)], "gp": levels(VDDH, up1, EDGE)}, STOP)
    result, _ = run("runt", "--start", START, "--pitch", PITCH, "--count", COUNT, "--file", path)
    assert result.returncode == 2
    assert "gn" in result.stderr


def test_garbled_table_fails(tmp_path):
    up1, down1 = pulse(55, 4, 2.0, 3.0)
    path = write_table(tmp_path / "runt.dat", up1, down1)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run("runt", "--start", START, "--pitch", PITCH, "--count", COUNT, "--file", path)
    assert result.returncode == 2


def test_missing_file_fails(tmp_path):
    result, _ = run("runt", "--start", START, "--pitch", PITCH, "--count", COUNT, "--file", tmp_path / "none.dat")
    assert result.returncode == 2


def test_preset_before_the_first_window_is_not_judged(tmp_path):
    # both switches on together at 5 ns, before the first window
    up1, down1 = pulse(55, 4, 2.0, 3.0)
    up = [(5 * NS, 0.0), (6 * NS, VDDH)] + up1
    figures = runt(write_table(tmp_path / "runt.dat", up, down1))
    assert figures["runt_dead_ns"] == pytest.approx(2.0, abs=3e-3)
