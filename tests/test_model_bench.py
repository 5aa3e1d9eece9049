import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tables import ROOT, levels
from test_measure import NS, PERIOD, START, STOP, build, burst_commands, burst_pulses, closed_form_hd2

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
VDDH = 3.3
# the window of the comparison: cycles 1 and 2 of the burst
FIRST, CYCLES = 1, 2


def table_of(columns, stop, step=1e-12):
    """A table on a regular grid from piecewise-linear columns given as (time, value) points."""
    time = np.arange(0.0, stop + step / 2, step)
    table = {"time": time}
    for name, points in columns.items():
        table[name] = np.interp(time, *zip(*sorted(points)))
    return table


# edge figures and agreement

def window(positive, negative):
    inside = lambda pulse: START + FIRST * PERIOD <= pulse["lead"] < START + (FIRST + CYCLES) * PERIOD
    return [(+1, pulse) for pulse in positive if inside(pulse)] + [(-1, pulse) for pulse in negative if inside(pulse)]


def figures_of(path):
    table = measure.read_table(str(path), model_bench.MODEL_COLUMNS)
    return model_bench.edge_figures(table, START + FIRST * PERIOD, PERIOD, CYCLES)


@pytest.mark.parametrize("difference", [2 * NS, -1 * NS])
def test_edge_figures_known_answer(tmp_path, difference):
    width = 0.4 * PERIOD
    positive, negative = burst_pulses(width_p=width + difference / 2, width_n=width - difference / 2, shift_n=1 * NS)
    figures = figures_of(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["width_p_ns"] == pytest.approx((width + difference / 2) / NS, abs=1e-4)
    assert figures["width_n_ns"] == pytest.approx((width - difference / 2) / NS, abs=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(closed_form_hd2(window(positive, negative)), abs=0.01)
    assert figures["rise_ns"] == pytest.approx(0.8 * 8, abs=1e-3)


@pytest.mark.parametrize("rise_edge, fall_edge", [(6 * NS, 10 * NS), (10 * NS, 6 * NS)])
def test_edge_figures_keep_rise_and_fall_apart(tmp_path, rise_edge, fall_edge):
    positive, negative = burst_pulses()
    for pulse in positive + negative:
        pulse["rise_edge"], pulse["fall_edge"] = rise_edge, fall_edge
    figures = figures_of(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    assert figures["rise_ns"] == pytest.approx(0.8 * rise_edge / NS, abs=1e-3)
    assert figures["fall_ns"] == pytest.approx(0.8 * fall_edge / NS, abs=1e-3)


@pytest.mark.parametrize("edge", ["rise_edge", "fall_edge"])
@pytest.mark.parametrize("slow", ["first", "last"])
def test_edge_figures_take_the_slowest_edge_in_either_order(tmp_path, edge, slow):
    positive, negative = burst_pulses()
    target = positive[FIRST] if slow == "first" else negative[FIRST + CYCLES - 1]
    target[edge] = 11 * NS
    figures = figures_of(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))
    name, other = ("rise_ns", "fall_ns") if edge == "rise_edge" else ("fall_ns", "rise_ns")
    assert figures[name] == pytest.approx(0.8 * 11, abs=1e-3)
    assert figures[other] == pytest.approx(0.8 * 8, abs=1e-3)


def test_edge_figures_need_every_pulse_of_the_window(tmp_path):
    positive, negative = burst_pulses()
    del negative[FIRST]
    with pytest.raises(MeasureError, match="1 negative"):
        figures_of(build(tmp_path / "burst.dat", positive, negative, *burst_commands(), STOP))


def test_edge_figures_need_the_whole_window(tmp_path):
    positive, negative = burst_pulses(cycles=3)
    with pytest.raises(MeasureError, match="does not cover"):
        figures_of(build(tmp_path / "burst.dat", positive, negative, *burst_commands(cycles=3),
                         START + 2.5 * PERIOD))


@pytest.mark.parametrize("name", ["garbled.dat", "missing_column.dat", "too_few_rows.dat"])
def test_garbled_tables_fail(name):
    with pytest.raises(MeasureError):
        figures_of(CASES / name)


CIRCUIT = {"hd2_dbc": -43.0, "rise_ns": 6.0, "fall_ns": 5.0, "width_p_ns": 113.0, "width_n_ns": 112.0}


@pytest.mark.parametrize("sign", [+1, -1])
def test_agreement_is_absolute_in_either_order(sign):
    model = {"hd2_dbc": -43.0 + sign * 2.0, "rise_ns": 6.0 + sign * 0.6, "fall_ns": 5.0 - sign * 1.0,
             "width_p_ns": 113.0, "width_n_ns": 112.0}
    errors = model_bench.agreement(model, CIRCUIT)
    assert errors["hd2_error_db"] == pytest.approx(2.0)
    assert errors["rise_error_pct"] == pytest.approx(10.0)
    assert errors["fall_error_pct"] == pytest.approx(20.0)
    assert errors["width_error_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_width_error_is_the_worse_polarity(worse):
    model = dict(CIRCUIT)
    model["width_p_ns"] = 113.0 * (1.05 if worse == "p" else 0.98)
    model["width_n_ns"] = 112.0 * (1.05 if worse == "n" else 1.02)
    assert model_bench.agreement(model, CIRCUIT)["width_error_pct"] == pytest.approx(5.0)


def test_model_figures_are_the_model_and_circuit_ones():
    model = {"hd2_dbc": -40.0, "rise_ns": 7.0, "fall_ns": 6.5, "width_p_ns": 110.0, "width_n_ns": 108.0}
    values = model_bench.figures(model, CIRCUIT)
    assert values["model_rise_ns"] == 7.0 and values["circuit_rise_ns"] == 6.0
    assert values["model_fall_ns"] == 6.5 and values["circuit_fall_ns"] == 5.0
    assert values["model_width_ns"] == pytest.approx(109.0)
    assert values["model_hd2_dbc"] == -40.0 and values["circuit_hd2_dbc"] == -43.0


# core run

EDGE = 0.1 * NS


def core_table(up_on=7 * NS, down_off=2 * NS, up_off=3 * NS, down_on=8 * NS, rise=100 * NS, fall=200 * NS):
    return table_of({
        "in1": levels(0.0, [(rise, VDD), (fall, 0.0)], 1 * NS),
        "hupbp": levels(VDDH, [(rise + up_on, 0.0), (fall + up_off, VDDH)], EDGE),
        "hdnp": levels(VDDH, [(rise + down_off, 0.0), (fall + down_on, VDDH)], EDGE),
    }, 300 * NS)


def test_core_delays_known_answer():
    delays = model_bench.core_delays(core_table(), "in1", "hupbp", "hdnp", 50 * NS, VDD, VDDH)
    assert delays["down_off"] == pytest.approx(2 * NS, abs=1e-13)
    assert delays["up_on"] == pytest.approx(7 * NS, abs=1e-13)
    assert delays["up_off"] == pytest.approx(3 * NS, abs=1e-13)
    assert delays["down_on"] == pytest.approx(8 * NS, abs=1e-13)


def test_core_delays_take_the_command_after_the_time_given():
    table = core_table()
    with pytest.raises(MeasureError, match="no in1 command"):
        model_bench.core_delays(table, "in1", "hupbp", "hdnp", 150 * NS, VDD, VDDH)


@pytest.mark.parametrize("case", [{"up_on": 1 * NS}, {"up_on": 120 * NS}, {"down_on": 2 * NS}])
def test_core_delays_refuse_a_broken_hand_over(case):
    # pull-up before the pull-down lets go, pull-up after the command, pull-down back before the pull-up is off
    with pytest.raises(MeasureError):
        model_bench.core_delays(core_table(**case), "in1", "hupbp", "hdnp", 50 * NS, VDD, VDDH)


def test_core_delays_refuse_swapped_outputs():
    with pytest.raises(MeasureError):
        model_bench.core_delays(core_table(), "in1", "hdnp", "hupbp", 50 * NS, VDD, VDDH)


def sweep_table(commands):
    """Leg P's commands, each (start, width, pull-up request length or None)."""
    changes, requests = [], []
    for start, width, request in commands:
        changes += [(start, VDD), (start + width, 0.0)]
        if request:
            requests += [(start + 7 * NS, 0.0), (start + 7 * NS + request, VDDH)]
    return table_of({"in1": levels(0.0, changes, 1 * NS), "hupbp": levels(VDDH, requests, EDGE)},
                    commands[-1][0] + 50 * NS, step=5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_pull_up_is_the_narrowest_command_that_makes_one(order):
    commands = [(3.5 * NS, None), (4.25 * NS, None), (5.0 * NS, 3.7 * NS), (5.75 * NS, 4.4 * NS)][::order]
    table = sweep_table([(100 * NS + 50 * NS * index, width, request)
                         for index, (width, request) in enumerate(commands)])
    request, swallowed, passed = model_bench.least_pull_up(table, "in1", "hupbp", 50 * NS, VDD, VDDH)
    assert request == pytest.approx(3.7 * NS, abs=1e-12)
    assert swallowed == pytest.approx(4.25 * NS, abs=1e-12)
    assert passed == pytest.approx(5.0 * NS, abs=1e-12)


@pytest.mark.parametrize("requests", [(None, None), (3.0 * NS, 3.5 * NS)])
def test_least_pull_up_needs_a_bracket(requests):
    table = sweep_table([(100 * NS, 3.5 * NS, requests[0]), (150 * NS, 4.5 * NS, requests[1])])
    with pytest.raises(MeasureError):
        model_bench.least_pull_up(table, "in1", "hupbp", 50 * NS, VDD, VDDH)


# leg run

TAU_FLOAT = 48 * NS
LEG = {"p": {"tau_up": 2.5 * NS, "tau_down": 3.0 * NS, "level": 3.1, "start": 25 * NS},
       "n": {"tau_up": 2.0 * NS, "tau_down": 3.5 * NS, "level": 3.0, "start": 170 * NS}}
# after each request: pull-down gate off, pull-up on (output), pull-up gate off, pull-down on (output)
OFFSETS = {"down_off": 0.7 * NS, "up_on": 1.4 * NS, "up_off": 0.8 * NS, "down_on": 1.2 * NS}
DEAD = 4 * NS
WIDTH = 114 * NS


def leg_output(time, leg):
    edges = LEG[leg]
    on = edges["start"] + OFFSETS["up_on"]
    off = edges["start"] + WIDTH + OFFSETS["up_off"]
    down = edges["start"] + WIDTH + DEAD + OFFSETS["down_on"]
    rising = edges["level"] * (1 - np.exp(-np.clip(time - on, 0, None) / edges["tau_up"]))
    at_off = edges["level"] * (1 - math.exp(-(off - on) / edges["tau_up"]))
    floating = at_off * np.exp(-(time - off) / TAU_FLOAT)
    at_down = at_off * math.exp(-(down - off) / TAU_FLOAT)
    falling = at_down * np.exp(-(time - down) / edges["tau_down"])
    return np.where(time < off, rising, np.where(time < down, floating, falling))


def leg_table():
    time = np.arange(0.0, 320 * NS, 5e-12)
    table = {"time": time, "vddh": np.full_like(time, VDDH)}
    for leg in ("p", "n"):
        start = LEG[leg]["start"]
        table[f"inup{leg}"] = np.interp(time, *zip(*levels(VDDH, [(start, 0.0), (start + WIDTH, VDDH)], EDGE)))
        table[f"indn{leg}"] = np.interp(time, *zip(*levels(
            VDDH, [(start - DEAD, 0.0), (start + WIDTH + DEAD, VDDH)], EDGE)))
        table[f"gp{leg}"] = np.interp(time, *zip(*levels(
            VDDH, [(start + 0.5 * NS, 0.0), (start + WIDTH + OFFSETS["up_off"], VDDH)], EDGE)))
        table[f"gn{leg}"] = np.interp(time, *zip(*levels(
            VDDH, [(start - DEAD + OFFSETS["down_off"], 0.0), (start + WIDTH + DEAD + 0.5 * NS, VDDH)], EDGE)))
    table["outp"] = leg_output(time, "p")
    table["outn"] = leg_output(time, "n")
    return table


@pytest.mark.parametrize("leg", ["p", "n"])
def test_leg_edges_recover_the_exponentials(leg):
    edges = model_bench.leg_edges(leg_table(), leg, TAU_FLOAT)
    assert edges["tau_up"] == pytest.approx(LEG[leg]["tau_up"], rel=2e-3)
    assert edges["tau_down"] == pytest.approx(LEG[leg]["tau_down"], rel=2e-3)
    assert edges["level"] == pytest.approx(LEG[leg]["level"], rel=1e-4)
    for name, offset in OFFSETS.items():
        assert edges[name] == pytest.approx(offset, abs=10e-12), name


def test_leg_edges_need_the_pulse():
    table = leg_table()
    table["outn"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="0 negative"):
        model_bench.leg_edges(table, "n", TAU_FLOAT)


# parameters

def composed():
    core = {leg: {"down_off": 2e-9, "up_on": 7e-9, "up_off": 3e-9, "down_on": 8e-9} for leg in ("p", "n")}
    core["n"]["up_on"] = 7.5e-9
    bridge = {leg: {"down_off": 0.5e-9, "up_on": 1.5e-9, "up_off": 0.75e-9, "down_on": 1.25e-9,
                    "tau_up": 2.5e-9, "tau_down": 2.75e-9, "level": 3.1} for leg in ("p", "n")}
    return core, bridge


def test_parameters_add_core_and_leg():
    core, bridge = composed()
    parameters = model_bench.model_parameters(core, 4e-9, bridge, (4e-9, 6e-9))
    assert parameters["delay_down_off_p"] == pytest.approx(2.5)
    assert parameters["delay_up_on_p"] == pytest.approx(8.5)
    assert parameters["delay_up_on_n"] == pytest.approx(9.0)
    assert parameters["delay_up_off_p"] == pytest.approx(3.75)
    assert parameters["delay_down_on_p"] == pytest.approx(9.25)
    assert parameters["min_command_p"] == pytest.approx(5.0)
    assert parameters["min_command_n"] == pytest.approx(5.5)
    assert parameters["min_hold_p"] == pytest.approx(4 + 0.75 - 1.5)
    assert parameters["tau_up_p"] == pytest.approx(2.5) and parameters["tau_down_p"] == pytest.approx(2.75)
    assert parameters["level_n"] == 3.1
    assert parameters["tau_float"] == pytest.approx(48.0)


def test_dead_time_outside_the_short_commands_takes_the_nearer_end():
    core, bridge = composed()
    parameters = model_bench.model_parameters(core, 4e-9, bridge, (5.2e-9, 6e-9))
    assert parameters["min_command_p"] == pytest.approx(5.2)
    assert parameters["min_command_n"] == pytest.approx(5.5)


def test_least_pull_up_time_is_one_step_where_the_edge_starts_late():
    core, bridge = composed()
    bridge["p"]["up_on"] = 6e-9
    parameters = model_bench.model_parameters(core, 4e-9, bridge, (4e-9, 6e-9))
    assert parameters["min_hold_p"] == pytest.approx(model_bench.STEP_NS)
    assert parameters["min_hold_n"] == pytest.approx(4 + 0.75 - 1.5)


def test_parameters_refuse_a_pull_down_back_before_the_pull_up_is_off():
    core, bridge = composed()
    core["p"]["down_on"] = 1e-9
    with pytest.raises(MeasureError, match="leg P"):
        model_bench.model_parameters(core, 4e-9, bridge, (4e-9, 6e-9))


def test_parameter_files_list_every_parameter_once():
    core, bridge = composed()
    parameters = model_bench.model_parameters(core, 4e-9, bridge, (4e-9, 6e-9))
    override = model_bench.parameter_file(parameters).splitlines()
    assert len(override) == len(parameters)
    assert all(line.endswith(",") for line in override[:-1]) and not override[-1].endswith(",")
    declared = model_bench.parameter_file(parameters, declared=True, corner="tt").splitlines()
    assert declared[0].startswith("//") and "tt" in declared[0]
    assert declared[1] == f"parameter real delay_down_off_p = {parameters['delay_down_off_p']:.6g},"


def test_committed_typical_parameters_follow_the_generator():
    text = (ROOT / "model" / "typical.svh").read_text()
    values = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text)}
    corner = re.search(r"at the corner (\w+)", text)
    assert corner, "model/typical.svh does not say that benches/model_bench.py wrote it"
    assert text == model_bench.parameter_file(values, declared=True, corner=corner.group(1))


# model stimulus and decks

def test_model_events_are_the_pin_edges():
    table = table_of({
        "in1": levels(0.0, [(100 * NS, VDD), (200 * NS, 0.0)], 1 * NS),
        "in2": levels(0.0, [(250 * NS, VDD), (350 * NS, 0.0)], 1 * NS),
        "en": levels(VDD, [(50 * NS, 0.0), (80 * NS, VDD)], 0.1 * NS),
    }, 400 * NS, step=10e-12)
    events = model_bench.model_events(table, VDD)
    expected = [(0.0, "en", 1), (50.0, "en", 0), (80.0, "en", 1), (100.0, "in1", 1), (200.0, "in1", 0),
                (250.0, "in2", 1), (350.0, "in2", 0), (400.0, "stop", 0)]
    assert [name for _, name, _ in events] == [name for _, name, _ in expected]
    assert [level for _, _, level in events] == [level for _, _, level in expected]
    assert [time for time, _, _ in events] == pytest.approx([time for time, _, _ in expected], abs=1e-6)


def test_corner_deck_takes_the_netlist_cells_and_supplies(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "top.spice").write_text(".include leaf.spice\n.subckt top a b\nxleaf a b leaf\n.ends top\n"
                                     '.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/model/typical.svh"]\n')
    (cells / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title line\n.include ../cells/top.spice\n.param vdd=1.2 vddh=3.3 period=100n\nxtop 1 0 top\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.08\n.param vddh=3.0\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt LEAF a b\nr1 a b 2k\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    text = model_bench.corner_deck(deck, header, netlist, run).splitlines()
    assert text[:3] == ["title line", f".include {header}", f".include {netlist}"]
    assert ".subckt leaf a b" not in text and ".subckt top a b" in text
    assert ".param period=100n" in text and not any("vdd=" in line for line in text)
    assert 'sim_args=["./typical.svh"]' in text[-4]
    assert (run / "typical.svh").resolve() == ROOT / "model" / "typical.svh"


def test_corner_deck_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing.spice\n.end\n")
    (tmp_path / "header").write_text("")
    (tmp_path / "netlist").write_text("")
    with pytest.raises(model_bench.BenchError, match="does not exist"):
        model_bench.corner_deck(deck, tmp_path / "header", tmp_path / "netlist", tmp_path)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], capture_output=True,
                            text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
