#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys

CORNERS = ("tt", "slow", "fast", "slow_cold")
SAMPLES = 30

# block, edge name and figure of each leg-to-leg skew, two edges a block
SKEWS = (
    ("input", (("rise", "in_skew_rise_ns"), ("fall", "in_skew_fall_ns"))),
    ("nov", (("lead", "nov_skew_lead_ns"), ("trail", "nov_skew_trail_ns"))),
    ("ls", (("fall", "ls_skew_fall_ns"), ("rise", "ls_skew_rise_ns"))),
    ("drv", (("drvp", "drvp_skew_ns"), ("drvn", "drvn_skew_ns"))),
    ("leg", (("lead", "leg_skew_lead_ns"), ("trail", "leg_skew_trail_ns"))),
)
# dead time of one non-overlap cell over the samples: row, and whether its worst is the least
DEAD_ROWS = (("nov_dead_least", min), ("nov_dead_on_greatest", max), ("nov_dead_off_greatest", max))

STATISTIC = re.compile(r"^(\w+), (mean|sigma) of (\d+) samples$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class TableError(Exception):
    pass


def row_name(figure, statistic):
    return f"{figure.removesuffix('_ns')}_{statistic}"


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise TableError(f"{path} has no row, where and value columns")

    statistics, samples = {}, {}
    for number, record in enumerate(records, 2):
        where = record["where"] or ""
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value is not finite")

        statistic = STATISTIC.match(where)
        sample = SAMPLE.match(where)
        if statistic:
            corner, _, count = statistic.groups()
            statistics[(record["row"], corner)] = (value, int(count))
        elif sample:
            corner, index = sample.groups()
            samples.setdefault((record["row"], corner), {})[int(index)] = value
        else:
            raise TableError(f"{path}:{number}: cannot read where '{where}'")
    return statistics, samples


def lookup(statistics, row, corner, count, missing):
    if (row, corner) not in statistics:
        missing.append(f"{row} at {corner}: no figure")
        return None
    value, found = statistics[(row, corner)]
    if found != count:
        missing.append(f"{row} at {corner}: {found} samples, not {count}")
        return None
    return value


def worst(samples, row, corner, count, pick, missing):
    values = samples.get((row, corner), {})
    if sorted(values) != list(range(1, count + 1)):
        missing.append(f"{row} at {corner}: {len(values)} samples, not {count}")
        return None
    return pick(values.values())


def three_sigma(sigmas):
    return 3 * math.sqrt(sum(sigma * sigma for sigma in sigmas))


def cell(value, width=9):
    return f"{'FAILED' if value is None else f'{value:.4f}':>{width}}"


def table(values, blocks, samples=SAMPLES, corners=CORNERS):
    statistics, per_sample = values
    missing = []
    lines = [
        "# leg-to-leg skew of two copies on one bias, in ns, over fixed-seed mismatch samples;",
        "# 3sigma takes the sigmas of both edges in quadrature",
        f"{'block':<6} {'corner':<10} {'edge':<6} {'mean':>9} {'sigma':>9} {'edge':<6} {'mean':>9} {'sigma':>9} {'3sigma':>9}",
    ]
    for block, edges in SKEWS:
        if block not in blocks:
            continue
        for corner in corners:
            fields = [f"{block:<6} {corner:<10}"]
            sigmas = []
            for edge, figure in edges:
                mean = lookup(statistics, row_name(figure, "mean"), corner, samples, missing)
                sigma = lookup(statistics, row_name(figure, "sigma"), corner, samples, missing)
                sigmas.append(sigma)
                fields.append(f"{edge:<6} {cell(mean)} {cell(sigma)}")
            total = None if None in sigmas else three_sigma(sigmas)
            fields.append(cell(total))
            lines.append(" ".join(fields))

    if "nov" in blocks:
        lines += [
            "",
            "# dead time of one non-overlap cell over the same samples, in ns",
            f"{'corner':<10} {'least':>9} {'most_on':>9} {'most_off':>9}",
        ]
        for corner in corners:
            dead = [worst(per_sample, row, corner, samples, pick, missing) for row, pick in DEAD_ROWS]
            lines.append(f"{corner:<10} " + " ".join(cell(value) for value in dead))
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch record from signoff's values.csv")
    parser.add_argument("values")
    parser.add_argument("--blocks", default=",".join(block for block, _ in SKEWS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)

    blocks = args.blocks.split(",")
    corners = args.corners.split(",")
    strange = [corner for corner in corners if corner not in CORNERS]
    if strange:
        print(f"mismatch_table.py: unknown corner(s) {', '.join(strange)}", file=sys.stderr)
        return 2
    unknown = [block for block in blocks if block not in dict(SKEWS)]
    if unknown:
        print(f"mismatch_table.py: unknown block(s) {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        lines, missing = table(read_values(args.values), blocks, args.samples, corners)
    except TableError as error:
        print(f"mismatch_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for item in missing:
        print(f"mismatch_table.py: {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
