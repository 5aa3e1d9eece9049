#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, crossings, first_after, intervals_above  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "amrix_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
CORE_DECK = ROOT / "benches" / "model_core.sp"
LEG_DECK = ROOT / "benches" / "model_leg.sp"
CIRCUIT_DECK = ROOT / "benches" / "model.sp"

CORE_COLUMNS = ("time", "in1", "in2", "hupbp", "hupbn", "hdnp", "hdnn", "vdd", "vddh")
LEG_COLUMNS = ("time", "inupp", "indnp", "inupn", "indnn", "gpp", "gnp", "gpn", "gnn", "outp", "outn", "vddh")
CIRCUIT_COLUMNS = ("time", "outp", "outn", "in1", "in2", "en", "vdd", "vddh")
MODEL_COLUMNS = ("time", "outp", "outn", "vddh")

# core run: the N command and the second P command are measured, then leg P's short commands
CORE_N_AFTER_S = 150e-9
CORE_P_AFTER_S = 300e-9
SWEEP_AFTER_S = 480e-9
# comparison: the first cycle follows the wake-up, so the figures take the next two
SKIPPED_CYCLES = 1
COMPARED_CYCLES = 2

# element, 1 kohm across 47 pF and a 1 pF pad on each side
TAU_FLOAT_NS = 1e3 * 48e-12 * 1e9
STEP_NS = 0.05
SETTLE_V = 1e-4
LEGS = ("p", "n")

ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*error:|timestep too small|simulation\(s\) aborted|interrupted due to error"
                   r"|no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit"
                   r"|is not a valid .* line", re.I)


class BenchError(Exception):
    pass


def note(message):
    print(f"model_bench.py: {message}", file=sys.stderr)


# decks

def header_parameters(header):
    return {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header)}


def subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}


def flat_lines(path, library, links):
    """The file's lines with every .include inlined, less the subcircuits that the netlist holds. A file named as
    $ROOT/... is linked into the run folder under a lower-case name, because ngspice lowers the case of sim_args."""
    lines, skipping = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in library:
            skipping = True
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".include":
            if len(words) != 2:
                raise BenchError(f"{path}: cannot read '{line}'")
            included = (Path(path).parent / words[1].strip("'\"")).resolve()
            if not included.is_file():
                raise BenchError(f"{path} includes {included}, which does not exist")
            lines += flat_lines(included, library, links)
            continue
        for match in re.finditer(r"\$ROOT/([^\"'\s\]]+)", line):
            target = ROOT / match.group(1)
            if not target.is_file():
                raise BenchError(f"{path} names {target}, which does not exist")
            name = target.name.lower()
            links[name] = target
            line = line.replace(match.group(0), f"./{name}")
        lines.append(line)
    return lines


def corner_deck(path, header_path, netlist_path, folder):
    """The deck at the corner: signoff's header and netlist in place of the deck's own cells and supply values."""
    header, netlist = Path(header_path).read_text(), Path(netlist_path).read_text()
    given = header_parameters(header)
    links = {}
    lines = flat_lines(path, subcircuits(netlist), links)
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            assignments = re.findall(r"(\w+)\s*=\s*(\S+)", line)
            kept = [f"{name}={value}" for name, value in assignments if name.lower() not in given]
            if kept:
                body.append(".param " + " ".join(kept))
            continue
        body.append(line)
    for name, target in links.items():
        link = Path(folder) / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}", *body]) + "\n"


def simulate(name, deck, folder, columns):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    began = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    note(f"{name} run {time.monotonic() - began:.0f} s")
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}.sp: {reason}; see {folder / f'{name}.log'}")
    stop = re.search(r"(?im)^\s*tran\s+\S+\s+(\S+)", deck)
    table = measure.read_table(str(folder / f"{name}.dat"), columns)
    if stop and table["time"][-1] < 0.999 * spice_number(stop.group(1)):
        raise BenchError(f"{name}.dat ends at {table['time'][-1] * 1e9:.1f} ns, before the end of its run")
    return table


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# core run: pins to shifter outputs

def core_delays(table, pin, pull_up, pull_down, after, vdd, vddh):
    """Delays, in s, from the first command on the pin after the time given to each shifter output's middle: pull-down
    off and pull-up on from the rising edge, pull-up off and pull-down on from the falling edge."""
    t = table["time"]
    commands = [command for command in intervals_above(t, table[pin], vdd / 2) if command[0] >= after]
    if not commands:
        raise MeasureError(f"no {pin} command after {after * 1e9:g} ns")
    rise, fall = commands[0]
    half = vddh / 2
    edges = {
        "down_off": first_after(crossings(t, table[pull_down], half, -1), rise),
        "up_on": first_after(crossings(t, table[pull_up], half, -1), rise),
        "up_off": first_after(crossings(t, table[pull_up], half, +1), fall),
        "down_on": first_after(crossings(t, table[pull_down], half, +1), fall),
    }
    for name, edge in edges.items():
        if edge is None:
            raise MeasureError(f"{pull_up if 'up' in name else pull_down} has no {name.replace('_', ' ')} edge"
                               f" after the {pin} command at {rise * 1e9:.2f} ns")
    if not edges["down_off"] < edges["up_on"] < fall:
        raise MeasureError(f"the {pin} command at {rise * 1e9:.2f} ns does not hand over from pull-down to pull-up"
                           " while it is high")
    if not edges["up_off"] < edges["down_on"]:
        raise MeasureError(f"after the {pin} command at {rise * 1e9:.2f} ns the pull-down is asked on before"
                           " the pull-up is off")
    return {"down_off": edges["down_off"] - rise, "up_on": edges["up_on"] - rise,
            "up_off": edges["up_off"] - fall, "down_on": edges["down_on"] - fall}


def least_pull_up(table, pin, pull_up, after, vdd, vddh):
    """The pull-up request of the narrowest command after the time given that makes one, in s, and the widths of the
    widest command below it that makes none and of that command."""
    t = table["time"]
    commands = [command for command in intervals_above(t, table[pin], vdd / 2) if command[0] >= after]
    if not commands:
        raise MeasureError(f"no {pin} command after {after * 1e9:g} ns")
    requests = intervals_above(t, vddh - table[pull_up], vddh / 2)
    passed, swallowed = [], []
    for index, (rise, fall) in enumerate(commands):
        limit = commands[index + 1][0] if index + 1 < len(commands) else t[-1]
        own = [request for request in requests if rise <= request[0] < limit]
        if len(own) > 1:
            raise MeasureError(f"the {pin} command at {rise * 1e9:.2f} ns asks for the pull-up {len(own)} times")
        if own:
            if own[0][1] >= t[-1]:
                raise MeasureError(f"the pull-up request of the {pin} command at {rise * 1e9:.2f} ns never ends")
            passed.append((fall - rise, own[0][1] - own[0][0]))
        else:
            swallowed.append(fall - rise)
    if not passed:
        raise MeasureError(f"none of the {len(commands)} {pin} commands after {after * 1e9:g} ns turns the pull-up on")
    width, request = min(passed)
    below = [other for other in swallowed if other < width]
    if not below:
        raise MeasureError(f"the narrowest {pin} command after {after * 1e9:g} ns already turns the pull-up on")
    return request, max(below), width


# leg run: pre-driver inputs to the element

def leg_edges(table, leg, tau_float):
    """Switching instants of one leg, in s after the pre-driver input edge that asks for each, its edge time constants
    in s and its level in V. A switch lets go at its gate's middle. A switch that turns on does so where the
    exponential starts that passes the output's 50 % crossing with the measured 10 to 90 % time, the falling one
    after the output has floated toward the other leg with tau_float since the pull-up let go."""
    t = table["time"]
    vd = table["outp"] - table["outn"]
    vddh = float(np.mean(table["vddh"]))
    polarity = +1 if leg == "p" else -1
    pulses = [pulse for pulse in measure.find_pulses(t, vd, vddh) if pulse.polarity == polarity]
    if len(pulses) != 1:
        raise MeasureError(f"the leg run has {len(pulses)} {'positive' if leg == 'p' else 'negative'} pulses, not one")
    pulse = pulses[0]
    if None in (pulse.rise, pulse.fall, pulse.lead_half, pulse.trail_half):
        raise MeasureError(f"the pulse of leg {leg.upper()} lacks an edge")

    half = vddh / 2
    up_request, down_request = table[f"inup{leg}"], table[f"indn{leg}"]
    up_gate, down_gate = table[f"gp{leg}"], table[f"gn{leg}"]
    asked = {
        "down_off": first_after(crossings(t, down_request, half, -1), t[0]),
        "up_on": first_after(crossings(t, up_request, half, -1), t[0]),
    }
    if None in asked.values():
        raise MeasureError(f"leg {leg.upper()} is never asked on")
    asked["up_off"] = first_after(crossings(t, up_request, half, +1), asked["up_on"])
    asked["down_on"] = first_after(crossings(t, down_request, half, +1), asked["down_off"])
    if None in asked.values():
        raise MeasureError(f"leg {leg.upper()} is never asked back to rest")
    down_off = first_after(crossings(t, down_gate, half, -1), asked["down_off"])
    up_off = first_after(crossings(t, up_gate, half, +1), asked["up_off"])
    if down_off is None or up_off is None:
        raise MeasureError(f"a switch of leg {leg.upper()} never lets go")

    tau_up = pulse.rise / math.log(9)
    tau_down = pulse.fall / math.log(9)
    up_on = pulse.lead_half - tau_up * math.log(2)
    # trailing middle = down_on + tau_down ln(2 exp(-(down_on - up_off) / tau_float)), solved for down_on
    floating = (pulse.trail_half - up_off - tau_down * math.log(2)) / (1 - tau_down / tau_float)
    if floating < 0:
        raise MeasureError(f"the trailing edge of leg {leg.upper()} is halfway down before its pull-up is off")
    down_on = up_off + floating
    return {"down_off": down_off - asked["down_off"], "up_on": up_on - asked["up_on"],
            "up_off": up_off - asked["up_off"], "down_on": down_on - asked["down_on"],
            "tau_up": tau_up, "tau_down": tau_down, "level": pulse.level}


def model_parameters(core, hold, leg, command_range):
    """Model parameters, delays in ns from the pin, from the core run's delays and least pull-up request (s) and the
    leg run's edges."""
    parameters = {}
    for name in LEGS:
        shifter, bridge = core[name], leg[name]
        dead = shifter["up_on"] - shifter["down_off"]
        narrowest = min(max(dead, command_range[0]), command_range[1])
        if narrowest != dead:
            note(f"leg {name.upper()}: the shifter outputs' dead time of {dead * 1e9:.3f} ns lies outside the"
                 f" {command_range[0] * 1e9:.2f} to {command_range[1] * 1e9:.2f} ns that the short commands"
                 " bracket, so the nearer end is taken")
        # A slow pull-up's exponential can start after a held request lets go, and the model then
        # keeps the pull-up on for one sample step.
        least = hold + bridge["up_off"] - bridge["up_on"]
        if least < STEP_NS * 1e-9:
            note(f"leg {name.upper()}: the rising edge's exponential starts {-least * 1e9:.3f} ns after the shortest"
                 f" pull-up lets go, so min_hold is one sample step")
            least = STEP_NS * 1e-9
        values = {
            "delay_down_off": shifter["down_off"] + bridge["down_off"],
            "delay_up_on": shifter["up_on"] + bridge["up_on"],
            "delay_up_off": shifter["up_off"] + bridge["up_off"],
            "delay_down_on": shifter["down_on"] + bridge["down_on"],
            "min_command": narrowest,
            "min_hold": least,
            "tau_up": bridge["tau_up"],
            "tau_down": bridge["tau_down"],
        }
        for key, value in values.items():
            parameters[f"{key}_{name}"] = value * 1e9
        parameters[f"level_{name}"] = bridge["level"]
        if not 0 < parameters[f"min_command_{name}"] < parameters[f"delay_up_on_{name}"]:
            raise MeasureError(f"leg {name.upper()}: the pull-up comes on before the dead time is out")
        if parameters[f"delay_down_on_{name}"] <= parameters[f"delay_up_off_{name}"]:
            raise MeasureError(f"leg {name.upper()}: the pull-down comes on before the pull-up is off")
    parameters.update(tau_float=TAU_FLOAT_NS, step_ns=STEP_NS, settle_v=SETTLE_V)
    return parameters


def parameter_file(parameters, declared=False, corner=None):
    """The parameters as an override list for an instance, or declared for the module's parameter list."""
    form = "parameter real {} = {:.6g}" if declared else ".{}({:.6g})"
    lines = [form.format(name, value) for name, value in parameters.items()]
    lines = [line + "," for line in lines[:-1]] + lines[-1:]
    if declared:
        lines.insert(0, f"// generated by benches/model_bench.py from its block runs at the corner {corner}; do not edit")
    return "\n".join(lines) + "\n"


# model run

def model_events(table, vdd):
    """Edges of IN1, IN2 and EN at the pins, as lines of the model testbench: time in ns, name, level."""
    t = table["time"]
    events = []
    for name in ("in1", "in2", "en"):
        if table[name][0] > vdd / 2:
            events.append((0.0, name, 1))
        events += [(time * 1e9, name, 1) for time in crossings(t, table[name], vdd / 2, +1)]
        events += [(time * 1e9, name, 0) for time in crossings(t, table[name], vdd / 2, -1)]
    events.sort()
    events.append((t[-1] * 1e9, "stop", 0))
    return events


def run_model(folder, parameters, events, vddh):
    folder = Path(folder)
    (folder / "parameters.svh").write_text(parameter_file(parameters))
    (folder / "events.txt").write_text("".join(f"{time:.6f} {name} {level}\n" for time, name, level in events))
    with open(folder / "model.log", "w") as log:
        for command in (["iverilog", "-g2012", "-I", str(folder), "-I", str(MODEL.parent), "-o", "model.vvp",
                         str(MODEL), str(TESTBENCH)],
                        ["vvp", "-n", "model.vvp", "+events=events.txt", "+table=model.dat", f"+vddh={vddh}"]):
            if subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
                raise BenchError(f"{command[0]} failed; see {folder / 'model.log'}")
    return measure.read_table(str(folder / "model.dat"), MODEL_COLUMNS)


# figures

def edge_figures(table, start, period, cycles):
    """HD2, the slowest rise and fall and the mean positive and negative widths of the pulses that start in the given
    whole cycles, measured as benches/measure.py measures the burst."""
    t, vd, vddh_level, pulses = measure.differential(table)
    end = start + cycles * period
    if t[0] > start or t[-1] < end:
        raise MeasureError(f"the run does not cover {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = [pulse for pulse in pulses if start <= pulse.start < end]
    positive = [pulse for pulse in inside if pulse.polarity > 0]
    negative = [pulse for pulse in inside if pulse.polarity < 0]
    if len(positive) != cycles or len(negative) != cycles:
        raise MeasureError(f"{start * 1e9:.1f} to {end * 1e9:.1f} ns holds {len(positive)} positive and"
                           f" {len(negative)} negative pulses, not {cycles} of each")
    if any(None in (pulse.rise, pulse.fall, pulse.width) for pulse in inside):
        raise MeasureError("a pulse lacks an edge")
    first = measure.dft_bin(t, vd, start, end, 1, period)
    second = measure.dft_bin(t, vd, start, end, 2, period)
    if not abs(first) > 0 or not abs(second) > 0:
        raise MeasureError("a harmonic is exactly zero")
    return {"hd2_dbc": 20 * math.log10(abs(second) / abs(first)),
            "rise_ns": max(pulse.rise for pulse in inside) * 1e9,
            "fall_ns": max(pulse.fall for pulse in inside) * 1e9,
            "width_p_ns": float(np.mean([pulse.width for pulse in positive])) * 1e9,
            "width_n_ns": float(np.mean([pulse.width for pulse in negative])) * 1e9}


def agreement(model, circuit):
    """Absolute errors of the model against the circuit; the width's is that of the worse polarity."""
    def relative(name):
        return 100 * abs(model[name] - circuit[name]) / circuit[name]

    return {"hd2_error_db": abs(model["hd2_dbc"] - circuit["hd2_dbc"]),
            "rise_error_pct": relative("rise_ns"),
            "fall_error_pct": relative("fall_ns"),
            "width_error_pct": max(relative("width_p_ns"), relative("width_n_ns"))}


def figures(model, circuit):
    values = agreement(model, circuit)
    for prefix, source in (("model", model), ("circuit", circuit)):
        values[f"{prefix}_rise_ns"] = source["rise_ns"]
        values[f"{prefix}_fall_ns"] = source["fall_ns"]
        values[f"{prefix}_width_ns"] = (source["width_p_ns"] + source["width_n_ns"]) / 2
        values[f"{prefix}_hd2_dbc"] = source["hd2_dbc"]
    return values


# command

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDH")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff: {', '.join(missing)} not set")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def main():
    try:
        given = environment()
        folder = Path(given["dir"])
        vdd, vddh = float(given["vdd"]), float(given["vddh"])

        def deck(path):
            return corner_deck(path, given["header"], given["netlist"], folder)

        core_table = simulate("core", deck(CORE_DECK), folder, CORE_COLUMNS)
        core = {"p": core_delays(core_table, "in1", "hupbp", "hdnp", CORE_P_AFTER_S, vdd, vddh),
                "n": core_delays(core_table, "in2", "hupbn", "hdnn", CORE_N_AFTER_S, vdd, vddh)}
        hold, swallowed, passed = least_pull_up(core_table, "in1", "hupbp", SWEEP_AFTER_S, vdd, vddh)

        leg_table = simulate("leg", deck(LEG_DECK), folder, LEG_COLUMNS)
        leg = {name: leg_edges(leg_table, name, TAU_FLOAT_NS * 1e-9) for name in LEGS}

        # leg P's least pull-up request serves both legs, whose cells are the same
        parameters = model_parameters(core, hold, leg, (swallowed, passed))
        (folder / "typical.svh").write_text(parameter_file(parameters, declared=True, corner=given["corner"]))

        circuit_table = simulate("circuit", deck(CIRCUIT_DECK), folder, CIRCUIT_COLUMNS)
        model_table = run_model(folder, parameters, model_events(circuit_table, vdd), vddh)

        period = measure.BURST_PERIOD_S
        rises = crossings(circuit_table["time"], circuit_table["in1"], vdd / 2, +1)
        if not rises.size:
            raise MeasureError("IN1 never rises in the circuit run")
        start = rises[0] + SKIPPED_CYCLES * period
        circuit = edge_figures(circuit_table, start, period, COMPARED_CYCLES)
        model = edge_figures(model_table, start, period, COMPARED_CYCLES)
    except (BenchError, MeasureError) as error:
        note(f"error: {error}")
        return 2

    for name, value in figures(model, circuit).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
