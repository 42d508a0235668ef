import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tuplatch import cpu_report

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cpu_time.sh"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_tally_sums_runs_by_bench_and_keeps_faults_apart(tmp_path):
    write(tmp_path / "spec/residual_offset/tt_sample_1/run.log", "offset_mv = 1.2\n\ncpu_s = 12.50\n")
    write(tmp_path / "spec/residual_offset/ff_hot_sample_2/run.log", "cpu_s = 7.50\n")
    write(tmp_path / "spec/logic_bench/tt/command.log", "failures = 0\ncpu_s = 0.25\n")
    write(tmp_path / "faults/pass_gate_long/run/spec/model_agreement/tt/command.log", "cpu_s = 3\n")
    seconds, runs = cpu_report.tally([tmp_path])
    assert seconds[("rows", "residual_offset")] == pytest.approx(20.0)
    assert runs[("rows", "residual_offset")] == 2
    assert seconds[("rows", "logic_bench")] == pytest.approx(0.25)
    assert seconds[("faults", "model_agreement")] == pytest.approx(3.0)
    assert ("rows", "model_agreement") not in seconds


def test_last_figure_of_a_run_counts(tmp_path):
    write(tmp_path / "spec/checkerboard/tt/run.log", "cpu_s = 1.00\nmore work\ncpu_s = 4.00\n")
    seconds, _ = cpu_report.tally([tmp_path])
    assert seconds[("rows", "checkerboard")] == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(5.0, 9.0), (9.0, 5.0)])
def test_table_lists_the_larger_bench_first_in_either_order(tmp_path, first, second):
    write(tmp_path / "spec/alpha/tt/run.log", f"cpu_s = {first}\n")
    write(tmp_path / "spec/beta/tt/run.log", f"cpu_s = {second}\n")
    lines = cpu_report.table(*cpu_report.tally([tmp_path])).splitlines()
    larger = "alpha" if first > second else "beta"
    assert lines[1].split()[1] == larger
    assert lines[-1].split()[-1] == "14.0"


@pytest.mark.parametrize("text", ["offset_mv = 1.2\n", "cpu_s = fast\n", "cpu_s =\n"])
def test_a_run_without_a_readable_figure_fails(tmp_path, text):
    write(tmp_path / "spec/sense_delay/tt/run.log", text)
    with pytest.raises(cpu_report.ReportError, match="no cpu_s"):
        cpu_report.tally([tmp_path])


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="no such folder"):
        cpu_report.tally([tmp_path / "absent"])
    with pytest.raises(cpu_report.ReportError, match="no run logs"):
        cpu_report.tally([tmp_path])


def test_main_fails_on_a_garbled_run(tmp_path, capsys):
    write(tmp_path / "spec/trim_range/tt/run.log", "cpu_s = 1e3\n")
    assert cpu_report.main([str(tmp_path)]) == 1
    assert "no cpu_s" in capsys.readouterr().err


# The script finds its ancestor by name; a copy of the interpreter under another name stands in for ngspice.
BURN = """
import os, subprocess, sys, time
start = time.process_time()
while time.process_time() - start < 1.0:
    pass
sys.stdout.write(subprocess.run(["sh", sys.argv[1]], capture_output=True, text=True, env=dict(os.environ)).stdout)
"""


def test_script_prints_the_cpu_time_of_its_ancestor(tmp_path):
    burner = tmp_path / "burner"
    burner.symlink_to(sys.executable)
    result = subprocess.run([str(burner), "-c", BURN, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "CPU_TIME_PROCESS": "burner"}, timeout=60)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("cpu_s =")]
    assert len(values) == 1
    assert 0.9 <= values[0] <= 1.5


def test_script_fails_without_the_ancestor():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "CPU_TIME_PROCESS": "no_such_process"}, timeout=60)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout


def test_own_cpu_counts_a_waited_child():
    before = cpu_report.own_cpu_s()
    subprocess.run([sys.executable, "-c", BURN.split("sys.stdout")[0]], check=True, timeout=60)
    grown = cpu_report.own_cpu_s() - before
    assert 0.9 <= grown <= 1.6


def configured_decks():
    """Every deck that a [[bench]] of a sign-off configuration names."""
    decks = set()
    for config in (ROOT / "signoff").rglob("*.toml"):
        decks.update(re.findall(r'^deck = "([^"]+)"', config.read_text(), re.MULTILINE))
    return sorted(decks)


def prints_cpu_time(deck, seen=None):
    """A deck prints cpu_s if it or a file that it includes runs benches/cpu_time.sh."""
    seen = seen or set()
    text = (ROOT / deck).read_text()
    if "shell sh $ROOT/benches/cpu_time.sh" in text:
        return True
    seen.add(deck)
    included = re.findall(r"^\.include \$ROOT/(\S+)", text, re.MULTILINE)
    return any(prints_cpu_time(name, seen) for name in included if name not in seen and name.startswith("benches/"))


def test_every_configured_deck_prints_its_cpu_time():
    decks = configured_decks()
    assert len(decks) > 10
    missing = [deck for deck in decks if not prints_cpu_time(deck)]
    assert missing == []


def test_a_deck_without_the_line_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    write(tmp_path / "benches/plain.sp", "title\n.control\nrun\n.endc\n.end\n")
    write(tmp_path / "benches/outer.sp", "title\n.include $ROOT/benches/inner.inc\n.end\n")
    write(tmp_path / "benches/inner.inc", ".control\nshell sh $ROOT/benches/cpu_time.sh\n.endc\n")
    assert not prints_cpu_time("benches/plain.sp")
    assert prints_cpu_time("benches/outer.sp")
