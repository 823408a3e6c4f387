import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant
from closed_loop import (ACQUIRE, BAND_SEARCH, CODES, CONTROL, FAILED, FORCED, HOLDOVER, PERIOD_PS, READY,
                         RESET, SETTLE, STATE_NAMES, STATUS, TICK_OFFSET_PS, TRIM, cycles, expected_band, expected_trim,
                         first_edge_under_preset, preset_hz, railed, read_register, scaled_bands, start, wait_ready,
                         wait_state, window_count, write_register)

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"

# A stopped reference is seen at the sixth fb_clk edge after its first missing
# edge at the latest. The last reference edge takes up to one fb_clk edge to
# reach the first synchroniser flop, one more for the second and one for the
# register it is compared with, and then three edges without a change follow.
# With fb_clk faster than the reference the first of these falls before the
# missing edge, so five are seen after it.
HOLD_EDGES = 6

RING_UP = 16
MAJORITY = 5

SEARCH_PATH = [SETTLE, BAND_SEARCH, ACQUIRE, TRIM, READY]
FORCED_PATH = [SETTLE, ACQUIRE, TRIM, READY]
HOLDOVER_PATH = [HOLDOVER, ACQUIRE, TRIM, READY]


def corner(name):
    return plant.load_figures(CASES / f"plant_{name}.toml")


def record(**values):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(values) + "\n")


def band_counts(dut):
    return [int(dut.u_sequencer.band_count[band].value) for band in range(plant.BANDS)]


def check_codes(dut, figures, moved=True):
    # a trim that never left the reset code must not pass
    assert not moved or expected_trim(figures) != 16, "the plant's tank resonates at the reset code"
    band, trim = int(dut.band.value), int(dut.trim.value)
    assert band in expected_band(figures), f"band {band} chosen, expected one of {sorted(expected_band(figures))}"
    assert trim == expected_trim(figures), f"trim {trim}, expected {expected_trim(figures)}"


def check_trim_pacing(loop):
    trim = [sample.time for sample in loop.history if sample.state == TRIM]
    ready = [sample.time for sample in loop.history if sample.state == READY]
    changes = [time for time, _ in loop.trim_changes if trim and trim[0] <= time <= ready[-1]]
    spacing = {later - earlier for earlier, later in zip(changes, changes[1:])}
    assert len(changes) >= 4, f"only {len(changes)} trim steps seen"
    assert spacing == {16 * PERIOD_PS}, f"trim steps {sorted(spacing)} ps apart, expected 16 reference cycles"


def path_names(path):
    return " > ".join(STATE_NAMES[state] for state in path)


def ready_spans(loop):
    spans = []
    for sample, following in zip(loop.history, loop.history[1:]):
        if sample.state != READY and following.state == READY:
            spans.append([following.time, None])
        if sample.state == READY and following.state != READY:
            spans[-1][1] = following.time
    return [(end - begin) // PERIOD_PS for begin, end in spans if end is not None]


async def run_cold_start(dut, figures, name, moved=True):
    loop = await start(dut, figures)
    ready_at = await wait_ready(loop, 60)
    assert ready_at is not None, (f"no ready within 60 us of reset at {name}: {STATE_NAMES[int(dut.state.value)]}, "
                                  f"band_fail {int(dut.band_fail.value)}, band counts {band_counts(dut)}")
    lock_us = (ready_at - loop.release_ps) / 1e6
    record(case=f"cold_start_{name}", corner=name, lock_time_us=lock_us)
    dut._log.info(f"{name}: ready {lock_us:.2f} us after reset, band {int(dut.band.value)}, trim {int(dut.trim.value)}")

    check_codes(dut, figures, moved)
    check_trim_pacing(loop)
    assert int(dut.band_fail.value) == 0 and int(dut.trim_fail.value) == 0
    assert int(dut.gate_en.value) == 1, "gate_en low in ready with clk_en set"

    # ready held for 500 reference cycles at 800 MHz
    held_from = get_sim_time("ps")
    rises = len(loop.feedback_rises)
    await Timer(10, "us")
    held = loop.since(held_from)
    assert {sample.state for sample in held} == {READY}, "left ready"
    assert all(sample.locked for sample in held), "lock dropped in ready"
    count = len(loop.feedback_rises) - rises
    assert abs(count - 500) <= 1, f"{count} fb_clk edges in 500 reference cycles"
    assert int(dut.lor.value) == 0
    return loop


@cocotb.test()
async def cold_start_tt(dut):
    await run_cold_start(dut, corner("tt"), "tt")


@cocotb.test()
async def cold_start_slow(dut):
    await run_cold_start(dut, corner("slow"), "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await run_cold_start(dut, corner("fast"), "fast")


@cocotb.test()
async def cold_start_ring_stopped(dut):
    # power-up with vctrl at 0 V, so the ring and the fb_clk domain start only
    # once the preset has raised vreg past the ring's stop
    figures = corner("tt")
    assert preset_hz(figures, 4) > 0 and plant.ring_hz(figures, 4, plant.vreg_at(figures, 0.0)) == 0.0
    ring_start, expected = first_edge_under_preset(figures, 0.0)
    assert expected is not None, "no fb_clk edge within 2 us of the preset from 0 V"

    loop = await start(dut, figures, vctrl_v=0.0)
    assert await wait_ready(loop, 60) is not None, "no ready from a stopped ring"
    first = (loop.feedback_rises[0] - loop.history[0].time) / 1e3
    dut._log.info(f"first fb_clk edge {first:.2f} ns after the start at 0 V, {expected * 1e9:.2f} ns from the "
                  f"figures, ring able to run from {ring_start * 1e9:.2f} ns")
    assert abs(first - expected * 1e9) < 0.1, "first fb_clk edge off the preset's own response"
    assert int(dut.lor.value) == 0, "lor set at power-up"
    check_codes(dut, figures)


async def edges_to_hold(loop):
    dut = loop.dut
    count = 0
    while count < 4 * HOLD_EDGES:
        await RisingEdge(dut.fb_clk)
        if get_sim_time("ps") <= loop.missing_from:
            continue
        count += 1
        await ReadOnly()
        if int(dut.cp_hold.value) and not int(dut.gate_en.value) and int(dut.reference_lost_fb.value):
            return count
    return count


async def check_held(loop, duration_us, frequency=None):
    # The sequencer holds in settle and band search by itself, so there the
    # watch's own flag is checked, and the ring must keep the preset's
    # frequency in the band in use.
    dut = loop.dut
    begin = get_sim_time("ps")
    end = begin + round(duration_us * 1e6)
    while get_sim_time("ps") < end:
        await RisingEdge(dut.fb_clk)
        await ReadOnly()
        assert int(dut.cp_hold.value) == 1 and int(dut.gate_en.value) == 0, "hold released during the gap"
        assert int(dut.reference_lost_fb.value) == 1, "reference watch cleared during the gap"
    if frequency is not None:
        count = len([time for time in loop.feedback_rises if begin < time <= end])
        expected = frequency / loop.plant.figures.divide * duration_us * 1e-6
        dut._log.info(f"{count} fb_clk edges in the gap, {expected:.1f} at the preset")
        assert abs(count - expected) <= 1, f"{count} fb_clk edges in the gap, expected {expected:.1f} at the preset"


async def reference_stop(dut, state, into_cycles):
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_state(loop, state, 40) is not None, f"{STATE_NAMES[state]} never reached"
    await cycles(loop, into_cycles)

    frequency = None
    if state in (SETTLE, BAND_SEARCH):
        band = 4 if state == SETTLE else (into_cycles // 38)
        assert int(dut.band.value) == band, f"band {int(dut.band.value)} in use, expected {band}"
        frequency = preset_hz(figures, band)

    loop.stop_reference()
    edges = await edges_to_hold(loop)
    dut._log.info(f"reference stopped in {STATE_NAMES[state]}: held at fb_clk edge {edges}")
    assert edges <= HOLD_EDGES, f"cp_hold and gate_en changed only at fb_clk edge {edges}"
    await check_held(loop, 2, frequency)

    loop.restore_reference()
    returned = get_sim_time("ps")
    if state == SETTLE:
        assert await wait_ready(loop, 60) is not None, "no ready after the reference returned"
        search = next(sample.time for sample in loop.since(returned) if sample.state == BAND_SEARCH)
        assert search - returned >= 100 * PERIOD_PS, "settle not restarted on the reference's return"
    else:
        expected = HOLDOVER if state == READY else SETTLE
        others = [other for other in range(len(STATE_NAMES)) if other != state]
        assert await wait_state(loop, others, 1) is not None, f"still in {STATE_NAMES[state]} after the return"
        following = int(dut.state.value)
        assert following == expected, f"{STATE_NAMES[following]} followed, expected {STATE_NAMES[expected]}"
        await cycles(loop, 2)
        assert await wait_ready(loop, 60) is not None, "no ready after the reference returned"
    check_codes(dut, figures)
    assert int(dut.lor.value) == 1, "lor not set"
    return loop


@cocotb.test()
async def lor_settle(dut):
    await reference_stop(dut, SETTLE, 40)


@cocotb.test()
async def lor_band_search(dut):
    await reference_stop(dut, BAND_SEARCH, 3 * 38 + 20)


@cocotb.test()
async def lor_acquire(dut):
    await reference_stop(dut, ACQUIRE, 20)


@cocotb.test()
async def lor_trim(dut):
    await reference_stop(dut, TRIM, 40)


@cocotb.test()
async def lor_ready(dut):
    loop = await reference_stop(dut, READY, 50)
    await write_register(dut, STATUS, 0x02)
    await cycles(loop, 2)
    assert int(dut.lor.value) == 0, "lor not cleared by writing one"


# fb_clk stopped with the reference running

# The last fb_clk edge is sampled on the next falling edge of the reference,
# and two unchanged samples follow, so the stop is flagged at the third rising
# edge after it. The edge itself may sit up to a quarter period from the grid.
STOP_CYCLES = 3
JITTER_S = 300e-12


async def feedback_stop(dut, state, into_cycles, jitter_s, seed):
    figures = corner("tt")
    loop = await start(dut, figures, reference_jitter_s=jitter_s, jitter_seed=seed)
    assert await wait_state(loop, state, 60) is not None, f"{STATE_NAMES[state]} never reached"
    await cycles(loop, into_cycles)
    assert int(dut.state.value) == state, f"left {STATE_NAMES[state]} before the stop"
    band = int(dut.band.value)

    # the stop takes effect from the plant's next period
    stopped = get_sim_time("ps")
    loop.stop_feedback()
    await Timer(2 * PERIOD_PS, "ps")
    last = max(time for time in loop.feedback_rises)
    flagged = await edge_after(dut.u_feedback_watch.feedback_stopped, 10)
    assert flagged is not None, "stopped fb_clk never flagged"
    held = await wait_state(loop, HOLDOVER, 1)
    assert held is not None, f"no holdover after fb_clk stopped in {STATE_NAMES[state]}"
    delay = (flagged - last) / PERIOD_PS
    dut._log.info(f"fb_clk stopped in {STATE_NAMES[state]}: flagged {delay:.2f} reference cycles after its last "
                  f"edge, {path_names(loop.path_since(stopped))}")
    assert 0 < delay <= STOP_CYCLES + 0.25, f"stop flagged {delay:.2f} reference cycles after the last edge"
    assert loop.path_since(stopped) == [state, HOLDOVER], f"path {path_names(loop.path_since(stopped))}"

    # held with the codes kept for 100 cycles
    await cycles(loop, 100)
    kept = loop.since(held + PERIOD_PS)
    assert {sample.state for sample in kept} == {HOLDOVER}, "left holdover with fb_clk stopped"
    assert all(sample.hold for sample in kept), "cp_hold low in holdover"
    assert {sample.band for sample in kept} == {band}, "band changed in holdover"
    assert int(dut.gate_en.value) == 0, "gate_en high with fb_clk stopped"

    restored = get_sim_time("ps")
    loop.restore_feedback()
    assert await ready_again(loop, 60) is not None, "no ready after fb_clk returned"
    path = loop.path_since(restored)
    dut._log.info(f"fb_clk returned: {path_names(path)}")
    assert path == HOLDOVER_PATH, f"path {path_names(path)} after fb_clk returned"
    assert int(dut.band.value) == band, "band changed across the stop"
    assert int(dut.u_sequencer.retried.value) == 0, "the stop spent the band search's retry"
    assert int(dut.band_fail.value) == 0 and int(dut.lor.value) == 0
    check_codes(dut, figures)
    if jitter_s:
        check_jitter(loop, jitter_s)


async def edge_after(signal, limit_cycles):
    result = await First(RisingEdge(signal), Timer(limit_cycles * PERIOD_PS, "ps"))
    return None if isinstance(result, Timer) else get_sim_time("ps")


def check_jitter(loop, rms_s):
    # the reference edges that the logic saw, against their grid
    offsets = [time % PERIOD_PS for time in loop.reference_rises]
    offsets = [offset - PERIOD_PS if offset > PERIOD_PS // 2 else offset for offset in offsets]
    rms = math.sqrt(sum(offset * offset for offset in offsets) / len(offsets)) * 1e-12
    assert len(offsets) > 500 and abs(rms / rms_s - 1) < 0.1, \
        f"{rms * 1e12:.0f} ps rms of reference jitter over {len(offsets)} edges, expected {rms_s * 1e12:.0f}"
    return rms


@cocotb.test()
async def feedback_stop_ready(dut):
    await feedback_stop(dut, READY, 50, 0.0, None)


@cocotb.test()
async def feedback_stop_ready_jitter(dut):
    await feedback_stop(dut, READY, 50, JITTER_S, 21)


@cocotb.test()
async def feedback_stop_trim(dut):
    await feedback_stop(dut, TRIM, 40, 0.0, None)


@cocotb.test()
async def feedback_stop_trim_jitter(dut):
    await feedback_stop(dut, TRIM, 40, JITTER_S, 22)


@cocotb.test()
async def feedback_stop_at_lock_limit(dut):
    # A loop 0.3% short sits 2 edges below its anchor after its second slip in
    # ready, so a stop then raises the loss of lock in the same cycle as the
    # stop itself, and holdover must still win.
    base = corner("tt")
    figures = railed(base, min(expected_band(base)), 800e6 * 0.997)
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready 0.3% short"
    detector = dut.u_lock_detector
    for _ in range(1_000):
        await FallingEdge(dut.ref_clk)
        offset = (int(detector.difference.value) - int(detector.anchor.value)) & 0xFF
        if offset == 0xFE:
            break
    assert offset == 0xFE and int(dut.state.value) == READY, "the running difference never sat 2 below its anchor"

    stopped = get_sim_time("ps")
    loop.stop_feedback()
    loss = cocotb.start_soon(edge_after(detector.lock_lost, 10))
    flagged = await edge_after(dut.u_feedback_watch.feedback_stopped, 10)
    assert flagged is not None, "stopped fb_clk never flagged"
    assert await wait_state(loop, [HOLDOVER, SETTLE, FAILED], 1) is not None, "ready held with fb_clk stopped"
    lost = await loss
    path = loop.path_since(stopped)
    assert lost is not None, "the stop raised no loss of lock"
    dut._log.info(f"stop at 2 edges below the anchor: {path_names(path)}, loss of lock "
                  f"{(lost - flagged) / PERIOD_PS:+.2f} reference cycles from the stop flag")
    assert path[:2] == [READY, HOLDOVER], f"path {path_names(path)}"
    assert lost == flagged, "the loss of lock and the stop flag came in different cycles"
    assert int(dut.u_sequencer.retried.value) == 0, "the stop spent the band search's retry"


@cocotb.test()
async def jitter_in_ready(dut):
    # 300 ps rms on every reference edge from reset on, and 2,500 cycles of ready
    figures = corner("tt")
    loop = await start(dut, figures, reference_jitter_s=JITTER_S, jitter_seed=23)
    ready_at = await wait_ready(loop, 60)
    assert ready_at is not None, "no ready with 300 ps rms of reference jitter"
    rises = len(loop.feedback_rises)
    await cycles(loop, 2_500)
    held = loop.since(ready_at + PERIOD_PS)
    assert {sample.state for sample in held} == {READY}, "left ready under reference jitter"
    assert all(sample.locked for sample in held), "lock dropped under reference jitter"
    count = len(loop.feedback_rises) - rises
    assert abs(count - 2_500) <= 1, f"{count} fb_clk edges in 2500 reference cycles"
    rms = check_jitter(loop, JITTER_S)
    dut._log.info(f"{len(held)} cycles of ready under {rms * 1e12:.0f} ps rms of reference jitter")
    check_codes(dut, figures)


@cocotb.test()
async def holdover_ring_stops(dut):
    # The leak is raised from the corner's figure so that vctrl falls to the
    # ring's stop in about 20 us instead of about a second. The logic sees the
    # same events: hold, ring slowing, fb_clk gone, reference back.
    figures = dataclasses.replace(corner("tt"), hold_leakage_a=-1e-6)
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready before the gap"
    band = int(dut.band.value)

    loop.stop_reference()
    for _ in range(60):
        await Timer(1, "us")
        if loop.plant.frequency == 0.0:
            break
    assert loop.plant.frequency == 0.0, "ring still running after 60 us of holdover"
    stopped = get_sim_time("ps")
    await Timer(2, "us")
    assert not [time for time in loop.feedback_rises if time > stopped], "fb_clk edges after the ring stopped"
    dut._log.info(f"ring stopped {(stopped - loop.missing_from) / 1e6:.1f} us into the gap, "
                  f"vctrl {loop.plant.vctrl:.3f} V")

    loop.restore_reference()
    returned = get_sim_time("ps")
    assert await wait_state(loop, HOLDOVER, 1) is not None, "no holdover after the reference returned"
    await cycles(loop, 2)
    ready_at = await wait_ready(loop, 60)
    assert ready_at is not None, "no ready after the ring stopped and the reference returned"
    after = loop.since(returned)
    assert any(sample.state == HOLDOVER and sample.preset for sample in after), "no preset in holdover"
    assert SETTLE not in {sample.state for sample in after}, "holdover went through settle"
    assert int(dut.band.value) == band, "band changed across holdover"
    dut._log.info(f"ready {(ready_at - returned) / 1e6:.2f} us after the reference returned")


@cocotb.test()
async def slow_band_near_400(dut):
    base = corner("tt")
    scale = 400e6 / plant.ring_hz(base, 0, plant.vreg_at(base, base.preset_v))
    bands = (tuple(point * scale for point in base.band_hz[0]), *base.band_hz[1:])
    figures = dataclasses.replace(base, band_hz=bands)
    loop = await start(dut, figures)

    false_losses = []

    async def watch():
        while int(dut.reference_lost_fb.value):
            await RisingEdge(dut.fb_clk)
        while True:
            await RisingEdge(dut.reference_lost_fb)
            false_losses.append(get_sim_time("ps"))

    watcher = cocotb.start_soon(watch())
    ready_at = await wait_ready(loop, 60)
    watcher.cancel()
    assert ready_at is not None, "no ready with the slowest band at 400 MHz"
    assert band_counts(dut)[0] == 16, f"band 0 counted {band_counts(dut)[0]}, expected 16 at 400 MHz"
    assert not false_losses, f"false loss of reference at {false_losses} ps"
    assert int(dut.lor.value) == 0, "lor set"
    check_codes(dut, figures)


@cocotb.test()
async def fastest_band_short(dut):
    # every band scaled down so the fastest runs at 770 MHz at the preset, and
    # the pump's rail placed where it reaches 780 MHz, 2.5% short
    base = corner("tt")
    scale = 770e6 / plant.ring_hz(base, 7, plant.vreg_at(base, base.preset_v))
    figures = railed(scaled_bands(base, scale), 7, 780e6)
    loop = await start(dut, figures)
    assert await wait_state(loop, FAILED, 80) is not None, "no band_fail within 80 us"
    await Timer(2, "us")
    assert int(dut.band_fail.value) == 1 and int(dut.state.value) == FAILED
    assert int(dut.band.value) == 7
    assert not any(sample.ready for sample in loop.history), "ready reached with the fastest band 2.5% short"
    assert not any(sample.locked for sample in loop.history), "lock declared 2.5% off frequency"


# A loop short by 0.78% or more never locks. A loop closer to 800 MHz locks,
# loses lock in ready at its third slip and ends in band_fail after the retry.

async def short_loop(dut, short, limit_us):
    base = corner("tt")
    band = min(expected_band(base))
    assert window_count(base, band) < 32 * (1 - short), "the chosen band starts above the rail frequency"
    figures = railed(base, band, 800e6 * (1 - short))
    loop = await start(dut, figures)
    assert await wait_state(loop, FAILED, limit_us) is not None, f"no band_fail within {limit_us} us"
    await Timer(2, "us")
    assert int(dut.band_fail.value) == 1 and int(dut.state.value) == FAILED
    assert int(dut.ready.value) == 0, "ready at the end"

    path = loop.path_since(loop.history[0].time)
    spans = ready_spans(loop)
    searches = path.count(BAND_SEARCH)
    dut._log.info(f"{short:.1%} short: {path_names(path)}, ready for {spans} reference cycles")
    assert searches == 2, f"{searches} band searches, expected the first and its one repeat"
    return loop, spans


def ready_shortfall(loop):
    # fb_clk's mean frequency over each span of ready, against the reference
    shortfalls = []
    for sample, following in zip(loop.history, loop.history[1:]):
        if sample.state != READY and following.state == READY:
            begin = following.time
        if sample.state == READY and following.state != READY:
            edges = [time for time in loop.feedback_rises if begin <= time <= following.time]
            frequency = (len(edges) - 1) / ((edges[-1] - edges[0]) * 1e-12)
            shortfalls.append(1 - frequency / loop.plant.figures.reference_hz)
    return shortfalls


async def short_loop_locks(dut, short, limit_us):
    loop, spans = await short_loop(dut, short, limit_us)
    assert len(spans) == 2, f"ready {len(spans)} times {short:.1%} short, expected once for each band search"
    assert all(span < 65_535 for span in spans)
    shortfalls = ready_shortfall(loop)
    dut._log.info(f"fb_clk {', '.join(f'{value:.3%}' for value in shortfalls)} short in ready")
    # the pump charges only below its rail, so the loop runs up to 0.04% further short than the rail's frequency
    assert all(0 <= value - short < 0.0005 for value in shortfalls), "the loop in ready is not at its rail"


@cocotb.test()
async def loop_short_1_0(dut):
    loop, spans = await short_loop(dut, 0.010, 120)
    assert not spans, f"ready {len(spans)} times 1.0% short"
    assert not any(sample.locked for sample in loop.history), "lock declared 1.0% short"


@cocotb.test()
async def loop_short_0_5(dut):
    await short_loop_locks(dut, 0.005, 120)


@cocotb.test()
async def loop_short_0_4(dut):
    await short_loop_locks(dut, 0.004, 150)


@cocotb.test()
async def loop_short_0_3(dut):
    await short_loop_locks(dut, 0.003, 160)


@cocotb.test()
async def loop_short_0_1(dut):
    await short_loop_locks(dut, 0.001, 260)


async def trim_case(dut, figures, code, fail):
    assert code != 16, "a trim case that expects the reset code cannot tell a trim that never moved"
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready"
    assert int(dut.trim.value) == code, f"trim {int(dut.trim.value)}, expected {code}"
    assert int(dut.trim_fail.value) == fail, f"trim_fail {int(dut.trim_fail.value)}, expected {fail}"
    assert int(dut.band_fail.value) == 0
    check_trim_pacing(loop)


@cocotb.test()
async def trim_rails_high(dut):
    await trim_case(dut, dataclasses.replace(corner("tt"), zero_code=40.0), 31, 1)


@cocotb.test()
async def trim_rails_low(dut):
    await trim_case(dut, dataclasses.replace(corner("tt"), zero_code=-3.0), 0, 1)


@cocotb.test()
async def trim_slow_ring_up(dut):
    # the detector keeps its old decision for 5 cycles after each code change,
    # which only samples taken in the second half of a step can ignore
    figures = dataclasses.replace(corner("tt"), ring_up_s=100e-9)
    await trim_case(dut, figures, expected_trim(figures), 0)


@cocotb.test()
async def hold_with_preset(dut):
    figures = corner("tt")
    loop = await start(dut, figures)
    acquire_at = await wait_state(loop, ACQUIRE, 40)
    assert acquire_at is not None, "acquire never reached"
    await cycles(loop, 4)
    before = [sample for sample in loop.history if sample.time < acquire_at - PERIOD_PS]
    assert all(sample.preset and sample.hold for sample in before), "cp_preset or cp_hold low before acquire"
    released = [sample for sample in loop.history if not (sample.preset and sample.hold)]
    assert released and not released[0].preset and not released[0].hold, "cp_preset and cp_hold released apart"
    assert released[0].time <= acquire_at + PERIOD_PS, "cp_preset and cp_hold still high in acquire"

    counts = band_counts(dut)
    expected = [window_count(figures, band) for band in range(plant.BANDS)]
    dut._log.info(f"band counts {counts}, from the plant at the preset {[round(value, 2) for value in expected]}")
    assert all(abs(count - value) < 1.0 for count, value in zip(counts, expected)), "band counts off the preset"


@cocotb.test()
async def register_force(dut):
    # codes forced in settle take effect when settle ends
    figures = corner("tt")
    loop = await start(dut, figures)
    await cycles(loop, 4)
    await write_register(dut, FORCED, (5 << 5) | 9)
    await write_register(dut, CONTROL, 0b1110)
    await cycles(loop, 3)
    assert int(dut.state.value) == SETTLE
    assert (int(dut.band.value), int(dut.trim.value)) == (4, 16), "forced codes in use before settle ended"

    assert await wait_ready(loop, 60) is not None, "no ready with band 5 forced"
    assert BAND_SEARCH not in loop.states_since(loop.release_ps), "band search ran with the band forced"
    left_settle = next(sample.time for sample in loop.history if sample.state == ACQUIRE)
    codes = {(sample.band, sample.trim) for sample in loop.since(left_settle + PERIOD_PS)}
    assert codes == {(5, 9)}, f"codes {sorted(codes)} in use after settle with band 5 and trim 9 forced"
    assert await read_register(dut, CODES) == (5 << 5) | 9
    assert await read_register(dut, FORCED) == (5 << 5) | 9
    assert await read_register(dut, CONTROL) == 0b1110
    status = await read_register(dut, STATUS)
    assert status >> 5 == READY and status & 0b101 == 0b101, f"status {status:#04x}"

    restarted = get_sim_time("ps")
    await write_register(dut, CONTROL, 0b0011)
    assert await ready_again(loop, 60) is not None, "no ready after restart"
    assert BAND_SEARCH in loop.states_since(restarted), "restart did not search the bands"
    check_codes(dut, figures)


@cocotb.test()
async def register_clk_en(dut):
    loop = await start(dut, corner("tt"))
    assert await wait_ready(loop, 60) is not None, "no ready"
    assert int(dut.gate_en.value) == 1

    await write_register(dut, CONTROL, 0b0000)
    await cycles(loop, 3)
    assert int(dut.gate_en.value) == 0, "gate_en still high with clk_en cleared"
    assert int(dut.ready.value) == 1

    await write_register(dut, CONTROL, 0b0010)
    await cycles(loop, 3)
    assert int(dut.gate_en.value) == 1, "gate_en low with clk_en set"
    status = await read_register(dut, STATUS)
    assert status == (READY << 5) | 0b101, f"status {status:#04x}"


async def ready_again(loop, limit_us):
    # the codes in use follow the state by one cycle
    others = [state for state in range(len(STATE_NAMES)) if state != READY]
    if int(loop.dut.state.value) == READY and await wait_state(loop, others, limit_us) is None:
        return None
    ready_at = await wait_state(loop, READY, limit_us)
    if ready_at is not None:
        await cycles(loop, 2)
    return ready_at


# forced codes, read when settle ends

async def force_codes(loop, band, trim, written_in):
    dut = loop.dut
    before = (int(dut.band.value), int(dut.trim.value))
    began = get_sim_time("ps")
    await write_register(dut, FORCED, (band << 5) | trim)
    await write_register(dut, CONTROL, 0b1110)
    written = get_sim_time("ps")
    assert await ready_again(loop, 60) is not None, f"no ready with band {band} and trim {trim} forced"

    path = loop.path_since(began)
    dut._log.info(f"forced band {band}, trim {trim} in {STATE_NAMES[written_in]}: {path_names(path)}")
    assert path == [written_in, *FORCED_PATH], f"path {path_names(path)} after the force"
    settle = [sample for sample in loop.since(began) if sample.state == SETTLE]
    assert settle[0].time - written <= 2 * PERIOD_PS, "settle entered late"
    assert {(sample.band, sample.trim) for sample in settle} == {before}, "forced codes in use in settle"
    left_settle = settle[-1].time + 2 * PERIOD_PS
    codes = {(sample.band, sample.trim) for sample in loop.since(left_settle)}
    assert codes == {(band, trim)}, f"codes {sorted(codes)} in use after settle, expected {(band, trim)}"
    assert await read_register(dut, CODES) == (band << 5) | trim
    assert int(dut.band_fail.value) == 0 and int(dut.trim_fail.value) == 0


async def clear_force(loop, figures):
    dut = loop.dut
    cleared = get_sim_time("ps")
    await write_register(dut, CONTROL, 0b0010)
    assert await ready_again(loop, 60) is not None, "no ready after the clear"
    path = loop.path_since(cleared)
    dut._log.info(f"force cleared: {path_names(path)}, band {int(dut.band.value)}, trim {int(dut.trim.value)}")
    assert path == [READY, *SEARCH_PATH], f"path {path_names(path)} after the force was cleared"
    check_codes(dut, figures)
    assert int(dut.band_fail.value) == 0 and int(dut.trim_fail.value) == 0


@cocotb.test()
async def force_in_band_search(dut):
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_state(loop, BAND_SEARCH, 40) is not None, "band search never reached"
    await cycles(loop, 3 * 38 + 20)
    await force_codes(loop, 5, 9, BAND_SEARCH)
    await clear_force(loop, figures)


@cocotb.test()
async def force_in_ready(dut):
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready before the force"

    # a forced code that no force bit selects is not in use
    await write_register(dut, FORCED, (2 << 5) | 3)
    written = get_sim_time("ps")
    await cycles(loop, 20)
    assert loop.path_since(written) == [READY], "a forced code without its force bit left ready"

    await force_codes(loop, 5, 9, READY)
    await force_codes(loop, 3, 20, READY)
    await clear_force(loop, figures)


# reference gaps in ready

async def gap_in_ready(loop, edges):
    dut = loop.dut
    band = int(dut.band.value)
    began = get_sim_time("ps")
    await loop.reference_gap(edges)
    assert await ready_again(loop, 60) is not None, f"no ready after a gap of {edges} reference edges"
    path = loop.path_since(began)
    missing = loop.missing_edges(began - PERIOD_PS)
    dut._log.info(f"gap of {missing} reference edges in ready: {path_names(path)}, "
                  f"ready again {(get_sim_time('ps') - began) / 1e6:.2f} us after it")
    assert missing == [edges], f"gaps of {missing} edges, expected one of {edges}"
    assert path == [READY, *HOLDOVER_PATH], f"path {path_names(path)} after a gap of {edges} edges"
    assert int(dut.band.value) == band, "band changed across the gap"
    assert int(dut.band_fail.value) == 0, "band_fail set by a reference gap"


@cocotb.test()
async def gap_3_in_ready(dut):
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready before the gap"
    await cycles(loop, 50)
    await gap_in_ready(loop, 3)
    check_codes(dut, figures)


@cocotb.test()
async def gap_5_in_ready(dut):
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready before the gap"
    await cycles(loop, 50)
    await gap_in_ready(loop, 5)
    check_codes(dut, figures)


@cocotb.test()
async def gaps_after_retry(dut):
    # A step of 0.25 V on both filter capacitors runs the ring about 50% fast
    # until the pump pulls it back, so lock is lost in ready while every
    # feedback step stays in range, and the band search is repeated.
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready before the kick"
    await cycles(loop, 50)
    kicked = get_sim_time("ps")
    loop.plant.state[0] += 0.25
    loop.plant.state[1] += 0.25
    assert await ready_again(loop, 60) is not None, "no ready after the kick"
    path = loop.path_since(kicked)
    dut._log.info(f"lock lost in ready: {path_names(path)}")
    assert path == [READY, *SEARCH_PATH], f"path {path_names(path)} after the loss of lock"
    assert int(dut.u_sequencer.retried.value) == 1, "the loss of lock did not use the retry"

    await cycles(loop, 50)
    await gap_in_ready(loop, 3)
    await cycles(loop, 50)
    await gap_in_ready(loop, 5)
    assert int(dut.u_sequencer.retried.value) == 1
    check_codes(dut, figures)


@cocotb.test()
async def lock_lost_after_ready_proved(dut):
    # The ready count is set 20 cycles short of its end, with the retry marked
    # as spent, in place of 1.3 ms of ready. Once ready has held, a loss of
    # lock returns to acquire with the codes kept and the line on.
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_ready(loop, 60) is not None, "no ready before the kick"
    await cycles(loop, 10)
    sequencer = dut.u_sequencer
    sequencer.ready_age.value = 65_535 - 20
    sequencer.retried.value = 1
    await cycles(loop, 30)
    assert int(sequencer.ready_age.value) == 65_535, "the ready count did not stop at its end"
    assert int(sequencer.retried.value) == 0, "a ready that held did not give back the retry"

    band = int(dut.band.value)
    kicked = get_sim_time("ps")
    loop.plant.state[0] += 0.25
    loop.plant.state[1] += 0.25
    assert await ready_again(loop, 60) is not None, "no ready after the kick"
    path = loop.path_since(kicked)
    dut._log.info(f"lock lost after ready held: {path_names(path)}")
    assert path == [READY, ACQUIRE, TRIM, READY], f"path {path_names(path)} after the loss of lock"
    assert int(dut.band.value) == band, "band changed across the loss of lock"
    assert int(dut.band_fail.value) == 0 and int(sequencer.retried.value) == 0
    check_codes(dut, figures)


# band search and detector

@cocotb.test()
async def band_search_fails(dut):
    base = corner("tt")
    figures = scaled_bands(base, 24.0 / window_count(base, 7))
    counts = [window_count(figures, band) for band in range(plant.BANDS)]
    loop = await start(dut, figures)
    assert await wait_state(loop, FAILED, 40) is not None, "no band_fail within 40 us"
    searched = next(sample.time for sample in loop.history if sample.state == BAND_SEARCH)
    failed = next(sample.time for sample in loop.history if sample.state == FAILED)
    await Timer(2, "us")

    path = loop.path_since(loop.history[0].time)
    found = band_counts(dut)
    dut._log.info(f"{path_names(path)} {(failed - loop.release_ps) / 1e3:.0f} ns after reset, band counts {found}, "
                  f"from the plant {[round(value, 2) for value in counts]}")
    assert path == [RESET, SETTLE, BAND_SEARCH, FAILED], f"path {path_names(path)}"
    assert all(abs(count - value) < 1.0 for count, value in zip(found, counts)), "band counts off the preset"
    assert int(dut.band_fail.value) == 1 and int(dut.band.value) == 7
    cycles_searched = (failed - searched) // PERIOD_PS
    assert cycles_searched == 8 * 38 + 2, f"band_fail {cycles_searched} cycles into band search, expected {8 * 38 + 2}"
    assert not any(sample.locked or sample.ready for sample in loop.history)


async def watch_trim_samples(dut, steps, times=None):
    # the samples that the sequencer takes, read between edges
    sequencer = dut.u_sequencer
    while True:
        await FallingEdge(dut.ref_clk)
        if int(sequencer.state.value) != TRIM:
            continue
        timer = int(sequencer.timer.value)
        elapsed = (timer - RING_UP) & 0x7F
        if timer >= RING_UP and elapsed & 0x8:
            steps.setdefault(elapsed >> 4, []).append(int(sequencer.det_early.value))
            if times is not None:
                times.append(get_sim_time("ps"))


@cocotb.test()
async def detector_noisy(dut):
    # The detector's noise is not measured: 0.5 code rms on its threshold
    # makes samples disagree at the codes next to the threshold.
    noise, tolerance = 0.5, 1.0
    figures = corner("tt")
    steps, times = {}, []
    loop = await start(dut, figures, detector_noise_codes=noise, seed=14)
    watcher = cocotb.start_soon(watch_trim_samples(dut, steps, times))
    assert await wait_ready(loop, 60) is not None, "no ready with a noisy detector"
    watcher.cancel()

    # A sample read between edges was taken by the synchroniser's first flop
    # two rising edges before, 30 ns before the read.
    line_rise = next(sample.time for sample in loop.history if sample.line) - TICK_OFFSET_PS
    first = times[0] - PERIOD_PS // 2 - PERIOD_PS - line_rise
    dut._log.info(f"first trim sample taken {first / 1e3:.0f} ns after line_en rose")
    assert first == 22 * PERIOD_PS, f"first trim sample {first / 1e3:.0f} ns after line_en, expected 440 ns"

    trim = int(dut.trim.value)
    code = 16
    for step in range(5):
        bit = 4 - step
        assert len(steps.get(step, [])) == 8, f"trim step {step} took {len(steps.get(step, []))} samples"
        if sum(steps[step]) < MAJORITY:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    mixed = {step: samples for step, samples in steps.items() if 0 < sum(samples) < 8}
    minority = sum(min(sum(samples), 8 - sum(samples)) for samples in mixed.values())
    dut._log.info(f"trim {trim}, zero code {figures.zero_code:.2f}, offset {figures.detector_offset_codes:.2f}, "
                  f"{minority} disagreeing samples in steps {sorted(mixed)}, "
                  f"{loop.plant.detector_flips} of {loop.plant.detector_calls} plant samples moved by the noise")
    assert code == trim, f"trim {trim}, the majority of the samples gives {code}"
    assert minority > 0, "no trim step saw samples that disagree"
    assert abs(trim - figures.zero_code) <= abs(figures.detector_offset_codes) + tolerance, \
        f"trim {trim} further than {abs(figures.detector_offset_codes) + tolerance:.2f} from the zero code"
    assert int(dut.trim_fail.value) == 0 and int(dut.band_fail.value) == 0
