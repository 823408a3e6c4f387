import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402
from runs import RunError  # noqa: E402

HERTZ = 800e6
CLOCK = 1 / HERTZ


def trapezoid(time, low, high, rise, fall):
    """A clock at 800 MHz with linear 0 to 100 % edges, its rise starting at every period."""
    phase = np.mod(time, CLOCK)
    width = CLOCK / 2 - (rise + fall) / 2
    x = [0, rise, rise + width, rise + width + fall, CLOCK]
    return low + (high - low) * np.interp(phase, x, [0, 1, 1, 0, 0])


# ring swing

def test_ring_swing_gives_levels_and_each_edge():
    time = np.arange(0, 20e-9, 2e-12)
    low, high, rise, fall = runs.ring_swing(time, trapezoid(time, 0.05, 1.02, 150e-12, 260e-12), 5e-9, 20e-9)
    assert (low, high) == (pytest.approx(0.05, abs=1e-3), pytest.approx(1.02, abs=1e-3))
    assert rise == pytest.approx(150e-12, rel=0.03)
    assert fall == pytest.approx(260e-12, rel=0.03)


def test_ring_swing_fails_on_a_stopped_ring():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(RunError, match="not running"):
        runs.ring_swing(time, np.full(time.size, 0.9) + 1e-3 * np.sin(time * 1e10), 5e-9, 20e-9)
    with pytest.raises(RunError):
        runs.ring_swing(time, trapezoid(time, 0, 1, 150e-12, 150e-12), 30e-9, 40e-9)


# means and tones

def test_window_mean_of_a_sine_over_whole_cycles():
    time = np.sort(np.concatenate((np.linspace(0, 10e-9, 4001), [3.3e-9, 7.7e-9])))
    signal = 0.4 + np.sin(2 * np.pi * HERTZ * time)
    assert runs.window_mean(time, signal, 2 * CLOCK, 6 * CLOCK) == pytest.approx(0.4, abs=1e-5)
    assert runs.window_mean(time, time, 1e-9, 3e-9) == pytest.approx(2e-9)
    with pytest.raises(RunError, match="outside"):
        runs.window_mean(time, signal, 5e-9, 11e-9)


@pytest.mark.parametrize("far_deg, drive_deg", [(30.0, 10.0), (10.0, 30.0), (-170.0, 175.0)])
def test_tank_phase_is_far_against_drive(far_deg, drive_deg):
    time = np.linspace(0, 10 * CLOCK, 5001)
    omega = 2 * np.pi * HERTZ
    far = 0.9 + 0.5 * np.cos(omega * time + np.radians(far_deg)) + 0.1 * np.cos(3 * omega * time)
    drive = 2e-3 * np.cos(omega * time + np.radians(drive_deg)) + 1e-4
    expected = (far_deg - drive_deg + 180) % 360 - 180
    assert runs.tank_phase_deg(time, far, drive, HERTZ, 4 * CLOCK, 6 * CLOCK) == pytest.approx(expected, abs=0.05)


def test_tank_phase_needs_whole_cycles_and_a_tone():
    time = np.linspace(0, 10 * CLOCK, 5001)
    far = np.cos(2 * np.pi * HERTZ * time)
    with pytest.raises(RunError, match="whole number"):
        runs.tank_phase_deg(time, far, far, HERTZ, 4 * CLOCK, 5.5 * CLOCK)
    with pytest.raises(RunError, match="no fundamental"):
        runs.tank_phase_deg(time, far, np.zeros(time.size), HERTZ, 4 * CLOCK, 6 * CLOCK)


# zero-phase code

def test_zero_phase_code_in_either_order():
    zero, pair = runs.zero_phase_code([16, 0, 31], [-3.0, 21.0, -24.0])
    assert zero == pytest.approx(14.0) and pair == (0, 16)
    zero, pair = runs.zero_phase_code([31, 16, 0, 14, 15], [-24.0, -3.0, 21.0, 0.5, -1.5])
    assert zero == pytest.approx(14.25) and pair == (14, 15)


def test_zero_phase_code_near_an_end_of_the_bank():
    zero, pair = runs.zero_phase_code([16, 0, 31], [12.0, 30.0, -3.0])
    assert zero == pytest.approx(16 + 15 * 12 / 15) and pair == (16, 31)
    with pytest.raises(RunError, match="exactly once"):
        runs.zero_phase_code([16, 0, 31], [10.0, 30.0, 2.0])
    with pytest.raises(RunError, match="exactly once"):
        runs.zero_phase_code([16, 0, 31], [-10.0, -1.0, -30.0])


@pytest.mark.parametrize("codes, phases", [([0, 16, 31], [20.0, np.nan, -20.0]), ([0, 16, 31], [-20.0, -1.0, 20.0]),
                                           ([0, 8, 16, 31], [5.0, -1.0, 2.0, -4.0]), ([0, 16], [5.0]),
                                           ([16, 16, 31], [1.0, 1.0, -2.0])])
def test_zero_phase_code_fails_on_bad_phases(codes, phases):
    with pytest.raises(RunError):
        runs.zero_phase_code(codes, phases)


def test_zero_codes_next_to_the_expected_zero():
    assert runs.zero_codes(-2.7) == [15, 14]
    assert runs.zero_codes(5.0) == [18, 19]
    assert runs.zero_codes(0.5) == [15, 17]
    assert runs.zero_codes(-60.0) == [1, 0]
    assert runs.zero_codes(100.0) == [30, 31]


def test_zero_schedule_starts_at_the_middle_code():
    schedule = runs.zero_schedule([15, 14], HERTZ)
    first = runs.ZERO_RING_CYCLES * CLOCK
    step = runs.ZERO_CODE_CYCLES * CLOCK
    assert [code for code, _ in schedule] == [16, 15, 14]
    assert [end for _, end in schedule] == pytest.approx([first, first + step, first + 2 * step])


def test_zero_phase_search_takes_a_close_bracket(tmp_path):
    zero, measured, minutes = runs.zero_phase_search({"line_hz": HERTZ}, tmp_path, None, {},
                                                     {16: -2.7, 15: 1.0, 14: 3.7})
    assert zero == pytest.approx(15 + 1.0 / 3.7) and minutes == 0
    zero, _, _ = runs.zero_phase_search({"line_hz": HERTZ}, tmp_path, None, {}, {16: 6.0, 19: -3.0, 17: 2.0})
    assert zero == pytest.approx(17 + 2 * 2.0 / 5.0)


def test_zero_guess_from_the_codes_nearest_the_zero():
    assert runs.zero_guess([16, 12, 11], [-12.0, -4.0, -2.0]) == pytest.approx(10.0)
    assert runs.zero_guess([16, 18, 19], [9.0, 3.0, 1.0]) == pytest.approx(19.5)
    with pytest.raises(RunError, match="does not fall"):
        runs.zero_guess([16, 12, 11], [-2.0, -4.0, -12.0])
    with pytest.raises(RunError, match="outside the bank"):
        runs.zero_guess([16, 2, 1], [-40.0, -4.0, -3.0])
    with pytest.raises(RunError):
        runs.zero_guess([16, 12], [-2.0, 3.0])


def test_zero_phase_search_takes_a_zero_just_beyond_neighbours(tmp_path):
    zero, _, minutes = runs.zero_phase_search({"line_hz": HERTZ}, tmp_path, None, {},
                                              {16: -12.3, 12: -4.15, 11: -1.9, 10: -0.05})
    assert zero == pytest.approx(10 - 0.05 / 1.85) and minutes == 0


def test_zero_phase_search_fails_on_a_wide_bracket(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ZERO_RUNS", 1)
    with pytest.raises(RunError, match="between codes 16 and 20"):
        runs.zero_phase_search({"line_hz": HERTZ}, tmp_path, None, {}, {16: 6.0, 20: -3.0})
    with pytest.raises(RunError, match="not bracketed"):
        runs.zero_phase_search({"line_hz": HERTZ}, tmp_path, None, {}, {16: -12.0, 12: -4.0, 11: -2.0})
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("code, zero, signed", [(15, 14.56, 0.44), (7, 9.04, -2.04), (27, 26.85, 0.15)])
def test_detector_offset_is_a_distance_with_its_sign_beside_it(code, zero, signed):
    found = runs.detector_offset(code, zero)
    assert found["detector_offset_codes"] == pytest.approx(abs(signed), abs=1e-12)
    assert found["detector_offset_signed_codes"] == pytest.approx(signed, abs=1e-12)


@pytest.mark.parametrize("code, zero", [(32, 14.0), (-1, 3.0), (15, float("nan")), (15, 31.5), (15, -0.2)])
def test_detector_offset_outside_the_bank_fails(code, zero):
    with pytest.raises(RunError):
        runs.detector_offset(code, zero)


def test_trim_margin_from_the_nearer_end():
    assert runs.trim_margin(3) == 3
    assert runs.trim_margin(27) == 4
    assert runs.trim_margin(0) == 0 and runs.trim_margin(31) == 0
    with pytest.raises(RunError):
        runs.trim_margin(32)


# running points

KINDS = {"coil_ret": "return", "replica": "replica", "xtaps.rx0_gate": "gate"}
TARGETS = {"coil_ret": 0.845, "replica": 0.905, "xtaps.rx0_gate": 0.884}
SLOPES = {"coil_ret": -4e-4, "replica": -0.3, "xtaps.rx0_gate": -1.6}


def linear_run(started):
    return started, {node: SLOPES[node] * (value - TARGETS[node]) for node, value in started.items()}


def test_next_points_first_step_takes_the_expected_slopes():
    moved, settled = runs.next_points(KINDS, [linear_run({"coil_ret": 0.9, "replica": 0.9, "xtaps.rx0_gate": 0.85})])
    assert not settled
    first = runs.FIRST_SLOPES
    assert moved == pytest.approx({"coil_ret": 0.9 - (-4e-4 * 0.055) / first["return"],
                                   "replica": 0.9 - (0.3 * 0.005) / first["replica"],
                                   "xtaps.rx0_gate": 0.85 - (1.6 * 0.034) / first["gate"]})


def test_next_points_secant_on_the_starting_points():
    first = linear_run({"coil_ret": 0.86, "replica": 0.9, "xtaps.rx0_gate": 0.85})
    second = linear_run(runs.next_points(KINDS, [first])[0])
    third, settled = runs.next_points(KINDS, [first, second])
    assert not settled
    assert third["coil_ret"] == pytest.approx(TARGETS["coil_ret"])
    assert third["replica"] == pytest.approx(TARGETS["replica"])
    # the gate's first step took the expected slope, so its secant closes in from there
    gate = second[0]["xtaps.rx0_gate"]
    assert abs(third["xtaps.rx0_gate"] - TARGETS["xtaps.rx0_gate"]) < 0.1 * abs(gate - TARGETS["xtaps.rx0_gate"])
    _, settled = runs.next_points(KINDS, [second, linear_run(dict(TARGETS, replica=TARGETS["replica"] + 1e-3))])
    assert settled
    _, settled = runs.next_points(KINDS, [second, linear_run(dict(TARGETS, replica=TARGETS["replica"] + 0.02))])
    assert not settled
    _, settled = runs.next_points(KINDS, [second, linear_run(dict(TARGETS, **{"xtaps.rx0_gate": 0.889}))])
    assert not settled


def test_next_points_fail_on_a_rising_residual():
    first = linear_run({"coil_ret": 0.9, "replica": 0.9, "xtaps.rx0_gate": 0.85})
    started = dict(first[0], coil_ret=0.8)
    rising = (started, dict(first[1], coil_ret=first[1]["coil_ret"] - 1e-5))
    with pytest.raises(RunError, match="coil_ret"):
        runs.next_points(KINDS, [first, rising])


def test_next_points_keep_the_expected_slope_for_a_small_move():
    first = linear_run(dict(TARGETS, coil_ret=0.8460))
    second = (dict(first[0], coil_ret=0.8461), dict(first[1], coil_ret=first[1]["coil_ret"] + 1e-8))
    moved, _ = runs.next_points(KINDS, [first, second])
    assert moved["coil_ret"] == pytest.approx(0.8461 - second[1]["coil_ret"] / runs.FIRST_SLOPES["return"])


def test_next_points_hold_a_gate_secant_in_range():
    first = linear_run({"coil_ret": 0.9, "replica": 0.9, "xtaps.rx0_gate": 0.85})
    for residual, slope in ((1e-4, runs.GATE_SLOPES[0]), (0.2, runs.GATE_SLOPES[1])):
        second = (dict(first[0], **{"xtaps.rx0_gate": 0.86}), dict(first[1], **{"xtaps.rx0_gate": residual}))
        moved, _ = runs.next_points(KINDS, [first, second])
        assert moved["xtaps.rx0_gate"] == pytest.approx(0.86 - residual / slope)


def test_line_residuals_of_known_waveforms():
    time = np.linspace(0, 10 * CLOCK, 5001)
    omega = 2 * np.pi * HERTZ
    wave = np.cos(omega * time)
    ramp = time / time[-1]
    columns = np.column_stack([1e-3 + 4e-3 * wave, 0.9 + 0.5 * wave, 0.95 + 0 * wave, 0.9 + 0.4 * wave,
                               0.85 + 0.01 * wave, 0.9 + 0.9 * wave, 0.70 + 0.01 * wave, 0.72 - 0.4 * wave + 0.1 * ramp])
    residuals = runs.line_residuals(time, columns, [("xtaps.rx0_gate", "xtaps.rx0_amp")], 10 * CLOCK, HERTZ)
    assert residuals == pytest.approx({"coil_ret": 1e-3, "replica": 0.05, "xtaps.rx0_gate": 0.02 + 0.09}, abs=1e-6)
    residuals = runs.line_residuals(time, columns, [("xtaps.rx0_gate", "xtaps.rx0_amp")], 4 * CLOCK, HERTZ)
    assert residuals["xtaps.rx0_gate"] == pytest.approx(0.02 + 0.03, abs=1e-6)


def test_segment_phases_over_the_last_cycles_of_each_code():
    time = np.linspace(0, 12 * CLOCK, 6001)
    omega = 2 * np.pi * HERTZ
    shift = np.where(time < 8 * CLOCK, np.radians(-3.0), np.radians(4.0))
    columns = np.column_stack([1e-3 * np.cos(omega * time), 0.9 + 0.4 * np.cos(omega * time + shift)])
    phases = runs.segment_phases(time, columns, [(16, 8 * CLOCK), (15, 12 * CLOCK)], HERTZ)
    assert phases == pytest.approx({16: -3.0, 15: 4.0}, abs=0.01)


# netlists

def test_receivers_are_found_in_the_array_and_the_detector(tmp_path):
    array = "\n".join(f"Xrx{name}rf rx{name}_amp rx{name}_gate vss res" for name in [*map(str, range(16)), "far"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt tap_array line vss\n{array}\nX1 rx3_mid rx3_amp vss vss nfet\n.ends\n"
                       ".subckt detector replica vss\nXa rxrep_amp rxrep_gate vss res\n.ends\n")
    pairs = runs.receivers({"netlist": netlist}, {"tap_array": "xtaps", "detector": "xdetector"})
    assert len(pairs) == 18
    assert ("xtaps.rx0_gate", "xtaps.rx0_amp") in pairs and ("xdetector.rxrep_gate", "xdetector.rxrep_amp") in pairs
    netlist.write_text(f".subckt tap_array line vss\n{array}\n.ends\n.subckt detector replica vss\nXa rxrep_amp vss\n.ends\n")
    with pytest.raises(RunError, match="17 receivers"):
        runs.receivers({"netlist": netlist}, {"tap_array": "xtaps", "detector": "xdetector"})


def test_line_blocks_probe_the_driver_output():
    env = {"top": CASES / "line_top.sp", "netlist": CASES / "line_cells.spice", "core": {"wires": {
        "clk": ["cwclk clk 0 25f"], "outp": ["cwring outp 0 5f"], "vctrl": ["cwvctrl vctrl 0 15f"]}}}
    lines, instances = runs.line_blocks(env)
    assert "xdriver clk line_en drive replica vdd_line 0 line_driver" in lines
    assert "vprobe drive line 0" in lines
    assert "cwclk clk 0 25f" in lines and "cwring outp 0 5f" in lines and "cwvctrl vctrl 0 15f" not in lines
    assert not any("xring" in line or "xpfd" in line for line in lines)
    assert instances["tap_array"] == "xtaps" and instances["detector"] == "xdetector"


def test_line_blocks_need_every_block(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("\n".join(line for line in (CASES / "line_top.sp").read_text().splitlines()
                             if not line.startswith("xcoil")) + "\n")
    with pytest.raises(RunError, match="coil"):
        runs.line_blocks({"top": top, "netlist": CASES / "line_cells.spice", "core": {"wires": {}}})


def test_line_blocks_fail_when_the_driver_is_off_the_line(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text((CASES / "line_top.sp").read_text().replace("xdriver clk line_en line replica",
                                                               "xdriver clk line_en replica line"))
    with pytest.raises(RunError, match="line port"):
        runs.line_blocks({"top": top, "netlist": CASES / "line_cells.spice", "core": {"wires": {}}})


def test_next_points_keep_the_gate_slope_after_a_large_return_step():
    first = linear_run({"coil_ret": 0.9, "replica": 0.9, "xtaps.rx0_gate": 0.85})
    for step, expected in ((0.03, runs.FIRST_SLOPES["gate"]), (0.01, -0.9), (-0.01, -0.9)):
        second = (dict(first[0], coil_ret=0.9 + step, **{"xtaps.rx0_gate": 0.86}),
                  dict(first[1], coil_ret=first[1]["coil_ret"] - 4e-4 * step,
                       **{"xtaps.rx0_gate": first[1]["xtaps.rx0_gate"] - 0.009}))
        moved, _ = runs.next_points(KINDS, [first, second])
        assert moved["xtaps.rx0_gate"] == pytest.approx(0.86 - second[1]["xtaps.rx0_gate"] / expected)
