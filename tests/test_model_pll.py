import math
import sys
from dataclasses import replace as dataclass_replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
import pll  # noqa: E402

DIVIDE = 16
PUMP_A = 10e-6


def third_order(crossover_hz=1e6, spread=4.0):
    """Zero a factor below the crossover and the C2 pole the same factor above it, gain set for unity there."""
    c2 = 2e-12
    c1 = c2 * (spread ** 2 - 1)
    r_ohm = spread / (2 * math.pi * crossover_hz * c1)
    omega = 2 * math.pi * crossover_hz
    gain = DIVIDE * (c1 + c2) * omega ** 2 / (PUMP_A * spread)
    return pll.Loop(PUMP_A, PUMP_A, r_ohm, c1, c2, gain)


def second_order(natural_hz=1e6, damping=0.5, reference_hz=1e9, up_a=PUMP_A, down_a=PUMP_A, overlap_s=0.0):
    """C2 negligible and the reference fast, so the loop is the classic type-II second-order one."""
    c1 = 30e-12
    omega = 2 * math.pi * natural_hz
    gain = omega ** 2 * DIVIDE * c1 / PUMP_A
    r_ohm = 2 * damping * omega * DIVIDE / (PUMP_A * gain)
    return pll.Loop(up_a, down_a, r_ohm, c1, c1 * 1e-6, gain, reference_hz=reference_hz, overlap_s=overlap_s)


def test_crossover_and_margin_of_a_third_order_loop():
    loop = third_order()
    assert loop.crossover_hz() == pytest.approx(1e6, rel=1e-4)
    # zero and pole a factor 4 either side, less half a reference period of delay at the crossover
    expected = math.degrees(math.atan(4) - math.atan(0.25)) - 360 * 1e6 / (2 * 50e6)
    assert loop.phase_margin_deg() == pytest.approx(expected, abs=0.01)


def test_pump_current_scales_the_crossover():
    half = third_order()
    half.up_a = half.down_a = PUMP_A / 2
    assert half.crossover_hz() < 0.8e6


def test_bandwidth_of_a_second_order_loop():
    damping = 0.5
    loop = second_order(damping=damping, reference_hz=20e9)
    term = 1 + 2 * damping ** 2
    assert loop.bandwidth_hz() == pytest.approx(1e6 * math.sqrt(term + math.sqrt(term ** 2 + 1)), rel=2e-3)


@pytest.mark.parametrize("frequency_error_hz", [4e6, -4e6])
def test_step_response_of_a_second_order_loop(frequency_error_hz):
    damping, natural_hz, reference_hz, step = 0.5, 1e6, 1e9, 50e-12
    loop = second_order(natural_hz, damping, reference_hz)
    errors = loop.step_response(step, frequency_error_hz, 3000)
    time = np.arange(errors.size) / reference_hz
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * omega * time)
    # a fast ring moves the feedback edges early, so the error first falls
    slope = -frequency_error_hz / (DIVIDE * reference_hz)
    expected = (step * decay * (np.cos(damped * time) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
                + slope / damped * decay * np.sin(damped * time))
    assert np.max(np.abs(errors - expected)) < 0.01 * step


@pytest.mark.parametrize("up_a, down_a", [(11e-6, 10e-6), (10e-6, 11e-6)])
def test_static_offset_from_mismatch_during_the_overlap(up_a, down_a):
    overlap = 300e-12
    loop = second_order(reference_hz=50e6, up_a=up_a, down_a=down_a, overlap_s=overlap)
    errors = loop.step_response(0.0, 0.0, 400)
    # each cycle's net charge is zero: the longer current runs for the error, the pulse's sign against the mismatch
    if up_a > down_a:
        expected = -(up_a - down_a) * overlap / down_a
    else:
        expected = (down_a - up_a) * overlap / up_a
    assert errors[-1] == pytest.approx(expected, rel=0.02)


def test_regulator_lag_costs_margin():
    loop = third_order()
    lag = fit.Rational([1.0], [1 / (2 * math.pi * 10e6), 1.0], 1.0)
    slow = pll.Loop(loop.up_a, loop.down_a, loop.r_ohm, loop.c1_f, loop.c2_f, loop.gain_hz_per_v, lag)
    assert loop.phase_margin_deg() - slow.phase_margin_deg() == pytest.approx(math.degrees(math.atan(0.1)), abs=0.3)


def test_settle_time_and_an_unsettled_response():
    loop = second_order(reference_hz=50e6)
    errors = np.array([1e-9, 400e-12, 100e-12, 40e-12, -20e-12, 10e-12])
    assert loop.settle_time_s(errors, 50e-12) == pytest.approx(3 / 50e6)
    with pytest.raises(pll.LoopError):
        loop.settle_time_s(np.array([1e-9, 400e-12]), 50e-12)


def test_a_step_past_the_pfd_range_and_bad_figures_fail():
    loop = second_order(reference_hz=50e6)
    with pytest.raises(pll.LoopError):
        loop.step_response(25e-9, 0.0, 10)
    with pytest.raises(pll.LoopError):
        pll.Loop(-1e-6, 1e-6, 1e4, 30e-12, 2e-12, 2e9)
    with pytest.raises(pll.LoopError):
        pll.Loop(1e-6, 1e-6, math.nan, 30e-12, 2e-12, 2e9)


def test_charge_at_the_start_of_a_step():
    loop = third_order()
    charge = 30e-15
    period = 1 / loop.reference_hz
    kicked = loop.step_response(0.0, 0.0, 100, pll.Release(0.0, 1e-12, np.array([charge / 1e-12])))
    # no pulse at the first edge, so the first cycle is the charge sharing between C2 and C1 alone
    total = loop.c1_f + loop.c2_f
    shared = loop.r_ohm * loop.c1_f * loop.c2_f / total
    area = charge / total * period + (charge / loop.c2_f - charge / total) * shared * (1 - math.exp(-period / shared))
    assert kicked[1] == pytest.approx(-loop.gain_hz_per_v / loop.output_hz * area, rel=1e-3)
    # a charge that raises vctrl speeds the ring, so the feedback edges come early
    assert kicked[1] < 0 and np.min(kicked) < 2 * kicked[1]


def test_a_release_before_the_first_edge_keeps_the_starting_error():
    loop = third_order()
    early = loop.step_response(-1e-9, -10e6, 50, pll.Release(3e-9, 0.25e-9, np.full(8, 10e-6)))
    late = loop.step_response(-1e-9, -10e6, 50, pll.Release(0.0, 0.25e-9, np.full(8, 10e-6)))
    none = loop.step_response(-1e-9, -10e6, 50)
    assert early[0] == late[0] == none[0] == -1e-9
    # 20 fC on vctrl speeds the ring, so the feedback edge comes earlier, the more so when the charge comes after the
    # first edge, since what it did before that edge is already in the starting error
    assert none[1] > early[1] > late[1]


@pytest.mark.parametrize("share_down, share_up", [(0.5, 1.0), (1.0, 0.5), (-0.2, 1.9), (1.9, -0.2)])
def test_recovery_scales_the_first_pulse_of_its_sign(share_down, share_up):
    loop = third_order()
    release = pll.Release(3e-9, 0.25e-9, np.zeros(4))
    shares = {(0, -1): share_down, (0, 1): share_up}
    recovered = dataclass_replace(loop, recovery=pll.Recovery(3e-9, shares))
    full = loop.step_response(-1e-9, 0.0, 5, release)
    part = recovered.step_response(-1e-9, 0.0, 5, release)
    # a down pulse slows the ring, so the feedback edge comes later, and half the charge moves it half as far
    first = (full[1] - full[0], part[1] - part[0])
    assert first[0] > 0
    assert first[1] == pytest.approx(share_down * first[0], rel=1e-6)
    # no release, no recovery
    assert recovered.step_response(-1e-9, 0.0, 5) == pytest.approx(loop.step_response(-1e-9, 0.0, 5), abs=1e-18)


def test_recovery_needs_both_signs_and_its_own_lead():
    loop = third_order()
    with pytest.raises(pll.LoopError):
        pll.Recovery(3e-9, {(0, -1): 0.5})
    for wrong in (float("nan"), float("inf"), 12.0, -12.0):
        with pytest.raises(pll.LoopError):
            pll.Recovery(3e-9, {(0, -1): 0.5, (0, 1): wrong})
    recovered = dataclass_replace(loop, recovery=pll.Recovery(3e-9, {(0, -1): 0.5, (0, 1): 1.0}))
    with pytest.raises(pll.LoopError):
        recovered.step_response(-1e-9, 0.0, 5, pll.Release(2e-9, 0.25e-9, np.zeros(4)))


def test_a_load_on_vctrl_adds_to_c2():
    loop = third_order()
    loaded = dataclass_replace(loop, vctrl_load_f=loop.c2_f)
    wider = dataclass_replace(loop, c2_f=2 * loop.c2_f)
    assert loaded.phase_margin_deg() == pytest.approx(wider.phase_margin_deg(), abs=1e-9)
    assert loaded.phase_margin_deg() < loop.phase_margin_deg() - 1
    assert loaded.step_response(1e-9, 0.0, 20) == pytest.approx(wider.step_response(1e-9, 0.0, 20), abs=1e-18)
    with pytest.raises(pll.LoopError):
        dataclass_replace(loop, vctrl_load_f=-1e-12)


def test_cycle_charge_follows_the_pulse_and_the_overlap_mismatch():
    loop = second_order(up_a=11e-6, down_a=10e-6, overlap_s=300e-12)
    assert loop.cycle_charge(1e-9) == pytest.approx(11e-15 + 0.3e-15)
    assert loop.cycle_charge(-1e-9) == pytest.approx(-10e-15 + 0.3e-15)
