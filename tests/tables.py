"""Piecewise-linear test signals written as ngspice wrdata tables, and a runner of the measurement script."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"


def levels(initial, changes, edge):
    """Steps from level to level, each a linear edge of the given length centred on its time."""
    points = [(0.0, initial)]
    value = initial
    for time, new in sorted(changes):
        points += [(time - edge / 2, value), (time + edge / 2, new)]
        value = new
    return points


def write_table(path, names, columns, stop):
    """A wrdata table (time, then the columns in names[1:]) on the union of every column's corners."""
    grid = {0.0, stop}
    for points in columns.values():
        # times a femtosecond apart would print as one row
        grid.update(round(time, 15) for time, _ in points if 0 <= time <= stop)
    time = np.array(sorted(grid))
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<14}" for name in names) + "\n")
        data = [time] + [np.interp(time, *zip(*sorted(columns[name]))) for name in names[1:]]
        for row in zip(*data):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")
    return path


def run(*arguments):
    """measure.py with the arguments given: its result and the figures it printed."""
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures
