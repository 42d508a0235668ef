"""The logic runner's report parsing, the runner on the benches, and the read path model's sense delay bench."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tuplatch import icarus, logic

ROOT = Path(__file__).resolve().parents[1]

# Fixed parameters for the model's tests, so that they do not move with the generated corner files
PARAMS_TEXT = """\
vdd_v         1.2
t_wl_ns       0.12
t_se_ns       0.75
i_cell_ua     30
c_bl_ff       20
v_os_mv       0.4
lsb_pos_mv    1.3
lsb_neg_mv    1.4
t0_one_ns     0.19
tau_one_ns    0.055
t0_zero_ns    0.12
tau_zero_ns   0.01
t0_code_one_ns 0.0005
t0_code_zero_ns 0.0002
v_swing_mv    1200
v_floor_mv    0.001
"""
MODEL_SOURCES = [str(ROOT / "model" / "tuplatch_model.sv"), str(ROOT / "model" / "tb_sense_delay.sv")]

BENCH_REPORT = """\
FAIL at 42.700 ns: draw 0: offset -10.5150 mV gave TRIM 000000, expected 100111
checks = 6891
failures = 3
tb_logic.sv:346: $finish called at 11763500 (1ps)
"""


def test_report_figures():
    assert logic.parse_report(BENCH_REPORT, ["failures", "checks"]) == {"failures": 3, "checks": 6891}
    reset = "unknown_outputs = 2\nchecks = 17\n"
    assert logic.parse_report(reset, ["unknown_outputs", "checks"]) == {"unknown_outputs": 2, "checks": 17}


@pytest.mark.parametrize("text", [
    "checks = 6891\n",
    "failures = 0\n",
    "",
])
def test_report_missing_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_report(text, ["failures", "checks"])


@pytest.mark.parametrize("text", [
    "checks = 6891\nfailures = none\n",
    "checks = 6891\nfailures=0\n",
    "checks = 6891\nfailures = -1\n",
    "checks = 6891\nfailures = 0 of 12\n",
    "checks = 68.5\nfailures = 0\n",
])
def test_report_garbled_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_report(text, ["failures", "checks"])


def test_report_repeated_line_fails():
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.parse_report("checks = 5\nfailures = 0\nfailures = 0\n", ["failures", "checks"])


def test_report_without_checks_fails():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.parse_report("checks = 0\nfailures = 0\n", ["failures", "checks"])


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None)
    assert logic.main(["reset"]) == 1
    assert "not found" in capsys.readouterr().err


def runner(kind, work, *extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, "-m", "tuplatch.logic", kind, *extra], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_logic_bench_passes(tmp_path):
    result = runner("bench", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = logic.parse_report(result.stdout, ["failures", "checks"])
    assert figures["failures"] == 0
    assert figures["checks"] > 1000


def test_reset_bench_passes(tmp_path):
    result = runner("reset", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = logic.parse_report(result.stdout, ["unknown_outputs", "checks"])
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 1000


def test_missing_parameter_file_fails(tmp_path):
    result = runner("bench", tmp_path, "--params", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


# Read path model: parameter file and sense delay bench

def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def sense_delay(work, params, cases):
    image = work / "sense_delay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *MODEL_SOURCES], check=True, capture_output=True)
    (work / "cases.txt").write_text(cases)
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+cases={work / 'cases.txt'}"],
                          capture_output=True, text=True, timeout=120)


def expected_case(p, code, v_in):
    v_trim = -code * p["lsb_pos_mv"] if code > 0 else -code * p["lsb_neg_mv"]
    v_eff = v_in - p["v_os_mv"] + v_trim
    decision = int(v_eff > 0)
    if decision:
        t0, t0_code, tau = p["t0_one_ns"], p["t0_code_one_ns"], p["tau_one_ns"]
    else:
        t0, t0_code, tau = p["t0_zero_ns"], p["t0_code_zero_ns"], p["tau_zero_ns"]
    delay = t0 + t0_code * abs(code) + tau * math.log(p["v_swing_mv"] / max(abs(v_eff), p["v_floor_mv"]))
    return decision, delay


def parse_cases(text):
    cases = []
    for line in text.splitlines():
        if line.startswith("case "):
            fields = dict(field.split("=") for field in line.split()[1:])
            cases.append((int(fields["code"]), float(fields["v_in_mv"]), int(fields["decision"]),
                          float(fields["delay_ns"])))
    return cases


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# model test\n" + PARAMS_TEXT)
    return path


def test_sense_delay_follows_the_equations(tmp_path, params):
    p = read_parameters(params)
    inputs = [(0, 80.0), (0, -80.0), (31, 0.0), (-31, 0.0), (5, 0.4 + 5 * 1.3 + 0.01), (5, 0.4 + 5 * 1.3 - 0.01),
              (-5, 0.4 - 5 * 1.4 + 0.5), (-5, 0.4 - 5 * 1.4 - 0.5), (0, 0.4 + 1e-5), (12, 2.0)]
    result = sense_delay(tmp_path, params, "".join(f"{code} {v_in}\n" for code, v_in in inputs))
    assert result.returncode == 0, result.stdout + result.stderr
    cases = parse_cases(result.stdout)
    assert f"cases = {len(inputs)}" in result.stdout.splitlines()
    assert len(cases) == len(inputs)
    for (code, v_in), (printed_code, printed_v_in, decision, delay) in zip(inputs, cases):
        expected_decision, expected_delay = expected_case(p, code, v_in)
        assert (printed_code, decision) == (code, expected_decision)
        assert printed_v_in == pytest.approx(v_in, abs=1e-6)
        # delays land on the 1 ps grid of the simulation
        assert delay == pytest.approx(expected_delay, abs=0.0011), (code, v_in)


def test_positive_code_raises_the_trip_point(tmp_path, params):
    result = sense_delay(tmp_path, params, "10 10\n-10 -10\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert [case[2] for case in parse_cases(result.stdout)] == [0, 1]


@pytest.mark.parametrize("cases", ["", "0\n", "0 1 2\n", "1.5 10\n", "32 10\n", "0 ten\n"])
def test_sense_delay_rejects_bad_cases(tmp_path, params, cases):
    result = sense_delay(tmp_path, params, cases)
    assert result.returncode != 0
    assert "cases = " not in result.stdout


@pytest.mark.parametrize("change", [
    ("t0_one_ns     0.19", "t0_one_ns     0.19x"),
    ("t0_one_ns     0.19", "t0_one_ns"),
    ("t0_one_ns     0.19", "t0_one_ns     0.19 0.2"),
    ("t0_one_ns     0.19", "t0_one_ns     0.19\nt0_one_ns     0.19"),
    ("t0_one_ns     0.19", "t0_one_nss    0.19"),
    ("t0_one_ns     0.19", ""),
    ("v_floor_mv    0.001", "v_floor_mv    0"),
])
def test_model_rejects_bad_parameter_files(tmp_path, change):
    text = PARAMS_TEXT
    assert change[0] in text
    params = tmp_path / "bad.txt"
    params.write_text(text.replace(change[0], change[1]))
    result = sense_delay(tmp_path, params, "0 10\n")
    assert result.returncode != 0
    assert "cases = " not in result.stdout


def test_model_without_parameter_file_fails(tmp_path):
    result = sense_delay(tmp_path, tmp_path / "absent.txt", "0 10\n")
    assert result.returncode != 0


def test_model_dips_a_held_one(tmp_path):
    # a 1 after a 1: DOUT falls as SE pulls it low, then rises with the new decision
    params = tmp_path / "params.txt"
    params.write_text(PARAMS_TEXT)
    image = tmp_path / "dip.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "tuplatch_model.sv"),
                    str(ROOT / "tests" / "cases" / "model" / "tb_dip.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True,
                            timeout=60, check=True)
    edges = [(line.split()[1], float(line.split()[3])) for line in result.stdout.splitlines()
             if line.startswith("dout ")]
    p = read_parameters(params)
    rise = p["t0_one_ns"] + p["tau_one_ns"] * math.log(p["v_swing_mv"] / (80.0 - p["v_os_mv"]))
    low = p["t0_zero_ns"]
    # SE rises at 1 ns and at 5 ns
    assert [value for value, _ in edges] == ["0", "1", "0", "1"]
    assert edges[1][1] == pytest.approx(1 + rise, abs=0.002)
    assert edges[2][1] == pytest.approx(5 + low, abs=0.002)
    assert edges[3][1] == pytest.approx(5 + rise, abs=0.002)
