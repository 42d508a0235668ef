"""Sense delay against the split at SE, transistors as points and the model as lines, by corner."""

import argparse
import math
import sys
from collections import namedtuple

Case = namedtuple("Case", "code v_in_mv decision delay_ns")
KEYS = ("code", "v_in_mv", "decision", "delay_ns")
SPLIT_RANGE_MV = (8.0, 500.0)

# delay of a case whose DOUT did not switch to its data
NO_SWITCH = -1.0


def parse_case(line):
    """One "case code=... v_in_mv=... decision=... delay_ns=..." line."""
    fields = line.split()
    pairs = [field.partition("=") for field in fields[1:]]
    values = {key: value for key, sign, value in pairs if sign and value}
    if fields[:1] != ["case"] or len(pairs) != len(KEYS) or sorted(values) != sorted(KEYS):
        raise ValueError(f"not a case line with {', '.join(KEYS)}")
    try:
        code, decision = int(values["code"]), int(values["decision"])
        v_in_mv, delay_ns = float(values["v_in_mv"]), float(values["delay_ns"])
    except ValueError:
        raise ValueError("a value is not a number") from None
    if decision not in (0, 1):
        raise ValueError(f"decision {decision} is neither 0 nor 1")
    if not (math.isfinite(v_in_mv) and math.isfinite(delay_ns)):
        raise ValueError("a value is not finite")
    if delay_ns < 0 and delay_ns != NO_SWITCH:
        raise ValueError(f"delay {delay_ns} ns is negative")
    return Case(code, v_in_mv, decision, delay_ns)


def read_cases(path):
    """The case lines of a file; every other line is left alone."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    cases = []
    for number, line in enumerate(lines, 1):
        if line.split()[:1] == ["case"]:
            try:
                cases.append(parse_case(line))
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}: {line.strip()}") from None
    if not cases:
        raise ValueError(f"{path}: no case lines")
    return cases


def parse_pair(text):
    """CORNER=TRANSISTOR_FILE,MODEL_FILE"""
    corner, sign, files = text.partition("=")
    paths = files.split(",")
    if not (corner and sign and len(paths) == 2 and all(paths)):
        raise ValueError(f"{text}: expected CORNER=TRANSISTOR_FILE,MODEL_FILE")
    return corner, paths[0], paths[1]


def unswitched(series):
    return sum(1 for _, transistors, model in series for case in transistors + model if case.delay_ns < 0)


def plot(series, title, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    corner_handles = []
    for index, (corner, transistors, model) in enumerate(series):
        colour = colours[index % len(colours)]
        for decision, marker, face in ((1, "o", colour), (0, "s", "none")):
            points = [case for case in transistors if case.decision == decision and case.delay_ns >= 0]
            axis.plot([abs(case.v_in_mv) for case in points], [case.delay_ns for case in points], marker,
                      color=colour, markerfacecolor=face, markersize=4, linestyle="none")
            for code in sorted({case.code for case in model if case.decision == decision}):
                line = sorted((abs(case.v_in_mv), case.delay_ns) for case in model
                              if case.decision == decision and case.code == code and case.delay_ns >= 0)
                axis.plot([split for split, _ in line], [delay for _, delay in line], color=colour,
                          linestyle="-" if decision else "--", linewidth=1)
        corner_handles.append(Line2D([], [], color=colour, linewidth=4, label=corner))
    style_handles = [
        Line2D([], [], color="black", marker="o", linestyle="none", label="transistors, 1"),
        Line2D([], [], color="black", marker="s", markerfacecolor="none", linestyle="none",
               label="transistors, 0"),
        Line2D([], [], color="black", linestyle="-", label="model, 1"),
        Line2D([], [], color="black", linestyle="--", label="model, 0"),
    ]
    stuck = unswitched(series)
    if stuck:
        axis.text(0.02, 0.03, f"not shown, DOUT did not switch: {stuck}", transform=axis.transAxes,
                  fontsize=7)
    axis.set_xscale("log")
    axis.set_xlim(*SPLIT_RANGE_MV)
    axis.set_xticks([10, 20, 50, 100, 200, 400], labels=["10", "20", "50", "100", "200", "400"])
    axis.set_xlabel("split at SE (mV)")
    axis.set_ylabel("SE to DOUT delay (ns)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(handles=corner_handles + style_handles, fontsize=7, loc="upper right", ncol=2)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100,
                   metadata={"Title": title, "Software": "doc/plots/plot_delay.py, Matplotlib"})


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", metavar="CORNER=TRANSISTOR_FILE,MODEL_FILE")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="what was run: benches, corners, netlists")
    options = parser.parse_args(arguments)
    series = []
    try:
        for text in options.pairs:
            corner, transistor_path, model_path = parse_pair(text)
            series.append((corner, read_cases(transistor_path), read_cases(model_path)))
    except ValueError as error:
        sys.exit(f"plot_delay: {error}")
    unplotted = sum(1 for _, transistors, model in series for case in transistors + model
                    if not SPLIT_RANGE_MV[0] <= abs(case.v_in_mv) <= SPLIT_RANGE_MV[1])
    stuck = unswitched(series)
    if stuck:
        print(f"plot_delay: left out of the plot, DOUT did not switch (delay_ns={NO_SWITCH:g}): {stuck}",
              file=sys.stderr)
    if unplotted:
        print(f"plot_delay: left out of the plot, split outside {SPLIT_RANGE_MV[0]:g} to {SPLIT_RANGE_MV[1]:g} mV: "
              f"{unplotted}", file=sys.stderr)
    plot(series, options.title, options.output)


if __name__ == "__main__":
    main(sys.argv[1:])
