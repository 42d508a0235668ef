#!/usr/bin/env python3
"""tuplatch_ctrl through the kit's stock OpenROAD flow, timed at the slow and fast corners."""

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_DIR = ROOT / "flow" / "tuplatch_ctrl"
CONFIG = DESIGN_DIR / "config.mk"
SDC = DESIGN_DIR / "constraint.sdc"
LAYOUT_TCL = ROOT / "flow" / "layout_checks.tcl"
TIMING_TCL = ROOT / "flow" / "timing_corner.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "tuplatch_ctrl"
VARIANT = "base"

# Liberty corner of each timing session, as the kit's file names end
LIBRARY_TAGS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
ALL_TAGS = ("slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C")

FLOW_MINUTES = 15
SESSION_MINUTES = 5
END_MARK = "end of report"


class FlowError(Exception):
    pass


# Report parsing

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(
    r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
    r"\s+(?P<slack>-?\d+\.\d+) \((?P<status>MET|VIOLATED)\)$"
)
TABLE_HEAD = re.compile(r"^(\s*Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
COUNT = re.compile(r"^(max_slew|max_capacitance|max_fanout)_violations (\S+)$")
UNANNOTATED = re.compile(r"^Found (\S+) (unannotated|partially unannotated) drivers\.$")
LAYOUT_ITEM = re.compile(r"^(route_drc_violations|antenna_violations|cells|cell_area_um2) (\S+)$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def check_complete(lines, name):
    filled = [line for line in lines if line.strip()]
    if not filled or filled[-1].strip() != END_MARK:
        raise FlowError(f"{name}: the report is missing or cut short")


def parse_timing(text, corner):
    """Worst setup and hold slack and the electrical violations of one corner's report."""
    name = f"{corner} timing report"
    lines = text.splitlines()
    check_complete(lines, name)

    corners = [line.split()[1] for line in lines if re.fullmatch(r"corner \S+", line)]
    if corners != [corner]:
        raise FlowError(f"{name}: made for corner {corners or 'none'}")
    libraries = [line.split()[1] for line in lines if re.fullmatch(r"library \S+", line)]
    tag = LIBRARY_TAGS[corner]
    if not any(tag in library for library in libraries):
        raise FlowError(f"{name}: no {tag} library loaded ({libraries or 'none'})")
    strangers = [lib for lib in libraries if any(t in lib for t in ALL_TAGS if t != tag)]
    if strangers:
        raise FlowError(f"{name}: another corner's library is loaded: {strangers}")

    slacks = {"setup": [], "hold": []}
    worst = {}
    counts = {}
    unannotated = {}
    listed = []
    check = None
    for line in lines:
        stripped = line.strip()
        header = SECTION.match(stripped)
        if header:
            check = "setup" if header.group(1).startswith("max") else "hold"
            continue
        if check:
            row = ENDPOINT.match(stripped)
            if row:
                slack = number(row.group("slack"), name)
                if (slack < 0 and row.group("status") == "MET") or (
                    slack > 0 and row.group("status") == "VIOLATED"
                ):
                    raise FlowError(f"{name}: slack and status disagree: {stripped}")
                slacks[check].append(slack)
                continue
            if not stripped or TABLE_HEAD.match(stripped):
                continue
            if stripped.endswith(("(MET)", "(VIOLATED)")):
                raise FlowError(f"{name}: unreadable endpoint line: {stripped}")
            check = None
        match = WORST.match(stripped)
        if match:
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in worst:
                raise FlowError(f"{name}: worst {kind} slack given twice")
            worst[kind] = number(match.group(2), name)
            continue
        match = COUNT.match(stripped)
        if match:
            if match.group(1) in counts:
                raise FlowError(f"{name}: {match.group(1)} given twice")
            counts[match.group(1)] = count(match.group(2), name)
            continue
        match = UNANNOTATED.match(stripped)
        if match:
            unannotated[match.group(2)] = count(match.group(1), name)
            continue
        if "unannotated" in unannotated and "partially unannotated" not in unannotated:
            if line.startswith(" ") and stripped:
                listed.append(stripped)

    for kind in ("setup", "hold"):
        if not slacks[kind]:
            raise FlowError(f"{name}: no {kind} endpoints")
        if kind not in worst:
            raise FlowError(f"{name}: no worst {kind} slack")
        if abs(min(slacks[kind]) - worst[kind]) > 5e-5:
            raise FlowError(
                f"{name}: worst {kind} slack {worst[kind]} differs from its endpoints' {min(slacks[kind])}"
            )
    missing = {"max_slew", "max_capacitance", "max_fanout"} - counts.keys()
    if missing:
        raise FlowError(f"{name}: no count of {sorted(missing)}")

    # Only the tree's dummy loads may lack parasitics, because their outputs drive nothing
    if set(unannotated) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{name}: no parasitic annotation summary")
    if len(listed) != unannotated["unannotated"]:
        raise FlowError(f"{name}: unannotated drivers listed do not match their count")
    strays = [pin for pin in listed if not pin.startswith("clkload")]
    if strays or unannotated["partially unannotated"]:
        raise FlowError(f"{name}: drivers without parasitics: {strays}")

    return {
        "setup": min(slacks["setup"]),
        "hold": min(slacks["hold"]),
        "electrical": sum(counts.values()),
        **counts,
    }


def parse_layout(text, drc_text):
    """Route DRC and antenna counts, cells and area, from the layout session's reports."""
    name = "layout report"
    lines = text.splitlines()
    check_complete(lines, name)
    items = {}
    for line in lines:
        match = LAYOUT_ITEM.match(line.strip())
        if match:
            if match.group(1) in items:
                raise FlowError(f"{name}: {match.group(1)} given twice")
            items[match.group(1)] = match.group(2)
    missing = {"route_drc_violations", "antenna_violations", "cells", "cell_area_um2"} - items.keys()
    if missing:
        raise FlowError(f"{name}: no {sorted(missing)}")
    result = {
        "route_drc": count(items["route_drc_violations"], name),
        "antenna": count(items["antenna_violations"], name),
        "cells": count(items["cells"], name),
        "cell_area_um2": number(items["cell_area_um2"], name),
    }
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != result["route_drc"]:
        raise FlowError(f"{name}: {result['route_drc']} DRC markers but {listed} in the DRC report")
    if result["cells"] == 0:
        raise FlowError(f"{name}: the design has no cells")
    return result


def figures(layout, slow, fast):
    """The bench's figures. violations counts the router's DRC markers and the antenna violations on the
    final database, and the max slew, capacitance and fanout violations at the slow and at the fast corner."""
    return {
        "violations": layout["route_drc"] + layout["antenna"] + slow["electrical"] + fast["electrical"],
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns": fast["hold"],
    }


def parse_make_lists(text, names):
    """File lists printed by the flow's print-NAME targets."""
    lists = {}
    for line in text.splitlines():
        for variable in names:
            if line.startswith(f"{variable}: "):
                lists[variable] = line.split(":", 1)[1].split()
    for variable in names:
        if not lists.get(variable):
            raise FlowError(f"the flow gives no {variable}")
    return lists


# Running

def run(command, log, cwd, env, minutes):
    # make leaves its tools running when only make is stopped, so a time-out ends the whole group
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
        try:
            returncode = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {minutes} minutes, see {log}") from None
    if returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {returncode}, see {log}\n" + "\n".join(tail))


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise FlowError(f"{path} was not written") from None


def main():
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    own = work / "logic_flow"
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    shutil.rmtree(own, ignore_errors=True)
    own.mkdir(parents=True)

    # yosys-abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}"]

    # Flow
    run(make + ["finish"], own / "make.log", work, env, FLOW_MINUTES)
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")
    flow_seconds = time.monotonic() - started

    run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], own / "libraries.log", work, env, 1)
    lists = parse_make_lists(read(own / "libraries.log"), ("SLOW_LIB_FILES", "FAST_LIB_FILES"))

    # Layout checks
    session = dict(env, LOGIC_FLOW_ODB=str(odb), LOGIC_FLOW_DRC=str(own / "route_drc.rpt"),
                   LOGIC_FLOW_ANTENNA=str(own / "antenna.rpt"), LOGIC_FLOW_REPORT=str(own / "layout.rpt"))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(LAYOUT_TCL)], own / "layout.log",
        own, session, SESSION_MINUTES)
    layout = parse_layout(read(own / "layout.rpt"), read(own / "route_drc.rpt"))

    # Timing, one corner a session
    timing = {}
    for corner in ("slow", "fast"):
        libraries = lists[f"{corner.upper()}_LIB_FILES"]
        for library in libraries:
            if not Path(library).is_file():
                raise FlowError(f"{library} does not exist")
        report = own / f"timing_{corner}.rpt"
        session = dict(env, LOGIC_FLOW_ODB=str(odb), LOGIC_FLOW_SPEF=str(spef), LOGIC_FLOW_SDC=str(SDC),
                       LOGIC_FLOW_LIBS=" ".join(libraries), LOGIC_FLOW_CORNER=corner,
                       LOGIC_FLOW_REPORT=str(report))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)],
            own / f"timing_{corner}.log", own, session, SESSION_MINUTES)
        timing[corner] = parse_timing(read(report), corner)

    for name, value in figures(layout, timing["slow"], timing["fast"]).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

    # this script's own CPU and that of the tools it waited for
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.2f}")
    print(f"logic_flow: {layout['cells']} cells, {layout['cell_area_um2']:.1f} um2 without fill, "
          f"flow {flow_seconds:.0f} s, all {time.monotonic() - started:.0f} s, reports in {own}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
