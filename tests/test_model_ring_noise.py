import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import noise  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RING = CASES / "ring_noise_ring.spice"
PHASES = np.linspace(0, 1, 24, endpoint=False)
FREQUENCY = np.array([1e5, 1e6])


def flat_node(level, white, flicker):
    return ((PHASES, np.full(PHASES.size, level)), {"d": np.full(PHASES.size, white)},
            {"d": np.tile(flicker, (PHASES.size, 1))})


# estimate from each node's own sensitivity

@pytest.mark.parametrize("first, second", [(1e12, 3e12), (3e12, 1e12)])
def test_ring_parts_take_each_node_with_its_own_sensitivity(first, second):
    # the nodes carry unequal noise, so copying either node's sensitivity to both gives another answer
    nodes = {"a": flat_node(first, 4e-23, [1e-20, 1e-21]), "b": flat_node(second, 1e-23, [2e-21, 2e-22])}
    white, flicker = noise.ring_parts(FREQUENCY, {name: node[0] for name, node in nodes.items()}, PHASES,
                                      {name: node[1] for name, node in nodes.items()},
                                      {name: node[2] for name, node in nodes.items()})
    scale = (2 * math.pi * FREQUENCY) ** 2
    assert white == pytest.approx((first ** 2 * 4e-23 + second ** 2 * 1e-23) / scale, rel=1e-9)
    expected = (first ** 2 * np.array([1e-20, 1e-21]) + second ** 2 * np.array([2e-21, 2e-22])) / scale
    assert flicker == pytest.approx(expected, rel=1e-9)


def test_ring_parts_refuse_a_node_without_noise_or_sensitivity():
    sensitivity, white, flicker = flat_node(1e12, 1e-23, [1e-21, 1e-22])
    with pytest.raises(noise.NoiseError):
        noise.ring_parts(FREQUENCY, {"a": sensitivity}, PHASES, {"a": white, "b": white}, {"a": flicker, "b": flicker})
    with pytest.raises(noise.NoiseError):
        noise.ring_parts(FREQUENCY, {"a": sensitivity}, PHASES, {"a": {}}, {"a": {}})


# white check: period jitter of a seeded run

def test_period_jitter_gives_the_diffusion_and_scales_back():
    rng = np.random.default_rng(5)
    period, sigma = 1.25e-9, 0.2e-12
    expected = (2 * math.pi / period) ** 2 * sigma ** 2 / period
    periods = period + sigma * rng.standard_normal(20000)
    assert noise.period_diffusion(periods, 1.0) == pytest.approx(expected, rel=0.04)
    # four times the noise, scaled back by four
    assert noise.period_diffusion(period + 4 * (periods - period), 4.0) == pytest.approx(expected, rel=0.04)
    # a slow drift of the period is left out
    drifting = periods + 5 * sigma * np.sin(np.arange(periods.size) / 2000)
    assert noise.period_diffusion(drifting, 1.0) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("periods, scale", [(np.full(50, 1.25e-9), 1.0), (np.append(np.full(500, 1.25e-9), np.nan), 1.0),
                                            (np.full(500, 1.25e-9), 0.0)])
def test_period_jitter_refuses_short_or_bad_input(periods, scale):
    with pytest.raises(noise.NoiseError):
        noise.period_diffusion(periods, scale)


def test_phase_density_of_a_random_walk_matches_its_diffusion():
    rng = np.random.default_rng(7)
    period, diffusion = 1.25e-9, 1e3
    phase = np.cumsum(math.sqrt(diffusion * period) * rng.standard_normal(10000))
    rises = period * (np.arange(phase.size) + phase / (2 * math.pi))
    frequency, density = noise.crossing_phase_density(rises)
    ratio, bins = noise.band_ratio(frequency, density, noise.OFFSETS_HZ,
                                   noise.diffusion_density(noise.OFFSETS_HZ, diffusion), noise.LONG_BAND_HZ)
    assert bins >= 10
    assert ratio == pytest.approx(1, abs=0.35)
    # the density of a diffusing phase, a known closed form
    assert noise.diffusion_density(1e6, diffusion) == pytest.approx(diffusion / (2 * math.pi ** 2 * 1e12))
    with pytest.raises(noise.NoiseError):
        noise.crossing_phase_density(rises[:10])
    with pytest.raises(noise.NoiseError):
        noise.crossing_phase_density(rises[::-1])


def test_band_ratio_of_a_density_three_times_the_estimate():
    estimate = 1e-10 / noise.OFFSETS_HZ ** 2
    frequency = np.linspace(0.5e6, 2e6, 40)
    ratio, bins = noise.band_ratio(frequency, 3e-10 / frequency ** 2, noise.OFFSETS_HZ, estimate, (0.6e6, 1.6e6))
    assert ratio == pytest.approx(3, rel=1e-3)
    assert bins == np.count_nonzero((frequency >= 0.6e6) & (frequency <= 1.6e6))
    with pytest.raises(noise.NoiseError):
        noise.band_ratio(frequency[:2], frequency[:2], noise.OFFSETS_HZ, estimate, (0.6e6, 1.6e6))


# 1/f check: threshold sensitivity times gate noise

def test_gate_noise_weights_the_bias_points_by_gm():
    flicker = np.array([[4e-20, 4e-21], [1e-20, 1e-21]])
    assert noise.gate_noise(flicker, np.array([2e-3, 1e-3])) == pytest.approx(np.array([5e-20, 5e-21]) / 5e-6)
    with pytest.raises(noise.NoiseError):
        noise.gate_noise(flicker, np.zeros(2))
    with pytest.raises(noise.NoiseError):
        noise.gate_noise(flicker, np.array([1e-3]))


def test_threshold_density_adds_the_devices_in_power():
    gate = {"one": np.array([1e-12, 1e-13]), "two": np.array([4e-12, 4e-13])}
    density = noise.threshold_density(FREQUENCY, {"one": 1e8, "two": -2e8}, gate)
    assert density == pytest.approx((1e16 * gate["one"] + 4e16 * gate["two"]) / FREQUENCY ** 2)
    with pytest.raises(noise.NoiseError):
        noise.threshold_density(FREQUENCY, {"one": 1e8}, gate)


@pytest.mark.parametrize("errors, worst", [((0.5, -1.5), 1.5), ((-1.5, 0.5), 1.5), ((1.2, -0.3), 1.2)])
def test_worst_error_is_the_largest_in_either_order(errors, worst):
    assert noise.worst_error_db(*errors) == worst


def test_error_in_db_keeps_its_sign():
    assert noise.error_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert noise.error_db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)
    for check, estimate in ((0.0, 1.0), (1.0, math.nan), (-1.0, 1.0)):
        with pytest.raises(noise.NoiseError):
            noise.error_db(check, estimate)
    with pytest.raises(noise.NoiseError):
        noise.worst_error_db(0.5, math.nan)


def test_figure_of_merit_of_known_oscillators():
    assert noise.figure_of_merit(-100, 1e6, 1e9, 1e-3) == pytest.approx(-160)
    assert noise.figure_of_merit(-100, 1e6, 1e9, 10e-3) == pytest.approx(-150)
    assert noise.figure_of_merit(-100, 1e6, 2e9, 1e-3) == pytest.approx(-166.0206, abs=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(-100, 1e6, 1e9, 0.0)


def test_threshold_sensitivity_of_faster_and_slower_copies():
    period = 1.25e-9
    time = np.linspace(0, blocks.THRESHOLD_CYCLES * period, 40001)
    moved = {1: 2e5, 2: -6e5}
    rings = [blocks_pair(time, 1 / period)] + [blocks_pair(time, 1 / period + moved[copy]) for copy in (1, 2)]
    found = blocks.threshold_sensitivity(time, np.column_stack(rings), period)
    assert found == pytest.approx([moved[1] / blocks.THRESHOLD_SHIFT, moved[2] / blocks.THRESHOLD_SHIFT], rel=0.01)
    lost = np.column_stack([rings[0], blocks_pair(time, 1 / period) * (time < 8 * period)[:, None]])
    with pytest.raises(BenchError):
        blocks.threshold_sensitivity(time, lost, period)


def blocks_pair(time, frequency, offset=-1.0):
    phase = 2 * math.pi * frequency * time + offset
    return np.column_stack([0.5 + 0.5 * np.sin(phase), 0.5 - 0.5 * np.sin(phase)])


# decks and their inputs

def test_ring_angle_goes_once_round_and_tables_accept_it_either_way():
    theta = 2 * math.pi * PHASES
    nodes = {}
    for index, prefix in enumerate(("stage1", "stage2", "out")):
        wave = np.sin(theta - 2 * math.pi * index / 3)
        nodes[f"{prefix}p" if prefix != "out" else "outp"] = 0.5 + 0.5 * wave
        nodes[f"{prefix}n" if prefix != "out" else "outn"] = 0.5 - 0.5 * wave
    angles = blocks.ring_angle(nodes)
    assert np.all((angles >= 0) & (angles < 4))
    steps = np.mod(np.diff(angles), 4)
    assert np.all((steps > 0) & (steps < 0.5))
    values = np.arange(PHASES.size, dtype=float)
    for order in (slice(None), slice(None, None, -1)):
        table = [float(word) for word in blocks.angle_points(angles[order], values[order]).split(",")]
        assert table[0] < 0 and table[-2] >= 4 and len(table) == 2 * (PHASES.size + 2)
    scrambled = np.random.default_rng(1).permutation(PHASES.size)
    with pytest.raises(BenchError):
        blocks.angle_points(angles[scrambled], values)


def test_white_periods_drop_the_warm_up_and_refuse_a_short_run():
    period = 1.25e-9
    cycles = 200
    time = np.linspace(0, (cycles + blocks.WHITE_WARMUP_CYCLES) * period, 100001)
    wave = np.sin(2 * math.pi * time / period - 0.3)
    rises, periods = blocks.white_periods(time, wave, period, cycles)
    assert rises[0] > blocks.WHITE_WARMUP_CYCLES * period
    assert periods == pytest.approx(np.full(periods.size, period), rel=1e-4)
    with pytest.raises(BenchError):
        blocks.white_periods(time[: time.size // 2], wave[: time.size // 2], period, cycles)


def test_noise_files_are_seeded_and_the_flicker_has_its_density(tmp_path):
    blocks.noise_file(tmp_path / "a.txt", 1e-11, 1e-8, 3, 4)
    blocks.noise_file(tmp_path / "b.txt", 1e-11, 1e-8, 3, 4)
    first = np.loadtxt(tmp_path / "a.txt")
    assert first.shape[1] == 4 and first[-1, 0] > 1e-8 and np.array_equal(first, np.loadtxt(tmp_path / "b.txt"))
    assert np.std(first[:, 1:]) == pytest.approx(1, abs=0.05)
    # 1e-12 V^2 at 1 Hz, falling as 1/f, read back over 1 to 20 MHz
    step, stop = 1e-9, 400e-6
    blocks.flicker_file(tmp_path / "f.txt", step, stop, noise.OFFSETS_HZ, [1e-12 / noise.OFFSETS_HZ], 9)
    signal = np.loadtxt(tmp_path / "f.txt")[:, 1]
    frequency = np.fft.rfftfreq(signal.size, step)
    density = 2 * step * np.abs(np.fft.rfft(signal)) ** 2 / signal.size
    inside = (frequency > 1e6) & (frequency < 20e6)
    assert np.mean(density[inside] * frequency[inside]) == pytest.approx(1e-12, rel=0.1)
    assert np.mean(density[frequency > 1.01 * blocks.FLICKER_TOP_HZ]) < 1e-3 * 1e-12 / blocks.FLICKER_TOP_HZ


def test_gate_sources_go_in_series_with_the_named_gates():
    env = {"netlist": str(RING)}
    devices = ["m.xring.xa.msky130_fd_pr__nfet_01v8_lvt", "m.xring.xe.msky130_fd_pr__pfet_01v8_lvt"]
    lines = blocks.gate_source_ring(env, devices)
    assert "vgate_xa outp gate_xa 0" in lines and "vgate_xe stage2p gate_xe 0" in lines
    assert any(line.startswith("Xa stage1p gate_xa vss") for line in lines)
    driven = blocks.gate_source_ring(env, devices, "noisy", driven=True)
    assert driven[0].endswith("gate_noise0 gate_noise1")
    assert "egate_xe stage2p gate_xe gate_noise1 0 1" in driven
    with pytest.raises(BenchError):
        blocks.gate_source_ring(env, devices + ["m.xring.xz.msky130_fd_pr__nfet_01v8_lvt"])


def noise_table(devices, stray=0.0):
    frequency = np.logspace(3, 9, 13)
    table = {}
    for number, device in enumerate(devices):
        table[f"onoise.{device}"] = np.full(frequency.size, (number + 1) * 1e-24) + (number + 1) * 1e-15 / frequency
        table[f"onoise.{device}.id"] = np.full(frequency.size, (number + 1) * 1e-24)
        table[f"onoise.{device}.1overf"] = (number + 1) * 1e-15 / frequency
    table["onoise.m.xring.xs.msky130_fd_pr__nfet_01v8"] = np.full(frequency.size, stray)
    table["onoise.m.xring.xs.msky130_fd_pr__nfet_01v8.id"] = np.full(frequency.size, stray)
    table["onoise.m.xring.xs.msky130_fd_pr__nfet_01v8.1overf"] = np.zeros(frequency.size)
    return frequency, table


def test_ring_devices_are_grouped_by_the_node_they_drive():
    devices = blocks.ring_devices({"netlist": str(RING)})
    assert devices["m.xring.xa.msky130_fd_pr__nfet_01v8_lvt"] == "stage1p"
    assert devices["m.xring.xf.msky130_fd_pr__pfet_01v8_lvt"] == "outn"
    assert len(devices) == 6
    frequency, table = noise_table(list(devices))
    white, flicker = blocks.ring_noise(frequency, table, devices)
    assert white["stage2p"] == {"m.xring.xc.msky130_fd_pr__nfet_01v8_lvt": pytest.approx(3e-24)}
    assert white["outn"] == {"m.xring.xf.msky130_fd_pr__pfet_01v8_lvt": pytest.approx(6e-24)}
    with pytest.raises(BenchError):
        blocks.ring_noise(*noise_table(list(devices), stray=1e-23), devices)
    with pytest.raises(BenchError):
        blocks.ring_noise(*noise_table(list(devices)[:5]), devices)


def test_every_node_is_kicked_at_its_own_times():
    env = {"header": "header.spice", "netlist": str(RING), "vdd": 1.8}
    text, times = blocks.kick_deck(env, 4, 1.05, 1.25e-9, {})
    assert times.size == blocks.KICKS * len(blocks.RING_NODES)
    sources = [line for line in text.splitlines() if line.startswith("icharge_")]
    assert [line.split()[0] for line in sources] == [f"icharge_{node}" for node in blocks.RING_NODES]
    for index, line in enumerate(sources):
        target = line.split()[2]
        node = blocks.RING_NODES[index]
        assert target == (f"kicked_{node[-1]}" if node.startswith("out") else f"xkicked.{node}")
        values = [float(word) for word in line[line.index("pwl(") + 4:-1].split()][2:]
        assert values[2::6] == pytest.approx(times[index * blocks.KICKS:(index + 1) * blocks.KICKS], rel=1e-6)
    assert text.count("\ntran ") == 1


def test_sensitivity_of_two_nodes_kicked_in_turn_in_one_run():
    period = 1.25e-9
    times = blocks.kick_times(period, 2 * blocks.KICKS)
    phases = (times / period) % 1
    gains = np.where(np.arange(times.size) < blocks.KICKS, 2e12 * np.sin(2 * math.pi * phases) + 3e11,
                     -1e12 * np.cos(2 * math.pi * phases) - 2e11)
    time = np.linspace(0, times[-1] + (blocks.KICK_SPACING_CYCLES + 1.5) * period, 600001)
    delay = np.zeros(time.size)
    for centre, gain in zip(times, gains):
        delay[time > centre + 0.3 * period] -= gain * blocks.KICK_CHARGE * period / (2 * math.pi)
    columns = np.column_stack([blocks_pair(time, 1 / period, 0.0), blocks_pair(time - delay, 1 / period, 0.0),
                               np.zeros((time.size, 4)), np.ones(time.size)])
    for part in (slice(0, blocks.KICKS), slice(blocks.KICKS, None)):
        found_phases, found, _ = blocks.sensitivity(time, columns, times[part])
        order = np.argsort(phases[part])
        assert found_phases == pytest.approx(phases[part][order], abs=1e-4)
        assert found == pytest.approx(gains[part][order], rel=2e-3, abs=2e9)
