"""Figures from a bench's waveform table: python3 -m tuplatch.post BENCH [TABLE].

Under signoff the table is $SIGNOFF_DIR/BENCH.dat and the supply is $SIGNOFF_VDD."""

import os
import sys

from . import measure, pattern, wave


def checkerboard(table, vdd):
    requests = pattern.calibration_noise() + pattern.checkerboard()
    signals = wave.read(table, ["clk", "se", "dout", "blm", "blbm"])
    figures = measure.checkerboard(signals, requests, vdd, pattern.FIRST_EDGE_NS, pattern.PERIOD_NS)
    reads = sum(not request.write for request in requests)
    return {"reads": reads, **figures}


def calibration(table, vdd):
    signals = wave.read(table, ["clk", "rst_n", "ready"])
    return {"cycles": measure.calibration_cycles(signals, vdd)}


LOGIC_OUTPUTS = ["cal", "cs0", "ready", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trimh"]


def calibration_late(table, vdd):
    signals = wave.read(table, ["clk", "rst_n", *LOGIC_OUTPUTS])
    return {"cycles": measure.calibration_cycles(signals, vdd),
            "outputs_settled_ns": measure.outputs_settled(signals, vdd, LOGIC_OUTPUTS)}


BENCHES = {"checkerboard": checkerboard, "calibration": calibration, "calibration_late": calibration_late}

# Tables that a bench shares with another deck
TABLES = {"calibration_late": "calibration.dat"}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m tuplatch.post {{{','.join(BENCHES)}}} [TABLE]", file=sys.stderr)
        return 2
    bench = arguments[0]
    table = arguments[1] if len(arguments) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                                     TABLES.get(bench, f"{bench}.dat"))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[bench](table, vdd)
    except (KeyError, ValueError) as error:
        print(f"error: SIGNOFF_VDD is missing or not a number ({error})", file=sys.stderr)
        return 1
    except wave.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
