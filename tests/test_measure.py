import os
import subprocess
import sys
from pathlib import Path

import importlib.util

import numpy as np
import pytest

from tables import ROOT, SCRIPT, levels, run, write_table
CASES = Path(__file__).resolve().parent / "cases"

COLUMNS = ("time", "outp", "outn", "in1", "in2", "pd", "en", "gpp", "gnp", "gpn", "gnn", "vddh")
# pre-driver nodes of the burst table, held at alternate rails (their stress has tests of its own)
DRIVER_LEVELS = {f"{driver}_{stage}": [(0.0, level)] for driver in ("drvpp", "drvnp", "drvpn", "drvnn")
                 for stage, level in (("in", 3.3), ("n1", 0.0), ("n2", 3.3), ("n3", 0.0))}
COLUMNS += tuple(DRIVER_LEVELS)
VDD = 1.2
VDDH = 3.3
AMPLITUDE = 3.0
PERIOD = 1 / 3.5e6
START = 400e-9
DELAY = 12e-9
INPUT_EDGE = 1e-9
GATE_EDGE = 1e-12
NS = 1e-9

# a gate edge of GATE_EDGE from rail to rail shortens each gap by this much under the
# 0.4 V conduction rule: the pull-down stops 0.88 ps into its edge, the pull-up starts 0.12 ps in
GATE_EDGE_LOSS = GATE_EDGE * (VDDH - 2 * 0.4) / VDDH


# signal builder

def trapezoids(pulses):
    points = [(0.0, 0.0)]
    for pulse in sorted(pulses, key=lambda pulse: pulse["lead"]):
        lead, trail = pulse["lead"], pulse["trail"]
        top = pulse.get("amplitude", AMPLITUDE)
        points += [(lead - pulse["rise_edge"] / 2, 0.0), (lead + pulse["rise_edge"] / 2, top)]
        if "sag" in pulse:
            middle = (lead + trail) / 2
            low = top * (1 - pulse["sag"])
            points += [(middle - 10 * NS, top), (middle - 5 * NS, low), (middle + 5 * NS, low),
                       (middle + 10 * NS, top)]
        points += [(trail - pulse["fall_edge"] / 2, top), (trail + pulse["fall_edge"] / 2, 0.0)]
    return points


def bumps(points, bumps_list):
    for time, height in bumps_list:
        points += [(time - 5 * NS, 0.0), (time, height), (time + 5 * NS, 0.0)]
    return sorted(points)


def gate_pair(pulses, dead_on, dead_off):
    # pull-up gate low and pull-down gate low around each pulse of this leg
    up, down = [], []
    for pulse in pulses:
        on = pulse["lead"] - pulse["rise_edge"] / 2
        off = pulse["trail"] + pulse["fall_edge"] / 2
        gap_on = pulse.get("dead_on", dead_on)
        gap_off = pulse.get("dead_off", dead_off)
        up += [(on, 0.0), (off, VDDH)]
        down += [(on - gap_on, 0.0), (off + gap_off, VDDH)]
    return levels(VDDH, up, GATE_EDGE), levels(VDDH, down, GATE_EDGE)


def build(path, positive, negative, in1, in2, stop, pd=None, en=None,
          dead=(3.5 * NS, 3.5 * NS), dead_n=None, bumps_p=(), bumps_n=()):
    dead_n = dead_n or dead
    gpp, gnp = gate_pair(positive, *dead)
    gpn, gnn = gate_pair(negative, *dead_n)
    columns = {
        "outp": bumps(trapezoids(positive), list(bumps_p)),
        "outn": bumps(trapezoids(negative), list(bumps_n)),
        "in1": levels(0.0, in1, INPUT_EDGE),
        "in2": levels(0.0, in2, INPUT_EDGE),
        "pd": pd or [(0.0, 0.0)],
        "en": en or [(0.0, VDD)],
        "gpp": gpp, "gnp": gnp, "gpn": gpn, "gnn": gnn,
        "vddh": [(0.0, VDDH)],
        **DRIVER_LEVELS,
    }
    return write_table(path, COLUMNS, columns, stop)


def burst_commands(cycles=8, start=START):
    in1, in2 = [], []
    for cycle in range(cycles):
        begin = start + cycle * PERIOD
        in1 += [(begin, VDD), (begin + 0.4 * PERIOD, 0.0)]
        in2 += [(begin + 0.5 * PERIOD, VDD), (begin + 0.9 * PERIOD, 0.0)]
    return in1, in2


def burst_pulses(cycles=8, start=START, edge=8 * NS, width_p=0.4 * PERIOD, width_n=0.4 * PERIOD,
                 shift_n=0.0):
    positive, negative = [], []
    for cycle in range(cycles):
        begin = start + cycle * PERIOD + DELAY
        positive.append({"lead": begin, "trail": begin + width_p, "rise_edge": edge, "fall_edge": edge})
        lead = begin + 0.5 * PERIOD + shift_n
        negative.append({"lead": lead, "trail": lead + width_n, "rise_edge": edge, "fall_edge": edge})
    return positive, negative


def burst(path):
    result, figures = run("burst", "--start", START, "--file", path)
    assert result.returncode == 0, result.stderr
    return figures


def wake(path):
    result, figures = run("wake", "--file", path)
    assert result.returncode == 0, result.stderr
    return figures


def closed_form_hd2(pulses):
    # trapezoid of 50 % width w and full edge e: A w sinc(f w) sinc(f e), centred on its middle
    bins = []
    for harmonic in (1, 2):
        total = 0j
        for sign, pulse in pulses:
            width = pulse["trail"] - pulse["lead"]
            centre = (pulse["lead"] + pulse["trail"]) / 2
            total += (sign * AMPLITUDE * width * np.sinc(harmonic * width / PERIOD)
                      * np.sinc(harmonic * pulse["rise_edge"] / PERIOD)
                      * np.exp(-2j * np.pi * harmonic * centre / PERIOD))
        bins.append(abs(total))
    return 20 * np.log10(bins[1] / bins[0])


def window_pulses(positive, negative):
    inside = lambda pulse: START + PERIOD <= pulse["lead"] < START + 7 * PERIOD
    return [(+1, pulse) for pulse in positive if inside(pulse)] + [(-1, pulse) for pulse in negative if inside(pulse)]


STOP = START + 8 * PERIOD + 200 * NS


# burst: harmonic and width

def test_clean_burst(tmp_path):
    positive, negative = burst_pulses()
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["pulses"] == 16
    assert figures["rise_ns"] == pytest.approx(0.8 * 8, abs=1e-3)
    assert figures["fall_ns"] == pytest.approx(0.8 * 8, abs=1e-3)
    assert figures["srdp_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["width_diff_ns"] == pytest.approx(0, abs=1e-4)
    assert figures["hd2_dbc"] < -100
    assert figures["dead_ns"] == pytest.approx(3.5 - GATE_EDGE_LOSS / NS, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("difference", [1 * NS, -1 * NS, 3 * NS])
def test_hd2_and_width_difference(tmp_path, difference):
    width = 0.4 * PERIOD
    positive, negative = burst_pulses(width_p=width + difference / 2, width_n=width - difference / 2)
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    expected = closed_form_hd2(window_pulses(positive, negative))
    assert figures["hd2_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["width_diff_ns"] == pytest.approx(difference / NS, abs=1e-4)
    assert figures["pulses"] == 16


def test_hd2_of_one_ns_width_difference_is_near_the_budget(tmp_path):
    # the budget quotes -44.8 dBc for 1 ns of width difference in the standard burst
    width = 0.4 * PERIOD
    positive, negative = burst_pulses(width_p=width + 0.5 * NS, width_n=width - 0.5 * NS)
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["hd2_dbc"] == pytest.approx(-44.8, abs=0.5)


@pytest.mark.parametrize("shift", [1 * NS, -2 * NS])
def test_hd2_of_shifted_negative_pulse(tmp_path, shift):
    positive, negative = burst_pulses(shift_n=shift)
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    expected = closed_form_hd2(window_pulses(positive, negative))
    assert figures["hd2_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["width_diff_ns"] == pytest.approx(0, abs=1e-4)


# burst: leg timing

@pytest.mark.parametrize("shift", [3 * NS, -2 * NS])
def test_leg_edge_times(tmp_path, shift):
    # positive pulses end 2 ns late, negative ones start shift late and end 1 ns early
    width = 0.4 * PERIOD
    positive, negative = burst_pulses(width_p=width + 2 * NS, width_n=width - shift - 1 * NS, shift_n=shift)
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["lead_p_ns"] == pytest.approx(DELAY / NS, abs=1e-4)
    assert figures["trail_p_ns"] == pytest.approx(DELAY / NS + 2, abs=1e-4)
    assert figures["lead_n_ns"] == pytest.approx((DELAY + shift) / NS, abs=1e-4)
    assert figures["trail_n_ns"] == pytest.approx(DELAY / NS - 1, abs=1e-4)


@pytest.mark.parametrize("cycle", [1, 6])
def test_leg_edge_times_are_means(tmp_path, cycle):
    positive, negative = burst_pulses()
    # one pulse of six in the window leads by 3 ns more
    positive[cycle]["lead"] += 3 * NS
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["lead_p_ns"] == pytest.approx(DELAY / NS + 0.5, abs=1e-4)
    assert figures["trail_p_ns"] == pytest.approx(DELAY / NS, abs=1e-4)
    assert figures["lead_n_ns"] == pytest.approx(DELAY / NS, abs=1e-4)


def test_pulse_without_its_command_leaves_leg_timing_out(tmp_path):
    positive, negative = burst_pulses()
    in1, in2 = burst_commands()
    # the IN1 command of cycle 3 is missing, its pulse is not
    del in1[6:8]
    result, figures = run("burst", "--start", START, "--file",
                          build(tmp_path / "burst.dat", positive, negative, in1, in2, STOP))
    assert result.returncode == 0, result.stderr
    for name in ("lead_p_ns", "trail_p_ns", "lead_n_ns", "trail_n_ns"):
        assert name not in figures
    assert "width_diff_ns" in figures
    assert "left out" in result.stderr


# burst: edges

@pytest.mark.parametrize("rise_edge, fall_edge", [(6 * NS, 10 * NS), (10 * NS, 6 * NS)])
def test_rise_and_fall_are_not_swapped(tmp_path, rise_edge, fall_edge):
    positive, negative = burst_pulses()
    for pulse in positive + negative:
        pulse["rise_edge"], pulse["fall_edge"] = rise_edge, fall_edge
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["rise_ns"] == pytest.approx(0.8 * rise_edge / NS, abs=1e-3)
    assert figures["fall_ns"] == pytest.approx(0.8 * fall_edge / NS, abs=1e-3)
    assert figures["srdp_pct"] == pytest.approx(100 * abs(rise_edge - fall_edge) / fall_edge, abs=1e-3)


@pytest.mark.parametrize("edge", ["rise_edge", "fall_edge"])
@pytest.mark.parametrize("slow", ["first", "last"])
def test_worst_edge_in_either_order(tmp_path, edge, slow):
    positive, negative = burst_pulses()
    # the first pulse of the window is positive, cycle 1; the last is negative, cycle 6
    target = positive[1] if slow == "first" else negative[6]
    target[edge] = 11 * NS
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    name, other = ("rise_ns", "fall_ns") if edge == "rise_edge" else ("fall_ns", "rise_ns")
    assert figures[name] == pytest.approx(0.8 * 11, abs=1e-3)
    assert figures[other] == pytest.approx(0.8 * 8, abs=1e-3)


def test_sagging_top_keeps_the_trailing_edge(tmp_path):
    positive, negative = burst_pulses()
    # every top sags below 90 % for a while in its middle
    for pulse in positive + negative:
        pulse["sag"] = 0.15
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["rise_ns"] == pytest.approx(0.8 * 8, abs=1e-3)
    assert figures["fall_ns"] == pytest.approx(0.8 * 8, abs=1e-3)
    assert figures["width_diff_ns"] == pytest.approx(0, abs=1e-4)


def test_missing_pulse_leaves_edge_figures_out(tmp_path):
    positive, negative = burst_pulses()
    del negative[3]
    result, figures = run("burst", "--start", START, "--file",
                          build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert result.returncode == 0
    for name in ("hd2_dbc", "rise_ns", "fall_ns", "srdp_pct", "width_diff_ns"):
        assert name not in figures
    assert figures["pulses"] == 15
    assert "vout_min_v" in figures and "dead_ns" in figures
    assert "left out" in result.stderr


# burst: pulse count

def test_unexpected_excursion_costs_a_pulse(tmp_path):
    positive, negative = burst_pulses()
    # a positive excursion in the quiet time after the burst
    lead = START + 8 * PERIOD + 50 * NS
    positive.append({"lead": lead, "trail": lead + 10 * NS, "rise_edge": 4 * NS, "fall_edge": 4 * NS})
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["pulses"] == 15


def test_wrong_polarity_and_runt_are_not_correct(tmp_path):
    positive, negative = burst_pulses()
    positive[5]["amplitude"] = 0.7 * VDDH
    # cycle 2 answers its IN2 command with a positive pulse
    positive.append(negative.pop(2))
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    # two commands lose their pulse, and the positive one in the IN2 window is unexpected
    assert figures["pulses"] == 16 - 2 - 1


def test_pulse_with_enable_low_is_unexpected(tmp_path):
    positive, negative = burst_pulses()
    in1, in2 = burst_commands()
    low_from = START + 3 * PERIOD - 20 * NS
    en = levels(VDD, [(low_from, 0.0), (START + 4 * PERIOD - 20 * NS, VDD)], INPUT_EDGE)
    figures = burst(build(tmp_path / "burst.dat", positive, negative, in1, in2, STOP, en=en))
    # cycle 3 has both its pulses outside any window: two commands lost, two unexpected
    assert figures["pulses"] == 16 - 2 - 2


# single-bin transform

def load_measure():
    spec = importlib.util.spec_from_file_location("measure", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_transform_of_a_ramp():
    # the integral of (t / T) exp(-j 2 pi t / T) over one period is j T / (2 pi)
    measure = load_measure()
    t = np.array([0.0, 0.3 * PERIOD, PERIOD])
    v = t / PERIOD
    value = measure.dft_bin(t, v, 0.0, PERIOD, 1, PERIOD)
    assert value == pytest.approx(1j * PERIOD / (2 * np.pi), rel=1e-9)
    # a window that starts and ends inside segments, against a fine sum
    t = np.array([0.0, 0.2, 0.5, 0.55, 1.3, 2.0]) * PERIOD
    v = np.array([0.3, -1.0, 2.0, 0.5, 1.5, -0.2])
    start, end = 0.1 * PERIOD, 1.1 * PERIOD
    fine = np.linspace(start, end, 400001)
    reference = np.trapezoid(np.interp(fine, t, v) * np.exp(-4j * np.pi * fine / PERIOD), fine)
    assert measure.dft_bin(t, v, start, end, 2, PERIOD) == pytest.approx(reference, rel=1e-6)


# dead time

@pytest.mark.parametrize("gap_p, gap_n", [(3.0, 2.0), (2.0, 3.0)])
def test_dead_time_least_over_both_legs(tmp_path, gap_p, gap_n):
    positive, negative = burst_pulses()
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP,
                          dead=(gap_p * NS, 4 * NS), dead_n=(4 * NS, gap_n * NS)))
    assert figures["dead_ns"] == pytest.approx(min(gap_p, gap_n) - GATE_EDGE_LOSS / NS, abs=1e-4)


@pytest.mark.parametrize("cycle", [0, 7])
def test_overlap_gives_negative_dead_time(tmp_path, cycle):
    positive, negative = burst_pulses()
    # the pull-down of leg N turns on 1.2 ns before its pull-up is off, once
    negative[cycle]["dead_off"] = -1.2 * NS
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["dead_ns"] == pytest.approx(-1.2 - GATE_EDGE_LOSS / NS, abs=1e-4)


def test_leg_that_never_hands_over_leaves_dead_time_out(tmp_path):
    positive, _ = burst_pulses()
    result, figures = run("burst", "--start", START, "--file",
                          build(tmp_path / "burst.dat", positive, [], *burst_commands(), STOP))
    assert result.returncode == 0
    assert "dead_ns" not in figures
    assert "never hands over" in result.stderr


def test_lowest_output(tmp_path):
    positive, negative = burst_pulses()
    figures = burst(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP,
                          bumps_p=[(START + 8 * PERIOD + 100 * NS, -0.45)]))
    assert figures["vout_min_v"] == pytest.approx(-0.45, abs=1e-9)


# wake-up

RELEASE = 300 * NS


def wake_case(release=RELEASE, first_command=296 * NS, cycles=4, runt=False):
    # the burst runs from the release and the first pulse answers first_command
    in1, in2, positive, negative = [], [], [], []
    for cycle in range(cycles):
        begin = release + 10 * NS + cycle * PERIOD
        in1 += [(begin, VDD), (begin + 0.4 * PERIOD, 0.0)]
        in2 += [(begin + 0.5 * PERIOD, VDD), (begin + 0.9 * PERIOD, 0.0)]
        if begin >= release + first_command - 1 * NS:
            positive.append({"lead": begin + DELAY, "trail": begin + DELAY + 0.4 * PERIOD,
                             "rise_edge": 8 * NS, "fall_edge": 8 * NS})
        lead = begin + 0.5 * PERIOD + DELAY
        if lead >= release + 200 * NS:
            negative.append({"lead": lead, "trail": lead + 0.4 * PERIOD, "rise_edge": 8 * NS, "fall_edge": 8 * NS})
    if runt:
        # a cut pulse while the first IN2 command is high
        lead = release + 220 * NS
        negative.append({"lead": lead, "trail": lead + 40 * NS, "rise_edge": 8 * NS, "fall_edge": 8 * NS})
    return in1, in2, positive, negative


def test_wake_time_and_quiet(tmp_path):
    in1, in2, positive, negative = wake_case()
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 4 * PERIOD + 100 * NS
    figures = wake(build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd,
                         bumps_p=[(150 * NS, 0.08)]))
    first = min(pulse["lead"] for pulse in positive)
    assert figures["wake_ns"] == pytest.approx((first - RELEASE) / NS, abs=1e-3)
    assert figures["quiet_mv"] == pytest.approx(80, abs=1e-3)
    assert figures["dead_ns"] == pytest.approx(3.5 - GATE_EDGE_LOSS / NS, abs=1e-4)


ENTRY = RELEASE + 4 * PERIOD
RELEASE_2 = ENTRY + 300 * NS


def two_releases(tmp_path, first_command_1, first_command_2, bumps_p=()):
    release_2, entry = RELEASE_2, ENTRY
    case_1 = wake_case(RELEASE, first_command_1, cycles=3)
    case_2 = wake_case(release_2, first_command_2, cycles=4)
    in1, in2, positive, negative = (first + second for first, second in zip(case_1, case_2))
    pd = levels(VDD, [(RELEASE, 0.0), (entry, VDD), (release_2, 0.0)], INPUT_EDGE)
    stop = release_2 + 4 * PERIOD + 100 * NS
    path = build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd, bumps_p=bumps_p)
    firsts = [min(pulse["lead"] for pulse in case[2]) - release
              for case, release in ((case_1, RELEASE), (case_2, release_2))]
    return path, firsts


@pytest.mark.parametrize("commands", [(296 * NS, 10 * NS), (10 * NS, 296 * NS)])
def test_wake_time_is_the_worse_release(tmp_path, commands):
    path, firsts = two_releases(tmp_path, *commands)
    assert firsts[0] != firsts[1]
    assert wake(path)["wake_ns"] == pytest.approx(max(firsts) / NS, abs=1e-3)


@pytest.mark.parametrize("heights", [(0.08, 0.06), (0.06, 0.08)])
def test_quiet_is_the_largest_span(tmp_path, heights):
    # one bump in power-down, one between the second release and its first command
    bumps_p = [(ENTRY + 150 * NS, heights[0]), (RELEASE_2 + 100 * NS, heights[1])]
    path, _ = two_releases(tmp_path, 296 * NS, 296 * NS, bumps_p=bumps_p)
    assert wake(path)["quiet_mv"] == pytest.approx(1000 * max(heights), abs=1e-3)


def test_quiet_skips_power_down_entry(tmp_path):
    # a bump 20 ns after pd rises is entry, not power-down
    path, _ = two_releases(tmp_path, 296 * NS, 296 * NS, bumps_p=[(ENTRY + 20 * NS, 0.2)])
    assert wake(path)["quiet_mv"] == pytest.approx(0, abs=1e-6)


def test_quiet_ends_at_the_command_of_the_first_valid_pulse(tmp_path):
    # a bump after that command's rising edge is operation, not wake-up
    in1, in2, positive, negative = wake_case()
    edge = RELEASE + 10 * NS + PERIOD
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 4 * PERIOD + 100 * NS
    path = build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd,
                 bumps_n=[(edge + 6 * NS, 0.2)])
    assert wake(path)["quiet_mv"] == pytest.approx(0, abs=1e-6)


def test_runt_is_not_the_first_valid_pulse(tmp_path):
    in1, in2, positive, negative = wake_case(runt=True)
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 4 * PERIOD + 100 * NS
    figures = wake(build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd))
    first = min(pulse["lead"] for pulse in positive)
    assert figures["wake_ns"] == pytest.approx((first - RELEASE) / NS, abs=1e-3)
    # the runt itself falls in the wake-up span
    assert figures["quiet_mv"] == pytest.approx(1000 * AMPLITUDE, abs=1e-3)


def test_pulse_cut_by_power_down_sets_no_steady_width(tmp_path):
    # one full pulse after the first, then a third command that pd cuts to about 40 ns
    in1, in2, positive, negative = wake_case(cycles=2)
    begin = RELEASE + 10 * NS + 2 * PERIOD
    entry = begin + DELAY + 40 * NS
    in1 = sorted(in1 + [(begin, VDD), (entry, 0.0)])
    cut = {"lead": begin + DELAY, "trail": entry + 5 * NS, "rise_edge": 8 * NS, "fall_edge": 8 * NS}
    pd = levels(VDD, [(RELEASE, 0.0), (entry, VDD)], INPUT_EDGE)
    stop = entry + 200 * NS
    figures = wake(build(tmp_path / "wake.dat", positive + [cut], negative, in1, in2, stop, pd=pd))
    first = min(pulse["lead"] for pulse in positive)
    assert figures["wake_ns"] == pytest.approx((first - RELEASE) / NS, abs=1e-3)


def test_release_without_valid_pulse(tmp_path):
    in1, in2, _, negative = wake_case(runt=True)
    runt_only = [pulse for pulse in negative if pulse["trail"] - pulse["lead"] < 50 * NS]
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 4 * PERIOD + 100 * NS
    result, figures = run("wake", "--file",
                          build(tmp_path / "wake.dat", [], runt_only, in1, in2, stop, pd=pd))
    assert result.returncode == 0
    assert "wake_ns" not in figures and "quiet_mv" not in figures
    assert "valid pulse" in result.stderr or "steady width" in result.stderr


# 50 % duty: edges that swing straight through zero

def back_to_back(start, widths, first_polarity, tops, edge=8 * NS):
    # vd of a train whose pulses alternate without a rest between them
    top = {+1: tops[0], -1: -tops[1]}
    polarity = first_polarity
    points = [(0.0, 0.0), (start - edge / 2, 0.0), (start + edge / 2, top[polarity])]
    time = start
    for number, width in enumerate(widths):
        time += width
        points.append((time - edge / 2, top[polarity]))
        polarity = -polarity
        points.append((time + edge / 2, top[polarity] if number + 1 < len(widths) else 0.0))
    points.append((time + 300 * NS, 0.0))
    t, v = (np.array(values) for values in zip(*points))
    return t, v


@pytest.mark.parametrize("first_polarity", [+1, -1])
def test_back_to_back_widths_are_timed_mid_swing(first_polarity):
    # unequal levels put the middle of each swing 0.14 ns off zero and 2 ns off half the level
    measure = load_measure()
    widths = [150 * NS, 141 * NS, 146 * NS, 141 * NS, 146 * NS, 139 * NS]
    start = 100 * NS
    t, vd = back_to_back(start, widths, first_polarity, (3.0, 2.8))
    pulses = measure.find_pulses(t, vd, VDDH)
    assert [pulse.polarity for pulse in pulses] == [first_polarity * (-1) ** n for n in range(len(widths))]
    assert [pulse.width / NS for pulse in pulses] == pytest.approx([width / NS for width in widths], abs=1e-6)
    leads = start + np.concatenate(([0.0], np.cumsum(widths[:-1])))
    assert [pulse.lead_half / NS for pulse in pulses] == pytest.approx(list(leads / NS), abs=1e-6)
    assert [pulse.from_rest for pulse in pulses] == [True] + [False] * (len(widths) - 1)


def test_pulses_apart_by_more_than_the_adjacent_limit_are_from_rest():
    # an 11 ns rest between two pulses leaves both edges timed at half the level
    measure = load_measure()
    points = [(0.0, 0.0), (96 * NS, 0.0), (104 * NS, 3.0), (196 * NS, 3.0), (204 * NS, 0.0),
              (215 * NS, 0.0), (223 * NS, -3.0), (296 * NS, -3.0), (304 * NS, 0.0), (400 * NS, 0.0)]
    t, vd = (np.array(values) for values in zip(*points))
    first, second = measure.find_pulses(t, vd, VDDH)
    assert second.start - first.end > measure.ADJACENT_S
    assert first.width == pytest.approx(100 * NS, abs=1e-15)
    assert second.lead_half == pytest.approx(219 * NS, abs=1e-15)
    assert second.width == pytest.approx(81 * NS, abs=1e-15)
    assert second.from_rest


def test_pulses_after_a_zero_interval_are_from_rest():
    # a 6 ns rest between opposite pulses, as the zero interval leaves it, is not a straight swing
    measure = load_measure()
    points = [(0.0, 0.0), (96 * NS, 0.0), (104 * NS, 3.0), (196 * NS, 3.0), (204 * NS, 0.0),
              (210 * NS, 0.0), (218 * NS, -3.0), (296 * NS, -3.0), (304 * NS, 0.0), (400 * NS, 0.0)]
    t, vd = (np.array(values) for values in zip(*points))
    first, second = measure.find_pulses(t, vd, VDDH)
    assert second.from_rest
    assert first.width == pytest.approx(100 * NS, abs=1e-15)
    assert second.lead_half == pytest.approx(214 * NS, abs=1e-15)
    assert second.width == pytest.approx(86 * NS, abs=1e-15)


def half_duty_wake(release, first_cycle, first_change, cycles=4):
    # 50 % burst from 10 ns after the release, answered from first_cycle on; the first pulse
    # starts first_change late, so a negative change lengthens it and a positive one cuts it
    in1, in2, positive, negative = [], [], [], []
    for cycle in range(cycles):
        begin = release + 10 * NS + cycle * PERIOD
        in1 += [(begin, VDD), (begin + 0.5 * PERIOD, 0.0)]
        in2 += [(begin + 0.5 * PERIOD, VDD), (begin + PERIOD, 0.0)]
        if cycle >= first_cycle:
            lead = begin + DELAY
            positive.append({"lead": lead, "trail": lead + 0.5 * PERIOD, "rise_edge": 8 * NS, "fall_edge": 8 * NS})
            negative.append({"lead": lead + 0.5 * PERIOD, "trail": lead + PERIOD,
                             "rise_edge": 8 * NS, "fall_edge": 8 * NS})
    positive[0]["lead"] += first_change
    first_lead = positive[0]["lead"] if first_change <= 0 else negative[0]["lead"]
    return in1, in2, positive, negative, first_lead - release


@pytest.mark.parametrize("first_change, quiet", [(-2 * NS, 0.0), (5 * NS, 1000 * AMPLITUDE)])
def test_first_pulse_from_rest_at_half_duty(tmp_path, first_change, quiet):
    # 2 ns longer from rest is the first valid pulse; 5 ns shorter is cut, so the next one is,
    # and the cut pulse then lies in the wake-up span
    in1, in2, positive, negative, expected = half_duty_wake(RELEASE, 0, first_change)
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 5 * PERIOD
    figures = wake(build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd))
    assert figures["wake_ns"] == pytest.approx(expected / NS, abs=1e-3)
    assert figures["quiet_mv"] == pytest.approx(quiet, abs=1e-3)


@pytest.mark.parametrize("worse", ["long", "cut"])
@pytest.mark.parametrize("order", ["long first", "cut first"])
def test_half_duty_wake_time_is_the_worse_release(tmp_path, worse, order):
    # the release named worse answers one cycle later, so its own choice decides wake_ns
    cases = {"long": -2 * NS, "cut": 5 * NS}
    names = ["long", "cut"] if order == "long first" else ["cut", "long"]
    release_2 = RELEASE + 5 * PERIOD + 300 * NS
    columns, firsts = [[], [], [], []], []
    for name, release in zip(names, (RELEASE, release_2)):
        *case, first = half_duty_wake(release, 1 if name == worse else 0, cases[name])
        columns = [old + new for old, new in zip(columns, case)]
        firsts.append(first)
    in1, in2, positive, negative = columns
    pd = levels(VDD, [(RELEASE, 0.0), (RELEASE + 5 * PERIOD, VDD), (release_2, 0.0)], INPUT_EDGE)
    stop = release_2 + 5 * PERIOD
    figures = wake(build(tmp_path / "wake.dat", positive, negative, sorted(in1), sorted(in2), stop, pd=pd))
    assert firsts[0] != firsts[1]
    assert figures["wake_ns"] == pytest.approx(max(firsts) / NS, abs=1e-3)


# a zero interval that leaves 7.6 ns at rest between the 10 % points of 8 ns edges
ZERO = 14 * NS


def zero_interval_wake(release, first_longer, cycles=4):
    # 50 % commands whose pulses each start ZERO late, the first one from rest first_longer
    # longer; then 40 ns at rest and one more IN1 command, whole from rest
    in1, in2, positive, negative = [], [], [], []
    for cycle in range(cycles):
        begin = release + 10 * NS + cycle * PERIOD
        in1 += [(begin, VDD), (begin + 0.5 * PERIOD, 0.0)]
        in2 += [(begin + 0.5 * PERIOD, VDD), (begin + PERIOD, 0.0)]
        for start, pulses in ((begin, positive), (begin + 0.5 * PERIOD, negative)):
            pulses.append({"lead": start + DELAY + ZERO, "trail": start + 0.5 * PERIOD + DELAY,
                           "rise_edge": 8 * NS, "fall_edge": 8 * NS})
    positive[0]["lead"] -= first_longer
    begin = release + 10 * NS + cycles * PERIOD + 40 * NS
    in1 += [(begin, VDD), (begin + 0.5 * PERIOD, 0.0)]
    positive.append({"lead": begin + DELAY, "trail": begin + 0.5 * PERIOD + DELAY,
                     "rise_edge": 8 * NS, "fall_edge": 8 * NS})
    return in1, in2, positive, negative


def test_first_pulse_from_rest_after_a_zero_interval(tmp_path):
    # the pulse at rest after the train does not cancel the widening that the train's first one gets
    in1, in2, positive, negative = zero_interval_wake(RELEASE, 1.5 * NS)
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 6 * PERIOD
    figures = wake(build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd))
    assert figures["wake_ns"] == pytest.approx((positive[0]["lead"] - RELEASE) / NS, abs=1e-3)


def test_longer_first_pulse_of_a_spaced_burst_is_not_valid(tmp_path):
    # pulses at rest between them get no widening, so the next pulse is the first valid one
    in1, in2, positive, negative = wake_case()
    positive[0]["lead"] -= 1.5 * NS
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 4 * PERIOD + 100 * NS
    figures = wake(build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd))
    assert figures["wake_ns"] == pytest.approx((negative[0]["lead"] - RELEASE) / NS, abs=1e-3)


# outputs above VDDH

def over_case(tmp_path, bumps_p=(), bumps_n=()):
    in1, in2, positive, negative = wake_case()
    pd = levels(VDD, [(RELEASE, 0.0)], INPUT_EDGE)
    stop = RELEASE + 4 * PERIOD + 100 * NS
    return wake(build(tmp_path / "wake.dat", positive, negative, in1, in2, stop, pd=pd,
                      bumps_p=bumps_p, bumps_n=bumps_n))


def test_outputs_below_vddh_give_a_negative_figure(tmp_path):
    assert over_case(tmp_path)["vout_over_v"] == pytest.approx(AMPLITUDE - VDDH, abs=1e-9)


@pytest.mark.parametrize("heights", [(3.55, 3.7), (3.7, 3.55)])
def test_highest_output_over_vddh_is_the_worse_leg(tmp_path, heights):
    # one overshoot in power-down on OUTP, one after the burst on OUTN
    end = RELEASE + 4 * PERIOD + 50 * NS
    figures = over_case(tmp_path, bumps_p=[(150 * NS, heights[0])], bumps_n=[(end, heights[1])])
    assert figures["vout_over_v"] == pytest.approx(max(heights) - VDDH, abs=1e-9)


def test_swapped_supply_column_fails():
    result, figures = run("wake", "--file", CASES / "wake_swapped_vddh.dat")
    assert result.returncode != 0
    assert "not the supply" in result.stderr
    assert figures == {}


def test_missing_supply_column_fails():
    result, figures = run("wake", "--file", CASES / "wake_no_vddh.dat")
    assert result.returncode != 0
    assert "vddh" in result.stderr
    assert figures == {}


# refresh

CLOCK = 35.714 * NS
EN_FALL = START + 2 * PERIOD + 500 * NS
EN_RISE = EN_FALL + 4 * CLOCK


def refresh_case(command_at, pulse=True, pulse_end=None, polarity=+1):
    # two burst cycles, EN low for four clocks, then one IN1 command at command_at
    in1, in2 = burst_commands(cycles=2)
    positive, negative = burst_pulses(cycles=2)
    in1 += [(command_at, VDD), (command_at + 0.4 * PERIOD, 0.0)]
    if pulse:
        lead = command_at + DELAY
        trail = lead + 0.4 * PERIOD if pulse_end is None else pulse_end
        answer = {"lead": lead, "trail": trail, "rise_edge": 8 * NS, "fall_edge": 8 * NS}
        (positive if polarity > 0 else negative).append(answer)
    en = levels(VDD, [(EN_FALL, 0.0), (EN_RISE, VDD)], INPUT_EDGE)
    return positive, negative, in1, in2, en


def refresh(path):
    result, figures = run("refresh", "--file", path)
    assert result.returncode == 0, result.stderr
    return result, figures


def test_refresh_clean(tmp_path):
    # a command 5 ns after EN rises is answered, one while EN is low is not
    positive, negative, in1, in2, en = refresh_case(EN_RISE + 5 * NS)
    in1 += [(EN_FALL + CLOCK, VDD), (EN_FALL + CLOCK + 60 * NS, 0.0)]
    stop = EN_RISE + PERIOD + 200 * NS
    _, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, sorted(in1), in2, stop, en=en))
    assert figures["unexpected"] == 0
    assert figures["dead_ns"] == pytest.approx(3.5 - GATE_EDGE_LOSS / NS, abs=1e-4)


@pytest.mark.parametrize("command_at", [EN_FALL + CLOCK, EN_RISE - 20 * NS])
def test_refresh_pulse_while_enable_is_low_is_unexpected(tmp_path, command_at):
    positive, negative, in1, in2, en = refresh_case(command_at)
    stop = EN_RISE + PERIOD + 200 * NS
    result, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, in1, in2, stop, en=en))
    assert figures["unexpected"] == 1
    assert "unexpected positive excursion" in result.stderr


def test_refresh_pulse_starting_after_enable_belongs_to_its_window(tmp_path):
    # The window opens when EN rises, so a pulse that starts after that counts as expected
    # even when its command rose 3 ns before EN, which the input gate should refuse.
    positive, negative, in1, in2, en = refresh_case(EN_RISE - 3 * NS)
    stop = EN_RISE + PERIOD + 200 * NS
    _, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, in1, in2, stop, en=en))
    assert figures["unexpected"] == 0


@pytest.mark.parametrize("after, count", [(30 * NS, 0), (50 * NS, 1)])
def test_refresh_pulse_cut_by_enable(tmp_path, after, count):
    # EN falls 5 ns into the command, and the pulse may run on for 40 ns after that
    positive, negative, in1, in2, en = refresh_case(EN_FALL - 5 * NS, pulse_end=EN_FALL + after - 4 * NS)
    stop = EN_RISE + 200 * NS
    _, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, in1, in2, stop, en=en))
    assert figures["unexpected"] == count


def test_refresh_wrong_polarity_is_unexpected(tmp_path):
    positive, negative, in1, in2, en = refresh_case(EN_RISE + 5 * NS, polarity=-1)
    stop = EN_RISE + PERIOD + 200 * NS
    _, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, in1, in2, stop, en=en))
    assert figures["unexpected"] == 1


@pytest.mark.parametrize("gap_p, gap_n", [(3.0, 2.0), (2.0, 3.0)])
def test_refresh_dead_time_least_over_both_legs(tmp_path, gap_p, gap_n):
    positive, negative, in1, in2, en = refresh_case(EN_RISE + 5 * NS)
    stop = EN_RISE + PERIOD + 200 * NS
    _, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, in1, in2, stop, en=en,
                               dead=(gap_p * NS, 4 * NS), dead_n=(4 * NS, gap_n * NS)))
    assert figures["dead_ns"] == pytest.approx(min(gap_p, gap_n) - GATE_EDGE_LOSS / NS, abs=1e-4)


def test_refresh_without_a_full_pulse_leaves_unexpected_out(tmp_path):
    positive, negative, in1, in2, en = refresh_case(EN_RISE + 5 * NS)
    for pulse in positive + negative:
        pulse["amplitude"] = 0.5 * VDDH
    stop = EN_RISE + PERIOD + 200 * NS
    result, figures = refresh(build(tmp_path / "refresh.dat", positive, negative, in1, in2, stop, en=en))
    assert "unexpected" not in figures
    assert "dead_ns" in figures
    assert "left out" in result.stderr


# bad input

@pytest.mark.parametrize("case, message", [
    ("no_such_file.dat", "no such file"),
    ("missing_column.dat", "gnn"),
    ("garbled.dat", "not a number"),
    ("short_row.dat", "fields"),
    ("time_not_increasing.dat", "does not increase"),
    ("too_few_rows.dat", "rows"),
])
@pytest.mark.parametrize("mode", [["burst", "--start", "400e-9"], ["wake"], ["refresh"]])
def test_bad_input_fails(case, message, mode):
    result, figures = run(*mode, "--file", CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_repeated_time_keeps_the_later_row(tmp_path):
    positive, negative = burst_pulses()
    path = build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP)
    clean = burst(path)
    # a row repeated mid-edge, as wrdata prints two points closer than its precision
    lines = path.read_text().splitlines()
    middle = next(number for number, line in enumerate(lines[1:], 1)
                  if float(line.split()[0]) > START + 2 * PERIOD + DELAY)
    lines.insert(middle, lines[middle - 1])
    path.write_text("\n".join(lines) + "\n")
    assert burst(path) == clean


def test_real_wrdata_table_is_read():
    result, _ = run("wake", "--file", CASES / "wrdata_format.dat")
    assert result.returncode == 0, result.stderr
    assert "pd never falls" in result.stderr


def test_default_file_comes_from_the_run_folder(tmp_path):
    positive, negative = burst_pulses()
    build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP)
    result = subprocess.run([sys.executable, str(SCRIPT), "burst", "--start", str(START)],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "pulses = 16" in result.stdout
