import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import pump_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 10e-9


def ramp(stop=0.76):
    """Time and v(sweep) as the bench writes them: 1.31 V for 100 ns, then down to stop at 2.3 us."""
    time = np.arange(0, 2.4e-6 + STEP / 2, STEP)
    return time, np.interp(time, [0, 100e-9, 2.3e-6, 2.4e-6], [1.31, 1.31, stop, stop])


def write(path, names, time, sweep, columns):
    rows = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in np.column_stack([time, sweep, *columns]))
    path.write_text(" ".join(["time", "v(sweep)", *names]) + "\n" + rows)
    return path


def margins(sweep):
    """A source that loses its margin as vctrl rises, 0 mV at 1.3 V and 50 mV at 1.175 V, and one that loses it as
    vctrl falls, 20 mV at 0.8 V and 50 mV at 0.9 V."""
    return 200 - 400 * (sweep - 0.8), 300 * (sweep - 0.8) + 20


def bench_folder(folder, up_ua=13.0, down_ua=12.8):
    time, sweep = ramp()
    high, low = margins(sweep)
    write(folder / "pump_sources.txt", ["sat_up_xmp1", "sat_down_xmn1"], time, sweep, [high, low])
    write(folder / "pump_switches.txt", ["od_held_xmpheld", "od_up_xmpup"], time, sweep, [high + 60, low + 300])
    idle = np.full_like(sweep, 1e-8)
    write(folder / "pump_currents.txt", ["up_a", "down_a", "idle_a"], time, sweep,
          [up_ua * 1e-6 - idle, down_ua * 1e-6 + idle, idle])
    return folder


def test_known_margins(tmp_path):
    found = pump_post.figures(bench_folder(tmp_path))
    assert found["pump_saturation_mv"] == pytest.approx(0, abs=1e-6)
    assert found["pump_saturation_where"] == "xmp1 of the up pump at 1.300 V"
    assert found["pump_saturation_preset_mv"] == pytest.approx(95, abs=1e-6)
    assert found["pump_saturation_low_v"] == pytest.approx(0.9, abs=0.003)
    assert found["pump_saturation_high_v"] == pytest.approx(1.175, abs=0.003)
    assert found["pump_switch_overdrive_mv"] == pytest.approx(60, abs=1e-6)
    assert found["pump_switch_overdrive_preset_mv"] == pytest.approx(160, abs=1e-6)
    assert found["pump_switch_overdrive_low_v"] == pytest.approx(0.8, abs=1e-6)
    assert found["pump_switch_overdrive_high_v"] == pytest.approx(1.2, abs=0.003)


def test_worst_column_in_either_order(tmp_path):
    time, sweep = ramp()
    high, low = margins(sweep)
    first = write(tmp_path / "first.txt", ["sat_up_xmp1", "sat_down_xmn1"], time, sweep, [high, low])
    second = write(tmp_path / "second.txt", ["sat_down_xmn1", "sat_up_xmp1"], time, sweep, [low, high])
    found = [pump_post.least(*pump_post.read_table(path, "sat_"), 50, "margin") for path in (first, second)]
    assert found[0] == found[1]
    assert found[0]["margin_where"].startswith("xmp1 of the up pump")


def test_preset_below_the_bar_gives_no_span(tmp_path):
    time, sweep = ramp()
    path = write(tmp_path / "sources.txt", ["sat_up_xmp1"], time, sweep, [40 + 0 * sweep])
    found = pump_post.least(*pump_post.read_table(path, "sat_"), 50, "margin")
    assert found["margin_preset_mv"] == pytest.approx(40)
    assert "margin_low_v" not in found and "margin_high_v" not in found


def test_currents_and_mismatch_sign(tmp_path):
    found = pump_post.figures(bench_folder(tmp_path))
    assert found["pump_up_ua"] == pytest.approx(13.0, rel=1e-6)
    assert found["pump_down_ua"] == pytest.approx(12.8, rel=1e-6)
    assert found["pump_mismatch_pct"] == pytest.approx(200 * 0.2 / 25.8, rel=1e-6)
    swapped = pump_post.figures(bench_folder(tmp_path, up_ua=12.8, down_ua=13.0))
    assert swapped["pump_mismatch_pct"] == pytest.approx(-200 * 0.2 / 25.8, rel=1e-6)


def test_largest_mismatch_over_the_range(tmp_path):
    time, sweep = ramp()
    up = 13e-6 * (1 + 0.1 * (sweep - 1.05))
    path = write(tmp_path / "currents.txt", ["up_a", "down_a", "idle_a"], time, sweep,
                 [up, 13e-6 + 0 * sweep, 0 * sweep])
    found = pump_post.currents(*pump_post.read_table(path, None))
    assert found["pump_mismatch_pct"] == pytest.approx(-200 * 0.325 / 25.675, rel=1e-3)


def test_wrong_currents_file_fails(tmp_path):
    time, sweep = ramp()
    path = write(tmp_path / "currents.txt", ["down_a", "up_a", "idle_a"], time, sweep, [sweep, sweep, sweep])
    with pytest.raises(MeasureError, match="up_a"):
        pump_post.currents(*pump_post.read_table(path, None))


@pytest.mark.parametrize("name", ["pump_sources_garbled.txt", "pump_sources_no_sweep.txt",
                                  "pump_sources_short.txt", "absent.txt"])
def test_bad_sources_file_fails(name):
    with pytest.raises(MeasureError):
        pump_post.read_table(CASES / name, "sat_")


def test_script_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "pump_post.py"), str(bench_folder(tmp_path))],
                          capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["pump_saturation_mv"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["pump_up_ua"]) == pytest.approx(13.0, rel=1e-4)
    assert "least at xmp1 of the up pump" in done.stdout


@pytest.mark.parametrize("name", ["pump_sources_garbled.txt", "pump_sources_short.txt"])
def test_script_fails_on_a_bad_file(tmp_path, name):
    folder = bench_folder(tmp_path)
    shutil.copy(CASES / name, folder / "pump_sources.txt")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "pump_post.py"), str(folder)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_script_fails_without_its_files(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "pump_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_point_before_the_ramp_left_out(tmp_path):
    # the holding sources ring before the ramp starts, so the sample at its start must not count
    time, sweep = ramp()
    up = np.full_like(sweep, 13e-6)
    up[np.flatnonzero(time <= 100e-9)] = 14e-6
    path = write(tmp_path / "currents.txt", ["up_a", "down_a", "idle_a"], time, sweep,
                 [up, 13e-6 + 0 * sweep, 0 * sweep])
    found = pump_post.currents(*pump_post.read_table(path, None))
    assert found["pump_mismatch_pct"] == pytest.approx(0, abs=1e-9)
