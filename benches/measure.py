#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ("time", "outp", "outn", "in1", "in2", "pd", "en", "gpp", "gnp", "gpn", "gnn", "vddh")
CORE_COLUMNS = ("time", "cmdp", "cmdn", "hupbp", "hupbn", "hdnp", "hdnn", "vdd", "vddh")
RUNT_COLUMNS = ("time", "cmd", "gp", "gn", "vddh")
# the pre-drivers with the bridge gate that each drives
DRIVERS = (("drvpp", "gpp"), ("drvnp", "gnp"), ("drvpn", "gpn"), ("drvnn", "gnn"))
STAGES = ("in", "n1", "n2", "n3")
STRESS_COLUMNS = COLUMNS + tuple(f"{driver}_{stage}" for driver, _ in DRIVERS for stage in STAGES)
LOGIC_V = 0.6
CONDUCT_V = 0.4
BURST_PERIOD_S = 1 / 3.5e6
BURST_CYCLES = 8
EXCURSION_SHARE = 0.1
FULL_SHARE = 0.8
WINDOW_TAIL_S = 40e-9
QUIET_ENTRY_S = 50e-9
WIDTH_TOLERANCE_S = 1e-9
ADJACENT_S = 3e-9
REST_LENGTHENING_S = 10e-9
FOLLOWING_S = 10e-9
MIN_ROWS = 3
SUPPLY_SPREAD_SHARE = 0.1


class MeasureError(Exception):
    pass


def note(message):
    print(f"measure.py: {message}", file=sys.stderr)


# table

def read_table(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise MeasureError(f"no such file: {path}")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0][1]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the column(s) {', '.join(missing)}")
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {names[0]}, not time")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(rows)} rows, at least {MIN_ROWS} are needed")

    data = np.array(rows)
    table = {name: data[:, names.index(name)] for name in columns}
    steps = np.diff(table["time"])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise MeasureError(f"{path}: time does not increase at data row {row}")

    # ngspice can place two points closer together than wrdata prints, so of two rows
    # with the same time only the later one is kept
    keep = np.append(steps > 0, True)
    table = {name: values[keep] for name, values in table.items()}
    if len(table["time"]) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(table['time'])} distinct times, at least {MIN_ROWS} are needed")
    return table


# waveform primitives

def crossings(t, y, level, direction):
    above = y > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) * (t[index + 1] - t[index]) / (y1 - y0)


def intervals_above(t, y, level):
    starts = list(crossings(t, y, level, +1))
    ends = list(crossings(t, y, level, -1))
    if y[0] > level:
        starts.insert(0, t[0])
    if y[-1] > level:
        ends.append(t[-1])
    return list(zip(starts, ends))


def peak_between(t, y, start, end):
    inside = (t >= start) & (t <= end)
    values = [np.interp(start, t, y), np.interp(end, t, y)]
    if np.any(inside):
        values.append(np.max(y[inside]))
    return max(values)


def first_after(times, limit):
    later = times[times >= limit]
    return later[0] if later.size else None


def last_before(times, limit):
    earlier = times[times <= limit]
    return earlier[-1] if earlier.size else None


# excursions of the differential output

class Pulse:
    def __init__(self, polarity, start, end):
        self.polarity = polarity
        self.start = start
        self.end = end
        self.level = None
        self.rise = None
        self.fall = None
        self.width = None
        self.lead_half = None
        self.trail_half = None
        self.from_rest = True


def find_pulses(t, vd, vddh_level):
    threshold = EXCURSION_SHARE * vddh_level
    pulses = [Pulse(+1, start, end) for start, end in intervals_above(t, vd, threshold)]
    pulses += [Pulse(-1, start, end) for start, end in intervals_above(t, -vd, threshold)]
    pulses.sort(key=lambda pulse: pulse.start)

    for pulse in pulses:
        pulse.level = peak_between(t, pulse.polarity * vd, pulse.start, pulse.end)

    for number, pulse in enumerate(pulses):
        y = pulse.polarity * vd
        before = pulses[number - 1] if number > 0 else None
        after = pulses[number + 1] if number + 1 < len(pulses) else None

        # An edge that swings straight from the opposite pulse (50 % duty) is timed at the
        # middle of its own swing, which is where an edge from rest crosses half its level.
        # Such a swing leaves about 1 ns between the two excursions, while the zero interval
        # leaves some 8 ns at rest, so the pulses after it are timed from rest.
        lead_base = -before.level if before and pulse.start - before.end < ADJACENT_S else 0.0
        trail_base = -after.level if after and after.start - pulse.end < ADJACENT_S else 0.0
        pulse.from_rest = lead_base == 0.0

        # edges are searched between the neighbouring excursions
        low = pulses[number - 1].end if number > 0 else t[0]
        high = pulses[number + 1].start if number + 1 < len(pulses) else t[-1]
        first = max(int(np.searchsorted(t, low)) - 1, 0)
        last = min(int(np.searchsorted(t, high)) + 1, len(t))
        ts, ys = t[first:last], y[first:last]

        def cross(share, direction):
            times = crossings(ts, ys, share * pulse.level, direction)
            return times[(times >= low) & (times <= high)]

        rise90 = cross(0.9, +1)
        fall90 = cross(0.9, -1)
        rise50 = crossings(ts, ys, (pulse.level + lead_base) / 2, +1)
        rise50 = rise50[(rise50 >= low) & (rise50 <= high)]
        fall50 = crossings(ts, ys, (pulse.level + trail_base) / 2, -1)
        fall50 = fall50[(fall50 >= low) & (fall50 <= high)]
        if rise90.size:
            rise10 = last_before(cross(0.1, +1), rise90[0])
            if rise10 is not None:
                pulse.rise = rise90[0] - rise10
        if fall90.size:
            fall10 = first_after(cross(0.1, -1), fall90[-1])
            if fall10 is not None:
                pulse.fall = fall10 - fall90[-1]
        if fall50.size:
            pulse.trail_half = fall50[-1]
        if rise50.size:
            pulse.lead_half = rise50[0]
            if fall50.size:
                pulse.width = fall50[-1] - rise50[0]
    return pulses


def differential(table):
    t = table["time"]
    vd = table["outp"] - table["outn"]
    vddh_level = float(np.mean(table["vddh"]))
    return t, vd, vddh_level, find_pulses(t, vd, vddh_level)


# harmonic content

def dft_bin(t, v, start, end, harmonic, period):
    inside = (t > start) & (t < end)
    ts = np.concatenate(([start], t[inside], [end]))
    vs = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    a = -2j * np.pi * harmonic / period
    phase = np.exp(a * ts)
    slope = np.diff(vs) / np.diff(ts)
    # exact integral of v(t) exp(a t) over each linear segment, by parts
    boundary = (vs[-1] * phase[-1] - vs[0] * phase[0]) / a
    return boundary - np.sum(slope * np.diff(phase)) / a**2


# dead time

def hand_over_gaps(t, up_drive, down_drive):
    ups = intervals_above(t, up_drive, CONDUCT_V)
    downs = intervals_above(t, down_drive, CONDUCT_V)
    gaps = []

    for up_start, up_end in ups:
        for down_start, down_end in downs:
            overlap = min(up_end, down_end) - max(up_start, down_start)
            if overlap > 0:
                gaps.append(-overlap)

    def following(ends, starts, blockers):
        for _, end in ends:
            later = [start for start, _ in starts if start >= end]
            if not later:
                continue
            start = min(later)
            if any(end < other < start for other, _ in blockers):
                continue
            gaps.append(start - end)

    following(ups, downs, ups)
    following(downs, ups, downs)
    return gaps


def dead_figure(table):
    t = table["time"]
    vddh = table["vddh"]
    least = []
    for leg, gate_up, gate_down in (("P", "gpp", "gnp"), ("N", "gpn", "gnn")):
        gaps = hand_over_gaps(t, vddh - table[gate_up], table[gate_down])
        if not gaps:
            note(f"leg {leg} never hands over between its pull-up and pull-down, so dead_ns is left out")
            return None
        least.append(min(gaps))
    return min(least)


# burst

def command_windows(t, in1, in2, en):
    events = [t[0], t[-1]]
    for signal in (in1, in2, en):
        events += list(crossings(t, signal, LOGIC_V, +1)) + list(crossings(t, signal, LOGIC_V, -1))
    events = np.unique(events)

    windows = []
    for start, end in zip(events[:-1], events[1:]):
        middle = (start + end) / 2
        high1 = np.interp(middle, t, in1) > LOGIC_V
        high2 = np.interp(middle, t, in2) > LOGIC_V
        enabled = np.interp(middle, t, en) > LOGIC_V
        polarity = (+1 if high1 else -1) if (high1 != high2 and enabled) else 0
        if polarity and windows and windows[-1][0] == polarity and windows[-1][2] == start:
            windows[-1][2] = end
        elif polarity:
            windows.append([polarity, start, end])
    return windows


def belongs(pulse, window):
    polarity, start, end = window
    return pulse.polarity == polarity and pulse.start >= start and pulse.end <= end + WINDOW_TAIL_S


def classify_pulses(table, pulses):
    windows = command_windows(table["time"], table["in1"], table["in2"], table["en"])
    expected = [pulse for pulse in pulses if any(belongs(pulse, window) for window in windows)]
    return windows, expected, len(pulses) - len(expected)


def correct_commands(commands, windows, pulses, vddh_level):
    """Commands answered by exactly one full pulse of their polarity inside their own window."""
    correct = 0
    for polarity, start, end in commands:
        own = [window for window in windows if window[0] == polarity and window[1] < end and window[2] > start]
        full = [pulse for pulse in pulses
                if pulse.level >= FULL_SHARE * vddh_level and any(belongs(pulse, window) for window in own)]
        if len(full) == 1:
            correct += 1
        else:
            note(f"command at {start * 1e9:.1f} ns has {len(full)} full pulses")
    return correct


def pulses_figure(table, pulses, vddh_level, start, period):
    t = table["time"]
    windows, expected, unexpected = classify_pulses(table, pulses)

    commands = []
    for polarity, name in ((+1, "in1"), (-1, "in2")):
        for command_start, command_end in intervals_above(t, table[name], LOGIC_V):
            if start <= command_start < start + BURST_CYCLES * period:
                commands.append((polarity, command_start, command_end))
    if len(commands) != 2 * BURST_CYCLES:
        note(f"{len(commands)} commands start in the burst, not {2 * BURST_CYCLES}")

    correct = correct_commands(commands, windows, expected, vddh_level)
    if unexpected:
        note(f"{unexpected} unexpected excursion(s)")
    return correct - unexpected


def edge_delays(table, pulses, name):
    # Each pulse is timed from the command that is high at its leading crossing: the
    # leading crossing from the command's rising edge, the trailing one from its falling edge.
    t = table["time"]
    commands = intervals_above(t, table[name], LOGIC_V)
    leads, trails = [], []
    for pulse in pulses:
        earlier = [command for command in commands if command[0] <= pulse.lead_half]
        if not earlier or not earlier[-1][0] <= pulse.lead_half <= earlier[-1][1] <= pulse.trail_half:
            note(f"the pulse at {pulse.lead_half * 1e9:.1f} ns has no {name} command around its leading edge")
            return None
        command_start, command_end = earlier[-1]
        leads.append(pulse.lead_half - command_start)
        trails.append(pulse.trail_half - command_end)
    return float(np.mean(leads)), float(np.mean(trails))


def measure_burst(table, start, period):
    t, vd, vddh_level, pulses = differential(table)
    figures = {}

    figures["pulses"] = pulses_figure(table, pulses, vddh_level, start, period)

    window_start = start + period
    window_end = start + (BURST_CYCLES - 1) * period
    if t[0] > window_start or t[-1] < window_end:
        note("the run does not cover the middle six cycles, so the edge and harmonic figures are left out")
    else:
        # a pulse belongs to the window by its leading edge, so the last one may end after it
        inside = [pulse for pulse in pulses if window_start <= pulse.start < window_end]
        positive = [pulse for pulse in inside if pulse.polarity > 0]
        negative = [pulse for pulse in inside if pulse.polarity < 0]
        cycles = BURST_CYCLES - 2
        complete = all(None not in (pulse.rise, pulse.fall, pulse.width) for pulse in inside)
        if len(positive) != cycles or len(negative) != cycles or not complete:
            note(f"the window holds {len(positive)} positive and {len(negative)} negative pulses"
                 f"{'' if complete else ', some without both edges'}, not {cycles} of each,"
                 " so hd2_dbc, rise_ns, fall_ns, srdp_pct and width_diff_ns are left out")
        else:
            first = dft_bin(t, vd, window_start, window_end, 1, period)
            second = dft_bin(t, vd, window_start, window_end, 2, period)
            if abs(first) > 0 and abs(second) > 0:
                figures["hd2_dbc"] = 20 * math.log10(abs(second) / abs(first))
            else:
                note("a harmonic of the window is exactly zero, so hd2_dbc is left out")
            rises = [pulse.rise for pulse in inside]
            falls = [pulse.fall for pulse in inside]
            figures["rise_ns"] = max(rises) * 1e9
            figures["fall_ns"] = max(falls) * 1e9
            figures["srdp_pct"] = 100 * abs(np.mean(rises) - np.mean(falls)) / np.mean(falls)
            figures["width_diff_ns"] = (np.mean([pulse.width for pulse in positive])
                                        - np.mean([pulse.width for pulse in negative])) * 1e9

            # leg timing from the command edges at the input pins
            delays = {"p": edge_delays(table, positive, "in1"), "n": edge_delays(table, negative, "in2")}
            if None in delays.values():
                note("lead_p_ns, trail_p_ns, lead_n_ns and trail_n_ns are left out")
            else:
                for leg, (lead, trail) in delays.items():
                    figures[f"lead_{leg}_ns"] = lead * 1e9
                    figures[f"trail_{leg}_ns"] = trail * 1e9

    dead = dead_figure(table)
    if dead is not None:
        figures["dead_ns"] = dead * 1e9
    figures["vout_min_v"] = float(min(np.min(table["outp"]), np.min(table["outn"])))
    if "drvpp_in" in table:
        figures["stress_v"] = stress_figure(table)
    return figures


# device stress

def hv_devices():
    """Terminal columns (drain, gate, source and bulk) of every HV device of the bridge and the
    pre-drivers. VSS is the bench's ground."""
    devices = []
    for leg in ("p", "n"):
        devices.append((f"out{leg}", f"gp{leg}", "vddh"))
        devices.append((f"out{leg}", f"gn{leg}", "vss"))
    for driver, gate in DRIVERS:
        chain = [f"{driver}_{stage}" for stage in STAGES] + [gate]
        for before, after in zip(chain, chain[1:]):
            devices.append((after, before, "vss"))
            devices.append((after, before, "vddh"))
    return devices


def stress_figure(table):
    """The largest voltage between any two terminals of any HV device of the bridge and the
    pre-drivers over the run, V."""
    nodes = dict(table)
    nodes["vss"] = np.zeros_like(table["time"])
    worst = 0.0
    for terminals in hv_devices():
        missing = [name for name in terminals if name not in nodes]
        if missing:
            raise MeasureError(f"the table lacks the device terminal(s) {', '.join(missing)}")
        voltages = np.array([nodes[name] for name in terminals])
        worst = max(worst, float(np.max(voltages.max(axis=0) - voltages.min(axis=0))))
    return worst


# commands across the after-burst refresh

def measure_refresh(table):
    t, vd, vddh_level, pulses = differential(table)
    figures = {}

    # a run with no full pulse at all would count nothing and look clean
    _, expected, unexpected = classify_pulses(table, pulses)
    if not any(pulse.level >= FULL_SHARE * vddh_level for pulse in expected):
        note("no command gives a full pulse, so unexpected is left out")
    else:
        for pulse in pulses:
            if pulse not in expected:
                note(f"unexpected {'positive' if pulse.polarity > 0 else 'negative'} excursion"
                     f" from {pulse.start * 1e9:.1f} to {pulse.end * 1e9:.1f} ns")
        figures["unexpected"] = unexpected

    dead = dead_figure(table)
    if dead is not None:
        figures["dead_ns"] = dead * 1e9
    return figures


# wake-up

def largest_output(table, start, end):
    t = table["time"]
    if end <= start:
        return 0.0
    return max(peak_between(t, np.abs(table[name]), start, end) for name in ("outp", "outn"))


def over_supply(table):
    # a vddh column that moves is more likely a misplaced column than the bench's supply
    vddh = table["vddh"]
    if np.ptp(vddh) > SUPPLY_SPREAD_SHARE * abs(np.mean(vddh)):
        raise MeasureError(f"vddh moves from {np.min(vddh):.3g} to {np.max(vddh):.3g} V, so it is not the supply")
    return float(np.max(np.maximum(table["outp"], table["outn"]) - vddh))


def heads_train(pulses, index):
    # from rest, and the next pulse follows within FOLLOWING_S as in a 50 % burst
    pulse = pulses[index]
    rested = index == 0 or pulse.start - pulses[index - 1].end >= FOLLOWING_S
    followed = index + 1 < len(pulses) and pulses[index + 1].start - pulse.end < FOLLOWING_S
    return rested and followed


def measure_wake(table):
    t, vd, vddh_level, pulses = differential(table)
    figures = {"vout_over_v": over_supply(table)}

    releases = crossings(t, table["pd"], LOGIC_V, -1)
    entries = list(crossings(t, table["pd"], LOGIC_V, +1))
    if table["pd"][0] > LOGIC_V:
        # a run that starts powered down has no entry transient to skip
        entries.insert(0, t[0] - QUIET_ENTRY_S)

    wake_times = []
    quiet_spans = []
    for release in releases:
        next_entry = first_after(np.array(entries), release)
        limit = t[-1] if next_entry is None else next_entry
        # a pulse still running when pd rises again is cut short, so it sets no steady width
        own = [pulse for pulse in pulses if release <= pulse.start and pulse.end < limit]
        widths = [pulse.width for pulse in own[1:] if pulse.width is not None]
        if not widths:
            note(f"the release at {release * 1e9:.1f} ns is followed by too few pulses for a steady width")
            wake_times = None
            break
        steady = float(np.median(widths))

        valid = None
        for index, pulse in enumerate(own):
            high1 = np.interp(pulse.start, t, table["in1"]) > LOGIC_V
            high2 = np.interp(pulse.start, t, table["in2"]) > LOGIC_V
            if high1 == high2 or pulse.polarity != (+1 if high1 else -1):
                continue
            if pulse.level < FULL_SHARE * vddh_level or pulse.width is None:
                continue
            # In a 50 % burst each later pulse starts from what the opposite one left, and the
            # first starts from rest, which lengthens it by up to a few ns. A pulse cut by a late
            # gate is shorter, so only the upper bound widens there.
            longest = steady + WIDTH_TOLERANCE_S
            if heads_train(own, index):
                longest = steady + REST_LENGTHENING_S
            if steady - WIDTH_TOLERANCE_S <= pulse.width <= longest:
                valid = pulse
                break
        if valid is None:
            note(f"the release at {release * 1e9:.1f} ns has no valid pulse")
            wake_times = None
            break
        wake_times.append(valid.lead_half - release)
        command = table["in1" if valid.polarity > 0 else "in2"]
        edge = last_before(crossings(t, command, LOGIC_V, +1), valid.start)
        if edge is not None:
            quiet_spans.append((release, edge))

    if not len(releases):
        note("pd never falls, so wake_ns and quiet_mv are left out")
    elif wake_times is None:
        note("wake_ns and quiet_mv are left out")
    else:
        figures["wake_ns"] = max(wake_times) * 1e9
        for entry in entries:
            following = first_after(releases, entry)
            quiet_spans.append((entry + QUIET_ENTRY_S, t[-1] if following is None else following))
        figures["quiet_mv"] = 1000 * max(largest_output(table, start, end) for start, end in quiet_spans)

    dead = dead_figure(table)
    if dead is not None:
        figures["dead_ns"] = dead * 1e9
    return figures


# matched core

def leg_delays(t, command, pull_up, pull_down, start, vdd, vddh):
    """Command rise to the 50 % fall of the pull-up shifter's output, and command fall to the 50 % rise of
    the pull-down shifter's output, for the first command after start."""
    rise = first_after(crossings(t, command, vdd / 2, +1), start)
    if rise is None:
        raise MeasureError(f"no rising command edge after {start * 1e9:g} ns")
    fall = first_after(crossings(t, command, vdd / 2, -1), rise)
    if fall is None:
        raise MeasureError(f"the command that rises at {rise * 1e9:.3f} ns never falls")
    lead = first_after(crossings(t, pull_up, vddh / 2, -1), rise)
    if lead is None or lead > fall:
        raise MeasureError(f"the pull-up shifter's output does not fall during the command at {rise * 1e9:.3f} ns")
    trail = first_after(crossings(t, pull_down, vddh / 2, +1), fall)
    if trail is None:
        raise MeasureError(f"the pull-down shifter's output does not rise after {fall * 1e9:.3f} ns")
    return lead - rise, trail - fall


def measure_core(table, start):
    t = table["time"]
    vdd, vddh = float(np.median(table["vdd"])), float(np.median(table["vddh"]))
    lead_p, trail_p = leg_delays(t, table["cmdp"], table["hupbp"], table["hdnp"], start, vdd, vddh)
    lead_n, trail_n = leg_delays(t, table["cmdn"], table["hupbn"], table["hdnn"], start, vdd, vddh)
    lead, trail = lead_n - lead_p, trail_n - trail_p
    return {"lead_p_ns": lead_p * 1e9, "lead_n_ns": lead_n * 1e9, "trail_p_ns": trail_p * 1e9,
            "trail_n_ns": trail_n * 1e9, "lead_skew_ns": lead * 1e9, "trail_skew_ns": trail * 1e9,
            "skew_ns": (lead if abs(lead) >= abs(trail) else trail) * 1e9}


# runt: commands swept across the dead time, one a window

def measure_runt(table, start, pitch, count):
    time = table["time"]
    if time[-1] < start + count * pitch:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:g} ns, before the last of {count} windows")
    # the preset before the first window is not judged
    inside = (time >= start) & (time <= start + count * pitch)
    t, vddh, gp, gn = time[inside], table["vddh"][inside], table["gp"][inside], table["gn"][inside]
    gaps = hand_over_gaps(t, vddh - gp, gn)
    if not gaps:
        raise MeasureError("the leg never hands over between its pull-up and pull-down")
    ups = intervals_above(t, vddh - gp, CONDUCT_V)
    pulses = held = 0
    for index in range(count):
        begin = start + index * pitch
        end = begin + pitch
        if any(begin <= up_start < end for up_start, _ in ups):
            pulses += 1
        # at rest by the window's end: pull-up off, pull-down on
        up, down, supply = (np.interp(end, time, table[name]) for name in ("gp", "gn", "vddh"))
        if supply - up > CONDUCT_V or down < supply - CONDUCT_V:
            held += 1
    return {"runt_dead_ns": min(gaps) * 1e9, "runt_pulses": pulses, "runt_held": held}


# command line

def table_path(name, default):
    path = name or default
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        path = os.path.join(folder, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Figures of the Amrix burst, wake, refresh, core and runt benches from a wrdata table. A relative"
                    " --file is read from $SIGNOFF_DIR when that is set.")
    modes = parser.add_subparsers(dest="mode", required=True)
    burst = modes.add_parser("burst")
    burst.add_argument("--start", type=float, required=True, help="start of the standard burst, s")
    burst.add_argument("--period", type=float, default=BURST_PERIOD_S, help="burst cycle, s")
    burst.add_argument("--file")
    wake = modes.add_parser("wake")
    wake.add_argument("--file")
    refresh = modes.add_parser("refresh")
    refresh.add_argument("--file")
    core = modes.add_parser("core")
    core.add_argument("--start", type=float, required=True, help="time after the preset, s")
    core.add_argument("--file")
    runt = modes.add_parser("runt")
    runt.add_argument("--start", type=float, required=True, help="start of the first window, s")
    runt.add_argument("--pitch", type=float, required=True, help="window length, s")
    runt.add_argument("--count", type=int, required=True, help="number of windows")
    runt.add_argument("--file")
    arguments = parser.parse_args(argv)

    try:
        columns = {"core": CORE_COLUMNS, "runt": RUNT_COLUMNS, "burst": STRESS_COLUMNS}.get(arguments.mode, COLUMNS)
        table = read_table(table_path(arguments.file, f"{arguments.mode}.dat"), columns)
        if arguments.mode == "core":
            figures = measure_core(table, arguments.start)
        elif arguments.mode == "runt":
            figures = measure_runt(table, arguments.start, arguments.pitch, arguments.count)
        elif arguments.mode == "burst":
            figures = measure_burst(table, arguments.start, arguments.period)
        elif arguments.mode == "wake":
            figures = measure_wake(table)
        else:
            figures = measure_refresh(table)
    except MeasureError as error:
        note(f"error: {error}")
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
