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


def test_stopped_divider_holds_fb_clk_and_leaves_the_pump_pulling_up():
    # locked at 800 MHz, then the divider stopped for 5 reference cycles
    figures = dataclasses.replace(KNOWN, hold_leakage_a=0.0)
    running = plant.Plant(figures, vctrl_v=1.0, fb_phase=0.0)
    stopped = plant.Plant(figures, vctrl_v=1.0, fb_phase=0.0)
    for loop in (running, stopped):
        loop.set_controls(band=4, preset=False, hold=False)
    edges = {}
    for name, loop in (("running", running), ("stopped", stopped)):
        edges[name] = rising_edges(loop, 10 * PERIOD, [cycle * PERIOD for cycle in range(1, 11)])
        loop.divider_running = name == "running"
        edges[name] += rising_edges(loop, 15 * PERIOD, [cycle * PERIOD for cycle in range(11, 16)])
    assert len(edges["running"]) == 15
    assert len(edges["stopped"]) == 10
    assert stopped.vctrl - running.vctrl > 0.05
    assert stopped.frequency > running.frequency

    stopped.divider_running = True
    later = rising_edges(stopped, 20 * PERIOD, [cycle * PERIOD for cycle in range(16, 21)])
    assert len(later) >= 5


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


def test_detector_threshold_carries_the_offset():
    # zero code 16.3 and offset 0.2: early at 16, not at 17
    loop = plant.Plant(KNOWN)
    assert loop.threshold() == pytest.approx(16.5)
    loop.set_controls(trim=16, line=True)
    loop.advance(1e-6)
    assert loop.det_early()
    loop.set_controls(trim=17)
    loop.advance(2e-6)
    assert not loop.det_early()


@pytest.mark.parametrize("noise, flipped", [(0.25, 0.0228), (0.5, 0.1587), (1.0, 0.3085)])
@pytest.mark.parametrize("code", [16, 17])
def test_detector_noise_flips_at_half_a_code(noise, flipped, code):
    # half a code either side of the threshold a sample flips with the normal tail at 0.5 / noise
    loop = plant.Plant(KNOWN, detector_noise_codes=noise, seed=3)
    loop.set_controls(trim=code, line=True)
    loop.advance(1e-6)
    share = sum(loop.det_early() for _ in range(4000)) / 4000
    assert share == pytest.approx(1.0 - flipped if code == 16 else flipped, abs=0.02)
    assert loop.detector_flips == pytest.approx(4000 * flipped, abs=100)


def test_detector_noise_repeats_with_its_seed():
    def samples(seed):
        loop = plant.Plant(KNOWN, detector_noise_codes=0.5, seed=seed)
        loop.set_controls(trim=16, line=True)
        loop.advance(1e-6)
        return [loop.det_early() for _ in range(200)]
    assert samples(5) == samples(5)
    assert samples(5) != samples(6)


def test_detector_noise_needs_a_seed():
    with pytest.raises(ValueError):
        plant.Plant(KNOWN, detector_noise_codes=0.5)


def overlap_charge(figures):
    # ring at 800 MHz with fb_clk rising on the reference edge at 20 ns, so
    # up and down conduct together for the overlap alone
    loop = plant.Plant(figures, vctrl_v=1.0, fb_phase=0.0)
    loop.set_controls(band=4, preset=False, hold=False)
    rises = rising_edges(loop, 39e-9, [PERIOD])
    assert rises == [pytest.approx(PERIOD, abs=1e-15)]
    return figures.c1_f * (loop.state[1] - 1.0) + figures.c2_f * (loop.state[0] - 1.0)


@pytest.mark.parametrize("overlap", [250e-12, 500e-12])
def test_pump_overlap_comes_from_the_figures(overlap):
    figures = dataclasses.replace(KNOWN, up_a=12e-6, down_a=10e-6, pump_overlap_s=overlap)
    assert overlap_charge(figures) == pytest.approx(2e-6 * overlap, rel=0.01)


def test_missing_overlap_fails():
    data = plant.load_dict(CASES / "logic_known_loop.toml")
    del data["model"]["pump_overlap_s"]
    with pytest.raises(plant.FiguresError, match=r"model\.pump_overlap_s"):
        plant.figures_from_dict(data)


def test_missing_detector_fails_unless_left_out():
    data = plant.load_dict(CASES / "logic_known_loop.toml")
    del data["detector"]
    with pytest.raises(plant.FiguresError, match=r"\[detector\] is missing"):
        plant.figures_from_dict(data)
    assert plant.figures_from_dict(data, detector=False).detector_offset_codes == 0.0


def test_offset_off_its_settled_code_fails():
    data = plant.load_dict(CASES / "logic_known_loop.toml")
    data["detector"]["settled_code"] = 15
    with pytest.raises(plant.FiguresError, match="half a code above"):
        plant.figures_from_dict(data)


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


@pytest.mark.parametrize("corner, settled", [("tt", 15), ("slow", 7), ("fast", 28)])
def test_corner_figures_load(corner, settled):
    # the detector's threshold in the middle of the code that the taps bench settled on
    figures = plant.load_figures(CASES / f"plant_{corner}.toml")
    assert figures.divide == 16
    assert len(figures.band_hz) == plant.BANDS
    assert figures.zero_code + figures.detector_offset_codes == pytest.approx(settled + 0.5, abs=1e-3)
    assert figures.pump_overlap_s > 0
