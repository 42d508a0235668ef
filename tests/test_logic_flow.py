import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_flow"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "flow" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)
FlowError = logic_flow.FlowError


def case(name):
    return (CASES / name).read_text()


def tables_reversed(text):
    """The same report with the rows of every endpoint table in reverse order."""
    out, rows = [], []
    for line in text.splitlines():
        if line.endswith(("(MET)", "(VIOLATED)")):
            rows.append(line)
            continue
        out += reversed(rows)
        rows = []
        out.append(line)
    return "\n".join(out + rows[::-1]) + "\n"


def groups_swapped(text):
    """The same report with the two setup groups in the other order."""
    first = text.index("max_delay/setup group asynchronous")
    second = text.index("max_delay/setup group clk")
    third = text.index("min_delay/hold group asynchronous")
    return text[:first] + text[second:third] + text[first:second] + text[third:]


# Known reports

def test_slow_report():
    slow = logic_flow.parse_timing(case("timing_slow.rpt"), "slow")
    assert slow["setup"] == pytest.approx(2.7263, abs=1e-6)
    assert slow["hold"] == pytest.approx(0.4533, abs=1e-6)
    assert slow["electrical"] == 0


def test_fast_report():
    fast = logic_flow.parse_timing(case("timing_fast.rpt"), "fast")
    assert fast["setup"] == pytest.approx(3.4642, abs=1e-6)
    assert fast["hold"] == pytest.approx(0.1916, abs=1e-6)


def test_layout_report():
    layout = logic_flow.parse_layout(case("layout.rpt"), "")
    assert (layout["route_drc"], layout["antenna"], layout["cells"]) == (0, 0, 167)
    assert layout["cell_area_um2"] == pytest.approx(2928.44)


def test_violations_add_up():
    layout = logic_flow.parse_layout(case("layout_three.rpt"), case("route_drc_three.rpt"))
    slow_text = case("timing_slow.rpt").replace("max_slew_violations 0", "max_slew_violations 2")
    fast_text = case("timing_fast.rpt").replace("max_fanout_violations 0", "max_fanout_violations 5")
    slow = logic_flow.parse_timing(slow_text, "slow")
    fast = logic_flow.parse_timing(fast_text, "fast")
    assert logic_flow.figures(layout, slow, fast)["violations"] == 3 + 1 + 2 + 5


def test_figures_keep_corners_and_checks_apart():
    layout = logic_flow.parse_layout(case("layout.rpt"), "")
    slow = logic_flow.parse_timing(case("timing_slow.rpt"), "slow")
    fast = logic_flow.parse_timing(case("timing_fast.rpt"), "fast")
    assert logic_flow.figures(layout, slow, fast) == pytest.approx({
        "violations": 0,
        "setup_slack_slow_ns": 2.7263,
        "hold_slack_slow_ns": 0.4533,
        "setup_slack_fast_ns": 3.4642,
        "hold_slack_fast_ns": 0.1916,
    }, abs=1e-6)


# Swaps

def test_fast_report_as_slow_fails():
    with pytest.raises(FlowError, match="corner"):
        logic_flow.parse_timing(case("timing_fast.rpt"), "slow")


def test_wrong_library_fails():
    text = case("timing_slow.rpt").replace("_slow_1p08V_125C", "_fast_1p32V_m40C")
    with pytest.raises(FlowError, match="library"):
        logic_flow.parse_timing(text, "slow")
    text = case("timing_slow.rpt").replace(
        "library sg13g2_stdcell_slow_1p08V_125C",
        "library sg13g2_stdcell_slow_1p08V_125C\nlibrary sg13g2_stdcell_typ_1p20V_25C")
    with pytest.raises(FlowError, match="another corner"):
        logic_flow.parse_timing(text, "slow")


def test_setup_and_hold_swapped_fail():
    text = case("timing_slow.rpt")
    swapped = text.replace("worst slack max 2.7263", "worst slack max 0.4533").replace(
        "worst slack min 0.4533", "worst slack min 2.7263")
    with pytest.raises(FlowError, match="differs"):
        logic_flow.parse_timing(swapped, "slow")
    tables = text.replace("max_delay/setup", "PLACEHOLDER").replace(
        "min_delay/hold", "max_delay/setup").replace("PLACEHOLDER", "min_delay/hold")
    with pytest.raises(FlowError, match="differs"):
        logic_flow.parse_timing(tables, "slow")


# Worst of several

@pytest.mark.parametrize("reorder", [lambda text: text, tables_reversed, groups_swapped,
                                     lambda text: groups_swapped(tables_reversed(text))])
def test_worst_in_any_order(reorder):
    slow = logic_flow.parse_timing(reorder(case("timing_slow.rpt")), "slow")
    assert slow["setup"] == pytest.approx(2.7263, abs=1e-6)
    assert slow["hold"] == pytest.approx(0.4533, abs=1e-6)


@pytest.mark.parametrize("first, second", [("-0.1250", "0.3000"), ("0.3000", "-0.1250")])
def test_negative_worst_in_both_orders(first, second):
    rows = {value: f"end_{index}/D (sg13g2_dfrbpq_1)    5.0000    4.0000    {value} "
            f"({'VIOLATED' if value.startswith('-') else 'MET'})"
            for index, value in enumerate((first, second))}
    text = re.sub(r"^row\[11\].*$", rows[first] + "\n" + rows[second], case("timing_slow.rpt"),
                  flags=re.M).replace("worst slack max 2.7263", "worst slack max -0.1250")
    assert logic_flow.parse_timing(text, "slow")["setup"] == pytest.approx(-0.125, abs=1e-6)


# Missing or garbled

def test_empty_report_fails():
    with pytest.raises(FlowError):
        logic_flow.parse_timing("", "slow")
    with pytest.raises(FlowError):
        logic_flow.parse_layout("", "")


def test_cut_short_fails():
    text = case("timing_slow.rpt")
    with pytest.raises(FlowError, match="cut short"):
        logic_flow.parse_timing(text[: text.index("worst slack")], "slow")


@pytest.mark.parametrize("old, new", [
    ("2.9685 (MET)", "2.9x85 (MET)"),
    ("worst slack min 0.4533", "worst slack min nan"),
    ("max_capacitance_violations 0", "max_capacitance_violations two"),
    ("max_fanout_violations 0", "max_fanout_violations -1"),
    ("0.4533 (MET)", "-0.4533 (MET)"),
    (" clkload1/Y", " _140_/Y"),
    ("Found 0 partially", "Found 2 partially"),
])
def test_garbled_timing_fails(old, new):
    text = case("timing_slow.rpt")
    assert old in text
    with pytest.raises(FlowError):
        logic_flow.parse_timing(text.replace(old, new, 1), "slow")


@pytest.mark.parametrize("line", ["worst slack max 2.7263", "max_slew_violations 0",
                                  "max_delay/setup group asynchronous", "Found 3 unannotated drivers."])
def test_missing_line_fails(line):
    text = case("timing_slow.rpt")
    assert line in text
    with pytest.raises(FlowError):
        logic_flow.parse_timing(text.replace(line, ""), "slow")


def test_layout_garbled_or_mismatched_fails():
    with pytest.raises(FlowError, match="DRC report"):
        logic_flow.parse_layout(case("layout_three.rpt"), "")
    with pytest.raises(FlowError):
        logic_flow.parse_layout(case("layout.rpt").replace("antenna_violations 0\n", ""), "")
    with pytest.raises(FlowError):
        logic_flow.parse_layout(case("layout.rpt").replace("cells 167", "cells 1.5e2"), "")


def test_library_lists():
    text = "SLOW_LIB_FILES: /kit/a_slow.lib\nFAST_LIB_FILES: /kit/a_fast.lib /kit/b_fast.lib\n"
    lists = logic_flow.parse_make_lists(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    assert lists["FAST_LIB_FILES"] == ["/kit/a_fast.lib", "/kit/b_fast.lib"]
    with pytest.raises(FlowError):
        logic_flow.parse_make_lists("SLOW_LIB_FILES: \n", ("SLOW_LIB_FILES",))
