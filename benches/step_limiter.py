#!/usr/bin/env python3
"""Writes the step limiters of the testbenches: capacitors whose charge swings only in windows after
the edges of a deck's command and power-down sources, one generated include file a testbench in
benches/limiters/, which the deck loads with one .include line.

A dead-time timer trips 3.4 to 4.6 ns after a command edge, where its trip inverter, a non-overlap
gate and a shifter kick switch together. With the burst's tolerances ngspice can take one step of
0.2 to 0.5 ns across that instant, and the transistor model, which has no Newton limiting, then
runs to NaN and the run stops with 'timestep too small' (Amrix verification, Step limiter). Two
capacitors are driven by a 170 MHz sine and cosine under a Gaussian window centred 4 ns after every
edge, and their truncation error keeps the step under 0.2 ns inside the windows and leaves it alone
outside them. Unlike breakpoints, the windows never make ngspice restart at first order with a
short step.

The delayed power-down of the bias block trips in the same way, when its ramp reaches the
inverter threshold about 30 to 65 ns after PD rises (fast to slow_cold), so a row of windows 0.9 ns
apart covers 5 to 90 ns after each rising edge of PD. It starts at 5 ns rather than 20 since a burst
run at fast stopped 15 ns after a rise. Their sum is almost flat and lacks the curvature of a single
window, so the row has a carrier of its own at 450 MHz. Each edge of PD also gets a window 0.5 ns
after it, where the bias, the presets, EN and the zero-interval holds all move: a wake run at slow
once stopped there at a release, and a burst run at a rise.

In the burst testbench, whose leg-to-leg figures must agree with a fine run within 20 ps, a second
row covers 0 to 20 ns after each command edge, where the shifters, the pre-drivers and the element's
edge switch. At the burst's truncation-error factor (xtrtol 10) each leg's trailing edge otherwise
came up to 47 ps later than in a fine run at slow, alike on both legs, and the leading edge up to
25 ps at slow_cold. Its 225 MHz carrier bounds the step less tightly than the timer windows, enough
to meet the rule at about 13 % more time points, where an xtrtol of 3 met it at 52 to 55 % more
(Amrix verification, Simulator options). The row also covers the bad-input phase, since a fast run
stopped there 15.6 ns after a command edge.

    python3 benches/step_limiter.py            rewrite every limiter of TESTBENCHES
    python3 benches/step_limiter.py --check    exit 1 if a limiter is not what its deck's sources give
    python3 benches/step_limiter.py --deck D --sources vin1,vin2,vpd [--edges vin1,vin2] --out F
                                               one deck's limiter into F
"""
import argparse
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
FOLDER = "limiters"

# each testbench with its command and power-down sources, and the one among them that is PD
# each testbench with its command and power-down sources, the one among them that is PD, and the
# sources whose edges get the row of the edges
TESTBENCHES = {
    "burst": (("vin1b", "vin2b", "vin1g", "vin2g", "vpd"), "vpd", ("vin1b", "vin2b", "vin1g", "vin2g")),
    "wake": (("vin1a", "vin2a", "vin1b", "vin2b", "vin1c", "vin2c", "vpd"), "vpd", ()),
    "core": (("vcmdp", "vcmdn", "vlset"), "", ()),
    "model": (("vin1", "vin2", "vpd"), "vpd", ()),
}
CENTRE_NS, SIGMA_NS, CARRIER_HZ = 4.0, 0.45, 170e6
POWER_DOWN, POWER_DOWN_NS, ROW_CARRIER_HZ = "vpd", (5.0, 90.0), 450e6
EDGE_NS, EDGE_CARRIER_HZ = (0.0, 20.0), 225e6
PD_EDGE_NS = 0.5
UNITS = {"n": 1.0, "u": 1e3, "p": 1e-3}


class LimiterError(Exception):
    pass


def logical_lines(text):
    """The deck's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def resolved(token, params):
    """The token, or the value of the deck parameter that it names in braces."""
    token = token.strip()
    match = re.fullmatch(r"\{(\w+)\}", token)
    if match:
        if match.group(1) not in params:
            raise LimiterError(f"parameter {match.group(1)} has no value in the deck")
        token = params[match.group(1)]
    return token


def number_ns(token, params):
    token = resolved(token, params)
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([nup]?)", token.lower())
    if not match:
        raise LimiterError(f"'{token}' is not a time")
    return float(match.group(1)) * UNITS.get(match.group(2), 1e9)


def level(token, params):
    token = resolved(token, params)
    try:
        return float(token)
    except ValueError:
        raise LimiterError(f"'{token}' is not a level") from None


def source_edges(line, params):
    """Start times, in ns, of every edge of a pulse or pwl source, each with True where it rises."""
    match = re.search(r"(pulse|pwl)\s*\((.*)\)", line, re.I)
    if not match:
        raise LimiterError(f"'{line.split()[0]}' is neither a pulse nor a pwl source")
    kind, args = match.group(1).lower(), match.group(2).split()
    if kind == "pulse":
        if len(args) != 8:
            raise LimiterError(f"'{line.split()[0]}' needs all eight pulse parameters")
        delay, rise, _, width, period = (number_ns(args[i], params) for i in (2, 3, 4, 5, 6))
        rising = level(args[1], params) > level(args[0], params)
        if not args[7].isdigit():
            raise LimiterError(f"'{args[7]}' is not a pulse count")
        return [(delay + k * period + offset, rising == (offset == 0.0))
                for k in range(int(args[7])) for offset in (0.0, rise + width)]
    if len(args) % 2:
        raise LimiterError(f"'{line.split()[0]}' has an odd number of pwl values")
    points = [(number_ns(args[i], params), level(args[i + 1], params)) for i in range(0, len(args), 2)]
    return [(t, following > value) for (t, value), (_, following) in zip(points, points[1:]) if following != value]


def wrap(text, first):
    body, line = [], first
    for word in text.split(" "):
        if len(line) + len(word) > 98:
            body.append(line.rstrip())
            line = "+ "
        line += word + " "
    body.append(line.rstrip())
    return body


def row_after(edge, span):
    first, last = span
    count = int(round((last - first) / (2 * SIGMA_NS)))
    return {round(edge + first + 2 * SIGMA_NS * k, 3) for k in range(count + 1)}


def limiter(text, sources, power_down=POWER_DOWN, edge_sources=()):
    lines = logical_lines(text)
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            params.update(dict(re.findall(r"(\w+)\s*=\s*(\S+)", line)))
    centres, row, edge_row = set(), set(), set()
    if power_down and power_down not in sources:
        raise LimiterError(f"the sources must include the power-down source {power_down}")
    if not set(edge_sources) <= set(sources) - {power_down}:
        raise LimiterError("the sources of the edge row must be command sources of the deck")
    for name in sources:
        found = [line for line in lines if line.split()[:1] == [name]]
        if len(found) != 1:
            raise LimiterError(f"the deck has {len(found)} sources named {name}, not one")
        for edge, rising in source_edges(found[0], params):
            centres.add(round(edge + CENTRE_NS, 3))
            if name == power_down and rising:
                row.update(row_after(edge, POWER_DOWN_NS))
            if name == power_down:
                centres.add(round(edge + PD_EDGE_NS, 3))
            if name in edge_sources:
                edge_row.update(row_after(edge, EDGE_NS))
    if not centres:
        raise LimiterError("the sources have no edges")
    block = window("limit", centres, CARRIER_HZ)
    if row:
        block += window("limitpd", row, ROW_CARRIER_HZ)
    if edge_row:
        block += window("limitedge", edge_row, EDGE_CARRIER_HZ)
    return block


def window(name, centres, carrier_hz):
    terms = " + ".join(f"exp(-0.5*((t-{centre:.10g}n)/{SIGMA_NS:g}n)**2)" for centre in sorted(centres))
    function = wrap(terms, f".func {name}_window(t) {{")
    function[-1] += "}"
    carrier = f"2*pi*{carrier_hz / 1e6:g}meg*time"
    return [*function,
            f"b{name}s {name}s 0 v=sin({carrier})*{name}_window(time)",
            f"b{name}c {name}c 0 v=cos({carrier})*{name}_window(time)",
            "* 1 pF swinging 1 V holds its charge far above chgtol, so the window alone sets the step",
            f"c{name}s {name}s 0 1p",
            f"c{name}c {name}c 0 1p"]


def include_line(name):
    return f".include {FOLDER}/{name}.sp"


def generated(deck, sources, power_down, edge_sources=()):
    """The include file's text for the deck, or a LimiterError."""
    text = Path(deck).read_text()
    head = (f"* step limiter of {Path(deck).name}, generated by benches/step_limiter.py from the sources "
            f"{','.join(sources)}; do not edit")
    return "\n".join([head, *limiter(text, sources, power_down, edge_sources)]) + "\n"


def follow(deck, sources, power_down, edge_sources, output, check):
    """Writes or checks one limiter: 0 when it follows the sources, 1 when a check finds it stale."""
    wanted = generated(deck, sources, power_down, edge_sources)
    if check:
        if not Path(output).is_file() or Path(output).read_text() != wanted:
            print(f"step_limiter.py: {output} does not follow the sources of {deck}", file=sys.stderr)
            return 1
        return 0
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(wanted)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--deck", help="one deck, in place of every testbench of TESTBENCHES")
    parser.add_argument("--sources", default="",
                        help="with --deck, comma-separated names of the command and power-down sources")
    parser.add_argument("--power-down", default=POWER_DOWN,
                        help="with --deck, the power-down source, or '' for a deck whose power-down never moves")
    parser.add_argument("--edges", default="",
                        help="with --deck, comma-separated command sources whose edges get the row of the edges")
    parser.add_argument("--out", help="with --deck, the include file to write or check")
    arguments = parser.parse_args(argv)
    if arguments.deck:
        if not arguments.out or not arguments.sources:
            print("step_limiter.py: --deck needs --sources and --out", file=sys.stderr)
            return 2
        jobs = [(arguments.deck, tuple(name for name in arguments.sources.split(",") if name),
                 arguments.power_down, tuple(name for name in arguments.edges.split(",") if name),
                 arguments.out, None)]
    else:
        jobs = [(BENCHES / f"{name}.sp", sources, power_down, edge_sources, BENCHES / FOLDER / f"{name}.sp", name)
                for name, (sources, power_down, edge_sources) in TESTBENCHES.items()]

    status = 0
    for deck, sources, power_down, edge_sources, output, name in jobs:
        try:
            if name is not None and Path(deck).read_text().splitlines().count(include_line(name)) != 1:
                raise LimiterError(f"{deck} does not load its limiter with one line '{include_line(name)}'")
            status = max(status, follow(deck, sources, power_down, edge_sources, output, arguments.check))
        except (LimiterError, OSError) as error:
            print(f"step_limiter.py: {error}", file=sys.stderr)
            return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
