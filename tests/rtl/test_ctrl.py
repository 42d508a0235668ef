"""Runs the Icarus testbench of tuplatch_ctrl, on the design and on broken copies of it."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "rtl" / "tuplatch_ctrl.sv"
WRAPPER = ROOT / "rtl" / "tuplatch_ctrl_cosim.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_ctrl.sv"


def run_bench(design: Path, work: Path) -> subprocess.CompletedProcess:
    image = work / "tb_ctrl.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_ctrl", "-o", str(image), str(design), str(BENCH)],
        check=True,
        capture_output=True,
        text=True,
    )
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)


def figure(output: str, name: str) -> int:
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert match, f"{name} not printed"
    return int(match.group(1))


def test_make_target_passes():
    result = subprocess.run(["make", "-s", "test-rtl"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "unknown_outputs") == 0
    assert re.search(r"^rtl: [1-9]\d* passed, 0 failed$", result.stdout, re.MULTILINE)


def test_cosim_image_builds():
    result = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "rtl" / "tuplatch_ctrl.vvp").is_file()


def test_wrapper_vectors_cover_every_port():
    text = WRAPPER.read_text()
    assert "input  logic [10:0] in" in text
    assert "output logic [31:0] out" in text
    inputs = sorted(int(bit) for bit in re.findall(r"\(in\[(\d+)(?::\d+)?\]\)", text))
    assert inputs[0] == 0 and inputs[-1] == 10


# Each entry breaks a copy in one way that a designer could slip into, and the bench must fail on it.
MUTANTS = {
    "keep_on_sign_change": ("(dout == trim[5])", "(dout != trim[5])"),
    "sign_inverted": ("trim  <= {dout, 5'b10000};", "trim  <= {!dout, 5'b10000};"),
    "writes_before_ready": (
        "cs      <= last_decision ? 4'd0 : 4'b0001;\n            wr_en   <= 1'b0;",
        "cs      <= last_decision ? 4'd0 : 4'b0001;\n            wr_en   <= we;",
    ),
    "row_decode_off_by_one": ("row     <= 16'd1 << a_row;", "row     <= 16'd2 << a_row;"),
    "q_on_every_edge": ("else if (reading)\n            q <= dout;", "else\n            q <= dout;"),
    "reset_leaves_trim": ("            trim  <= 6'd0;\n", ""),
    "half_step_never": ("trim_half <= cal && (probe == 5'd0 || !probe[0]);", "trim_half <= 1'b0;"),
    "half_step_through_ready": ("trim_half <= cal && (probe == 5'd0 || !probe[0]);", "trim_half <= cal;"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_fails_on_broken_copy(name, tmp_path):
    original, broken = MUTANTS[name]
    source = DESIGN.read_text()
    assert source.count(original) == 1, f"mutant {name} no longer applies"
    copy = tmp_path / "tuplatch_ctrl.sv"
    copy.write_text(source.replace(original, broken))
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0, result.stdout
