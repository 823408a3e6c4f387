import dataclasses
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant
from closed_loop import (ACQUIRE, BAND_SEARCH, CODES, CONTROL, FAILED, FORCED, HOLDOVER, PERIOD_PS, READY,
                         SETTLE, STATE_NAMES, STATUS, TRIM, cycles, expected_band, expected_trim, railed,
                         read_register, scaled_bands, start, wait_ready, wait_state, window_count, write_register)

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"

# A stopped reference is seen at the sixth fb_clk edge after its first missing
# edge at the latest. The last reference edge takes up to one fb_clk edge to
# reach the first synchroniser flop, one more for the second and one for the
# register it is compared with, and then three edges without a change follow.
# With fb_clk faster than the reference the first of these falls before the
# missing edge, so five are seen after it.
HOLD_EDGES = 6


def corner(name):
    return plant.load_figures(CASES / f"plant_{name}.toml")


def record(**values):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(values) + "\n")


def band_counts(dut):
    return [int(dut.u_sequencer.band_count[band].value) for band in range(plant.BANDS)]


def check_codes(dut, figures):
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


def ready_spans(loop):
    spans = []
    for sample, following in zip(loop.history, loop.history[1:]):
        if sample.state != READY and following.state == READY:
            spans.append([following.time, None])
        if sample.state == READY and following.state != READY:
            spans[-1][1] = following.time
    return [(end - begin) // PERIOD_PS for begin, end in spans if end is not None]


async def run_cold_start(dut, figures, name):
    loop = await start(dut, figures)
    ready_at = await wait_ready(loop, 60)
    assert ready_at is not None, (f"no ready within 60 us of reset at {name}: {STATE_NAMES[int(dut.state.value)]}, "
                                  f"band_fail {int(dut.band_fail.value)}, band counts {band_counts(dut)}")
    lock_us = (ready_at - loop.release_ps) / 1e6
    record(case=f"cold_start_{name}", corner=name, lock_time_us=lock_us)
    dut._log.info(f"{name}: ready {lock_us:.2f} us after reset, band {int(dut.band.value)}, trim {int(dut.trim.value)}")

    check_codes(dut, figures)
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
    loop = await start(dut, figures, vctrl_v=0.0)
    assert await wait_ready(loop, 60) is not None, "no ready from a stopped ring"
    first = (loop.feedback_rises[0] - loop.history[0].time) / 1e3

    # a copy of the plant under the preset alone gives the time at which vreg passes the ring's stop
    alone = plant.Plant(figures, vctrl_v=0.0)
    while alone.ring_hz(alone.vreg) == 0 and alone.time < 2e-6:
        alone.advance(alone.time + 0.5e-9)
    ring_start = alone.time * 1e9
    dut._log.info(f"first fb_clk edge {first:.1f} ns after the start at 0 V, ring able to run from {ring_start:.1f} ns")
    assert ring_start > 0, "the ring could run at vctrl 0 V"
    assert first >= ring_start, "fb_clk ran before vreg reached the ring's stop"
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


async def check_held(loop, duration_us):
    dut = loop.dut
    end = get_sim_time("ps") + round(duration_us * 1e6)
    while get_sim_time("ps") < end:
        await RisingEdge(dut.fb_clk)
        await ReadOnly()
        assert int(dut.cp_hold.value) == 1 and int(dut.gate_en.value) == 0, "hold released during the gap"


async def reference_stop(dut, state, into_cycles):
    figures = corner("tt")
    loop = await start(dut, figures)
    assert await wait_state(loop, state, 40) is not None, f"{STATE_NAMES[state]} never reached"
    await cycles(loop, into_cycles)

    loop.stop_reference()
    edges = await edges_to_hold(loop)
    dut._log.info(f"reference stopped in {STATE_NAMES[state]}: held at fb_clk edge {edges}")
    assert edges <= HOLD_EDGES, f"cp_hold and gate_en changed only at fb_clk edge {edges}"
    await check_held(loop, 2)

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


@cocotb.test()
async def loop_rails_short(dut):
    base = corner("tt")
    band = min(expected_band(base))
    assert window_count(base, band) < 32 * 0.995, "the chosen band starts above the rail frequency"
    figures = railed(base, band, 800e6 * 0.995)
    loop = await start(dut, figures)
    assert await wait_state(loop, FAILED, 120) is not None, "no band_fail within 120 us"
    await Timer(2, "us")
    assert int(dut.band_fail.value) == 1 and int(dut.state.value) == FAILED
    assert int(dut.ready.value) == 0, "ready at the end"
    spans = ready_spans(loop)
    dut._log.info(f"ready {len(spans)} times, for {spans} reference cycles")
    # one ready for each of the two band searches at most, never repeated lock and loss of lock
    assert len(spans) <= 2, f"ready {len(spans)} times 0.5% off frequency"


@cocotb.test()
async def loop_rails_slightly_short(dut):
    # 0.4% short holds the running difference inside the window for some hundreds of
    # cycles, longer than the 400 cycles after ready that the plan first counted
    base = corner("tt")
    band = min(expected_band(base))
    figures = railed(base, band, 800e6 * 0.996)
    loop = await start(dut, figures)
    assert await wait_state(loop, FAILED, 200) is not None, "no band_fail within 200 us"
    await Timer(2, "us")
    assert int(dut.band_fail.value) == 1 and int(dut.state.value) == FAILED
    assert int(dut.ready.value) == 0, "ready at the end"
    spans = ready_spans(loop)
    dut._log.info(f"ready {len(spans)} times, for {spans} reference cycles")
    assert len(spans) <= 2, f"ready {len(spans)} times 0.4% off frequency"


async def trim_case(dut, figures, code, fail):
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
    figures = corner("tt")
    loop = await start(dut, figures)
    await cycles(loop, 4)
    await write_register(dut, FORCED, (5 << 5) | 9)
    await write_register(dut, CONTROL, 0b1110)
    await cycles(loop, 3)
    assert (int(dut.band.value), int(dut.trim.value)) == (5, 9), "forced codes not in use"
    forced_at = get_sim_time("ps")

    assert await wait_ready(loop, 60) is not None, "no ready with band 5 forced"
    assert BAND_SEARCH not in loop.states_since(loop.release_ps), "band search ran with the band forced"
    trims = {sample.trim for sample in loop.since(forced_at)}
    assert trims == {9}, f"trim moved to {sorted(trims)} while forced"
    assert await read_register(dut, CODES) == (5 << 5) | 9
    assert await read_register(dut, FORCED) == (5 << 5) | 9
    assert await read_register(dut, CONTROL) == 0b1110
    status = await read_register(dut, STATUS)
    assert status >> 5 == READY and status & 0b101 == 0b101, f"status {status:#04x}"

    await write_register(dut, CONTROL, 0b0011)
    restarted = get_sim_time("ps")
    assert await wait_state(loop, READY, 60, after_ps=restarted + 4 * PERIOD_PS) is not None, "no ready after restart"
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
