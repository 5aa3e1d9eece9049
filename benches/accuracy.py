#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

FINE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15"
BENCH = "burst"
TIMES = ("width_diff_ns", "lead_p_ns", "trail_p_ns", "lead_n_ns", "trail_n_ns")
EDGES = ("rise_ns", "fall_ns")
TIME_LIMIT_NS = 0.020
EDGE_LIMIT_PCT = 2.0
STOP_MARKS = ("Timestep too small", "simulation(s) aborted", "doAnalyses:")
# each switch's gate column and the sign of its gate edge that turns it on
SWITCHES = (("up_p", "gpp", -1), ("up_n", "gpn", -1), ("down_p", "gnp", +1), ("down_n", "gnn", +1))


class AccuracyError(Exception):
    pass


def scratch_config(config_path, folder):
    # The copy keeps every row and bench of the configuration and takes its options from
    # [vars], so both sets run on exactly the same circuit, bench and samples.
    text = open(config_path).read()
    config = tomllib.loads(text)
    options = config.get("spice", {}).get("options")
    if not options:
        raise AccuracyError(f"{config_path} has no [spice] options")
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if re.match(r"\s*options\s*=", line)]
    if len(found) != 1:
        raise AccuracyError(f"{config_path} has {len(found)} options lines, not one")
    lines[found[0]] = 'options = "$opts"'
    if "vars" in config:
        raise AccuracyError(f"{config_path} has its own [vars], which the copy would repeat")

    benches = [bench for bench in config.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1 or "deck" not in benches[0] or "post" not in benches[0]:
        raise AccuracyError(f"{config_path} has no single {BENCH} bench with a deck and a post")
    bench = benches[0]
    match = re.search(r"--start\s+(\S+)", bench["post"])
    if not match:
        raise AccuracyError(f"the {BENCH} post '{bench['post']}' gives no --start")

    # a bench of its own name has no rows, so only the mismatch samples run
    text = "\n".join(lines) + f'\n\n[vars]\nopts = "{options}"\n'
    # a fine run takes about a quarter of an hour alone and may share the machine, so it gets an hour
    text += f'\n[[bench]]\nname = "accuracy"\ndeck = "{bench["deck"]}"\npost = "{bench["post"]}"\nminutes = 60\n'
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "accuracy.toml")
    with open(path, "w") as handle:
        handle.write(text)
    return path, options, float(match.group(1))


def simulate(config, options, corner, samples, cores, folder):
    command = ["signoff", "sim", config, "accuracy", "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", folder, "-D", f"opts={options}"]
    print("accuracy.py: " + " ".join(shlex.quote(part) for part in command), file=sys.stderr, flush=True)
    began = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    with open(folder + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    return time.monotonic() - began


def sample_figures(folder, corner, sample, start):
    run = os.path.join(folder, "spec", "accuracy", f"{corner}_sample_{sample}")
    log_path = os.path.join(run, "run.log")
    if not os.path.isfile(log_path):
        return None, "no run"
    log = open(log_path, errors="replace").read()
    for mark in STOP_MARKS:
        if mark in log:
            line = next(line for line in log.splitlines() if mark in line)
            return None, f"stopped: {line.strip()}"
    try:
        table = measure.read_table(os.path.join(run, "burst.dat"))
    except measure.MeasureError as error:
        return None, str(error)
    figures = measure.measure_burst(table, start, measure.BURST_PERIOD_S)
    missing = [name for name in TIMES + EDGES if name not in figures]
    if missing:
        return None, f"no {', '.join(missing)}"
    figures["switches"] = switch_times(table, start)
    return figures, ""


def switch_times(table, start):
    """Each switch's turn-on and turn-off instants over the middle six cycles of the burst, where its
    gate passes 0.4 V beyond its source, in s."""
    period = measure.BURST_PERIOD_S
    begin, end = start + period, start + (measure.BURST_CYCLES - 1) * period
    t, vddh = table["time"], table["vddh"]
    times = {}
    for name, gate, on in SWITCHES:
        level = float(vddh[0]) - measure.CONDUCT_V if on < 0 else measure.CONDUCT_V
        for edge, direction in (("on", on), ("off", -on)):
            found = [time for time in measure.crossings(t, table[gate], level, direction) if begin <= time < end]
            times[f"{name}_{edge}"] = found
    return times


def switch_differences(chosen, fine):
    """Mean difference, chosen less fine, of each switch edge, in ps. Every edge must be found as often
    in both runs."""
    differences = {}
    for name, ours in chosen.items():
        theirs = fine.get(name)
        if theirs is None or len(theirs) != len(ours) or not ours:
            count = "none" if theirs is None else len(theirs)
            raise AccuracyError(f"{name} has {len(ours)} edges in the chosen run and {count} in the fine one")
        differences[name] = 1e12 * sum(a - b for a, b in zip(ours, theirs)) / len(ours)
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Burst figures at the configured simulator options against a fine run, on the same"
                    " mismatch samples, written to runs/accuracy.txt.")
    parser.add_argument("--config", default="signoff/amrix.toml")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--corners", default="tt,slow,fast,slow_cold")
    parser.add_argument("-j", "--cores", type=int, default=3)
    parser.add_argument("--out", default="build/accuracy")
    parser.add_argument("--record", default="runs/accuracy.txt")
    parser.add_argument("--note", action="append", default=[],
                        help="a line for the record's header, such as what the runs were made on")
    parser.add_argument("--run", default="chosen,fine",
                        help="the option sets to simulate; the others are measured from the runs already in --out")
    arguments = parser.parse_args(argv)

    try:
        config, chosen, start = scratch_config(arguments.config, arguments.out)
    except (AccuracyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"accuracy.py: error: {error}", file=sys.stderr)
        return 2
    corners = arguments.corners.split(",")
    sets = {"chosen": chosen, "fine": FINE_OPTIONS}

    elapsed = {}
    for corner in corners:
        for name, options in sets.items():
            folder = os.path.join(arguments.out, f"{name}_{corner}")
            if name in arguments.run.split(","):
                elapsed[name, corner] = simulate(config, options, corner, arguments.samples,
                                                 arguments.cores, folder)

    described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    worktree = described.stdout.strip() or "unknown"
    lines = ["# generated by benches/accuracy.py (make accuracy); do not edit",
             f"# written on commit {worktree}",
             *(f"# {note}" for note in arguments.note),
             f"# chosen options: {chosen}",
             f"# fine options:   {FINE_OPTIONS}",
             f"# {arguments.samples} mismatch samples of the {BENCH} bench at {', '.join(corners)},"
             f" measured with --start {start:g}",
             f"# rule: {', '.join(TIMES)} within {TIME_LIMIT_NS * 1000:g} ps,"
             f" {' and '.join(EDGES)} within {EDGE_LIMIT_PCT:g} %",
             "# each figure: chosen, fine, difference (ps for times, % of fine for edges)",
             "# switches: mean difference of each switch's conduction instants over the same cycles, ps,"
             " which places an edge error before or after the bridge gates; no rule applies to them"]
    for corner in corners:
        for name in sets:
            folder = os.path.join(arguments.out, f"{name}_{corner}")
            if (name, corner) in elapsed:
                lines.append(f"# signoff sim of the {name} set at {corner}: {elapsed[name, corner]:.0f} s"
                             f" of wall time on {arguments.cores} cores")
            else:
                lines.append(f"# the {name} set at {corner} was measured from the runs already in {folder}")

    failures = []
    largest = {corner: {name: 0.0 for name in TIMES + EDGES} for corner in corners}
    for corner in corners:
        for sample in range(1, arguments.samples + 1):
            results = {}
            for name in sets:
                folder = os.path.join(arguments.out, f"{name}_{corner}")
                results[name] = sample_figures(folder, corner, sample, start)
            problems = [f"{name} {reason}" for name, (figures, reason) in results.items() if figures is None]
            if problems:
                lines.append(f"{corner} {sample}: FAILED {'; '.join(problems)}")
                failures.append(f"{corner} sample {sample}")
                continue
            chosen_figures, fine_figures = results["chosen"][0], results["fine"][0]
            fields = []
            for figure in TIMES + EDGES:
                ours, theirs = chosen_figures[figure], fine_figures[figure]
                if figure in TIMES:
                    difference = (ours - theirs) * 1000
                    over = abs(difference) > TIME_LIMIT_NS * 1000
                    fields.append(f"{figure} {ours:.4f} {theirs:.4f} {difference:+.1f}")
                else:
                    difference = 100 * (ours - theirs) / theirs
                    over = abs(difference) > EDGE_LIMIT_PCT
                    fields.append(f"{figure} {ours:.4f} {theirs:.4f} {difference:+.2f}")
                largest[corner][figure] = max(largest[corner][figure], abs(difference))
                if over:
                    failures.append(f"{corner} sample {sample} {figure}")
            lines.append(f"{corner} {sample}: " + ", ".join(fields))
            try:
                switches = switch_differences(chosen_figures["switches"], fine_figures["switches"])
                lines.append(f"{corner} {sample} switches: "
                             + ", ".join(f"{name} {value:+.1f}" for name, value in switches.items()))
            except AccuracyError as error:
                lines.append(f"{corner} {sample} switches: FAILED {error}")
                failures.append(f"{corner} sample {sample} switches")

    for corner in corners:
        parts = [f"{figure} {largest[corner][figure]:.1f} ps" for figure in TIMES]
        parts += [f"{figure} {largest[corner][figure]:.2f} %" for figure in EDGES]
        lines.append(f"largest difference at {corner}: " + ", ".join(parts))
    lines.append(f"result: {'FAIL, ' + ', '.join(failures) if failures else 'every run finished and every difference is within the rule'}")

    os.makedirs(os.path.dirname(arguments.record) or ".", exist_ok=True)
    with open(arguments.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines[-len(corners) - 1:]))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
