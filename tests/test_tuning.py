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


# the command bench

import ring  # noqa: E402
import spice  # noqa: E402

ENV = {"header": "/corner/header.spice", "netlist": "/corner/cells.spice", "vdd": 1.62}


class FakeRunner:
    """Stands in for ngspice: the tuning run writes a known sweep and preset, the settling run a known rise."""

    def __init__(self, folder, env, settle=True, fail=None):
        self.folder, self.settle, self.fail = Path(folder), settle, fail
        self.decks = {}
        self.runs = {}

    def __call__(self, name, text):
        self.decks[name] = text
        self.runs[name] = (6.0, 7.0)
        if name == self.fail:
            raise spice.BenchError(f"ngspice failed on {name}")
        if name == "tuning":
            linear_bands(self.folder, [0, 100, 200, 300, 400, 500, 600, 700])
            write(self.folder / "preset.txt", [(7, 1.05, 1150.0), (0, 1.05, 550.0)])
        if name == "settling" and self.settle:
            settling_run(self.folder / "settling.txt", [(0, 550), (150e-9, 1150), (650e-9, 1150.23)])
        return ""


def fake_bench(tmp_path, monkeypatch, **options):
    runners = []

    def make(folder, env):
        runners.append(FakeRunner(folder, env, **options))
        return runners[-1]

    monkeypatch.setattr(ring.spice, "Runner", make)
    return ring.bench(ENV, tmp_path), runners[0]


def test_tuning_deck_takes_the_corner_header_and_netlist():
    deck = ring.tuning_deck(ENV, (ROOT / "bench" / "ring.sp").read_text())
    lines = deck.splitlines()
    assert lines[0].startswith("ring tuning")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert not [line for line in lines[3:] if line.lower().startswith((".lib", ".include", ".param vdd"))]
    assert ".csparam vsupply_level={vdd}" in lines
    assert "echo \"# band vctrl_v freq_mhz\" > tuning.txt" in lines


def test_tuning_deck_that_is_cut_short_fails():
    with pytest.raises(spice.BenchError):
        ring.tuning_deck(ENV, (CASES / "ring_deck_short.sp").read_text())


def test_settling_step_comes_from_band_7_in_either_order():
    first = ring.settle_rate((np.array([7, 0]), np.array([1.05, 1.05]), np.array([1150.0, 550.0])))
    last = ring.settle_rate((np.array([0, 7]), np.array([1.05, 1.05]), np.array([550.0, 1150.0])))
    assert first == last == pytest.approx(1.15e9)


def test_settling_step_without_band_7_fails():
    with pytest.raises(MeasureError):
        ring.settle_rate((np.array([0, 6]), np.array([1.05, 1.05]), np.array([550.0, 1100.0])))


def test_settling_deck_switches_to_band_7_at_the_corner_supply():
    deck = ring.settling_deck(ENV, 1e9).splitlines()
    assert [line for line in deck if line.startswith("alter vband")] == [
        "alter vband0 dc = 1.62", "alter vband1 dc = 1.62", "alter vband2 dc = 1.62"]
    # 50 steps a cycle with a 3% margin, for 1 us after a 150 ns lead
    assert "tran 1.94175e-11 1.15e-06 0 1.94175e-11" in deck
    assert "stop when time = 1.5e-07" in deck
    assert deck.index("stop when time = 1.5e-07") < deck.index("tran 1.94175e-11 1.15e-06 0 1.94175e-11")
    assert "vcontrol control 0 1.05" in deck
    assert not [line for line in deck if line.startswith(("xpump", "xfilter", "xdivider"))]


def test_bench_of_known_runs(tmp_path, monkeypatch):
    found, runner = fake_bench(tmp_path, monkeypatch)
    assert list(runner.decks) == ["tuning", "settling"]
    assert found["f_low_mhz"] == pytest.approx(600)
    assert found["f_high_mhz"] == pytest.approx(2300)
    assert found["preset_slowest_mhz"] == pytest.approx(550)
    assert found["preset_fastest_mhz"] == pytest.approx(1150)
    assert found["band_drift_pct"] == pytest.approx(0.02, rel=5e-3)
    assert found["settling_cpu_minutes"] == pytest.approx(0.1)
    assert "tran 1.68848e-11 1.15e-06 0 1.68848e-11" in runner.decks["settling"]


def test_bench_without_a_settling_run_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        fake_bench(tmp_path, monkeypatch, settle=False)


@pytest.mark.parametrize("name", ["tuning", "settling"])
def test_bench_exits_non_zero_on_a_failed_run(tmp_path, monkeypatch, capsys, name):
    for key, value in {"HEADER": "h.spice", "NETLIST": "n.spice", "DIR": str(tmp_path), "VDD": "1.8",
                       "CORNER": "tt", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    monkeypatch.setattr(ring.spice, "Runner", lambda folder, env: FakeRunner(folder, env, fail=name))
    assert ring.main() == 1
    assert "=" not in capsys.readouterr().out
