import os
import subprocess
import sys

import pytest

from tuplatch import measure, pattern, wave
from tuplatch.pattern import Request

VDD = 1.2
STEP_NS = 0.02


def square(time_ns, rises, falls, low=0.0, high=VDD, edge_ns=0.05):
    """A waveform of straight edges, low at start."""
    events = sorted([(when, high) for when in rises] + [(when, low) for when in falls])
    values, level, start = [], low, low
    for now in time_ns:
        value = level
        for when, target in events:
            if when <= now < when + edge_ns:
                value = start + (target - start) * (now - when) / edge_ns
            elif now >= when + edge_ns:
                value, start = target, target
        values.append(value)
        level = values[-1]
    return values


def run(requests, split_v, dout_bits=None, dout_delay_ns=1.0, swap=False, no_se_cycle=None):
    """A synthetic read sequence: CLK at 5 ns edges, SE 3 ns after each edge, a split on the BL side."""
    period, first = pattern.PERIOD_NS, pattern.FIRST_EDGE_NS
    last = max(request.cycle for request in requests) + 2
    time_ns = [n * STEP_NS for n in range(int((first + last * period) / STEP_NS))]
    edges = [first + k * period for k in range(last)]
    clk = square(time_ns, edges, [edge + period / 2 for edge in edges])
    se_rises = [edge + 3.0 for k, edge in enumerate(edges) if k != no_se_cycle]
    se = square(time_ns, se_rises, [edge + period for edge in edges])
    blm, blbm, dout = [VDD] * len(time_ns), [VDD] * len(time_ns), [0.0] * len(time_ns)
    bits = dout_bits or {}
    for request in requests:
        if request.write:
            continue
        edge = first + request.cycle * period
        low = blbm if request.data else blm
        if swap:
            low = blm if request.data else blbm
        depth = split_v[request.cycle] if isinstance(split_v, dict) else split_v
        bit = bits.get(request.cycle, request.data)
        for n, now in enumerate(time_ns):
            if edge + 2.5 <= now < edge + period:
                low[n] = VDD - depth * min(1.0, (now - edge - 2.5) / 0.5)
            if edge + 3.0 + dout_delay_ns <= now < edge + period + 3.0 + dout_delay_ns:
                dout[n] = VDD * bit
    return {"time": [now * 1e-9 for now in time_ns], "clk": clk, "se": se, "dout": dout, "blm": blm, "blbm": blbm}


READS = [Request(2, False, 0, 0, 1), Request(3, False, 1, 0, 0), Request(4, False, 2, 1, 1)]


def figures(signals, requests=READS):
    return measure.checkerboard(signals, requests, VDD, pattern.FIRST_EDGE_NS, pattern.PERIOD_NS)


def test_known_split_and_no_errors():
    result = figures(run(READS, 0.1))
    assert result["errors"] == 0
    assert result["split_min_mv"] == pytest.approx(100.0, abs=1.0)
    assert result["split_max_mv"] == pytest.approx(100.0, abs=1.0)


def test_wrong_bit_counts():
    assert figures(run(READS, 0.1, dout_bits={3: 1}))["errors"] == 1


def test_split_the_wrong_way_is_negative():
    result = figures(run(READS, 0.1, swap=True))
    assert result["split_min_mv"] == pytest.approx(-100.0, abs=1.0)
    assert result["split_max_mv"] == pytest.approx(-100.0, abs=1.0)


@pytest.mark.parametrize("splits", [{2: 0.08, 3: 0.12, 4: 0.15}, {2: 0.15, 3: 0.12, 4: 0.08}])
def test_smallest_split_in_either_order(splits):
    assert figures(run(READS, splits))["split_min_mv"] == pytest.approx(80.0, abs=1.0)


@pytest.mark.parametrize("splits", [{2: 0.08, 3: 0.12, 4: 0.25}, {2: 0.25, 3: 0.12, 4: 0.08}])
def test_largest_split_in_either_order(splits):
    assert figures(run(READS, splits))["split_max_mv"] == pytest.approx(250.0, abs=1.0)


def test_late_dout_is_an_error():
    # valid only 0.1 ns before the edge: misses the 0.3 ns setup the logic is given
    assert figures(run(READS, 0.1, dout_delay_ns=1.9))["errors"] == 3


def test_missing_sense_enable_fails():
    with pytest.raises(wave.MeasureError, match="no sense enable"):
        figures(run(READS, 0.1, no_se_cycle=3))


def test_writes_alone_fail():
    with pytest.raises(wave.MeasureError, match="no read"):
        figures(run([Request(2, True, 0, 0, 1)], 0.1), [Request(2, True, 0, 0, 1)])


def test_calibration_cycles():
    time_ns = [n * STEP_NS for n in range(3000)]
    edges = [5 + 5 * k for k in range(12)]
    signals = {
        "time": [now * 1e-9 for now in time_ns],
        "clk": square(time_ns, edges, [edge + 2.5 for edge in edges]),
        "rst_n": square(time_ns, [11.0], []),
        "ready": square(time_ns, [3.0, 45.3], [4.0]),
    }
    # edges at 15 to 45 ns lie between release and READY, and READY rose after the edge at 45 ns
    assert measure.calibration_cycles(signals, VDD) == 7


def test_calibration_without_ready_fails():
    time_ns = [n * STEP_NS for n in range(1000)]
    signals = {"time": [now * 1e-9 for now in time_ns], "clk": [0.0] * 1000,
               "rst_n": square(time_ns, [11.0], []), "ready": [0.0] * 1000}
    with pytest.raises(wave.MeasureError, match="READY never rises"):
        measure.calibration_cycles(signals, VDD)


def logic_outputs(changes):
    """Clock edges every 5 ns from 5 ns, and outputs that change at the given times (ns, 50 ps edges)."""
    time_ns = [n * STEP_NS for n in range(2500)]
    edges = [5 + 5 * k for k in range(9)]
    signals = {"time": [now * 1e-9 for now in time_ns], "clk": square(time_ns, edges, [edge + 2.5 for edge in edges])}
    for name, (rises, falls) in changes.items():
        signals[name] = square(time_ns, rises, falls)
    return signals


def test_outputs_settled_after_the_rising_edge():
    # trim4 rises 1.2 ns after the edge at 10 ns and falls 1.2 ns after the one at 20 ns, with the clock's edge rate
    signals = logic_outputs({"trim4": ([11.2], [21.2])})
    assert measure.outputs_settled(signals, VDD, ["trim4"]) == pytest.approx(1.2, abs=0.005)


def test_outputs_settled_takes_the_latest_output_in_either_order():
    early_then_late = logic_outputs({"cal": ([5.9], []), "trim5": ([16.3], [])})
    late_then_early = logic_outputs({"cal": ([6.3], []), "trim5": ([15.9], [])})
    for signals in (early_then_late, late_then_early):
        for names in (["cal", "trim5"], ["trim5", "cal"]):
            assert measure.outputs_settled(signals, VDD, names) == pytest.approx(1.3, abs=0.005)


def test_outputs_that_never_change_fail():
    signals = logic_outputs({"trim0": ([], [])})
    with pytest.raises(wave.MeasureError, match="none of trim0 changes"):
        measure.outputs_settled(signals, VDD, ["trim0"])


def test_outputs_without_a_clock_fail():
    signals = logic_outputs({"trim0": ([6.0], [])})
    signals["clk"] = [0.0] * len(signals["time"])
    with pytest.raises(wave.MeasureError, match="clock never rises"):
        measure.outputs_settled(signals, VDD, ["trim0"])


def write_table(path, signals):
    names = list(signals)
    with open(path, "w") as table:
        table.write(" ".join(["time" if name == "time" else f"v({name})" for name in names]) + "\n")
        for row in zip(*signals.values()):
            table.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_table_round_trip(tmp_path):
    signals = run(READS, 0.1)
    write_table(tmp_path / "t.dat", signals)
    read_back = wave.read(tmp_path / "t.dat", ["v(clk)", "v(dout)"])
    assert read_back["v(dout)"] == pytest.approx(signals["dout"], abs=1e-6)


def test_table_missing_column(tmp_path):
    write_table(tmp_path / "t.dat", run(READS, 0.1))
    with pytest.raises(wave.MeasureError, match="no column v\\(ready\\)"):
        wave.read(tmp_path / "t.dat", ["v(ready)"])


def test_table_garbled(tmp_path):
    write_table(tmp_path / "t.dat", run(READS, 0.1))
    lines = (tmp_path / "t.dat").read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "t.dat").write_text("\n".join(lines))
    with pytest.raises(wave.MeasureError, match="not a number"):
        wave.read(tmp_path / "t.dat", ["v(clk)"])


def test_table_absent(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.read(tmp_path / "none.dat", ["v(clk)"])



def run_post(folder, bench):
    """Run the post-processing of one bench on the files in folder, as the sign-off does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "-m", "tuplatch.post", bench], cwd=root, env=environment,
                          capture_output=True, text=True)

def test_post_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "checkerboard.dat").write_text("time v(clk)\n0 0\n1e-9 nan\n2e-9 1\n")
    done = run_post(tmp_path, "checkerboard")
    assert done.returncode == 1
    assert "error:" in done.stderr


def test_post_fails_on_a_garbled_split(tmp_path):
    # every column is there, but one BLM value is not a number, so no split may be printed
    lines = ["time clk se dout blm blbm"] + [f"{n}e-10 0 0 0 1.2 1.2" for n in range(1, 6)]
    lines[3] = "3e-10 0 0 0 1.2x 1.2"
    (tmp_path / "checkerboard.dat").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path, "checkerboard")
    assert done.returncode == 1
    assert "not a number" in done.stderr
    assert "split_max_mv" not in done.stdout


def test_stimulus_matches_requests():
    requests = pattern.calibration_noise() + pattern.checkerboard()
    lines = pattern.stimulus_lines(requests)[1:]
    # the line that sets up cycle c is at the edge before it plus the input delay
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)
    first_write = pattern.checkerboard()[0]
    line = lines[first_write.cycle + 1].split()
    assert float(line[0]) == pytest.approx((pattern.edge_ns(first_write.cycle - 1) + pattern.INPUT_DELAY_NS) * 1e-9)
    assert line[1:] == ["1s", "0s", "0s", "0s", "0s", "0s", "0s", "1s", "0s"]
    reads = [request for request in requests if not request.write]
    assert len(reads) == 64 and len({(request.row, request.column) for request in reads}) == 64
    assert all(request.data == (request.row + request.column) % 2 for request in reads)


def test_initial_state_is_the_complement():
    lines = pattern.initial_conditions(pattern.checkerboard())
    assert len(lines) == 65
    assert ".ic v(xtop.xarray.xc_0_1.q)=0 v(xtop.xarray.xc_0_1.qb)={vdd}" in lines


def test_late_calibration_post_needs_every_output(tmp_path):
    lines = ["time clk rst_n ready cal cs0 trim0 trim1 trim2 trim3 trim4 trim5"]
    lines += [f"{n}e-10 0 0 0 0 0 0 0 0 0 0 0" for n in range(1, 6)]
    (tmp_path / "calibration.dat").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path, "calibration_late")
    assert done.returncode == 1
    assert "no column trimh" in done.stderr
