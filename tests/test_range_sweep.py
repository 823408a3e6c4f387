import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import range_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "range_sweep"
SCRIPT = ROOT / "bench" / "range_sweep.py"


def test_known_corner():
    row = range_sweep.corner_row(CASES, "tt_cold_low")
    assert row["trim"] == 17 and row["zero"] == pytest.approx(15.75) and row["offset"] == pytest.approx(1.25)
    assert row["duty"] == (pytest.approx(48.92), pytest.approx(50.31))
    assert row["skew"] == pytest.approx(5.21)


def test_worst_samples_in_either_order():
    forward = range_sweep.corner_row(CASES, "tt_cold_low")
    backward = range_sweep.corner_row(CASES, "sf_cold_low")
    assert backward["duty"] == forward["duty"] and backward["skew"] == forward["skew"]


def test_zero_beyond_the_bank():
    row = range_sweep.corner_row(CASES, "sf_cold_low")
    assert row["zero"] is None and row["offset"] is None
    assert "| sf_cold_low | 31 | beyond the bank | none | 48.92 to 50.31 | 5.21 |" in range_sweep.table([row])


def test_table_line():
    text = range_sweep.table([range_sweep.corner_row(CASES, "tt_cold_low")])
    assert "| tt_cold_low | 17 | 15.75 | 1.25 | 48.92 to 50.31 | 5.21 |" in text


def test_missing_corner_fails():
    with pytest.raises(range_sweep.SweepError, match="missing"):
        range_sweep.corner_row(CASES, "fs_hot_high")


def test_garbled_log_fails():
    with pytest.raises(range_sweep.SweepError, match="zero-phase codes"):
        range_sweep.corner_row(CASES, "ss_hot_low")


def test_garbled_value_fails():
    with pytest.raises(range_sweep.SweepError, match="not a number"):
        range_sweep.corner_row(CASES, "ff_hot_low")


def test_short_sample_count_fails():
    with pytest.raises(range_sweep.SweepError, match="expected 11"):
        range_sweep.corner_row(CASES, "tt_cold_low", samples=11)


def test_offset_that_disagrees_with_the_codes_fails(tmp_path):
    shutil.copytree(CASES / "tt_cold_low", tmp_path / "tt_cold_low")
    values = tmp_path / "tt_cold_low" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("detector_offset,tt_cold_low,1.25", "detector_offset,tt_cold_low,2.5"))
    with pytest.raises(range_sweep.SweepError, match="not the distance"):
        range_sweep.corner_row(tmp_path, "tt_cold_low")


def test_command_line(tmp_path):
    shutil.copytree(CASES / "tt_cold_low", tmp_path / "tt_cold_low")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "tt_cold_low"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "tt_cold_low | 17" in (tmp_path / "table.md").read_text()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "tt_cold_low", "tt_hot_low"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "tt_hot_low" in done.stderr
    assert "| tt_hot_low | failed:" in (tmp_path / "table.md").read_text()
