"""Icarus benches of the logic: python3 -m tuplatch.logic {bench,reset} [--params FILE].

Builds and runs in $SIGNOFF_DIR, or build/logic when that is unset, and prints the bench's figures."""

import argparse
import os
import re
import sys
from pathlib import Path

from tuplatch import cpu_report, icarus

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PARAMS = "model/params/tt.txt"
RUN_TIMEOUT_S = 900

BENCHES = {
    "bench": {
        "top": "tb_logic",
        "sources": ["rtl/tuplatch_ctrl.sv", "model/tuplatch_model.sv", "benches/logic/tb_logic.sv"],
        "figures": ["failures", "checks"],
        "model": True,
    },
    "reset": {
        "top": "tb_reset",
        "sources": ["rtl/tuplatch_ctrl.sv", "benches/logic/tb_reset.sv"],
        "figures": ["unknown_outputs", "checks"],
        "model": False,
    },
}


class LogicError(Exception):
    pass


def parse_report(text, names):
    """Each name must stand on exactly one line of the form 'name = N'; checks must not be zero."""
    figures = {}
    for name in names:
        mentions = [line.strip() for line in text.splitlines()
                    if re.match(rf"\s*{re.escape(name)}(\s|=|$)", line)]
        if not mentions:
            raise LogicError(f"no '{name} = N' line in the report")
        if len(mentions) > 1:
            raise LogicError(f"'{name}' printed {len(mentions)} times")
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", mentions[0])
        if not match:
            raise LogicError(f"garbled line: {mentions[0]!r}")
        figures[name] = int(match.group(1))
    if figures.get("checks") == 0:
        raise LogicError("the bench made no checks")
    return figures


def run(kind, work, params):
    bench = BENCHES[kind]
    plusargs = [f"+params={params}"] if bench["model"] else []
    try:
        output = icarus.simulate(bench["top"], bench["sources"], work, plusargs, RUN_TIMEOUT_S)
    except icarus.IcarusError as error:
        raise LogicError(str(error)) from error

    # The simulator's own lines go to stderr and the log, so that each figure is printed once on stdout
    sys.stderr.write(output)
    return parse_report(output, bench["figures"])


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m tuplatch.logic")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("--params", default=DEFAULT_PARAMS, help="model parameter file, from the project's root")
    options = parser.parse_args(arguments)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    params = Path(options.params)
    if not params.is_absolute():
        params = ROOT / params
    try:
        if BENCHES[options.kind]["model"] and not params.is_file():
            raise LogicError(f"{params}: no such parameter file")
        figures = run(options.kind, work, params)
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_report.own_cpu_s():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
