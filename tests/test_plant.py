import dataclasses
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import plant  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = plant.load_figures(CASES / "logic_known_loop.toml")
PERIOD = 1.0 / KNOWN.reference_hz


def closed_form_error(figures, time, step):
    # type-II loop with its zero, C2 neglected: error = step * s / (s^2 + 2 zeta wn s + wn^2)
    gain_hz_per_v = (figures.band_hz[4][-1] - figures.band_hz[4][0]) / (figures.vreg_v[-1] - figures.vreg_v[0])
    natural = math.sqrt(figures.up_a * gain_hz_per_v / (figures.divide * figures.c1_f))
    damping = figures.r_ohm * figures.c1_f * natural / 2.0
    damped = natural * math.sqrt(1.0 - damping ** 2)
    decay = math.exp(-damping * natural * time)
    return -step * decay * (math.cos(damped * time) - damping * natural / damped * math.sin(damped * time))


def step_response(figures, delay=1e-9, cycles=250, step_s=None):
    # locked at 800 MHz with fb_clk rising on every multiple of the period, then the reference moved late
    options = {} if step_s is None else {"step_s": step_s}
    loop = plant.Plant(figures, vctrl_v=1.0, fb_phase=0.0, **options)
    loop.set_controls(band=4, preset=False, hold=False)
    errors, rises = [], []
    for cycle in range(1, cycles):
        reference = cycle * PERIOD + delay
        rises += [time for time, level in loop.advance(reference + PERIOD / 2, [reference]) if level]
        errors.append((reference - PERIOD, rises[-1] - reference))
    return errors


def rising_edges(loop, end, reference_edges=()):
    return [time for time, level in loop.advance(end, reference_edges) if level]


def test_phase_step_follows_the_type_two_response():
    deviation = max(abs(error - closed_form_error(KNOWN, time, 1e-9)) for time, error in step_response(KNOWN))
    assert deviation < 0.05e-9


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_phase_step_comparison_catches_a_pump_off_by_two(scale):
    wrong = dataclasses.replace(KNOWN, up_a=KNOWN.up_a * scale, down_a=KNOWN.down_a * scale)
    deviation = max(abs(error - closed_form_error(KNOWN, time, 1e-9)) for time, error in step_response(wrong))
    assert deviation > 0.15e-9


def test_phase_step_comparison_catches_a_swapped_pump():
    wrong = dataclasses.replace(KNOWN, up_a=-KNOWN.up_a, down_a=-KNOWN.down_a)
    errors = step_response(wrong, cycles=60)
    assert max(abs(error) for _, error in errors) > 2e-9


def test_integration_step_leaves_well_under_a_picosecond():
    # pull-in from a 1 ns step and then lock, at the default step and one of 20 ps
    coarse = [error for _, error in step_response(KNOWN)]
    fine = [error for _, error in step_response(KNOWN, step_s=0.02e-9)]
    per_cycle = [abs((coarse[k] - coarse[k - 1]) - (fine[k] - fine[k - 1])) for k in range(1, len(fine))]
    assert max(per_cycle) < 0.05e-12
    assert max(abs(a - b) for a, b in zip(coarse, fine)) < 0.5e-12


@pytest.mark.parametrize("vctrl, expected", [(0.98, 31), (1.0, 32), (1.02, 33)])
def test_count_under_hold(vctrl, expected):
    # ring at 780, 800 and 820 MHz, first fb_clk edge 5 ns into the 32-cycle window
    figures = dataclasses.replace(KNOWN, hold_leakage_a=0.0)
    frequency = 800e6 + 1e9 * (vctrl - 1.0)
    loop = plant.Plant(figures, vctrl_v=vctrl, fb_phase=1.0 - 5e-9 * frequency / figures.divide)
    loop.set_controls(band=4, preset=False, hold=True)
    references = [cycle * PERIOD for cycle in range(1, 33)]
    edges = rising_edges(loop, 32 * PERIOD, references)
    assert len(edges) == expected
    assert edges[0] == pytest.approx(5e-9, abs=1e-15)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert max(abs(period - figures.divide / frequency) for period in periods) < 1e-15


def test_leak_under_hold_moves_vctrl_at_leakage_over_capacitance():
    for leakage in (-1e-6, 0.5e-6):
        figures = dataclasses.replace(KNOWN, hold_leakage_a=leakage)
        loop = plant.Plant(figures, vctrl_v=1.0)
        loop.set_controls(band=4, preset=False, hold=True)
        loop.advance(1e-6)
        start = loop.vctrl
        loop.advance(11e-6)
        slope = (loop.vctrl - start) / 10e-6
        assert slope == pytest.approx(leakage / (figures.c1_f + figures.c2_f), rel=1e-3)


def test_preset_settles_in_its_own_time():
    figures = dataclasses.replace(KNOWN, hold_leakage_a=0.0)
    loop = plant.Plant(figures, vctrl_v=0.6)
    loop.set_controls(preset=True, hold=True)
    loop.advance(0.9 * figures.preset_settle_s)
    assert abs(loop.vctrl - figures.preset_v) > 0.01
    loop.advance(1.01 * figures.preset_settle_s)
    assert abs(loop.vctrl - figures.preset_v) <= 0.01


def test_pump_stops_at_its_rail():
    # band 0 reaches only 840 MHz at the top of the table and 600 MHz at 1.0 V, so the loop runs up to the rail
    figures = dataclasses.replace(KNOWN, rail_high_v=1.2)
    loop = plant.Plant(figures, vctrl_v=1.0)
    loop.set_controls(band=0, preset=False, hold=False)
    for cycle in range(1, 400):
        loop.advance(cycle * PERIOD, [cycle * PERIOD - 1e-9])
    assert loop.vctrl == pytest.approx(1.2, abs=5e-3)


def test_ring_stops_below_stop_voltage():
    loop = plant.Plant(KNOWN)
    assert loop.ring_hz(KNOWN.stop_v - 0.01, band=0) == 0.0
    assert loop.ring_hz(KNOWN.vreg_v[0], band=0) == pytest.approx(360e6)
    assert 0.0 < loop.ring_hz(KNOWN.stop_v + 0.1, band=0) < 360e6


def test_detector_after_ring_up():
    loop = plant.Plant(KNOWN)
    loop.set_controls(trim=16, line=True)
    assert not loop.det_early(KNOWN.ring_up_s / 2)
    assert loop.det_early(KNOWN.ring_up_s)
    loop.advance(1e-6)
    loop.set_controls(trim=17)
    assert loop.det_early(1e-6 + KNOWN.ring_up_s / 2)
    assert not loop.det_early(1e-6 + KNOWN.ring_up_s)


def test_missing_key_names_the_key():
    with pytest.raises(plant.FiguresError, match=r"filter\.r_ohm"):
        plant.load_figures(CASES / "logic_figures_missing_key.toml")


def test_garbled_file_fails():
    with pytest.raises(plant.FiguresError, match="not a readable TOML file"):
        plant.load_figures(CASES / "logic_figures_garbled.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(plant.FiguresError, match="no such figures file"):
        plant.load_figures(tmp_path / "absent.toml")


def test_short_band_table_fails():
    data = plant.load_dict(CASES / "logic_known_loop.toml")
    data["ring"]["band3_hz"] = data["ring"]["band3_hz"][:-1]
    with pytest.raises(plant.FiguresError, match="band3_hz must be an array of 3 points"):
        plant.figures_from_dict(data)


def test_text_in_place_of_a_number_fails():
    data = plant.load_dict(CASES / "logic_known_loop.toml")
    data["pump"]["up_a"] = "10u"
    with pytest.raises(plant.FiguresError, match="pump.up_a must be a finite number"):
        plant.figures_from_dict(data)


def test_corner_figures_load():
    figures = plant.load_figures(CASES / "plant_tt.toml")
    assert figures.divide == 16
    assert len(figures.band_hz) == plant.BANDS
