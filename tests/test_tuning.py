import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GRID = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]


def write(path, rows):
    path.write_text("# band vctrl_v freq_mhz\n" + "".join(f"{band} {vctrl} {freq}\n" for band, vctrl, freq in rows))
    return path


def settling_run(path, changes, switch=150e-9, stop=1.15e-6, steps=60, vreg=(1.0, 1.0)):
    """A sine of the differential output whose frequency steps to each (time, MHz) of changes, at the given time
    points a cycle of the fastest, with vreg moving linearly between its two values and the band select rising at
    the switch, as wrdata writes them."""
    fastest = max(mhz for _, mhz in changes) * 1e6
    time = np.arange(0, stop, 1 / (steps * fastest))
    time = np.append(time, stop)
    starts = np.array([start for start, _ in changes])
    frequency = np.array([mhz for _, mhz in changes])[np.searchsorted(starts, time, side="right") - 1] * 1e6
    phase = np.concatenate(([0], np.cumsum(2 * np.pi * frequency[:-1] * np.diff(time))))
    level = np.interp(time, [0, stop], vreg)
    select = np.where(time >= switch, 1.8, 0.0)
    path.write_text("".join(f" {t:.9e} {np.sin(angle):.6f} {t:.9e} {v:.5f} {t:.9e} {b:.3f}\n"
                            for t, angle, v, b in zip(time, phase - np.pi / 2, level, select)))
    return path


def linear_bands(tmp_path, offsets, gain=2000.0, start=600.0):
    rows = [(band, vctrl, start + offset + gain * (vctrl - GRID[0])) for band, offset in enumerate(offsets) for vctrl in GRID]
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
            (1, 0.8, 650), (1, 1.0, 760), (1, 1.1, 820), (1, 1.3, 920)]
    found = tuning.figures(tuning.read_table(write(tmp_path / "t.txt", rows)))
    assert found["gain_band0_ghz_per_v"] == pytest.approx(0.5)
    assert found["gain_band1_ghz_per_v"] == pytest.approx(0.6)
    assert found["gain_max_ghz_per_v"] == pytest.approx(0.6)
    assert found["gain_min_ghz_per_v"] == pytest.approx(0.5)
    assert found["lock_vctrl_band0_v"] == pytest.approx(1.04)
    assert found["lock_vctrl_band1_v"] == pytest.approx(1.1 - 20 / 600)


def test_sparse_sweep_reads_like_the_full_grid(tmp_path):
    # only the ends and the two points around each crossing, as the bench measures them
    full = tuning.figures(tuning.read_table(linear_bands(tmp_path, [0, 150, 300], gain=1500)))
    rows = [(band, vctrl, freq) for band, vctrl, freq in tuning.read_points(tmp_path / "tuning.txt")
            if vctrl in (0.8, 1.3) or abs(freq - 800) < 150]
    assert len(rows) < 18
    sparse = tuning.figures(tuning.read_table(write(tmp_path / "sparse.txt", rows)))
    assert sparse == pytest.approx(full)


def test_crossing_across_a_wide_gap_fails(tmp_path):
    rows = [(0, 0.8, 700), (0, 1.0, 780), (0, 1.2, 860), (0, 1.3, 900),
            (1, 0.8, 650), (1, 1.0, 760), (1, 1.1, 820), (1, 1.3, 920)]
    with pytest.raises(MeasureError, match="apart"):
        tuning.figures(tuning.read_table(write(tmp_path / "t.txt", rows)))


def test_band_without_an_end_point_fails(tmp_path):
    rows = [(0, 0.8, 600), (0, 1.3, 900), (1, 0.9, 700), (1, 1.3, 1000)]
    with pytest.raises(MeasureError, match="same control range"):
        tuning.read_table(write(tmp_path / "t.txt", rows))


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


def test_preset_figures_of_known_bands(tmp_path):
    found = tuning.preset_figures(tuning.read_preset(write(tmp_path / "p.txt", [(0, 1.052, 612.5), (7, 1.053, 1187.0)])))
    assert found["preset_slowest_mhz"] == pytest.approx(612.5)
    assert found["preset_fastest_mhz"] == pytest.approx(1187.0)
    assert found["preset_v"] == pytest.approx(1.0525)


def test_preset_picks_slowest_and_fastest_in_either_order(tmp_path):
    ascending = tuning.preset_figures(tuning.read_preset(write(tmp_path / "a.txt", [(0, 1.05, 640), (7, 1.05, 990)])))
    descending = tuning.preset_figures(tuning.read_preset(write(tmp_path / "d.txt", [(7, 1.05, 990), (0, 1.05, 640)])))
    assert ascending["preset_slowest_mhz"] == descending["preset_slowest_mhz"] == pytest.approx(640)
    assert ascending["preset_fastest_mhz"] == descending["preset_fastest_mhz"] == pytest.approx(990)


def test_preset_that_moves_between_bands_fails(tmp_path):
    with pytest.raises(MeasureError, match="moved"):
        tuning.preset_figures(tuning.read_preset(write(tmp_path / "p.txt", [(0, 1.03, 640), (7, 1.05, 990)])))


def test_preset_with_one_band_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.read_preset(write(tmp_path / "p.txt", [(0, 1.05, 640)]))


def test_preset_with_a_band_listed_twice_fails():
    # a preset run that was rerun for too few steps once appended its first band a second time
    with pytest.raises(MeasureError, match="band 0 is listed 2 times"):
        tuning.read_preset(CASES / "ring_preset_repeated.txt")


def test_missing_preset_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        tuning.read_preset(tmp_path / "absent.txt")


def test_garbled_preset_table_fails():
    with pytest.raises(MeasureError):
        tuning.read_preset(CASES / "ring_preset_garbled.txt")


def settling(path):
    return tuning.settling_figures(*measure.read_wrdata(path))


def test_settling_of_a_known_rise(tmp_path):
    changes = [(0, 500), (150e-9, 800), (650e-9, 800.4)]
    found = settling(settling_run(tmp_path / "s.txt", changes, vreg=(1.0, 1.0115)))
    assert found["band_open_100ns_mhz"] == pytest.approx(800, rel=1e-6)
    assert found["band_open_1us_mhz"] == pytest.approx(800.4, rel=1e-6)
    assert found["band_drift_pct"] == pytest.approx(0.05, rel=1e-3)
    # vreg rises 10 mV a microsecond, and the windows' centres lie 0.9 us apart
    assert found["band_open_vreg_change_mv"] == pytest.approx(9, rel=0.02)


def test_settling_of_a_fall_is_positive(tmp_path):
    found = settling(settling_run(tmp_path / "s.txt", [(0, 500), (150e-9, 800.8), (650e-9, 800)]))
    assert found["band_drift_pct"] == pytest.approx(100 * 0.8 / 800.8, rel=1e-3)


def test_settling_is_timed_from_the_band_switch(tmp_path):
    # a start-up inside the first 100 ns after the switch and a step after its 1 us are both outside the windows
    changes = [(0, 500), (300e-9, 780), (380e-9, 800), (1.305e-6, 900)]
    found = settling(settling_run(tmp_path / "s.txt", changes, switch=300e-9, stop=1.32e-6))
    assert found["band_open_100ns_mhz"] == pytest.approx(800, rel=1e-6)
    assert found["band_open_1us_mhz"] == pytest.approx(800, rel=1e-6)
    assert found["band_drift_pct"] == pytest.approx(0, abs=1e-4)


def test_settling_with_too_few_steps_fails(tmp_path):
    with pytest.raises(MeasureError, match="time points a cycle"):
        settling(settling_run(tmp_path / "s.txt", [(0, 800)], steps=45))


def test_settling_run_short_of_1_us_fails(tmp_path):
    with pytest.raises(MeasureError, match="short of"):
        settling(settling_run(tmp_path / "s.txt", [(0, 800)], stop=1.1e-6))


def test_settling_without_a_band_switch_fails(tmp_path):
    with pytest.raises(MeasureError, match="band select"):
        settling(settling_run(tmp_path / "s.txt", [(0, 800)], switch=2e-6))


def test_settling_without_a_clock_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("".join(f" {t:.6e} 0.4 {t:.6e} 1.0 {t:.6e} {1.8 * (t > 1e-7):.1f}\n"
                            for t in np.linspace(0, 1.2e-6, 2401)))
    with pytest.raises(MeasureError, match="rising crossings"):
        settling(path)


def test_settling_with_a_lost_edge_fails(tmp_path):
    path = settling_run(tmp_path / "s.txt", [(0, 800)])
    time, columns = measure.read_wrdata(path)
    columns[(time > 251.5e-9) & (time < 253.5e-9), 0] = 1.0
    with pytest.raises(MeasureError, match="cycles of the 100 ns window"):
        tuning.settling_figures(time, columns)


def test_missing_settling_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        settling(tmp_path / "absent.txt")


def test_garbled_settling_run_fails():
    with pytest.raises(MeasureError):
        settling(CASES / "garbled_settling.txt")


def test_script_prints_every_figure(tmp_path):
    linear_bands(tmp_path, [0, 100, 200])
    write(tmp_path / "preset.txt", [(0, 1.05, 700), (2, 1.05, 900)])
    settling_run(tmp_path / "settling.txt", [(0, 500), (150e-9, 900), (650e-9, 900.9)])
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "tuning.py"), str(tmp_path / "tuning.txt")],
                          capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["f_high_mhz"]) == pytest.approx(1800)
    assert float(printed["preset_slowest_mhz"]) == pytest.approx(700)
    assert float(printed["preset_fastest_mhz"]) == pytest.approx(900)
    assert float(printed["band_drift_pct"]) == pytest.approx(0.1, rel=1e-3)


def test_script_exits_non_zero_without_table(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "tuning.py"), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_exits_non_zero_without_preset_table(tmp_path):
    linear_bands(tmp_path, [0, 100, 200])
    settling_run(tmp_path / "settling.txt", [(0, 900)])
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "tuning.py"), str(tmp_path / "tuning.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_exits_non_zero_without_settling_run(tmp_path):
    linear_bands(tmp_path, [0, 100, 200])
    write(tmp_path / "preset.txt", [(0, 1.05, 700), (2, 1.05, 900)])
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "tuning.py"), str(tmp_path / "tuning.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
