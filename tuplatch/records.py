"""Calibration record of the model: python3 -m tuplatch.records PARAMS OUTDIR [--sigma MV] [--draws N] [--seed N].

Writes OUTDIR/records.csv (draw, offset_mv, code, residual_mv) and prints a summary."""

import argparse
import csv
import re
import sys
from pathlib import Path

from tuplatch import icarus

SOURCES = ["rtl/tuplatch_ctrl.sv", "model/tuplatch_model.sv", "model/tb_records.sv"]
RUN_TIMEOUT_S = 600

NUMBER = r"-?\d+(?:\.\d+)?"
RECORD = re.compile(rf"record draw=(\d+) offset_mv=({NUMBER}) code=(-?\d+) residual_mv=({NUMBER})")


class RecordError(Exception):
    pass


def parse_records(text, draws):
    """Records of draws 0 to draws-1, each once, and a closing 'draws = N' that agrees."""
    records = {}
    totals = []
    for line in text.splitlines():
        if line.startswith("record"):
            match = RECORD.fullmatch(line.strip())
            if not match:
                raise RecordError(f"garbled record: {line!r}")
            draw = int(match.group(1))
            if draw in records:
                raise RecordError(f"draw {draw} recorded twice")
            records[draw] = (float(match.group(2)), int(match.group(3)), float(match.group(4)))
        elif line.startswith("draws"):
            match = re.fullmatch(r"draws = (\d+)", line.strip())
            if not match:
                raise RecordError(f"garbled line: {line!r}")
            totals.append(int(match.group(1)))
    if totals != [draws]:
        raise RecordError(f"expected one 'draws = {draws}' line, found {totals}")
    missing = [draw for draw in range(draws) if draw not in records]
    if missing or len(records) != draws:
        raise RecordError(f"{len(missing)} draws missing, first {missing[:1]}, {len(records)} recorded")
    return [(draw, *records[draw]) for draw in range(draws)]


def summary(records):
    if not records:
        raise RecordError("no records")
    residuals = [record[3] for record in records]
    codes = [record[2] for record in records]
    return {
        "draws": len(records),
        "residual_max_mv": max(residuals),
        "residual_above_5mv": sum(residual > 5.0 for residual in residuals),
        "residual_above_3mv": sum(residual > 3.0 for residual in residuals),
        "codes_at_plus31": codes.count(31),
        "codes_at_minus31": codes.count(-31),
    }


def simulate(params, work, draws, sigma_mv, seed):
    plusargs = [f"+params={params}", f"+draws={draws}", f"+sigma_mv={sigma_mv}", f"+seed={seed}"]
    try:
        return icarus.simulate("tb_records", SOURCES, work, plusargs, RUN_TIMEOUT_S)
    except icarus.IcarusError as error:
        raise RecordError(str(error)) from error


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m tuplatch.records")
    parser.add_argument("params", type=Path, help="model parameter file")
    parser.add_argument("out", type=Path, help="folder for records.csv")
    parser.add_argument("--sigma", type=float, default=8.0, help="offset sigma in mV (default 8)")
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)
    try:
        if options.draws < 1 or options.sigma <= 0.0:
            raise RecordError("draws and sigma must be positive")
        if not options.params.is_file():
            raise RecordError(f"{options.params}: no such parameter file")
        text = simulate(options.params.resolve(), options.out, options.draws, options.sigma, options.seed)
        records = parse_records(text, options.draws)
        figures = summary(records)
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(options.out / "records.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["draw", "offset_mv", "code", "residual_mv"])
        writer.writerows(records)
    print(f"params = {options.params}")
    print(f"sigma_mv = {options.sigma:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
