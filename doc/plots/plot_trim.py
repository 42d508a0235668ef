"""Trip point of the sense amplifier against its trim code, from the run log of trim_transfer."""

import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
CODES = range(-31, 32)
SUMMARY = ("lsb_pos_mv", "lsb_neg_mv", "dnl_max_lsb", "monotonic")


def trip_name(code):
    return f"trip_{'m' if code < 0 else 'p'}{abs(code):02d}_mv"


def read_figures(paths):
    """Every "name = value" line of the logs, as text by name."""
    figures, origin = {}, {}
    for path in paths:
        try:
            with open(path) as log:
                lines = log.read().splitlines()
        except OSError as error:
            raise ValueError(f"{path}: {error.strerror}") from None
        for number, line in enumerate(lines, 1):
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            if name in figures and figures[name] != text:
                raise ValueError(f"{path}:{number}: {name} = {text}, but {origin[name]} has {figures[name]}")
            figures[name] = text
            origin[name] = f"{path}:{number}"
    return figures


def number(figures, name):
    if name not in figures:
        raise ValueError(f"no figure {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise ValueError(f"{name} is not a number: {figures[name]}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {figures[name]}")
    return value


def transfer(figures):
    """Trip points in mV by code, -31 to +31, and the summary figures of the deck."""
    missing = [trip_name(code) for code in CODES if trip_name(code) not in figures]
    missing += [name for name in SUMMARY if name not in figures]
    if missing:
        raise ValueError(f"{len(missing)} figures missing, first {', '.join(missing[:4])}")
    trips = {code: number(figures, trip_name(code)) for code in CODES}
    return trips, {name: number(figures, name) for name in SUMMARY}


def fit(codes, trips):
    """Least-squares slope and intercept."""
    mean_code = sum(codes) / len(codes)
    mean_trip = sum(trips) / len(trips)
    slope = (sum((code - mean_code) * (trip - mean_trip) for code, trip in zip(codes, trips))
             / sum((code - mean_code) ** 2 for code in codes))
    return slope, mean_trip - slope * mean_code


def run_title(log_path):
    """Bench, corner and amplifier netlist, from the files beside the run log."""
    folder = os.path.dirname(os.path.abspath(log_path))
    corner = bench = netlist = None
    try:
        with open(os.path.join(folder, "run.sp")) as deck:
            for line in deck:
                if line.startswith("* run at "):
                    corner = line[len("* run at "):].strip()
                    break
        with open(os.path.join(folder, "cells.spice")) as cells:
            for line in cells:
                if line.startswith("* The cells of bench "):
                    bench = line.split()[-1]
                match = re.match(r"^\* sense_amp(, (.+))?$", line.strip())
                if match:
                    netlist = match.group(2) or "schematic"
                    break
    except OSError as error:
        raise ValueError(f"{error.filename}: {error.strerror}") from None
    if not (corner and bench and netlist):
        raise ValueError(f"{folder}: no run folder of signoff sim (run.sp and cells.spice name no corner, bench "
                         "or sense_amp)")
    return f"{bench} at {corner}, sense amplifier {netlist}"


def plot(trips, summary, title, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(list(trips), list(trips.values()), "o", markersize=3, color="black", label="trip point")
    for side, codes, colour in (("negative", list(range(-31, 1)), "tab:blue"),
                                ("positive", list(range(0, 32)), "tab:red")):
        slope, intercept = fit(codes, [trips[code] for code in codes])
        ends = [codes[0], codes[-1]]
        axis.plot(ends, [intercept + slope * code for code in ends], color=colour, linewidth=1,
                  label=f"fit of the {side} codes, {slope:.3f} mV a code")
    axis.text(0.98, 0.04, f"DNL at most {summary['dnl_max_lsb']:.2f} LSB\n"
              f"{'monotonic' if summary['monotonic'] == 1 else 'not monotonic'}",
              transform=axis.transAxes, ha="right", va="bottom", fontsize=8)
    axis.set_xlabel("trim code (TRIM5 sign, TRIM4..0 magnitude)")
    axis.set_ylabel("trip point (mV)")
    axis.set_xlim(-33, 33)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100,
                   metadata={"Title": title, "Software": "doc/plots/plot_trim.py, Matplotlib"})


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="run.log of trim_transfer (or of both halves)")
    parser.add_argument("output", help="PNG to write")
    options = parser.parse_args(arguments)
    try:
        figures = read_figures(options.logs)
        titles = sorted({run_title(log) for log in options.logs})
    except ValueError as error:
        sys.exit(f"plot_trim: {error}")
    try:
        trips, summary = transfer(figures)
    except ValueError as error:
        sys.exit(f"plot_trim: {' '.join(options.logs)}: {error}")
    plot(trips, summary, "; ".join(titles), options.output)


if __name__ == "__main__":
    main(sys.argv[1:])
