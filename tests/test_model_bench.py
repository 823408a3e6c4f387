import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import pll  # noqa: E402


def test_measured_figures_pass_through():
    assert bench.unmeasured_if_failed("the step", lambda: {"step_peak_ns": 1.0}) == {"step_peak_ns": 1.0}


def test_failed_figure_is_left_out_with_its_reason(capsys):
    def settle():
        raise pll.LoopError("the error is still over 50 ps at the end of the response")
    assert bench.unmeasured_if_failed("the phase-step response", settle) == {}
    assert "the phase-step response has no figure: the error is still over 50 ps" in capsys.readouterr().err


def test_a_bug_in_the_bench_is_not_swallowed():
    def broken():
        raise KeyError("band")
    with pytest.raises(KeyError):
        bench.unmeasured_if_failed("the lock time", broken)
