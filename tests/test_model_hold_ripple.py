import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
from spice import BenchError, measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIME = np.arange(0, 5e-6 + 0.5e-9, 1e-9)


def tone(amplitude, hertz=1e6, phase=0.3, level=1.05, drift=0.0):
    return level + amplitude * np.cos(2 * math.pi * hertz * TIME + phase) + drift * TIME


def test_tone_amplitude_of_a_drifting_sine():
    # 20 uV a microsecond of drift alone would read as 6 uV without the trend
    found = blocks.tone_amplitude(TIME, tone(80e-6, drift=20.0), 1e6, 3e-6, 2)
    assert found == pytest.approx(80e-6, rel=1e-3)


def test_tone_amplitude_ignores_another_frequency():
    found = blocks.tone_amplitude(TIME, tone(80e-6, hertz=2e6) + tone(10e-6, level=0.0), 1e6, 3e-6, 2)
    assert found == pytest.approx(10e-6, rel=1e-3)


def test_tone_amplitude_needs_its_whole_window():
    with pytest.raises(BenchError, match="window"):
        blocks.tone_amplitude(TIME[TIME < 4.5e-6], tone(80e-6)[TIME < 4.5e-6], 1e6, 3e-6, 2)


@pytest.mark.parametrize("vctrl, vreg", [(80e-6, 190e-6), (190e-6, 80e-6)])
def test_hold_ripple_keeps_each_signal_apart(vctrl, vreg):
    columns = np.column_stack([tone(vctrl), tone(vreg, phase=1.0), tone(0.05, phase=0.0, level=1.8)])
    found = blocks.hold_ripple(TIME, columns)
    assert found["vctrl_v"] == pytest.approx(vctrl, rel=1e-3)
    assert found["vreg_v"] == pytest.approx(vreg, rel=1e-3)


def test_hold_ripple_refuses_the_wrong_supply_tone():
    columns = np.column_stack([tone(80e-6), tone(190e-6), tone(0.025, level=1.8)])
    with pytest.raises(BenchError, match="vdd carries 25.00 mV"):
        blocks.hold_ripple(TIME, columns)


def test_hold_ripple_refuses_a_run_without_vdd():
    with pytest.raises(BenchError, match="2 signals"):
        blocks.hold_ripple(*measure.read_wrdata(CASES / "hold_ripple_two_columns.txt"))


def test_garbled_hold_run_fails():
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.read_wrdata(CASES / "hold_ripple_garbled.txt")


def test_ripple_jitter_of_a_known_ripple():
    # 2 GHz/V and 100 uV move the frequency by 200 kHz, 0.3125 ps of an 800 MHz period each way
    assert bench.ripple_jitter_ps(2e9, 100e-6, 800e6) == pytest.approx(0.625)
    assert bench.ripple_jitter_ps(2e9, 200e-6, 800e6) == pytest.approx(1.25)
