"""Plots the last write and the first three reads of a checkerboard run (the datasheet's read waveform).

Usage: python doc/plots/plot_read.py RUN_FOLDER/checkerboard.dat OUTPUT.png "CAPTION"
The table is the one that benches/checkerboard.sp writes; the cycles come from tuplatch.pattern.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tuplatch import pattern, wave  # noqa: E402


def main(arguments):
    table, output, caption = arguments
    signals = wave.read(table, ["clk", "se", "dout", "blm", "blbm"])
    requests = pattern.checkerboard()
    first_read = min(request.cycle for request in requests if not request.write)
    start = pattern.edge_ns(first_read - 1) - 1.0
    stop = pattern.edge_ns(first_read + 3)
    window = [n for n, time in enumerate(signals["time"]) if start <= 1e9 * time <= stop]
    if len(window) < 10:
        raise SystemExit(f"{table}: too few points between {start} and {stop} ns")
    time = [1e9 * signals["time"][n] for n in window]
    figure, axes = plt.subplots(3, 1, figsize=(7, 4.5), sharex=True)
    for axis, names in zip(axes, [("clk", "se"), ("blm", "blbm"), ("dout",)]):
        for name in names:
            axis.plot(time, [signals[name][n] for n in window], label=name.upper(), linewidth=1)
        axis.set_ylabel("V")
        axis.legend(loc="upper right", fontsize=7, ncol=len(names))
        axis.grid(alpha=0.3)
    reads = [request for request in requests if not request.write][:3]
    for request in reads:
        axes[2].annotate(f"read {request.data}", (pattern.edge_ns(request.cycle) + 2.6, 0.6), fontsize=7)
    axes[0].set_title(caption, fontsize=8)
    axes[2].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
