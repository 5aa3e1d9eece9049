#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "amrix_seq.sv"
MODEL = ROOT / "model" / "amrix_model.sv"
BENCH_SOURCES = [HERE / "gated_sequencer.sv", HERE / "pulse_meter.sv"]
LOGIC_BENCH = HERE / "amrix_logic_tb.sv"
RESET_TEST = HERE / "amrix_reset_tb.sv"
GAUSSIAN_CYCLES = 128

# lines that Icarus prints for a failed run while still exiting with 0
RUN_ERRORS = re.compile(r"^(VVP ERROR|FATAL|ERROR|Error|.*: error:)")


class RunError(Exception):
    pass


def kit_cells():
    """The kit's Verilog of the clock gate and its inverter, as a primitive file and a library."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set, so the kit's clock gate cannot be read")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    primitives, cells = folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"
    for path in (primitives, cells):
        if not path.is_file():
            raise RunError(f"missing kit file {path}")
    return [str(primitives), "-l", str(cells)]


def compile_bench(top, bench, out):
    program = out / f"{top}.vvp"
    log = out / f"{top}.compile.log"
    command = ["iverilog", "-g2012", "-I", str(MODEL.parent), "-s", top, "-o", str(program),
               str(RTL), str(MODEL), *map(str, BENCH_SOURCES), str(bench), *kit_cells()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=out)
    # the kit's cells print one 'sorry' for each edge-sensitive path they declare
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise RunError(f"iverilog failed on {top}, see {log}")
    return program


def run_bench(program, plusargs, out):
    log = out / f"{program.stem}.log"
    result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, cwd=out)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"vvp exited with {result.returncode} on {program.name}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if RUN_ERRORS.match(line):
            raise RunError(f"{program.name}: {line.strip()}")
    return result.stdout


def figure(text, name):
    """The one 'name = count' line of a bench's output."""
    values = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S*)\s*", line)
        if match:
            if not re.fullmatch(r"\d+", match.group(1)):
                raise RunError(f"unreadable {name} line: {line.strip()}")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise RunError(f"expected one {name} line, found {len(values)}")
    return values[0]


def gaussian_lines(text):
    lines = [line for line in text.splitlines() if line.startswith("gaussian ")]
    commands = [line for line in lines if not line.startswith("gaussian commands")]
    if not commands:
        raise RunError("the bench listed no Gaussian command")
    for line in commands:
        words = line.split()
        if len(words) < 8 or words[1] not in ("in1", "in2"):
            raise RunError(f"unreadable Gaussian line: {line}")
    return commands


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, cwd=ROOT)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def bench(out):
    started = time.monotonic()
    logic_output = run_bench(compile_bench("amrix_logic_tb", LOGIC_BENCH, out), [], out)
    failures = figure(logic_output, "failures")
    reset_output = run_bench(compile_bench("amrix_reset_tb", RESET_TEST, out), [], out)
    unknown_outputs = figure(reset_output, "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"logic bench and reset test took {time.monotonic() - started:.1f} s", file=sys.stderr)


def gaussian(out, record):
    started = time.monotonic()
    plusargs = ["+gaussian_only", f"+gaussian_cycles={GAUSSIAN_CYCLES}", "+list"]
    output = run_bench(compile_bench("amrix_logic_tb", LOGIC_BENCH, out), plusargs, out)
    failures = figure(output, "failures")
    commands = gaussian_lines(output)
    passed = sum(line.split()[-1] == "pass" for line in commands)
    summary = [line for line in output.splitlines() if line.startswith(("steady width", "simulated", "FAIL"))]
    elapsed = time.monotonic() - started

    header = f"""\
Long Gaussian bursts through amrix_seq behind the kit clock gate and the real-number model at
its committed typical parameters, in Icarus. Written by `make gaussian` (benches/logic/run.py
gaussian), which runs benches/logic/amrix_logic_tb.sv with {' '.join(plusargs)}, on
revision {revision()}; the run took {elapsed:.1f} s.

Each burst has {GAUSSIAN_CYCLES} cycles at 3.5 MHz. The widths follow a Gaussian window of sigma
{GAUSSIAN_CYCLES}/4.5 cycles, rounded to whole nanoseconds and never under 10 ns, and reach
0.4 T in the middle. The first burst centres every command halfway between two clock edges,
the second on a clock edge. A command passes with one pulse of its polarity whose width at half
its own peak is within 1 ns of the command width plus the steady offset, reaching 80 % of VDDH
(3.3 V) if it is 0.4 T wide and half of VDDH otherwise, with en high and no refresh in the burst.

Columns: input, rise (ns), command width (ns), centre after the last clock edge (ns), pulse
width (ns), pulse peak (V), result.

"""
    body = "\n".join(commands)
    footer = "\n".join(summary + [f"commands passed: {passed} of {len(commands)}", f"failures = {failures}"])
    record.write_text(header + body + "\n\n" + footer + "\n")
    print(f"{passed} of {len(commands)} commands passed, failures = {failures}, {elapsed:.1f} s")
    return failures == 0 and passed == len(commands)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus runs of the sequencer's bench and reset test.")
    parser.add_argument("mode", choices=("bench", "gaussian"))
    parser.add_argument("--out", help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--record", default=str(ROOT / "runs" / "gaussian.txt"))
    arguments = parser.parse_args(argv)

    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("run.py: no run folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.mode == "bench":
            bench(out)
            return 0
        return 0 if gaussian(out, Path(arguments.record)) else 1
    except (RunError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
