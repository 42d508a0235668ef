"""Input readers of the datasheet's plot scripts, and the search of the trim transfer deck."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "plots")
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

import plot_delay  # noqa: E402
import plot_residual  # noqa: E402
import plot_trim  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def written(tmp_path, text, name="input.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# delay cases

def test_delay_cases_are_read_and_other_lines_left_alone():
    cases = plot_delay.read_cases(case("delay_transistors.txt"))
    assert cases == [(0, 80.0, 1, 0.412), (0, -80.0, 0, 0.398), (-3, 20.5, 1, 0.655), (-3, -20.5, 0, 0.641),
                     (-3, 10.0, 1, plot_delay.NO_SWITCH)]
    assert cases[2].code == -3 and cases[3].decision == 0
    assert plot_delay.unswitched([("tt", cases, cases[:2])]) == 1


@pytest.mark.parametrize("line", [
    "case code=0 v_in_mv=80 decision=1",
    "case code=0 v_in_mv=80 decision=1 delay_ns=",
    "case code=0 v_in_mv=80 decision=1 delay_ns=fast",
    "case code=0.5 v_in_mv=80 decision=1 delay_ns=0.4",
    "case code=0 v_in_mv=80 decision=2 delay_ns=0.4",
    "case code=0 v_in_mv=80 decision=1 delay_ns=nan",
    "case code=0 v_in_mv=80 decision=1 delay_ns=-0.4",
    "case code=0 code=0 decision=1 delay_ns=0.4",
    "case code=0 v_in_mv=80 decision=1 delay_ns=0.4 load_ff=10",
])
def test_a_garbled_case_line_fails(tmp_path, line):
    path = written(tmp_path, f"case code=1 v_in_mv=40 decision=1 delay_ns=0.5\n{line}\n")
    with pytest.raises(ValueError, match=":2:"):
        plot_delay.read_cases(path)


def test_delay_file_without_cases_fails(tmp_path):
    with pytest.raises(ValueError, match="no case lines"):
        plot_delay.read_cases(written(tmp_path, ""))
    with pytest.raises(ValueError, match="no case lines"):
        plot_delay.read_cases(written(tmp_path, "trip_p00_mv = 0.35\n"))


def test_missing_delay_file_fails(tmp_path):
    with pytest.raises(ValueError, match="nofile"):
        plot_delay.read_cases(str(tmp_path / "nofile.txt"))


def test_delay_pairs():
    assert plot_delay.parse_pair("ss_cold=a.txt,b.txt") == ("ss_cold", "a.txt", "b.txt")
    for text in ("ss_cold=a.txt", "a.txt,b.txt", "=a.txt,b.txt", "tt=a.txt,", "tt=a,b,c"):
        with pytest.raises(ValueError):
            plot_delay.parse_pair(text)


# residual offsets

def test_residuals_are_read():
    draws = plot_residual.read_residuals(case("residual.csv"))
    assert [draw.draw for draw in draws] == [0, 1, 2, 3]
    assert draws[0] == (0, 7.25, -4, -0.75)
    assert draws[2].code == -1 and draws[2].residual_mv == 1.1
    assert plot_residual.worst(draws) == 1.1


def test_worst_residual_is_the_largest_magnitude_in_either_order():
    draws = [plot_residual.Draw(0, 1.0, 0, 0.5), plot_residual.Draw(1, 3.0, -1, -2.0)]
    assert plot_residual.worst(draws) == 2.0
    assert plot_residual.worst(draws[::-1]) == 2.0


@pytest.mark.parametrize("header, row", [
    ("draw,offset_mv,code", "4,1.0,0"),
    ("draw,offset_mv,residual_mv,code", "4,1.0,0.2,0"),
    ("draw,offset_mv,code,residual_mv", "4,1.0,0"),
    ("draw,offset_mv,code,residual_mv", "4,1.0,0,0.2,9"),
    ("draw,offset_mv,code,residual_mv", "4,1.0,zero,0.2"),
    ("draw,offset_mv,code,residual_mv", "4,1.0,0,inf"),
    ("draw,offset_mv,code,residual_mv", "4,1.0,32,0.2"),
    ("draw,offset_mv,code,residual_mv", "0,1.0,0,0.2"),
])
def test_a_garbled_residual_file_fails(tmp_path, header, row):
    path = written(tmp_path, f"{header}\n0,2.0,-1,0.1\n{row}\n", "residual.csv")
    with pytest.raises(ValueError):
        plot_residual.read_residuals(path)


def test_empty_residual_file_fails(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        plot_residual.read_residuals(written(tmp_path, "", "residual.csv"))
    with pytest.raises(ValueError, match="no draws"):
        plot_residual.read_residuals(written(tmp_path, "draw,offset_mv,code,residual_mv\n", "residual.csv"))


def test_residual_limits_come_from_the_specification():
    assert plot_residual.read_limits() == (5.0, 3.0)


def test_limits_file_without_the_rows_fails(tmp_path):
    path = written(tmp_path, 'kit = "nokit"\n[[spec]]\nname = "residual_offset"\nmax = 5.0\n', "limits.toml")
    with pytest.raises(ValueError, match="residual_offset_stretch"):
        plot_residual.read_limits(path)


def test_residual_pairs():
    assert plot_residual.parse_pair("ff_hot=runs/ff.csv") == ("ff_hot", "runs/ff.csv")
    for text in ("ff_hot", "=a.csv", "ff_hot="):
        with pytest.raises(ValueError):
            plot_residual.parse_pair(text)


def test_scripts_exit_non_zero_on_a_missing_input(tmp_path):
    missing = str(tmp_path / "missing")
    for script, arguments in (("plot_delay.py", ["--title", "t", f"tt={missing},{missing}"]),
                              ("plot_residual.py", ["--title", "t", f"tt={missing}"]),
                              ("plot_trim.py", [missing])):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "plots", script)] + arguments +
                                [str(tmp_path / "out.png")], capture_output=True, text=True)
        assert result.returncode != 0
        assert "missing" in result.stderr
        assert not (tmp_path / "out.png").exists()


# trim transfer

def transfer_log(trip):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{plot_trim.trip_name(code)} = {trip(code)}" for code in plot_trim.CODES]
    lines += ["lsb_pos_mv = 2", "lsb_neg_mv = 1.5", "dnl_max_lsb = 0.1", "monotonic = 1"]
    return "\n".join(lines) + "\n"


def test_trip_names_carry_no_minus_sign():
    assert plot_trim.trip_name(-5) == "trip_m05_mv"
    assert plot_trim.trip_name(0) == "trip_p00_mv"
    assert plot_trim.trip_name(31) == "trip_p31_mv"


def test_trim_transfer_is_read_and_fitted(tmp_path):
    path = written(tmp_path, transfer_log(lambda code: 0.5 + (2.0 if code > 0 else 1.5) * code))
    trips, summary = plot_trim.transfer(plot_trim.read_figures([path]))
    assert trips[-31] == 0.5 - 46.5 and trips[0] == 0.5 and trips[31] == 62.5
    assert summary == {"lsb_pos_mv": 2.0, "lsb_neg_mv": 1.5, "dnl_max_lsb": 0.1, "monotonic": 1.0}
    slope, intercept = plot_trim.fit(list(range(0, 32)), [trips[code] for code in range(0, 32)])
    assert slope == pytest.approx(2.0) and intercept == pytest.approx(0.5)
    slope, intercept = plot_trim.fit(list(range(-31, 1)), [trips[code] for code in range(-31, 1)])
    assert slope == pytest.approx(1.5) and intercept == pytest.approx(0.5)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("trip_m07_mv", "trip_m7_mv"),
    lambda text: text.replace("trip_p12_mv = 24.5", "trip_p12_mv = 24.5.1"),
    lambda text: text.replace("trip_p12_mv = 24.5", "trip_p12_mv = nan"),
    lambda text: text.replace("monotonic = 1\n", ""),
    lambda text: text + "trip_p03_mv = 7.5\n",
    lambda text: "",
])
def test_a_garbled_or_incomplete_trim_log_fails(tmp_path, change):
    path = written(tmp_path, change(transfer_log(lambda code: 0.5 + 2.0 * code)))
    with pytest.raises(ValueError):
        plot_trim.transfer(plot_trim.read_figures([path]))


def test_trim_title_needs_a_run_folder(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss_cold, 1.08 V, -40 C\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench trim_transfer\n* sense_amp, extracted by Magic\n")
    log = str(tmp_path / "run.log")
    title = plot_trim.run_title(log)
    assert title == "trim_transfer at ss_cold, 1.08 V, -40 C, sense amplifier extracted by Magic"
    (tmp_path / "cells.spice").write_text("* The cells of bench trim_transfer\n* sense_amp\n")
    assert plot_trim.run_title(log).endswith("sense amplifier schematic")
    (tmp_path / "cells.spice").write_text("* The cells of bench trim_transfer\n")
    with pytest.raises(ValueError):
        plot_trim.run_title(log)


def search(tmp_path, trip_expression):
    """The deck's search and figures, run by ngspice on an ideal comparator in place of the amplifier."""
    with open(os.path.join(ROOT, "benches", "trim_transfer.sp")) as deck:
        control = deck.read().split(".control", 1)[1]
    comparator = (
        "ideal comparator\n"
        ".param vdd=1.2 dv=0 code=0\n"
        f".param tripmv={{{trip_expression}}}\n"
        ".param out={dv*1000 > tripmv ? vdd : 0}\n"
        "VO dout 0 {out}\n"
        "RO dout 0 1k\n"
        ".csparam vddc={vdd}\n"
        ".save v(dout)\n"
        ".control" + control)
    path = tmp_path / "comparator.sp"
    path.write_text(comparator)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return plot_trim.read_figures([written(tmp_path, result.stdout, "run.log")])


def test_deck_search_finds_known_trips(tmp_path):
    figures = search(tmp_path, "0.3 + (code < 0 ? 1.6 : 2.2) * code")
    trips, summary = plot_trim.transfer(figures)
    for code in plot_trim.CODES:
        assert trips[code] == pytest.approx(0.3 + (1.6 if code < 0 else 2.2) * code, abs=0.125)
    assert summary["lsb_pos_mv"] == pytest.approx(2.2, abs=0.01)
    assert summary["lsb_neg_mv"] == pytest.approx(1.6, abs=0.01)
    assert summary["dnl_max_lsb"] < 0.2
    assert summary["monotonic"] == 1


def test_deck_search_reports_a_step_back(tmp_path):
    figures = search(tmp_path, "0.3 + 2 * code + (code == -9 ? 6 : 0)")
    trips, summary = plot_trim.transfer(figures)
    assert trips[-9] == pytest.approx(-11.7, abs=0.125)
    assert trips[-8] == pytest.approx(-15.7, abs=0.125)
    assert summary["dnl_max_lsb"] == pytest.approx(3.0, abs=0.2)
    assert summary["monotonic"] == 0
    assert float(figures["wide_searches"]) >= 1


def test_deck_search_stops_outside_its_range(tmp_path):
    with pytest.raises(AssertionError, match="outside"):
        search(tmp_path, "130 + 2 * code")
