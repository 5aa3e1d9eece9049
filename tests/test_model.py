import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402

MODEL = ROOT / "model" / "amrix_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
VDDH = 3.3
NS = 1e-9

# legs unlike each other, so that a swapped leg or edge shows
PARAMETERS = {
    "delay_down_off_p": 3.0, "delay_up_on_p": 8.0, "delay_up_off_p": 2.0, "delay_down_on_p": 6.5,
    "min_command_p": 4.0, "min_hold_p": 2.5, "tau_up_p": 2.5, "tau_down_p": 3.0, "level_p": 3.2,
    "delay_down_off_n": 3.5, "delay_up_on_n": 9.0, "delay_up_off_n": 2.5, "delay_down_on_n": 7.5,
    "min_command_n": 4.5, "min_hold_n": 3.0, "tau_up_n": 2.0, "tau_down_n": 3.5, "level_n": 3.0,
    "tau_float": 48.0, "step_ns": 0.02, "settle_v": 1e-5,
}

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def simulate(folder, events, parameters=PARAMETERS):
    folder = Path(folder)
    (folder / "parameters.svh").write_text(model_bench.parameter_file(parameters))
    lines = [f"{time} {name} {level}" for time, name, level in sorted(events)]
    (folder / "events.txt").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(MODEL.parent), "-o", str(folder / "tb.vvp"),
                    str(MODEL), str(TESTBENCH)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+events={folder / 'events.txt'}",
                             f"+table={folder / 'model.dat'}", f"+vddh={VDDH}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_table(folder / "model.dat", ("time", "outp", "outn", "vddh"))


def command(name, start, width):
    return [(start, name, 1), (start + width, name, 0)]


def crossing(table, name, share, direction, level, after=0.0):
    times = measure.crossings(table["time"], table[name], share * level, direction)
    times = times[times > after * NS]
    assert times.size, f"{name} never crosses {share:g} of {level:g} V after {after} ns"
    return times[0] / NS


def trailing_half(name, fall):
    # the pull-up lets go, the leg floats toward the other for the dead time, then the pull-down takes it
    leg = name[-1]
    dead = PARAMETERS[f"delay_down_on_{leg}"] - PARAMETERS[f"delay_up_off_{leg}"]
    droop = math.exp(-dead / PARAMETERS["tau_float"])
    return fall + PARAMETERS[f"delay_down_on_{leg}"] + PARAMETERS[f"tau_down_{leg}"] * math.log(2 * droop)


def test_pulses_follow_the_equations(tmp_path):
    events = [(10, "en", 1), (500, "stop", 0)]
    events += command("in1", 100, 114.29) + command("in2", 242.86, 114.29)
    table = simulate(tmp_path, events)

    for name, output, start in (("p", "outp", 100), ("n", "outn", 242.86)):
        level = PARAMETERS[f"level_{name}"]
        tau_up, tau_down = PARAMETERS[f"tau_up_{name}"], PARAMETERS[f"tau_down_{name}"]
        assert np.max(table[output]) == pytest.approx(level, abs=1e-4)
        lead = crossing(table, output, 0.5, +1, level)
        assert lead == pytest.approx(start + PARAMETERS[f"delay_up_on_{name}"] + tau_up * math.log(2), abs=0.005)
        rise = crossing(table, output, 0.9, +1, level) - crossing(table, output, 0.1, +1, level)
        assert rise == pytest.approx(tau_up * math.log(9), rel=0.002)
        trail = crossing(table, output, 0.5, -1, level, after=lead)
        assert trail == pytest.approx(trailing_half(output, start + 114.29), abs=0.005)
        fall = crossing(table, output, 0.1, -1, level, after=lead) - crossing(table, output, 0.9, -1, level, after=lead)
        assert fall == pytest.approx(tau_down * math.log(9), rel=0.002)

    # each leg rests while the other pulses
    assert np.max(np.abs(table["outn"][table["time"] < 240 * NS])) == 0
    assert np.max(np.abs(table["outp"][table["time"] > 270 * NS])) == 0


def test_outputs_stay_at_zero_until_en(tmp_path):
    events = [(300, "en", 1), (400, "stop", 0)]
    events += command("in1", 20, 100) + command("in2", 150, 100)
    table = simulate(tmp_path, events)
    assert np.max(np.abs(table["outp"])) == 0
    assert np.max(np.abs(table["outn"])) == 0


def test_command_high_when_en_rises_waits_for_the_next(tmp_path):
    events = [(80, "en", 1), (400, "stop", 0)]
    events += command("in1", 50, 100) + command("in1", 200, 100)
    table = simulate(tmp_path, events)
    assert np.max(np.abs(table["outp"][table["time"] < 200 * NS])) == 0
    assert crossing(table, "outp", 0.5, +1, PARAMETERS["level_p"]) > 200


def test_command_shorter_than_the_dead_time_is_swallowed(tmp_path):
    events = [(10, "en", 1), (300, "stop", 0)]
    events += command("in1", 100, PARAMETERS["min_command_p"] - 0.3)
    events += command("in2", 200, PARAMETERS["min_command_n"] - 0.3)
    table = simulate(tmp_path, events)
    assert np.max(np.abs(table["outp"])) == 0
    assert np.max(np.abs(table["outn"])) == 0


def test_command_just_past_the_dead_time_holds_the_pull_up(tmp_path):
    events = [(10, "en", 1), (300, "stop", 0)]
    events += command("in1", 100, PARAMETERS["min_command_p"] + 0.3)
    events += command("in2", 200, PARAMETERS["min_command_n"] + 0.3)
    table = simulate(tmp_path, events)
    for name, output in (("p", "outp"), ("n", "outn")):
        peak = PARAMETERS[f"level_{name}"] * (1 - math.exp(-PARAMETERS[f"min_hold_{name}"] / PARAMETERS[f"tau_up_{name}"]))
        assert np.max(table[output]) == pytest.approx(peak, rel=0.003)


def test_command_back_within_the_dead_time_keeps_the_leg_up(tmp_path):
    events = [(10, "en", 1), (400, "stop", 0)]
    events += command("in1", 100, 100) + command("in1", 203, 100)
    table = simulate(tmp_path, events)
    inside = (table["time"] > 210 * NS) & (table["time"] < 300 * NS)
    assert np.min(table["outp"][inside]) > 0.8 * PARAMETERS["level_p"]


def test_overlap_is_refused(tmp_path):
    events = [(10, "en", 1), (500, "stop", 0)]
    events += command("in1", 100, 100) + command("in2", 150, 150)
    table = simulate(tmp_path, events)
    level_p, level_n = PARAMETERS["level_p"], PARAMETERS["level_n"]
    assert crossing(table, "outp", 0.5, -1, level_p) == pytest.approx(trailing_half("outp", 150), abs=0.005)
    lead_n = 200 + PARAMETERS["delay_up_on_n"] + PARAMETERS["tau_up_n"] * math.log(2)
    assert crossing(table, "outn", 0.5, +1, level_n) == pytest.approx(lead_n, abs=0.005)


def test_rest_costs_no_samples(tmp_path):
    pulses = command("in1", 100, 114.29) + command("in2", 242.86, 114.29)
    short = simulate(tmp_path, [(10, "en", 1), (1000, "stop", 0)] + pulses)
    rows = len(short["time"])
    later = [(time + 100000, name, level) for time, name, level in pulses]
    long = simulate(tmp_path, [(10, "en", 1), (101000, "stop", 0)] + pulses + later)
    assert len(long["time"]) <= 2 * rows + 2


def test_typical_parameters(tmp_path):
    events = [(10, "en", 1), (400, "stop", 0)] + command("in1", 100, 114.29)
    table = simulate(tmp_path, events, parameters={})
    assert 0.8 * VDDH < np.max(table["outp"]) < VDDH


def test_gaussian_burst_passes_every_command(tmp_path):
    # pulse-width modulated burst under a Gaussian window, the narrowest commands 10 ns wide
    cycles, period = 32, 1e3 / 3.5
    events = [(10, "en", 1), (200 + (cycles + 1) * period, "stop", 0)]
    for cycle in range(cycles):
        width = max(10.0, 0.4 * period * math.exp(-0.5 * ((cycle - cycles / 2) / (cycles / 6)) ** 2))
        start = 200 + cycle * period
        events += command("in1", round(start, 3), round(width, 3))
        events += command("in2", round(start + period / 2, 3), round(width, 3))
    table = simulate(tmp_path, events, dict(PARAMETERS, step_ns=0.05, settle_v=1e-4))
    pulses = measure.find_pulses(table["time"], table["outp"] - table["outn"], VDDH)
    assert sum(pulse.polarity > 0 for pulse in pulses) == cycles
    assert sum(pulse.polarity < 0 for pulse in pulses) == cycles
