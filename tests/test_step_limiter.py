import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "step_limiter.py"
DECK = ROOT / "benches" / "burst.sp"
LIMITERS = ROOT / "benches" / "limiters"
ALL = "vin1b,vin2b,vin1g,vin2g,vpd"

SMALL = """small deck
.param period=100n
vin1b a 0 pulse(0 1 10n 1n 1n 20n {period} 2)
vin2b b 0 pwl(0 0 50n 0 51n 1 60n 1 61n 0)
vin1g c 0 pwl(0 0 1u 0)
vin2g d 0 pwl(0 0 1u 0)
vpd e 0 pwl(0 1 5n 1 6n 0)
.end
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def one(tmp_path, text, sources=ALL, *extra):
    deck, out = tmp_path / "deck.sp", tmp_path / "limiter.sp"
    deck.write_text(text)
    return run("--deck", deck, "--sources", sources, "--out", out, *extra), out


def block(text):
    lines = text.splitlines()
    assert lines[0].startswith("* step limiter of ") and "do not edit" in lines[0]
    return "\n".join(lines[1:])


def window_centres(text, name="limit"):
    functions = re.findall(r"^\.func (\w+)_window\(t\) \{(.*?)\}$", block(text).replace("\n+ ", " "), re.M)
    body = dict(functions)[name]
    terms = re.findall(r"exp\(-0\.5\*\(\(t-([0-9.]+)n\)/([0-9.]+)n\)\*\*2\)", body)
    assert terms
    assert {sigma for _, sigma in terms} == {"0.45"}
    return [float(centre) for centre, _ in terms]


def limiter_text(name):
    return (LIMITERS / f"{name}.sp").read_text()


def test_committed_limiters_follow_their_sources():
    result = run("--check")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", ["burst", "wake", "core", "model"])
def test_each_testbench_loads_its_limiter_with_one_line(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    assert lines.count(f".include limiters/{name}.sp") == 1


def test_wake_windows_follow_its_releases_and_both_bursts():
    centres = window_centres(limiter_text("wake"))
    # PD falls at 299.5 ns (first release), IN1's 40 % burst starts at 24.3 ns and its 50 % one at 2881.4 ns
    for edge in (299.5, 24.3, 2881.4):
        assert any(abs(centre - (edge + 4.0)) < 1e-6 for centre in centres), edge
    # both stacked sources give edges: the 50 % burst's second IN1 pulse starts 285.714 ns later
    assert any(abs(centre - (2881.4 + 285.714 + 4.0)) < 1e-3 for centre in centres)
    # the direct swaps: IN1 rises at 3911.4 ns, IN2 at 4054.257 ns and IN1 again at 4197.114 ns
    for edge in (3911.4, 4054.257, 4197.114):
        assert any(abs(centre - (edge + 4.0)) < 1e-3 for centre in centres), edge


def test_core_limiter_has_no_power_down_row():
    assert "limitpd" not in limiter_text("core")


def test_deck_without_power_down_has_no_row(tmp_path):
    # the commands' edges at 10, 31, 110, 131, 50 and 60 ns give windows 4 ns later, and no 450 MHz row
    result, out = one(tmp_path, SMALL, "vin1b,vin2b", "--power-down", "")
    assert result.returncode == 0, result.stderr
    assert sorted(window_centres(out.read_text())) == [14.0, 35.0, 54.0, 64.0, 114.0, 135.0]
    assert "limitpd" not in out.read_text()


def test_sources_without_the_power_down_fail(tmp_path):
    result, out = one(tmp_path, SMALL, "vin1b,vin2b")
    assert result.returncode == 2
    assert "vpd" in result.stderr
    assert not out.exists()


def test_known_windows(tmp_path):
    # pulse edges start at 10 and 110 and its falls at 31 and 131, the pwl's edges at 50 and 60
    # and power-down's at 5; constant sources give none, and every window is centred 4 ns later,
    # with one more 0.5 ns after each edge of power-down
    result, out = one(tmp_path, SMALL)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert window_centres(text) == [5.5, 9, 14, 35, 54, 64, 114, 135]
    assert "blimits limits 0 v=sin(2*pi*170meg*time)*limit_window(time)" in text
    assert "blimitc limitc 0 v=cos(2*pi*170meg*time)*limit_window(time)" in text
    assert "climits limits 0 1p" in text and "climitc limitc 0 1p" in text
    assert "limitpd" not in text
    assert run("--deck", tmp_path / "deck.sp", "--sources", ALL, "--out", out, "--check").returncode == 0


def test_rising_power_down_gets_a_row(tmp_path):
    # power-down rises at 100 ns: windows at 100.5 and 104 as after its release at 5 ns, and a
    # row from 105 to 189.6 ns
    # every 0.9 ns on its own 450 MHz carrier
    result, out = one(tmp_path, SMALL.replace("pwl(0 1 5n 1 6n 0)", "pwl(0 1 5n 1 6n 0 100n 0 101n 1)"))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert window_centres(text) == [5.5, 9, 14, 35, 54, 64, 100.5, 104, 114, 135]
    row = window_centres(text, "limitpd")
    assert row == pytest.approx([105 + 0.9 * k for k in range(95)])
    assert "blimitpds limitpds 0 v=sin(2*pi*450meg*time)*limitpd_window(time)" in text
    assert "blimitpdc limitpdc 0 v=cos(2*pi*450meg*time)*limitpd_window(time)" in text


def test_committed_burst_limiter_covers_the_power_down_trip():
    row = window_centres(limiter_text("burst"), "limitpd")
    assert row[0] == pytest.approx(3079.5 + 5) and row[-1] == pytest.approx(3079.5 + 89.6)


def test_committed_burst_windows_follow_the_first_command():
    centres = window_centres(limiter_text("burst"))
    assert 264.0 in centres
    assert centres == sorted(centres)


def test_moved_source_fails_the_check(tmp_path):
    deck = tmp_path / "burst.sp"
    deck.write_text(DECK.read_text().replace("260n 1n 1n 113.29n", "261n 1n 1n 113.29n", 1))
    result = run("--deck", deck, "--sources", ALL, "--edges", "vin1b,vin2b,vin1g,vin2g", "--out", LIMITERS / "burst.sp", "--check")
    assert result.returncode == 1
    assert "does not follow" in result.stderr


def test_unchanged_deck_passes_the_check(tmp_path):
    result = run("--deck", DECK, "--sources", ALL, "--edges", "vin1b,vin2b,vin1g,vin2g", "--out", LIMITERS / "burst.sp", "--check")
    assert result.returncode == 0, result.stderr
    # without its edge row the committed limiter is not what the sources give
    assert run("--deck", DECK, "--sources", ALL, "--out", LIMITERS / "burst.sp", "--check").returncode == 1


@pytest.mark.parametrize("old, new, says", [
    ("pulse(0 1 10n 1n 1n 20n {period} 2)", "pulse(0 1 10n 1n)", "eight pulse parameters"),
    ("pwl(0 0 50n 0 51n 1 60n 1 61n 0)", "pwl(0 0 50n 0 51x 1 60n 1 61n 0)", "'51x' is not a time"),
    ("vin1g c 0 pwl(0 0 1u 0)", "vin1g c 0 0", "vin1g"),
    ("vpd e 0 pwl(0 1 5n 1 6n 0)\n", "", "vpd"),
    ("{period} 2)", "{later} 2)", "parameter later"),
    ("{period} 2)", "{period} two)", "'two' is not a pulse count"),
    ("61n 0)", "61n low)", "'low' is not a level"),
])
def test_garbled_constant_or_missing_source_fails(tmp_path, old, new, says):
    result, out = one(tmp_path, SMALL.replace(old, new))
    assert result.returncode == 2
    assert says in result.stderr
    assert not out.exists()


def test_sources_without_edges_fail(tmp_path):
    text = SMALL.replace("pulse(0 1 10n 1n 1n 20n {period} 2)", "pwl(0 0 1u 0)")
    text = text.replace("pwl(0 0 50n 0 51n 1 60n 1 61n 0)", "pwl(0 0 1u 0)").replace("pwl(0 1 5n 1 6n 0)", "pwl(0 1 1u 1)")
    result, out = one(tmp_path, text)
    assert result.returncode == 2
    assert "no edges" in result.stderr


def test_deck_without_out_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(SMALL)
    assert run("--deck", deck, "--sources", ALL).returncode == 2


def load_script():
    spec = importlib.util.spec_from_file_location("step_limiter", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_testbench_that_does_not_load_its_limiter_fails(tmp_path, capsys):
    module = load_script()
    (tmp_path / "small.sp").write_text(SMALL)
    module.BENCHES = tmp_path
    module.TESTBENCHES = {"small": (("vin1b", "vin2b", "vin1g", "vin2g", "vpd"), "vpd", ())}
    assert module.main([]) == 2
    assert "does not load its limiter" in capsys.readouterr().err
    (tmp_path / "small.sp").write_text(SMALL.replace(".end", ".include limiters/small.sp\n.end"))
    assert module.main([]) == 0
    assert module.main(["--check"]) == 0
    assert window_centres((tmp_path / "limiters" / "small.sp").read_text()) == [5.5, 9, 14, 35, 54, 64, 114, 135]


def test_edge_row_follows_its_sources(tmp_path):
    # vin1b's edges start at 10, 31, 110 and 131 ns, and each gets a window every 0.9 ns from 0 to 19.8 ns
    result, out = one(tmp_path, SMALL, ALL, "--edges", "vin1b")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    row = window_centres(text, "limitedge")
    expected = sorted({round(edge + 0.9 * k, 3) for edge in (10, 31, 110, 131) for k in range(23)})
    assert row == pytest.approx(expected)
    assert "blimitedges limitedges 0 v=sin(2*pi*225meg*time)*limitedge_window(time)" in text
    # the timer windows are not changed by the row
    assert window_centres(text) == [5.5, 9, 14, 35, 54, 64, 114, 135]


def test_edge_row_of_a_source_that_is_not_a_command_fails(tmp_path):
    result, out = one(tmp_path, SMALL, ALL, "--edges", "vpd")
    assert result.returncode == 2
    assert "edge row" in result.stderr
    result, out = one(tmp_path, SMALL, "vin1b,vpd", "--edges", "vin2b")
    assert result.returncode == 2


def test_committed_burst_limiter_covers_every_command_edge():
    row = window_centres(limiter_text("burst"), "limitedge")
    # the first IN1 command rises at 260 ns, and the last edge is the end of the pulse that PD
    # cuts, which IN1 starts to drop at 3174.3 ns
    assert row[0] == pytest.approx(260.0)
    assert row[-1] == pytest.approx(3174.3 + 19.8, abs=1e-3)
    # the 2 ns glitch on IN1 at 2560 ns has its row, 0 to 19.8 ns after each of its edges
    for edge in (2560.0, 2562.0):
        assert round(edge + 19.8, 3) in row and edge in row


@pytest.mark.parametrize("name", ["wake", "core", "model"])
def test_other_limiters_have_no_edge_row(name):
    assert "limitedge" not in limiter_text(name)
