"""Figures of a stock flow run of amrix_seq, read from its metrics and its routing check."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "amrix_seq" / "base"

UNROUTED = re.compile(r"\[WARNING ODB-0232\] Net (\S+) is not routed\.")
ROUTED = re.compile(r"^design routed: ([01])\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{key} in {path} is not a number: {value!r}")
    return value


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise ReportError(f"{key} in {path} is not a count: {value!r}")
    return int(value)


def open_nets(path):
    """Unrouted nets of the final database, checked against the tool's own verdict."""
    text = read_text(path)
    verdict = ROUTED.findall(text)
    if len(verdict) != 1:
        raise ReportError(f"{path} holds no routing verdict")
    nets = UNROUTED.findall(text)
    if (verdict[0] == "1") != (not nets):
        raise ReportError(f"{path} lists {len(nets)} unrouted nets against a verdict of {verdict[0]}")
    return len(nets)


def figures(work):
    logs = work / "logs" / STAGE
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"

    drc = count(route, "detailedroute__route__drc_errors")
    antenna = count(route, "detailedroute__antenna__violating__nets")
    opens = open_nets(work / "routed.log")

    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")

    return {
        "drc_markers": drc,
        "antenna_nets": antenna,
        "open_nets": opens,
        "violations": drc + antenna + opens,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's work folder")
    arguments = parser.parse_args()
    try:
        results = figures(arguments.work)
    except ReportError as error:
        print(f"flow/report.py: {error}", file=sys.stderr)
        return 1
    # full precision, so a slack a little below zero never prints as zero
    for name, value in results.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
