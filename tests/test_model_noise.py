import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402
import pll  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ


def test_white_phase_noise_of_a_free_ring_integrates_in_closed_form():
    # S(f) = a / f^2 integrates to a (1/f1 - 1/f2)
    level = 1e-25
    density = level / noise.OFFSETS_HZ ** 2
    expected = level * (1 / LOW - 1 / HIGH)
    assert noise.integrate(noise.OFFSETS_HZ, density) == pytest.approx(expected, rel=1e-4)


def test_resistor_through_a_known_pole():
    # 4kTR through a single pole at fp: integral of 4kTR / (1 + (f/fp)^2) is 4kTR fp (atan(f2/fp) - atan(f1/fp))
    r_ohm, pole = 10e3, 2e6
    level = noise.resistor_density(r_ohm, 27.0)
    assert level == pytest.approx(4 * 1.380649e-23 * 300.15 * r_ohm)
    density = level / (1 + (noise.OFFSETS_HZ / pole) ** 2)
    expected = level * pole * (math.atan(HIGH / pole) - math.atan(LOW / pole))
    assert noise.integrate(noise.OFFSETS_HZ, density) == pytest.approx(expected, rel=1e-3)


def test_jitter_adds_sources_as_root_sum_of_squares():
    flat = np.full(noise.OFFSETS_HZ.size, 1e-30)
    result = noise.jitter({"one": flat, "two": 4 * flat})
    one = math.sqrt(1e-30 * (HIGH - LOW))
    assert result["one"] == pytest.approx(one, rel=1e-3)
    assert result["two"] == pytest.approx(2 * one, rel=1e-3)
    assert result["total"] == pytest.approx(math.sqrt(5) * one, rel=1e-3)


def test_ring_phase_noise_of_a_sinusoidal_sensitivity_in_closed_form():
    # a sensitivity a sin(2 pi phi) + c over a flat white density S and flicker F gives (a^2 / 2 + c^2) S and c^2 F,
    # each over (2 pi f)^2; the two nodes' parts add
    frequency = np.array([1e5, 1e6])
    phases = np.linspace(0, 1, 64, endpoint=False)
    white, flicker = 3e-23, np.array([1e-20, 1e-21])
    shapes = {"first": (2e12, 0.5e12), "second": (1e12, 0.0)}
    sensitivities = {node: (phases, swing * np.sin(2 * math.pi * phases) + mean) for node, (swing, mean) in shapes.items()}
    whites = {node: {"d": np.full(phases.size, white)} for node in shapes}
    flickers = {node: {"d": np.tile(flicker, (phases.size, 1))} for node in shapes}
    white_part, flicker_part = noise.ring_parts(frequency, sensitivities, phases, whites, flickers)
    scale = (2 * math.pi * frequency) ** 2
    expected_white = sum(swing ** 2 / 2 + mean ** 2 for swing, mean in shapes.values()) * white / scale
    expected_flicker = sum(mean ** 2 for _, mean in shapes.values()) * flicker / scale
    assert white_part == pytest.approx(expected_white, rel=1e-6)
    assert flicker_part == pytest.approx(expected_flicker, rel=1e-6)


def test_edge_density_gives_the_charge_noise_jitter():
    # white noise S over a window T with current I: variance S T / (2 I^2) per edge, spread over half the reference
    white, current, window, reference = 4e-24, 100e-6, 50e-12, 50e6
    density = noise.edge_density(np.array([1e6]), reference, white, np.array([0.0]), current, window)
    assert density[0] * reference / 2 == pytest.approx(white * window / (2 * current ** 2))
    with pytest.raises(noise.NoiseError):
        noise.edge_density(np.array([1e6]), reference, white, np.array([0.0]), 0.0, window)
    for short in (0.0, -0.44e-12):
        with pytest.raises(noise.NoiseError):
            noise.edge_density(np.array([1e6]), reference, white, np.array([0.0]), current, short)


def test_reference_floor_at_the_output():
    # a flat floor gains 20 log10(16) through the divide at low offsets
    loop = pll.Loop(10e-6, 10e-6, 9e3, 52e-12, 1.5e-12, 2e9)
    shaped = noise.shaped(loop, "input", np.full(noise.OFFSETS_HZ.size, noise.reference_density(50e6)))
    assert noise.dbc(shaped[0], loop.output_hz) == pytest.approx(noise.REFERENCE_FLOOR_DBC + 20 * math.log10(16), abs=0.05)


def test_ring_noise_is_high_passed_and_input_noise_low_passed():
    loop = pll.Loop(10e-6, 10e-6, 9e3, 52e-12, 1.5e-12, 2e9)
    flat = np.ones(noise.OFFSETS_HZ.size)
    ring = noise.shaped(loop, "ring", flat)
    reference = noise.shaped(loop, "input", flat)
    assert ring[0] < 1e-3 and ring[-1] == pytest.approx(1, rel=0.05)
    assert reference[0] == pytest.approx(1, rel=1e-3) and reference[-1] < 0.05
    with pytest.raises(noise.NoiseError):
        noise.shaped(loop, "nothing", flat)


def test_integrate_and_resample_refuse_short_or_bad_densities():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([1e5, 1e7]), np.array([1.0, 1.0]))
    with pytest.raises(noise.NoiseError):
        noise.integrate(noise.OFFSETS_HZ, np.full(noise.OFFSETS_HZ.size, -1.0))
    with pytest.raises(noise.NoiseError):
        noise.resample(np.array([1e5, 1e7]), np.array([1.0, 2.0]), np.array([1e4]))


def test_phase_noise_table_round_trip(tmp_path):
    flat = np.full(noise.OFFSETS_HZ.size, 1e-31)
    path = tmp_path / "phase_noise.txt"
    noise.write_table(path, {"ring": flat, "pump": 3 * flat}, 800e6)
    offsets, columns = noise.read_table(path)
    assert list(columns) == ["ring", "pump", "total"]
    assert offsets[0] == pytest.approx(LOW) and offsets[-1] == pytest.approx(HIGH)
    assert columns["total"][0] - columns["ring"][0] == pytest.approx(10 * math.log10(4), abs=0.01)


@pytest.mark.parametrize("name", ["model_phase_noise_garbled.txt", "model_phase_noise_no_header.txt", "missing.txt"])
def test_garbled_phase_noise_table_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / name)
