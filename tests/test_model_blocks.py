import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def differential(phase):
    return np.column_stack([0.5 + 0.5 * np.sin(phase), 0.5 - 0.5 * np.sin(phase)])


def test_cycles_pair_each_period_with_its_vreg():
    # f = 1 GHz/V * vreg on a slow ramp of vreg, current 2 mA/V * vreg
    time = np.linspace(0, 60e-9, 60001)
    vreg = 0.8 + 0.5 * time / time[-1]
    phase = 2 * math.pi * np.cumsum(1e9 * vreg) * (time[1] - time[0])
    columns = np.column_stack([differential(phase), vreg, 2e-3 * vreg])
    samples = blocks.cycles(time, columns)
    frequency, mean_vreg, current, steps = samples.T
    assert frequency == pytest.approx(1e9 * mean_vreg, rel=2e-4)
    assert current == pytest.approx(2e-3 * mean_vreg, rel=1e-6)
    assert steps.min() >= 700


@pytest.mark.parametrize("hertz", [2e8, 1.8e9])
def test_a_sweep_run_leaves_enough_cycles_for_the_fit(hertz):
    # the shortest run, band 0's, whose span and step come from its own period in the probe run, at any start phase
    span = blocks.SWEEP_CYCLES / hertz + blocks.PLATE_SETTLE
    time = np.arange(0, span, 1 / (hertz * blocks.STEPS_PER_CYCLE * blocks.BAND_STEP_MARGIN))
    found = []
    for start in np.linspace(0, 1, 16, endpoint=False):
        phase = 2 * math.pi * (hertz * time + start)
        columns = np.column_stack([differential(phase), np.full(time.size, 1.0), np.full(time.size, 1e-3)])
        samples = blocks.cycles(time, columns)
        assert samples[:, 0] == pytest.approx(hertz, rel=1e-3)
        found.append(len(samples))
    assert min(found) * len(blocks.SWEEP_LEVELS) >= 8


def test_ring_curve_fits_and_checks_its_reach():
    vreg = np.linspace(0.79, 1.31, 20)
    frequency = 2e8 + 1.2e9 * (vreg - 0.8) + 1e8 * (vreg - 0.8) ** 2
    samples = np.column_stack([frequency, vreg, 1e-3 * vreg, np.full(vreg.size, 60)])
    fitted, current, error = blocks.ring_curve(samples, 0)
    assert fitted(1.05) == pytest.approx(2e8 + 1.2e9 * 0.25 + 1e8 * 0.0625, rel=1e-9)
    assert error < 1e-9
    with pytest.raises(BenchError):
        blocks.ring_curve(samples[samples[:, 1] > 0.85], 0)
    slow_steps = samples.copy()
    slow_steps[-1, 3] = 40
    with pytest.raises(BenchError):
        blocks.ring_curve(slow_steps, 0)


def pump_ramp(up_scale=1.0, down_scale=1.0):
    """The ramp as the dc deck writes it: vctrl falling after a hold, up, down and idle pin currents, each with the
    same capacitive current, the hold current and the preset level."""
    time = np.linspace(0, blocks.RAMP_HOLD + blocks.RAMP_SPAN, 811)
    vctrl = np.clip(1.7 - 1.6 * (time - blocks.RAMP_HOLD) / blocks.RAMP_SPAN, 0.1, 1.7)
    up = 10e-6 * up_scale * np.where(vctrl > 1.6, 1 - 4 * (vctrl - 1.6), 1.0)
    down = 10e-6 * down_scale * np.where(vctrl < 0.4, 1 - 2 * (0.4 - vctrl), 1.0)
    capacitive = np.where(time > blocks.RAMP_HOLD, -20e-9, 0.0)
    columns = np.column_stack([vctrl, -up + capacitive, down + capacitive, capacitive,
                               np.full(time.size, 2e-11), np.full(time.size, 1.05)])
    return time, columns


@pytest.mark.parametrize("up_scale, down_scale, sign", [(1.04, 1.0, 1), (1.0, 1.06, -1)])
def test_pump_figures_keep_the_sign_of_the_worst_mismatch(up_scale, down_scale, sign):
    time, columns = pump_ramp(up_scale, down_scale)
    figures = blocks.pump_figures(time, columns)
    expected = 200 * (up_scale - down_scale) / (up_scale + down_scale)
    assert figures["mismatch_pct"] == pytest.approx(expected, rel=1e-6)
    assert math.copysign(1, figures["mismatch_pct"]) == sign
    assert figures["preset_v"] == pytest.approx(1.05)
    assert figures["up_a"] == pytest.approx(10e-6 * up_scale)
    # the hold source feeds current into the pump's vctrl pin, which lowers vctrl
    assert figures["hold_leakage_a"] == pytest.approx(-2e-11)
    # up falls 10 % at 1.625 V, down at 0.35 V
    assert figures["rail_high_v"] == pytest.approx(1.625, abs=0.003)
    assert figures["rail_low_v"] == pytest.approx(0.35, abs=0.003)


def test_pump_figures_refuse_a_preset_outside_the_sweep():
    time, columns = pump_ramp()
    columns[:, 5] = 1.9
    with pytest.raises(BenchError):
        blocks.pump_figures(time, columns)


def test_preset_settle_of_an_exponential():
    time = np.linspace(0, 3e-6, 3001)
    tau = 0.2e-6
    level = 1.05 - 0.45 * np.exp(-time / tau)
    assert blocks.preset_settle(time, level, 1.05) == pytest.approx(tau * math.log(45), abs=2e-9)
    with pytest.raises(BenchError):
        blocks.preset_settle(time, 1.05 - 0.45 * np.exp(-time / 2e-6), 1.05)


def level_run(vreg, running, period=12e-9):
    time = np.linspace(0, blocks.STOP_SPAN, 2001)
    phase = 2 * math.pi * time / period if running else np.zeros(time.size) - 1
    columns = np.column_stack([vreg * differential(phase), np.full(time.size, vreg)])
    return time, columns


def test_stop_voltage_is_the_lowest_running_level():
    runs = [level_run(0.70, True), level_run(0.62, True), level_run(0.57, False), level_run(0.50, False)]
    assert blocks.stop_voltage(runs) == pytest.approx(0.62)
    with pytest.raises(BenchError):
        blocks.stop_voltage([level_run(0.70, True), level_run(0.60, True)])
    with pytest.raises(BenchError):
        blocks.stop_voltage([level_run(0.70, False)])


def slow_run(vreg, period, stretch=1):
    time = np.linspace(0, stretch * blocks.STOP_SPAN, 4001)
    columns = np.column_stack([vreg * differential(2 * math.pi * time / period), np.full(time.size, vreg)])
    return time, columns


def test_ring_too_slow_for_the_window_widens_it():
    # a 23 ns period gives one rising crossing in 30 ns and three in 60 ns
    with pytest.raises(blocks.StopWindowError, match="0.690 V"):
        blocks.stop_voltage([slow_run(0.69, 23e-9), level_run(0.65, False)])
    assert blocks.stop_voltage([slow_run(0.69, 23e-9, 2), level_run(0.65, False)], 2) == pytest.approx(0.69)


@pytest.mark.parametrize("reverse", [False, True])
def test_slow_level_below_the_lowest_running_one_widens_the_window(reverse):
    runs = [level_run(0.70, True), slow_run(0.62, 23e-9), level_run(0.55, False)]
    with pytest.raises(blocks.StopWindowError, match="0.620 V"):
        blocks.stop_voltage(runs[::-1] if reverse else runs)
    # a slow level above a running one does not bear on the lowest
    assert blocks.stop_voltage([slow_run(0.70, 23e-9), level_run(0.62, True), level_run(0.55, False)]) == pytest.approx(0.62)


def test_zero_code_interpolates_the_phase_crossing():
    codes = blocks.TANK_CODES
    phases = [math.radians(1.25 * (17.4 - code)) for code in codes]
    assert blocks.zero_code(codes, phases) == pytest.approx(17.4)
    with pytest.raises(BenchError):
        blocks.zero_code(codes, [abs(phase) + 0.01 for phase in phases])


def test_ring_up_of_a_parallel_tank():
    frequency = np.linspace(*blocks.TANK_SPAN, blocks.TANK_POINTS)
    resonance, quality = 803e6, 4.0
    impedance = 500 / (1 + 1j * quality * (frequency / resonance - resonance / frequency))
    ring_up, peak, q = blocks.ring_up(frequency, impedance)
    assert peak == pytest.approx(resonance, rel=2e-3)
    assert q == pytest.approx(quality, rel=0.02)
    assert ring_up == pytest.approx(math.log(100) * quality / (math.pi * resonance), rel=0.02)
    with pytest.raises(BenchError):
        blocks.ring_up(frequency, 1 / (1 + 1j * frequency / 100e6))


@pytest.mark.parametrize("cut", [False, True])
def test_sensitivity_recovers_the_kicks(cut):
    period = 1.25e-9
    times = blocks.kick_times(period)
    kick_phases = (times / period) % 1
    gain = 2e12 * np.sin(2 * math.pi * kick_phases) + 3e11
    jumps = -gain * blocks.KICK_CHARGE * period / (2 * math.pi)
    end = times[-1] + (blocks.KICK_SPACING_CYCLES + 1.5) * period
    if cut:
        # the kicked ring leads, so the record ends between its last edge and the quiet ring's
        end = math.ceil(end / (period / 2)) * period / 2 + 0.5 * np.sum(jumps)
    time = np.linspace(0, end, 400001)
    delay = np.zeros(time.size)
    for centre, jump in zip(times, jumps):
        delay[time > centre + 0.3 * period] += jump
    quiet = differential(2 * math.pi * time / period)
    kicked = differential(2 * math.pi * (time - delay) / period)
    columns = np.column_stack([quiet, kicked, np.zeros((time.size, 4)), np.ones(time.size)])
    if cut:
        assert blocks.both_edges(time, kicked[:, 0] - kicked[:, 1]).size == \
            blocks.both_edges(time, quiet[:, 0] - quiet[:, 1]).size + 1
    phases, measured, found_period = blocks.sensitivity(time, columns, times)
    order = np.argsort(kick_phases)
    assert found_period == pytest.approx(period, rel=1e-6)
    assert phases == pytest.approx(kick_phases[order], abs=1e-4)
    assert measured == pytest.approx(gain[order], rel=2e-3, abs=2e9)


def chain_devices():
    # a drives b, b drives c through an inverter each, and d is a gate that never switches
    return [netlist.Device("x.n1", "sky130_fd_pr__nfet_01v8", ("b", "a", "vss", "vss")),
            netlist.Device("x.p1", "sky130_fd_pr__pfet_01v8", ("b", "a", "vdd", "vdd")),
            netlist.Device("x.n2", "sky130_fd_pr__nfet_01v8", ("c", "b", "vss", "vss")),
            netlist.Device("x.n3", "sky130_fd_pr__nfet_01v8", ("c", "d", "vss", "vss"))]


def edge(time, when, rising, width=20e-12):
    ramp = np.clip((time - when) / width + 0.5, 0, 1)
    return ramp if rising else 1 - ramp


def test_trace_follows_the_drivers_back_to_the_input():
    time = np.linspace(0, 2e-9, 4001)
    waves = {"a": edge(time, 0.5e-9, True), "b": edge(time, 0.6e-9, False), "c": edge(time, 0.7e-9, True),
             "d": np.zeros(time.size)}
    chain = blocks.trace(time, waves, chain_devices(), "c", 0.0, ["a"], 0.5)
    assert [link[0] for link in chain] == ["a", "b", "c"]
    assert [link[2] for link in chain] == [1, -1, 1]
    assert chain[1][1] == pytest.approx(0.6e-9, abs=1e-12)
    waves["a"] = np.zeros(time.size)
    with pytest.raises(BenchError):
        blocks.trace(time, waves, chain_devices(), "c", 0.0, ["a"], 0.5)


@pytest.mark.parametrize("direction", [1, -1])
def test_edge_window_of_a_linear_edge(direction):
    time = np.linspace(0, 1e-9, 10001)
    # a stacked node swinging 0.2 to 1.3 V, so the window comes from its own swing
    wave = 0.2 + 1.1 * edge(time, 0.5e-9, direction > 0, width=100e-12)
    assert blocks.edge_window(time, wave, 0.5e-9, direction, 0.75) == pytest.approx(40e-12, abs=0.2e-12)


def stack_node(time, start=0.2e-9, top=0.94, width=100e-12):
    # an inner node of a stack resting at 0.94 V and falling linearly to 0 V, as xdivider.m1 at fs, -40 C, 1.71 V
    return top * (1 - np.clip((time - start) / width, 0, 1))


def test_edge_window_of_a_node_resting_near_its_crossing():
    time = np.linspace(0, 1e-9, 10001)
    wave = stack_node(time)
    # a tenth of the swing (0.846 V) lies past the crossing at 0.855 V, so the level is left half way to it
    assert 0.94 - 0.1 * 0.94 < 0.855
    when = 0.2e-9 + (0.94 - 0.855) / 0.94 * 100e-12
    expected = (0.8975 - 0.855) / 0.94 * 100e-12
    assert blocks.edge_window(time, wave, when, -1, 0.855) == pytest.approx(expected, rel=1e-6)


def test_edge_window_from_one_coarse_step():
    # samples 20 ps apart, as the edge decks take them, with the departure and the crossing both inside the step
    # from 202 to 222 ps, where the search from a tenth of the swing gave -0.96 ps
    time = np.arange(2e-12, 1e-9, 20e-12)
    wave = stack_node(time)
    crossing = measure.crossings(time, wave, 0.855, False)
    assert crossing.size == 1 and 202e-12 < crossing[0] < 222e-12
    assert blocks.edge_window(time, wave, crossing[0], -1, 0.855) == pytest.approx(4.521e-12, rel=1e-3)


def test_edge_window_of_a_crossing_at_a_fifth_of_the_swing():
    # where the two rules meet, both leave the level at 0.9 V
    time = np.linspace(0, 1e-9, 20001)
    wave = 1 - np.clip((time - 0.2e-9) / 100e-12, 0, 1)
    assert blocks.edge_window(time, wave, 0.22e-9, -1, 0.8) == pytest.approx(10e-12, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "off_level", "direction", "no_crossing", "at_end"])
def test_edge_window_refuses_a_garbled_edge(garble):
    time = np.linspace(0, 1e-9, 10001)
    wave = stack_node(time)
    when, direction, level = 0.2e-9 + (0.94 - 0.855) / 0.94 * 100e-12, -1, 0.855
    if garble == "nan":
        wave[2100] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "off_level":
        when += 5e-12
    elif garble == "direction":
        direction = 0
    elif garble == "no_crossing":
        wave = np.maximum(wave, level)
    elif garble == "at_end":
        when = time[-1]
    with pytest.raises(BenchError):
        blocks.edge_window(time, wave, when, direction, level)


def test_crossing_slew_of_a_coarse_linear_edge():
    time = np.arange(2e-12, 1e-9, 20e-12)
    wave = stack_node(time)
    crossing = measure.crossings(time, wave, 0.855, False)[0]
    assert blocks.crossing_slew(time, wave, crossing) == pytest.approx(-0.94 / 100e-12, rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "outside", "flat"])
def test_crossing_slew_refuses_a_garbled_edge(garble):
    time = np.linspace(0, 1e-9, 1001)
    wave, when = stack_node(time), 0.205e-9
    if garble == "nan":
        wave[205] = np.nan
    elif garble == "short":
        time = time[:-1]
    elif garble == "outside":
        when = 1.2e-9
    elif garble == "flat":
        when = 0.1e-9
    with pytest.raises(BenchError):
        blocks.crossing_slew(time, wave, when)


def test_a_node_lifted_by_coupling_is_not_driven():
    # held currents and slews of the pfd flop's keeper node and the divider's m1 at the range corners that
    # carry them: 1.7 pA on a 4.6 V/ns edge, 21.6 uA on a 25 V/ns edge
    assert not blocks.driven(1.73e-12, 4.6e9)
    assert not blocks.driven(-1.73e-12, -4.6e9)
    assert blocks.driven(21.6e-6, -25e9)
    # the floor itself: 0.01 fF at 1 V/ns is 10 nA
    assert blocks.driven(10.01e-9, 1e9) and not blocks.driven(9.99e-9, 1e9)
    for current, slew in ((np.nan, 1e9), (1e-6, 0.0), (1e-6, np.inf)):
        with pytest.raises(BenchError):
            blocks.driven(current, slew)


def test_pump_conduction_is_the_overlap_of_up_and_down():
    time = np.linspace(0, 3e-9, 30001)
    upb = 1.8 * (1 - edge(time, 0.8e-9, True) + edge(time, 1.9e-9, True))
    dn = 1.8 * (edge(time, 1.5e-9, True) - edge(time, 1.9e-9, True))
    assert blocks.pump_conduction(time, {"upb": upb, "dn": dn}, 1.8) == pytest.approx(0.4e-9, abs=2e-12)
    with pytest.raises(BenchError):
        blocks.pump_conduction(time, {"upb": upb, "dn": np.zeros(time.size)}, 1.8)


def test_printed_values_must_be_there_once_and_finite():
    log = "tank_phase0 = 0.25\nheld_current1 = nan\nband0_tmax = 1e-11\nband0_tmax = 2e-11\n"
    assert spice.printed(log, "tank_phase0") == 0.25
    for name in ("held_current1", "band0_tmax", "tank_phase8"):
        with pytest.raises(BenchError):
            spice.printed(log, name)


NOISE_DEVICE = "onoise.m.xring.xdn1p.msky130_fd_pr__nfet_01v8_lvt"
# frequency, the device's output noise and its thermal part, in V/sqrt(Hz): 1/f below 1 MHz, white 1e-11 above
NOISE_POINTS = [(1e4, 2e-10, 1e-11), (1e5, 2e-11, 1e-11), (1e6, 1e-11, 1e-11), (1e7, 1e-11, 1e-11)]


def noise_raw(folder, points, replace=None):
    """An ascii raw file of a noise analysis with one device, its 1/f part the rest of its noise after the thermal
    part. replace swaps one written value for another text."""
    names = ["inoise_spectrum", NOISE_DEVICE, f"{NOISE_DEVICE}.1overf", f"{NOISE_DEVICE}.id", "onoise_spectrum"]
    lines = ["Title: * noise of one held ring node", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for index, (frequency, total, thermal) in enumerate(points):
        values = [1.0, total, math.sqrt(total ** 2 - thermal ** 2), thermal, total]
        lines.append(f" {index}\t{frequency:.9e}")
        lines += [f"\t{value:.9e}" for value in values]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace, 1)
    path = folder / "noise.raw"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", ["garbled", "integrated", "missing"])
def test_garbled_noise_output_fails(tmp_path, case):
    if case == "garbled":
        path = noise_raw(tmp_path, NOISE_POINTS, ("0.000000000e+00", "1.0e-1x"))
    elif case == "integrated":
        path = noise_raw(tmp_path, NOISE_POINTS[:1])
    else:
        path = tmp_path / "missing.raw"
    with pytest.raises((BenchError, spice.measure.MeasureError)):
        spice.noise_table(path)


def test_noise_output_is_read_as_densities(tmp_path):
    frequency, table = spice.noise_table(noise_raw(tmp_path, NOISE_POINTS))
    assert frequency == pytest.approx([1e4, 1e5, 1e6, 1e7])
    assert table["onoise_spectrum"] == pytest.approx([4e-20, 4e-22, 1e-22, 1e-22])
    white, flicker = blocks.device_noise(frequency, table, "m.xring.")
    assert white[NOISE_DEVICE] == pytest.approx(1e-22)
    assert flicker[NOISE_DEVICE][0] == pytest.approx(4e-20 - 1e-22)


NETLIST = """* two cells
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
.ends
.subckt pair in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss inverter
cw mid vss 1f
.ends
"""


def test_netlist_flattens_with_ngspice_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    subckts = netlist.read_subckts(path)
    devices = netlist.flatten(subckts, "pair", "xpair", ["in", "out", "vdd", "0"])
    assert [device.name for device in devices] == ["xpair.x1.xn", "xpair.x1.xp", "xpair.x2.xn", "xpair.x2.xp", "xpair.cw"]
    assert devices[3].nodes == ("out", "xpair.mid", "vdd", "vdd")
    assert netlist.internal_nodes(devices, ["in", "out"]) == ["xpair.mid"]
    assert netlist.drivers(devices, "out") == ["xpair.mid", "0", "vdd"]
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subckts, "absent", "x", [])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subckts, "pair", "x", ["in", "out"])


def test_release_current_of_a_charge_put_on_c2():
    r_ohm, c1_f, c2_f, charge = 9e3, 50e-12, 1.5e-12, 30e-15
    time = np.linspace(0, blocks.RELEASE_START + blocks.RELEASE_SPAN, 200001)
    after = time - blocks.RELEASE_START
    shared = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    level = 1.05 + np.where(after > 0, charge / (c1_f + c2_f)
                            + (charge / c2_f - charge / (c1_f + c2_f)) * np.exp(-np.clip(after, 0, None) / shared), 0)
    currents = blocks.release_current(time, level, r_ohm, c1_f, c2_f)
    assert currents.size == round(blocks.RELEASE_SPAN / blocks.RELEASE_STEP)
    assert np.sum(currents) * blocks.RELEASE_STEP == pytest.approx(charge, rel=0.01)
    assert currents[0] * blocks.RELEASE_STEP == pytest.approx(charge, rel=0.05)
    with pytest.raises(BenchError):
        blocks.release_current(time[time < 50e-9], level[time < 50e-9], r_ohm, c1_f, c2_f)


def test_fundamental_of_a_sine_and_its_harmonic():
    time = np.linspace(0, 5 / blocks.TARGET_HZ, 1001)
    omega = 2 * np.pi * blocks.TARGET_HZ
    wave = 0.9 + 0.4 * np.cos(omega * time - 0.3) + 0.2 * np.cos(2 * omega * time)
    found = blocks.fundamental(time, wave, time[200], time[-1], blocks.TARGET_HZ)
    assert abs(found) == pytest.approx(0.4, rel=1e-3)
    assert np.angle(found) == pytest.approx(-0.3, abs=1e-3)
    with pytest.raises(BenchError):
        blocks.fundamental(time, wave, time[-3], time[-1], blocks.TARGET_HZ)


def line_run(mean_a, swing_v, cycles=blocks.LINE_CYCLES):
    period = 1 / blocks.TARGET_HZ
    time = np.linspace(0, cycles * period, 50 * cycles + 1)
    current = mean_a + 2e-3 * np.cos(2 * np.pi * time / period)
    return time, np.column_stack([current, 0.9 + swing_v * np.sin(2 * np.pi * time / period)])


def test_line_cycle_takes_the_mean_current_and_swing_of_the_last_cycle():
    current, swing = blocks.line_cycle(*line_run(-60e-6, 0.42))
    assert current == pytest.approx(-60e-6, abs=2e-6)
    assert swing == pytest.approx(0.42, rel=1e-3)
    with pytest.raises(BenchError):
        blocks.line_cycle(*line_run(-60e-6, 0.42, cycles=blocks.LINE_CYCLES - 1))


@pytest.mark.parametrize("first, second", [((0.9, -60e-6, 0.42), (0.8, 40e-6, 0.38)),
                                           ((0.8, 40e-6, 0.38), (0.9, -60e-6, 0.42))])
def test_running_point_is_where_the_mean_current_crosses_zero(first, second):
    level, swing = blocks.running_point([first, second])
    assert level == pytest.approx(0.84)
    assert swing == pytest.approx(0.396)


def test_running_point_refuses_runs_that_give_no_crossing():
    with pytest.raises(BenchError):
        blocks.running_point([(0.9, -60e-6, 0.42), (0.8, -60e-6, 0.40)])
    with pytest.raises(BenchError):
        blocks.running_point([(0.9, -60e-6, 0.42), (0.8, -59e-6, 0.40)])


def test_swing_levels_give_the_describing_function():
    # C(V) = V^2 over V0 + A cos(theta) has the fundamental's capacitance V0^2 + A^2 / 4
    levels, weights = blocks.swing_levels(0.8, 0.4)
    assert weights.sum() == pytest.approx(1.0)
    assert levels[len(levels) // 2] == pytest.approx(0.8)
    assert weights @ levels ** 2 == pytest.approx(0.8 ** 2 + 0.4 ** 2 / 4)
    assert weights @ levels ** 3 == pytest.approx(0.8 ** 3 + 3 * 0.8 * 0.4 ** 2 / 4)


def tap_array_text(body):
    ports = " ".join(blocks.TAP_ARRAY_PORTS[:-2])
    return f".subckt tap_array {ports} vdd vss\n{body}\n.ends tap_array\n"


def test_pair_devices_are_the_mos_capacitors_on_the_coil_end(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(tap_array_text(
        "X0 vss line_end vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=5 m=53\n"
        "X1 vdd line_end vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 m=53\n"
        "X2 bank0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.3\n"
        "X3 vss coil_ret vss vss sky130_fd_pr__nfet_01v8 l=2 w=10 m=750\n"
        "X4 line_end bank0 sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6"))
    assert blocks.pair_devices(netlist.read_subckts(path)) == ["m.xtaps.x0.msky130_fd_pr__nfet_01v8",
                                                               "m.xtaps.x1.msky130_fd_pr__pfet_01v8"]
    path.write_text(tap_array_text("X4 line_end bank0 sky130_fd_pr__cap_mim_m3_1 l=3.6 w=3.6"))
    with pytest.raises(BenchError):
        blocks.pair_devices(netlist.read_subckts(path))


def pair_log(values):
    return "\n".join(f"pair_c{index}_{number} = {c:.6e}\npair_g{index}_{number} = {g:.6e}"
                     for index, row in enumerate(values) for number, (c, g) in enumerate(row))


def test_pair_figures_sum_the_pair_and_weigh_the_swing():
    levels, weights = blocks.swing_levels(0.8, 0.4, points=3)
    values = [[(0.9e-12, 20e-3), (0.4e-12, 1e-3)], [(0.8e-12, 10e-3), (0.7e-12, 4e-3)],
              [(0.5e-12, 1e-3), (1.0e-12, 15e-3)]]
    found = blocks.pair_figures(pair_log(values), ["n", "p"], levels, weights)
    assert found["running_f"] == pytest.approx(1.5e-12)
    assert found["swing_f"] == pytest.approx(0.25 * 1.3e-12 + 0.5 * 1.5e-12 + 0.25 * 1.5e-12)
    assert found["series_ohm"] == pytest.approx(1 / (12 * 10e-3 + 12 * 4e-3))
    omega = 2 * math.pi * blocks.TARGET_HZ
    middle = omega ** 2 * (0.8e-12 ** 2 / (12 * 10e-3) + 0.7e-12 ** 2 / (12 * 4e-3))
    assert 0.5 * middle < found["loss_s"] < 2 * middle
    with pytest.raises(BenchError):
        blocks.pair_figures(pair_log(values[:2]), ["n", "p"], levels, weights)
    values[1][1] = (0.7e-12, -4e-3)
    with pytest.raises(BenchError):
        blocks.pair_figures(pair_log(values), ["n", "p"], levels, weights)


def parallel_tank(frequency, capacitance=4e-12, inductance=10e-9, resistance=600.0):
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_phase_zero_of_a_parallel_tank():
    frequency = np.linspace(*blocks.TANK_SPAN, blocks.TANK_POINTS)
    expected = 1 / (2 * math.pi * math.sqrt(10e-9 * 4e-12))
    assert blocks.phase_zero_hz(frequency, parallel_tank(frequency)) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(BenchError):
        blocks.phase_zero_hz(frequency, np.conj(parallel_tank(frequency)))


def tank_columns(frequency, driver_ohm):
    line = parallel_tank(frequency)
    driver = np.full(frequency.size, driver_ohm, complex)
    return np.column_stack([line.real, line.imag, line.real, line.imag, driver.real, driver.imag])


def test_tank_responses_add_the_pair_change_and_the_driver():
    frequency = np.linspace(*blocks.TANK_SPAN, blocks.TANK_POINTS)
    log = []
    for code in blocks.TANK_CODES:
        value = parallel_tank(np.array([blocks.TARGET_HZ]), capacitance=(3.7 + 0.02 * code) * 1e-12)[0]
        log += [f"tank_line_re{code} = {value.real:.9e}", f"tank_line_im{code} = {value.imag:.9e}",
                f"tank_end_re{code} = {value.real:.9e}", f"tank_end_im{code} = {value.imag:.9e}"]
    found = blocks.tank_responses("\n".join(log), frequency, tank_columns(frequency, 300.0),
                                  tank_columns(frequency, 600.0), -0.2e-12)
    # 3.7 pF + 20 fF a code - 0.2 pF resonates at 800 MHz with 10 nH at 3.958 pF, code 22.9
    assert blocks.zero_code(blocks.TANK_CODES, found["phases"]) == pytest.approx(22.9, abs=0.3)
    expected = 1 / (2 * math.pi * math.sqrt(10e-9 * 3.8e-12))
    assert blocks.phase_zero_hz(frequency, found["far"]) == pytest.approx(expected, rel=2e-3)
    # 600 ohm of tank against the mean of 1/300 and 1/600 S, 400 ohm
    _, _, unloaded = blocks.ring_up(frequency, found["unloaded"])
    _, _, loaded = blocks.ring_up(frequency, found["loaded"])
    assert loaded / unloaded == pytest.approx(240 / 600, rel=0.02)
    assert 1 / found["driver_s"].real == pytest.approx(400.0)
