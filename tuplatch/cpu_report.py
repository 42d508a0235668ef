"""CPU time of each bench in a sign-off run, from the cpu_s figure that every run prints.

python3 -m tuplatch.cpu_report build/signoff/tuplatch [more run folders]"""

import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")
FIGURE = re.compile(r"^cpu_s = ([0-9]+(?:\.[0-9]*)?)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def own_cpu_s():
    """User and system CPU of this process and of every child it has waited for, for a command bench."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_cpu_s(log):
    """The last cpu_s that one run printed."""
    values = FIGURE.findall(log.read_text(errors="replace"))
    if not values:
        raise ReportError(f"{log}: no cpu_s line")
    return float(values[-1])


def bench_of(log):
    """(group, bench) of a run's log: the folder below the nearest 'spec', and the fault above it if any."""
    parts = log.parts
    if "spec" not in parts:
        raise ReportError(f"{log}: not in a spec folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 2 >= len(parts):
        raise ReportError(f"{log}: no bench folder below spec")
    group = "faults" if "faults" in parts[:index] else "rows"
    return group, parts[index + 1]


def tally(folders):
    """CPU seconds and run counts by (group, bench) over every run log below the folders."""
    seconds, runs = defaultdict(float), defaultdict(int)
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise ReportError(f"{folder}: no such folder")
        logs = sorted(log for name in LOGS for log in folder.rglob(name) if "spec" in log.parts)
        if not logs:
            raise ReportError(f"{folder}: no run logs")
        for log in logs:
            key = bench_of(log)
            seconds[key] += run_cpu_s(log)
            runs[key] += 1
    return seconds, runs


def table(seconds, runs):
    lines = [f"{'group':7s} {'bench':22s} {'runs':>5s} {'cpu_s':>9s}"]
    for key in sorted(seconds, key=lambda key: (key[0] != "rows", -seconds[key])):
        lines.append(f"{key[0]:7s} {key[1]:22s} {runs[key]:5d} {seconds[key]:9.1f}")
    lines.append(f"{'all':7s} {'':22s} {sum(runs.values()):5d} {sum(seconds.values()):9.1f}")
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    try:
        seconds, runs = tally(arguments)
    except (ReportError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(seconds, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
