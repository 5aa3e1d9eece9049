import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
METER = ROOT / "benches" / "logic" / "pulse_meter.sv"
CASES = ROOT / "tests" / "cases" / "pulse_meter_cases.sv"

TOLERANCE_NS = 0.002


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    program = tmp_path_factory.mktemp("pulse_meter") / "cases.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(CASES), str(METER)], check=True)
    return program


def measure(compiled, case):
    result = subprocess.run(["vvp", "-n", str(compiled), f"+case={case}"],
                            capture_output=True, text=True, check=True)
    pulses, open_pulse, errors = [], None, None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["pulse"]:
            polarity, start, lead, trail, finish, peak = words[1:]
            pulses.append({"polarity": int(polarity), "start": float(start), "lead": float(lead),
                           "trail": float(trail), "finish": float(finish), "peak": float(peak)})
        elif words[:1] == ["open"]:
            open_pulse = int(words[1])
        elif words[:1] == ["errors"]:
            errors = int(words[1])
    assert open_pulse is not None and errors is not None, result.stdout
    return pulses, open_pulse, errors


def test_positive_pulse_has_known_edges(compiled):
    pulses, open_pulse, errors = measure(compiled, "positive")
    assert (len(pulses), open_pulse, errors) == (1, 0, 0)
    pulse = pulses[0]
    assert pulse["polarity"] == 1
    assert pulse["lead"] == pytest.approx(101.0, abs=TOLERANCE_NS)
    assert pulse["trail"] == pytest.approx(151.0, abs=TOLERANCE_NS)
    assert pulse["start"] == pytest.approx(100.2, abs=TOLERANCE_NS)
    assert pulse["finish"] == pytest.approx(151.8, abs=TOLERANCE_NS)
    assert pulse["peak"] == pytest.approx(3.3, abs=1e-6)


def test_negative_pulse_is_negative(compiled):
    pulses, _, errors = measure(compiled, "negative")
    assert (len(pulses), errors) == (1, 0)
    assert pulses[0]["polarity"] == -1
    assert pulses[0]["trail"] - pulses[0]["lead"] == pytest.approx(30.0, abs=TOLERANCE_NS)


def test_unequal_edges_are_not_swapped(compiled):
    # a 2 ns rise and an 8 ns fall: each half-level time sits in the middle of its own edge
    pulses, _, _ = measure(compiled, "unequal_edges")
    assert len(pulses) == 1
    assert pulses[0]["lead"] == pytest.approx(101.0, abs=TOLERANCE_NS)
    assert pulses[0]["trail"] == pytest.approx(154.0, abs=TOLERANCE_NS)
    assert pulses[0]["finish"] == pytest.approx(157.2, abs=TOLERANCE_NS)


def test_steps_after_held_levels_are_timed_at_their_own_time(compiled):
    pulses, _, _ = measure(compiled, "steps")
    assert len(pulses) == 1
    assert pulses[0]["start"] == pytest.approx(100.0, abs=1e-6)
    assert pulses[0]["lead"] == pytest.approx(100.0, abs=1e-6)
    assert pulses[0]["trail"] == pytest.approx(150.0, abs=1e-6)
    assert pulses[0]["finish"] == pytest.approx(150.0, abs=1e-6)


def test_half_level_follows_own_peak(compiled):
    pulses, _, _ = measure(compiled, "low_peak")
    assert len(pulses) == 1
    assert pulses[0]["peak"] == pytest.approx(2.0, abs=1e-6)
    assert pulses[0]["lead"] == pytest.approx(102.0, abs=TOLERANCE_NS)
    assert pulses[0]["trail"] == pytest.approx(112.0, abs=TOLERANCE_NS)


def test_pulses_come_in_order(compiled):
    pulses, _, _ = measure(compiled, "two_pulses")
    assert [pulse["polarity"] for pulse in pulses] == [1, -1]
    assert pulses[0]["trail"] - pulses[0]["lead"] == pytest.approx(50.0, abs=TOLERANCE_NS)
    assert pulses[1]["trail"] - pulses[1]["lead"] == pytest.approx(20.0, abs=TOLERANCE_NS)


def test_swing_through_zero_gives_two_pulses(compiled):
    pulses, open_pulse, _ = measure(compiled, "swing")
    assert [pulse["polarity"] for pulse in pulses] == [1, -1]
    assert open_pulse == 0
    assert pulses[0]["finish"] < pulses[1]["start"]


def test_small_and_common_mode_excursions_are_no_pulse(compiled):
    for case in ("small", "common_mode"):
        pulses, open_pulse, errors = measure(compiled, case)
        assert (pulses, open_pulse, errors) == ([], 0, 0), case


def test_not_a_number_is_an_error(compiled):
    _, _, errors = measure(compiled, "not_a_number")
    assert errors > 0


def test_missing_level_is_an_error(compiled):
    pulses, _, errors = measure(compiled, "no_level")
    assert errors > 0
    assert pulses == []


def test_unfinished_pulse_stays_open(compiled):
    pulses, open_pulse, _ = measure(compiled, "unfinished")
    assert pulses == []
    assert open_pulse == 1
