#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folder of one `signoff run signoff/amrix.toml`.

    python3 doc/plots.py build/signoff/amrix [--gaussian runs/gaussian.txt]

Writes doc/burst.png (the standard burst at tt, nominal) and doc/mismatch.png (HD2 and width
difference of every mismatch sample at each corner), and doc/gaussian.png (command and pulse
widths of the Gaussian bursts of `make gaussian`) when its record is given. Each plot names the
run or record that it was drawn from.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def columns(path):
    """The named columns of an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise PlotError(f"{path} does not hold one value for each of its {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def figures(path):
    """The 'name = number' lines of a post-processing log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def samples(run, corner, name):
    """One figure of every mismatch sample of the burst testbench at a corner, in sample order."""
    folders = sorted(Path(run, "spec", "burst").glob(f"{corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{run} has no mismatch samples of the burst testbench at {corner}")
    values = []
    for folder in folders:
        found = figures(folder / "post.log")
        if name not in found:
            raise PlotError(f"{folder}/post.log has no {name}")
        values.append(found[name])
    return np.array(values)


def waveform(wave, inputs, title, target):
    """Inputs above, the voltage across the element below, against time in us."""
    time_us = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2]})
    for name, style in inputs:
        top.plot(time_us, wave[name], label=name.upper(), linestyle=style, linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="upper right", ncol=len(inputs), fontsize=8)
    bottom.plot(time_us, wave["outp"] - wave["outn"], color="black", linewidth=0.8)
    bottom.set_ylabel("OUTP - OUTN, V")
    bottom.set_xlabel("time, us")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def burst(run, target, name=None):
    wave = columns(Path(run, "spec", "burst", "tt", "burst.dat"))
    waveform(wave, (("in1", "-"), ("in2", "-"), ("en", "--")),
             f"Standard burst and bad input, tt nominal ({name or run})", target)


def mismatch(run, target, name=None):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    for index, corner in enumerate(CORNERS):
        hd2 = samples(run, corner, "hd2_dbc")
        width = samples(run, corner, "width_diff_ns")
        spread = np.linspace(-0.15, 0.15, len(hd2))
        left.scatter(index + spread, hd2, s=8)
        left.plot([index - 0.25, index + 0.25], [hd2.mean() + 3 * hd2.std(ddof=1)] * 2, color="black")
        right.scatter(index + spread, width, s=8)
        for bound in (width.mean() - 3 * width.std(ddof=1), width.mean() + 3 * width.std(ddof=1)):
            right.plot([index - 0.25, index + 0.25], [bound] * 2, color="black")
    left.axhline(-40, color="red", linestyle="--", linewidth=0.8)
    left.axhline(-46, color="orange", linestyle=":", linewidth=0.8)
    right.axhline(1, color="red", linestyle="--", linewidth=0.8)
    right.axhline(-1, color="red", linestyle="--", linewidth=0.8)
    for axis, label in ((left, "HD2, dBc"), (right, "width difference, ns")):
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_ylabel(label)
    figure.suptitle(f"30 mismatch samples a corner, bars at mean + 3 sigma ({name or run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def commands(path):
    """The command lines of a Gaussian-burst record: input, rise in ns, command and pulse widths, result."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] != ["gaussian"]:
            continue
        if len(words) != 8 or words[1] not in ("in1", "in2") or words[7] not in ("pass", "fail"):
            raise PlotError(f"{path}: unread command line '{line}'")
        try:
            rise, width, _, pulse, _ = (float(word) for word in words[2:7])
        except ValueError:
            raise PlotError(f"{path}: unread command line '{line}'") from None
        found.append((words[1], rise, width, pulse, words[7]))
    if not found:
        raise PlotError(f"{path} holds no command")
    return found


def gaussian(path, target):
    found = commands(path)
    figure, axis = plt.subplots(figsize=(8, 3.5))
    for result, marker in (("pass", "o"), ("fail", "x")):
        chosen = [entry for entry in found if entry[4] == result]
        if not chosen:
            continue
        sign = np.array([1.0 if entry[0] == "in1" else -1.0 for entry in chosen])
        rise_us = np.array([entry[1] for entry in chosen]) * 1e-3
        axis.scatter(rise_us, sign * np.array([entry[2] for entry in chosen]), s=6, marker=marker,
                     label=f"command width ({result})")
        axis.scatter(rise_us, sign * np.array([entry[3] for entry in chosen]), s=6, marker=marker,
                     label=f"pulse width ({result})")
    axis.set_xlabel("command start, us")
    axis.set_ylabel("width, ns (IN2 negative)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Gaussian bursts through the sequencer and the model ({path})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("--gaussian")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    parser.add_argument("--name", help="the run's name in the titles, its folder by default")
    arguments = parser.parse_args(argv)
    try:
        burst(arguments.run, Path(arguments.out, "burst.png"), arguments.name)
        mismatch(arguments.run, Path(arguments.out, "mismatch.png"), arguments.name)
        if arguments.gaussian:
            gaussian(arguments.gaussian, Path(arguments.out, "gaussian.png"))
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
