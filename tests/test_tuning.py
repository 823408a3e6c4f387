import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(path, rows):
    path.write_text("# band vctrl_v freq_mhz\n" + "".join(f"{band} {vctrl} {freq}\n" for band, vctrl, freq in rows))
    return path


def linear_bands(tmp_path, offsets, gain=2000.0, span=(0.8, 1.3), start=600.0):
    rows = [(band, vctrl, start + offset + gain * (vctrl - span[0]))
            for band, offset in enumerate(offsets) for vctrl in (span[0], 1.05, span[1])]
    return write(tmp_path / "tuning.txt", rows)


def test_figures_of_known_bands(tmp_path):
    # each band tunes 1000 MHz over 0.5 V, so a step of 100 MHz leaves 90% overlap
    table = tuning.read_table(linear_bands(tmp_path, [0, 100, 200]))
    found = tuning.figures(table)
    assert found["f_low_mhz"] == pytest.approx(600)
    assert found["f_high_mhz"] == pytest.approx(1800)
    assert found["overlap_pct"] == pytest.approx(90)
    assert found["gain_max_ghz_per_v"] == pytest.approx(2.0)
    assert found["lock_vctrl_band0_v"] == pytest.approx(0.9)
    assert found["lock_vctrl_band2_v"] == pytest.approx(0.8)


def test_least_overlap_in_either_order(tmp_path):
    narrow_first = tuning.figures(tuning.read_table(linear_bands(tmp_path, [0, 950, 1000])))
    narrow_last = tuning.figures(tuning.read_table(linear_bands(tmp_path, [0, 50, 1000])))
    assert narrow_first["overlap_pct"] == pytest.approx(5)
    assert narrow_last["overlap_pct"] == pytest.approx(5)


def test_gap_between_bands_is_negative_overlap(tmp_path):
    found = tuning.figures(tuning.read_table(linear_bands(tmp_path, [0, 1200], gain=400)))
    assert found["overlap_pct"] == pytest.approx(-500)


def test_gain_is_the_slope_at_800_mhz(tmp_path):
    rows = [(0, 0.8, 700), (0, 1.0, 780), (0, 1.1, 830), (0, 1.3, 900),
            (1, 0.8, 650), (1, 1.0, 760), (1, 1.2, 880), (1, 1.3, 920)]
    found = tuning.figures(tuning.read_table(write(tmp_path / "t.txt", rows)))
    assert found["gain_band0_ghz_per_v"] == pytest.approx(0.5)
    assert found["gain_band1_ghz_per_v"] == pytest.approx(0.6)
    assert found["gain_max_ghz_per_v"] == pytest.approx(0.6)
    assert found["gain_min_ghz_per_v"] == pytest.approx(0.5)
    assert found["lock_vctrl_band0_v"] == pytest.approx(1.04)


def test_no_band_at_800_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.figures(tuning.read_table(linear_bands(tmp_path, [0, 10], gain=100, start=300)))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        tuning.read_table(CASES / "garbled_tuning.txt")


def test_missing_band_fails(tmp_path):
    rows = [(0, 0.8, 600), (0, 1.3, 900), (2, 0.8, 700), (2, 1.3, 1000)]
    with pytest.raises(MeasureError):
        tuning.read_table(write(tmp_path / "t.txt", rows))


def test_script_exits_non_zero_without_table(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "tuning.py"), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
