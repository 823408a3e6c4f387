import dataclasses
import math
import random
from collections import namedtuple

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
from scipy.linalg import expm

import plant

PERIOD_PS = 20_000
TICK_OFFSET_PS = 2_000

# gaussian edge jitter is drawn again beyond this many sigma, so no jittered
# edge crosses the plant's tick
JITTER_LIMIT_SIGMA = 5.0

RESET, SETTLE, BAND_SEARCH, ACQUIRE, TRIM, READY, HOLDOVER, FAILED = range(8)
STATE_NAMES = ("reset", "settle", "band search", "acquire", "trim", "ready", "holdover", "failed")

CONTROL, FORCED, CODES, STATUS = range(4)

Sample = namedtuple("Sample", "time state band trim ready locked preset hold line")

LINE_OFF_STATES = (RESET, SETTLE, BAND_SEARCH, FAILED)
LINE_ON_STATES = (TRIM, READY, HOLDOVER)


class LineError(AssertionError):
    pass


def line_after(state, line):
    # line_en one reference edge after the state, kept through acquire
    if state in LINE_OFF_STATES:
        return False
    if state in LINE_ON_STATES:
        return True
    return line


class LineRule:
    def __init__(self):
        self.expected = False
        self.state = RESET

    def check(self, time_ps, state, line, edge):
        # without a reference edge since the last sample the line must not move
        if edge:
            self.expected = line_after(self.state, self.expected)
        self.state = state
        if bool(line) != self.expected:
            raise LineError(f"line_en {int(line)} at {time_ps / 1e6:.3f} us in {STATE_NAMES[state]}, expected "
                            f"{int(self.expected)}")


class ReferenceJitter:
    def __init__(self, rms_s, seed):
        if rms_s < 0 or (rms_s > 0 and seed is None):
            raise ValueError("reference jitter must not be negative, and needs a seed")
        limit_ps = JITTER_LIMIT_SIGMA * rms_s * 1e12
        if limit_ps >= min(TICK_OFFSET_PS, PERIOD_PS // 4):
            raise ValueError(f"{rms_s * 1e12:.0f} ps rms of jitter would move an edge past the plant's tick")
        self.rms_ps = rms_s * 1e12
        self.random = random.Random(seed)
        self.drawn = []

    def draw(self):
        if not self.rms_ps:
            return 0
        while True:
            offset = self.random.gauss(0.0, self.rms_ps)
            if abs(offset) <= JITTER_LIMIT_SIGMA * self.rms_ps:
                self.drawn.append(offset)
                return round(offset)


def window_count(figures, band, vctrl=None):
    vreg = plant.vreg_at(figures, figures.preset_v if vctrl is None else vctrl)
    return plant.ring_hz(figures, band, vreg) / figures.divide * 32 / figures.reference_hz


def expected_band(figures):
    # bands whose counts at the preset lie within one count of the best are all accepted
    errors = [abs(window_count(figures, band) - 32) for band in range(plant.BANDS)]
    best = min(errors)
    return {band for band, error in enumerate(errors) if error < best + 1.0}


def expected_trim(figures):
    return min(max(math.ceil(figures.zero_code + figures.detector_offset_codes) - 1, 0), 31)


def vreg_for(figures, band, frequency):
    low, high = figures.stop_v, figures.vreg_v[-1] + 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if plant.ring_hz(figures, band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def railed(figures, band, frequency):
    # the pump's top rail placed where the band reaches the given frequency
    return dataclasses.replace(figures, rail_high_v=plant.vctrl_at(figures, vreg_for(figures, band, frequency)))


def scaled_bands(figures, scale):
    bands = tuple(tuple(point * scale for point in table) for table in figures.band_hz)
    return dataclasses.replace(figures, band_hz=bands)


def preset_hz(figures, band):
    return plant.ring_hz(figures, band, plant.vreg_at(figures, figures.preset_v))


def first_edge_under_preset(figures, vctrl_v, band=4, step_s=0.1e-9, limit_s=2e-6):
    # The filter, preset and regulator solved as one linear system by its
    # matrix exponential, and the ring's phase summed over its steps, give the
    # first fb_clk rise from a start at vctrl_v, half a feedback cycle in.
    r, c1, c2 = figures.r_ohm, figures.c1_f, figures.c2_f
    conductance = plant.preset_conductance(figures)
    pole = 2.0 * math.pi * figures.regulator_pole_hz
    gain, preset = figures.regulator_gain, figures.preset_v
    system = np.array([
        [-(1.0 / r + conductance) / c2, 1.0 / (r * c2), 0.0, (conductance * preset + figures.hold_leakage_a) / c2],
        [1.0 / (r * c1), -1.0 / (r * c1), 0.0, 0.0],
        [pole * gain, 0.0, -pole, pole * (preset + figures.regulator_offset_v - gain * preset)],
        [0.0, 0.0, 0.0, 0.0],
    ])
    step = expm(system * step_s)
    state = np.array([vctrl_v, vctrl_v, plant.vreg_at(figures, vctrl_v), 1.0])
    phase, time = 0.0, 0.0
    frequency = plant.ring_hz(figures, band, state[2])
    start_s = None
    while time < limit_s:
        state = step @ state
        following = plant.ring_hz(figures, band, state[2])
        if start_s is None and following > 0:
            start_s = time + step_s
        advance = (frequency + following) / 2 * step_s
        if phase + advance >= figures.divide / 2:
            return start_s, time + step_s * (figures.divide / 2 - phase) / advance
        phase, frequency, time = phase + advance, following, time + step_s
    return start_s, None


class ClosedLoop:
    def __init__(self, dut, figures, vctrl_v=None, reference_jitter_s=0.0, jitter_seed=None, **options):
        self.dut = dut
        self.plant = plant.Plant(figures, vctrl_v=vctrl_v, **options)
        self.jitter = ReferenceJitter(reference_jitter_s, jitter_seed)
        self.line_rule = LineRule()
        self.reference_on = True
        self.next_tick = None
        self.missing_from = None
        self.feedback_rises = []
        self.reference_rises = []
        self.history = []
        self.trim_changes = []
        self.release_ps = None

    def controls(self):
        dut = self.dut
        return dict(band=int(dut.band.value), trim=int(dut.trim.value), preset=int(dut.cp_preset.value),
                    hold=int(dut.cp_hold.value), line=int(dut.line_en.value))

    # The plant sees the logic's outputs once a reference period, 2 ns after
    # the reference edge, so a hold raised in the fb_clk domain reaches it up
    # to one period late. The pump moves vctrl by under 10 mV in that time.
    # Every sample also checks line_en against the sequencer's state.
    async def run(self):
        dut = self.dut
        now = get_sim_time("ps")
        tick = -(-now // PERIOD_PS) * PERIOD_PS + TICK_OFFSET_PS
        await Timer(tick - now, "ps")
        self.plant.time = tick * 1e-12
        edge = False
        while True:
            self.next_tick = tick + PERIOD_PS
            controls = self.controls()
            state = int(dut.state.value)
            if self.history and controls["trim"] != self.history[-1].trim:
                self.trim_changes.append((tick, controls["trim"]))
            self.history.append(Sample(tick, state, controls["band"], controls["trim"], int(dut.ready.value),
                                       int(dut.locked.value), controls["preset"], controls["hold"],
                                       controls["line"]))
            self.line_rule.check(tick, state, controls["line"], edge)
            self.plant.set_controls(**controls)
            dut.det_early.value = int(self.plant.det_early(tick * 1e-12))

            events = []
            references = []
            rise = tick + PERIOD_PS - TICK_OFFSET_PS
            edge = self.reference_on
            if self.reference_on:
                fall = rise - PERIOD_PS // 2 + self.jitter.draw()
                rise += self.jitter.draw()
                events.append((fall, 0, 0))
                events.append((rise, 0, 1))
                references.append(rise * 1e-12)
            for time, level in self.plant.advance((tick + PERIOD_PS) * 1e-12, references):
                events.append((round(time * 1e12), 1, int(level)))
            events.sort()

            for time, which, level in events:
                delay = time - get_sim_time("ps")
                if delay > 0:
                    await Timer(delay, "ps")
                if which:
                    dut.fb_clk.value = level
                    if level:
                        self.feedback_rises.append(time)
                else:
                    dut.ref_clk.value = level
                    if level:
                        self.reference_rises.append(time)
            tick += PERIOD_PS
            delay = tick - get_sim_time("ps")
            if delay > 0:
                await Timer(delay, "ps")

    # reference control, from the next period on
    def stop_reference(self):
        self.missing_from = self.next_tick + PERIOD_PS - TICK_OFFSET_PS
        self.reference_on = False

    def restore_reference(self):
        self.reference_on = True

    # divider control, at once
    def stop_feedback(self):
        self.plant.divider_running = False

    def restore_feedback(self):
        self.plant.divider_running = True

    def since(self, start_ps):
        return [sample for sample in self.history if sample.time >= start_ps]

    def states_since(self, start_ps):
        return [sample.state for sample in self.since(start_ps)]

    def path_since(self, start_ps):
        path = []
        for state in self.states_since(start_ps):
            if not path or path[-1] != state:
                path.append(state)
        return path

    # A gap starts at the next reference period, so a call at a falling edge
    # of ref_clk followed by a wait of whole periods misses exactly that many edges.
    async def reference_gap(self, edges):
        self.stop_reference()
        await Timer(edges * PERIOD_PS, "ps")
        self.restore_reference()

    def missing_edges(self, after_ps):
        rises = [time for time in self.reference_rises if time >= after_ps]
        gaps = [int((later - earlier) // PERIOD_PS) - 1 for earlier, later in zip(rises, rises[1:])]
        return [gap for gap in gaps if gap]


_driver = None


async def start(dut, figures, reset_cycles=10, vctrl_v=None, **options):
    # one driver at a time: the previous case's loop would go on driving the clocks
    global _driver
    if _driver is not None:
        _driver.cancel()

    # every case starts on the reference grid, so no case depends on the one before
    now = get_sim_time("ps")
    if now % PERIOD_PS:
        await Timer(PERIOD_PS - now % PERIOD_PS, "ps")

    dut.rst_n.value = 0
    dut.det_early.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    loop = ClosedLoop(dut, figures, vctrl_v, **options)
    _driver = cocotb.start_soon(loop.run())
    await Timer(reset_cycles * PERIOD_PS + PERIOD_PS // 4, "ps")
    dut.rst_n.value = 1
    loop.release_ps = get_sim_time("ps")
    return loop


async def wait_state(loop, states, limit_us, after_ps=None):
    dut = loop.dut
    states = {states} if isinstance(states, int) else set(states)
    deadline = get_sim_time("ps") + round(limit_us * 1e6)
    while get_sim_time("ps") < deadline:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.state.value) in states and (after_ps is None or get_sim_time("ps") > after_ps):
            await FallingEdge(dut.ref_clk)
            return get_sim_time("ps")
        await FallingEdge(dut.ref_clk)
    return None


async def wait_ready(loop, limit_us):
    dut = loop.dut
    if int(dut.ready.value):
        return get_sim_time("ps")
    result = await First(RisingEdge(dut.ready), Timer(round(limit_us * 1e6), "ps"))
    if isinstance(result, Timer):
        return None
    await ReadOnly()
    return get_sim_time("ps")


async def cycles(loop, count):
    for _ in range(count):
        await FallingEdge(loop.dut.ref_clk)


async def write_register(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_address.value = address
    await RisingEdge(dut.ref_clk)
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    value = int(dut.reg_read_data.value)
    await FallingEdge(dut.ref_clk)
    return value
