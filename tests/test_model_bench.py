import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import pll  # noqa: E402
from spice import BenchError  # noqa: E402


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


def critically_damped(up_a=10e-6, down_a=10e-6, overlap_s=0.0):
    """Type-II loop with damping 1 at 1 MHz and a fast reference, whose error after a phase step is
    (1 - wn t) exp(-wn t) of the step."""
    c1 = 30e-12
    omega = 2 * math.pi * 1e6
    gain = omega ** 2 * 16 * c1 / 10e-6
    r_ohm = 2 * omega * 16 / (10e-6 * gain)
    return pll.Loop(up_a, down_a, r_ohm, c1, c1 * 1e-6, gain, reference_hz=1e9, overlap_s=overlap_s)


def test_step_settling_of_a_critically_damped_loop():
    # (wn t - 1) exp(-wn t) falls through 5 % at wn t = 4.14, and through 10 % at 2.99
    omega = 2 * math.pi * 1e6
    loop = critically_damped()
    assert bench.step_settling_s(loop, 100e-12, 0.05, 2000) == pytest.approx(4.14 / omega, rel=0.01)
    assert bench.step_settling_s(loop, 100e-12, 0.10, 2000) == pytest.approx(2.99 / omega, rel=0.01)


@pytest.mark.parametrize("up_a, down_a", [(10.3e-6, 10e-6), (10e-6, 10.3e-6)])
def test_step_settling_leaves_out_the_static_offset(up_a, down_a):
    # 3 % mismatch over a 400 ps overlap holds the error 12 ps off, past 5 % of the step
    omega = 2 * math.pi * 1e6
    loop = critically_damped(up_a, down_a, 400e-12)
    assert abs(loop.step_response(0.0, 0.0, 2000)[-1]) > 10e-12
    assert bench.step_settling_s(loop, 100e-12, 0.05, 2000) == pytest.approx(4.14 / omega, rel=0.02)


def test_step_settling_fails_when_the_run_is_too_short():
    with pytest.raises(pll.LoopError):
        bench.step_settling_s(critically_damped(), 100e-12, 0.05, 300)


def bands(points):
    """Frequency fits that cross 800 MHz at the given (vreg, gain) points, one band each."""
    return [np.polynomial.Polynomial([800e6 - gain * vreg, gain]) for vreg, gain in points]


LEVELS = np.array([0.9, 1.0, 1.05, 1.1, 1.2])
OFFSETS = np.zeros(LEVELS.size)


@pytest.mark.parametrize("slower, faster", [(1.5e9, 1.9e9), (1.9e9, 1.5e9)])
def test_neighbours_are_named_by_their_side(slower, faster):
    fits = bands([(1.15, 1.2e9), (1.12, slower), (1.05, 1.7e9), (0.98, faster), (0.92, 2.2e9)])
    gains = bench.neighbour_gains(fits, 2, LEVELS, OFFSETS)
    assert gains == pytest.approx({"slower": slower, "faster": faster}, rel=1e-9)


def test_end_bands_have_one_neighbour():
    fits = bands([(1.12, 1.5e9), (1.05, 1.7e9), (0.98, 1.9e9)])
    assert bench.neighbour_gains(fits, 0, LEVELS, OFFSETS) == pytest.approx({"faster": 1.7e9}, rel=1e-9)
    assert bench.neighbour_gains(fits, 2, LEVELS, OFFSETS) == pytest.approx({"slower": 1.7e9}, rel=1e-9)


def test_neighbour_out_of_reach_is_left_out(capsys):
    fits = bands([(1.5, 1.5e9), (1.05, 1.7e9), (0.98, 1.9e9)])
    assert bench.neighbour_gains(fits, 1, LEVELS, OFFSETS) == pytest.approx({"faster": 1.9e9}, rel=1e-9)
    assert "band 0's gain has no figure" in capsys.readouterr().err


def test_neighbour_loops_follow_their_gain():
    model = pll.Loop(12e-6, 12e-6, 6.1e3, 55e-12, 0.52e-12, 1.7e9)
    printed = bench.neighbour_loops(model, {"slower": 1.7e9, "faster": 3.4e9})
    assert printed["slower_band_bandwidth_mhz"] == pytest.approx(model.bandwidth_hz() / 1e6, rel=1e-9)
    assert printed["slower_band_margin_deg"] == pytest.approx(model.phase_margin_deg(), rel=1e-9)
    assert 1.6 < printed["faster_band_bandwidth_mhz"] / printed["slower_band_bandwidth_mhz"] < 2.4


WIDEST = 2 ** blocks.STOP_WIDENINGS


def stop_level(vreg, period=None):
    """A stop run at the widest window, swinging full at the period, or held when there is none."""
    time = np.linspace(0, WIDEST * blocks.STOP_SPAN, 40001)
    swing = np.sin(2 * math.pi * time / period) if period else np.full(time.size, -1.0)
    return time, np.column_stack([0.5 + 0.5 * swing, 0.5 - 0.5 * swing, np.full(time.size, vreg)])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_level_too_slow_for_the_widest_window_counts_as_stopped(reverse):
    # a 300 ns period gives one rising crossing in the 240 ns window, so that level runs under 8.3 MHz
    levels = [stop_level(0.70, 12e-9), stop_level(0.62, 12e-9), stop_level(0.461, 300e-9), stop_level(0.41)]
    with pytest.raises(blocks.StopWindowError):
        blocks.stop_voltage(levels, WIDEST)
    found, slow = bench.widest_stop(levels[::-1] if reverse else levels, WIDEST, 200e6)
    assert found == pytest.approx(0.62) and slow == 1


def test_a_slow_level_at_the_bottom_counts_as_stopped():
    levels = [stop_level(0.70, 12e-9), stop_level(0.58, 20e-9), stop_level(0.461, 300e-9)]
    assert bench.widest_stop(levels, WIDEST, 200e6) == (pytest.approx(0.58), 1)


def test_a_slow_level_against_a_slow_band_still_stops_the_bench():
    # 8.3 MHz is more than a tenth of a band that runs at 50 MHz at the table's first point
    levels = [stop_level(0.62, 12e-9), stop_level(0.461, 300e-9), stop_level(0.41)]
    with pytest.raises(blocks.StopWindowError, match="8.33 MHz"):
        bench.widest_stop(levels, WIDEST, 50e6)


def test_levels_that_judge_themselves_are_left_alone():
    levels = [stop_level(0.70, 12e-9), stop_level(0.55, 40e-9), stop_level(0.50)]
    assert bench.widest_stop(levels, WIDEST, 200e6) == (pytest.approx(0.55), 0)
    with pytest.raises(BenchError):
        bench.widest_stop([], WIDEST, 200e6)
    with pytest.raises(BenchError):
        bench.widest_stop([stop_level(0.50), stop_level(0.45)], WIDEST, 200e6)


def lock_loop():
    """A loop of about the 2 MHz design at the 50 MHz reference."""
    return pll.Loop(12.6e-6, 12.6e-6, 6.1e3, 55e-12, 1.0e-12, 1.5e9)


def test_lock_model_starts_at_the_first_pumped_edge(tmp_path):
    loop = lock_loop()
    held = 100e-12 + np.zeros(11)
    found = bench.lock_model(loop, held, tmp_path / "lock_model.txt")["lock_model_error_ps"]
    # the model from the second edge, its last five edges being the run's edges 6 to 10
    expected = 1e12 * np.max(np.abs(loop.step_response(100e-12, 0.0, 9)[5:]))
    assert found == pytest.approx(expected, rel=1e-9)
    # one cycle fewer of correction than a start at the first edge leaves a larger error
    early = 1e12 * np.max(np.abs(loop.step_response(100e-12, 0.0, 10)[6:]))
    assert found > 1.1 * early
    rows = (tmp_path / "lock_model.txt").read_text().splitlines()
    assert rows[1].split()[:2] == ["1", "100.000"] and len(rows) == 11


def test_lock_model_takes_the_second_edge_not_the_first():
    loop = lock_loop()
    errors = np.full(11, 100e-12)
    moved_first = errors.copy()
    moved_first[0] = -300e-12
    moved_second = errors.copy()
    moved_second[1] = 60e-12
    base = bench.lock_model(loop, errors)["lock_model_error_ps"]
    assert bench.lock_model(loop, moved_first)["lock_model_error_ps"] == pytest.approx(base, rel=1e-12)
    # linear in the start, to the propagator's 1 fs steps
    assert bench.lock_model(loop, moved_second)["lock_model_error_ps"] == pytest.approx(0.6 * base, rel=1e-3)


@pytest.mark.parametrize("errors", [np.full(10, 1e-10), np.full(12, 1e-10), np.array([1e-10] * 5 + [np.nan] * 6)])
def test_lock_model_needs_every_edge(errors):
    with pytest.raises(BenchError):
        bench.lock_model(lock_loop(), errors)


@pytest.mark.parametrize("order", [1, -1])
def test_secant_return_of_the_ss_cold_low_runs(order):
    # -132.3 uA at 0.855 V and -101.2 uA at 0.755 V fall to zero at 0.4296 V
    runs = [(0.855, -132.3e-6, 0.4), (0.755, -101.2e-6, 0.4)][::order]
    assert bench.secant_return(runs, 1.71) == pytest.approx(0.755 - 0.1 * 101.2 / 31.1, abs=1e-9)


def test_secant_return_is_held_inside_the_rails():
    assert bench.secant_return([(0.9, -10e-6, 0.4), (0.8, -9.9e-6, 0.4)], 1.8) == pytest.approx(0.18)
    assert bench.secant_return([(0.9, 10e-6, 0.4), (1.0, 9.9e-6, 0.4)], 1.8) == pytest.approx(1.62)
    with pytest.raises(BenchError):
        bench.secant_return([(0.9, 10e-6, 0.4), (1.0, 10e-6, 0.4)], 1.8)
    with pytest.raises(BenchError):
        bench.secant_return([(0.9, float("nan"), 0.4), (1.0, 10e-6, 0.4)], 1.8)
