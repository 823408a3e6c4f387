import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import divider_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def waveforms(freq, periods, counts=None, samples=40):
    """Sampled clk and a feedback clock that rises after each listed number of clock cycles, high for half of them."""
    counts = list(counts) if counts is not None else [16] * periods
    cycles = sum(counts) + 20
    time = np.arange(cycles * samples) / (samples * freq)
    clock = VDD * ((time * freq) % 1 < 0.5)
    rises = np.cumsum([3] + counts) / freq + 0.2 / freq
    feedback = np.zeros_like(time)
    for start, count in zip(rises[:-1], counts):
        feedback[(time >= start) & (time < start + count / 2 / freq)] = VDD
    return time, clock, feedback


def write(path, time, clock, feedback):
    rows = "".join(f"{t:.9e} {c:.4f} {f:.4f}\n" for t, c, f in zip(time, clock, feedback))
    path.write_text("time v(clk) v(fb_clk)\n" + rows)
    return path


def test_known_division():
    found = divider_post.division(*waveforms(2.0e9, 12), VDD)
    assert found["divider_input_mhz"] == pytest.approx(2000, rel=1e-4)
    assert found["divider_miscounts"] == 0
    assert found["divider_periods"] == 10


def test_long_and_short_periods_both_count():
    long_first = divider_post.division(*waveforms(1.5e9, 12, [16] * 4 + [17, 15] + [16] * 6), VDD)
    short_first = divider_post.division(*waveforms(1.5e9, 12, [16] * 4 + [15, 17] + [16] * 6), VDD)
    assert long_first["divider_miscounts"] == short_first["divider_miscounts"] == 2


def test_divide_by_eight_miscounts_every_period():
    found = divider_post.division(*waveforms(1.0e9, 24, [8] * 24), VDD)
    assert found["divider_miscounts"] == found["divider_periods"] == 22


def test_start_up_periods_are_not_counted():
    found = divider_post.division(*waveforms(1.0e9, 12, [30] + [16] * 11), VDD)
    assert found["divider_miscounts"] == 0


def test_feedback_edge_after_the_last_clock_edge_is_dropped():
    time, clock, feedback = waveforms(1.0e9, 12)
    last_rise = time[np.nonzero(np.diff(feedback) > 0)[0][-1] + 1]
    keep = time <= last_rise + 0.1e-9
    found = divider_post.division(time[keep], clock[keep], feedback[keep], VDD)
    assert found["divider_periods"] == 9
    assert found["divider_miscounts"] == 0


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="feedback periods"):
        divider_post.division(*waveforms(1.0e9, 8), VDD)


def test_stopped_divider_fails():
    time, clock, _ = waveforms(1.0e9, 12)
    with pytest.raises(MeasureError):
        divider_post.division(time, clock, np.zeros_like(time), VDD)


def test_script_prints_the_count(tmp_path):
    path = write(tmp_path / "divider.txt", *waveforms(2.2e9, 12))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "divider_post.py"), str(path), str(VDD)],
                          capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["divider_input_mhz"]) == pytest.approx(2200, rel=1e-3)
    assert printed["divider_miscounts"] == "0"


@pytest.mark.parametrize("name", ["absent.txt", "divider_garbled.txt"])
def test_missing_or_garbled_waveform_fails(name):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "divider_post.py"), str(CASES / name), str(VDD)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
