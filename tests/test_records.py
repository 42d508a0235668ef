"""The calibration record's parsing and summary, and a short run of it on the model."""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from tuplatch import records

ROOT = Path(__file__).resolve().parents[1]

# Fixed model parameters, so that the test does not move with the generated corner files
PARAMS = {"vdd_v": 1.2, "t_wl_ns": 0.12, "t_se_ns": 0.75, "i_cell_ua": 30, "c_bl_ff": 20, "v_os_mv": 0.0,
          "lsb_pos_mv": 1.3, "lsb_neg_mv": 1.4, "t0_one_ns": 0.19, "tau_one_ns": 0.055, "t0_zero_ns": 0.12,
          "tau_zero_ns": 0.0, "t0_code_one_ns": 0.0005,
          "t0_code_zero_ns": 0.0002, "v_swing_mv": 1200, "v_floor_mv": 0.001}

TEXT = """\
record draw=0 offset_mv=4.406000 code=-3 residual_mv=0.356000
record draw=1 offset_mv=-45.000000 code=31 residual_mv=3.150000
record draw=2 offset_mv=47.500000 code=-31 residual_mv=5.650000
draws = 3
tb_records.sv:72: $finish called at 120002700 (1ps)
"""


def test_records_parse():
    assert records.parse_records(TEXT, 3) == [
        (0, 4.406, -3, 0.356), (1, -45.0, 31, 3.15), (2, 47.5, -31, 5.65)]


def test_summary_counts_and_worst():
    figures = records.summary(records.parse_records(TEXT, 3))
    assert figures == {"draws": 3, "residual_max_mv": 5.65, "residual_above_5mv": 1, "residual_above_3mv": 2,
                       "codes_at_plus31": 1, "codes_at_minus31": 1}


def test_summary_worst_in_either_order():
    rows = [(0, 1.0, 2, 0.5), (1, -1.0, -4, 1.25)]
    assert records.summary(rows)["residual_max_mv"] == 1.25
    assert records.summary(rows[::-1])["residual_max_mv"] == 1.25


@pytest.mark.parametrize("text", [
    TEXT.replace("record draw=1 offset_mv=-45.000000 code=31 residual_mv=3.150000\n", ""),
    TEXT.replace("draw=2", "draw=1"),
    TEXT.replace("code=31", "code=+31x"),
    TEXT.replace("residual_mv=0.356000", "residual_mv=nan"),
    TEXT.replace("draws = 3", "draws = 4"),
    TEXT.replace("draws = 3\n", ""),
    TEXT + "draws = 3\n",
])
def test_bad_record_text_fails(text):
    with pytest.raises(records.RecordError):
        records.parse_records(text, 3)


def test_empty_summary_fails():
    with pytest.raises(records.RecordError):
        records.summary([])


def test_short_run_writes_the_table(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(f"{key} {value}\n" for key, value in PARAMS.items()))
    result = subprocess.run([sys.executable, "-m", "tuplatch.records", str(params), str(tmp_path),
                             "--draws", "60", "--sigma", "8", "--seed", "4"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "draws = 60" in result.stdout.splitlines()
    with open(tmp_path / "records.csv") as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 60
    for row in rows:
        lsb = PARAMS["lsb_pos_mv"] if int(row["code"]) > 0 else PARAMS["lsb_neg_mv"]
        assert float(row["residual_mv"]) <= lsb + 1e-6
        # a positive code cancels a negative offset
        if abs(float(row["offset_mv"])) > lsb:
            assert (int(row["code"]) > 0) == (float(row["offset_mv"]) < 0)


def test_missing_parameter_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tuplatch.records", str(tmp_path / "absent.txt"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "records.csv").exists()
