"""Histogram of the model's residual offset after calibration, by corner."""

import argparse
import csv
import math
import os
import sys
import tomllib
from collections import namedtuple

Draw = namedtuple("Draw", "draw offset_mv code residual_mv")
HEADER = ["draw", "offset_mv", "code", "residual_mv"]
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "tuplatch.limits.toml")


def read_residuals(path):
    """The draws of one CSV file, checked for a complete row each."""
    try:
        with open(path, newline="") as source:
            rows = list(csv.reader(source))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows:
        raise ValueError(f"{path}: empty")
    if [name.strip() for name in rows[0]] != HEADER:
        raise ValueError(f"{path}:1: header is not {','.join(HEADER)}")
    draws, seen = [], set()
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            if len(row) != len(HEADER):
                raise ValueError(f"{len(row)} columns")
            draw = Draw(int(row[0]), float(row[1]), int(row[2]), float(row[3]))
            if not (math.isfinite(draw.offset_mv) and math.isfinite(draw.residual_mv)):
                raise ValueError("a value is not finite")
            if abs(draw.code) > 31:
                raise ValueError(f"code {draw.code} is outside -31..31")
            if draw.draw in seen:
                raise ValueError(f"draw {draw.draw} repeats")
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}: {','.join(row)}") from None
        seen.add(draw.draw)
        draws.append(draw)
    if not draws:
        raise ValueError(f"{path}: no draws")
    return draws


def read_limits(path=LIMITS):
    """The specification's residual offset limit and its stretch goal, in mV."""
    try:
        with open(path, "rb") as source:
            rows = {row.get("name"): row for row in tomllib.load(source).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        return float(rows["residual_offset"]["max"]), float(rows["residual_offset_stretch"]["max"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no max of residual_offset and residual_offset_stretch") from None


def parse_pair(text):
    """CORNER=FILE"""
    corner, sign, path = text.partition("=")
    if not (corner and sign and path):
        raise ValueError(f"{text}: expected CORNER=FILE")
    return corner, path


def worst(draws):
    return max(abs(draw.residual_mv) for draw in draws)


def plot(series, limits, title, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    limit, stretch = limits
    span = max(1.1 * limit, 1.05 * max(worst(draws) for _, draws in series))
    bins = [-span + 2 * span * n / 80 for n in range(81)]
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, draws in series:
        axis.hist([draw.residual_mv for draw in draws], bins=bins, histtype="step", linewidth=1.2,
                  label=f"{corner}: {len(draws)} draws, worst {worst(draws):.2f} mV")
    for value, style, colour, label in ((limit, "-", "black", "specification's limit"),
                                        (stretch, "--", "dimgrey", "stretch goal")):
        axis.axvline(-value, linestyle=style, color=colour, linewidth=1)
        axis.axvline(value, linestyle=style, color=colour, linewidth=1, label=f"{label}, ±{value:g} mV")
    axis.set_xlim(-span, span)
    axis.set_xlabel("residual offset after calibration (mV)")
    axis.set_ylabel("draws")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100,
                   metadata={"Title": title, "Software": "doc/plots/plot_residual.py, Matplotlib"})


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", metavar="CORNER=FILE")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="what was run: model, corners, draws")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the residual offset rows")
    options = parser.parse_args(arguments)
    try:
        limits = read_limits(options.limits)
        series = []
        for text in options.pairs:
            corner, path = parse_pair(text)
            series.append((corner, read_residuals(path)))
    except ValueError as error:
        sys.exit(f"plot_residual: {error}")
    plot(series, limits, options.title, options.output)


if __name__ == "__main__":
    main(sys.argv[1:])
