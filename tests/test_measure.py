import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, delay=0.0, cycles=10, steps=400, edge=20e-12):
    """A trapezoidal clock, 0 to 1 V, with linear edges and its rising edge centred on delay + k * period."""
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = np.mod(time - delay, period)
    high = duty * period
    volts = np.clip(np.minimum((phase + edge / 2) / edge, (high + edge / 2 - phase) / edge), 0, 1)
    volts = np.where(phase > period - edge / 2, (phase - period + edge / 2) / edge, volts)
    return time, volts


# crossings

def test_crossings_rising_and_falling_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert measure.crossings(time, volts, 0.25) == pytest.approx([0.25, 2.5])
    assert measure.crossings(time, volts, 0.25, rising=False) == pytest.approx([1.75])


def test_crossings_need_matching_arrays():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# duty

@pytest.mark.parametrize("duty", [0.30, 0.50, 0.53])
def test_duty_of_known_clock(duty):
    time, volts = square(1.25e-9, duty)
    assert measure.duty_pct(time, volts, 0.5) == pytest.approx(100 * duty, abs=0.05)


def test_duty_of_inverted_clock_is_complement():
    time, volts = square(1.25e-9, 0.4)
    assert measure.duty_pct(time, 1 - volts, 0.5) == pytest.approx(60, abs=0.05)


def test_duty_without_whole_cycle_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.duty_pct(time, np.zeros_like(time), 0.5)


def test_duty_with_glitch_fails():
    time, volts = square(1.25e-9, 0.5)
    volts = volts.copy()
    volts[(time > 2.6e-9) & (time < 2.65e-9)] = 0.0
    with pytest.raises(MeasureError):
        measure.duty_pct(time, volts, 0.5)


# skew

def test_skew_of_delayed_copies():
    signals = [square(1.25e-9, 0.5, delay) for delay in (100e-12, 103e-12, 97e-12, 101e-12)]
    edges = [measure.crossings(time, volts, 0.5) for time, volts in signals]
    assert measure.skew_ps(edges) == pytest.approx(6.0, abs=0.05)


def test_skew_is_the_worst_in_either_order():
    early = np.arange(10) * 1.25e-9 + 100e-12
    late = early + 5e-12
    worse = early.copy()
    worse[6] += 9e-12
    assert measure.skew_ps([early, late, worse]) == pytest.approx(9.0, abs=1e-6)
    assert measure.skew_ps([worse, late, early]) == pytest.approx(9.0, abs=1e-6)
    assert measure.skew_ps([late, early]) == pytest.approx(5.0, abs=1e-6)


def test_skew_needs_two_signals_with_edges():
    with pytest.raises(MeasureError):
        measure.skew_ps([np.arange(5) * 1e-9])
    with pytest.raises(MeasureError):
        measure.skew_ps([np.arange(5) * 1e-9, np.array([])])


def test_skew_with_no_matching_edges_fails():
    first = np.arange(5) * 1e-9
    with pytest.raises(MeasureError):
        measure.skew_ps([first, first + 100e-9])


def edge_table(rise_delays, fall_delays, period=1.25e-9, cycles=6, step=1e-12, edge=40e-12):
    """Clocks with their rising and falling crossings at mid rail moved by their own delays, one a column."""
    time = np.arange(0, cycles * period, step)
    columns = []
    for rise, fall in zip(rise_delays, fall_delays):
        corners = [(0.0, 0.0)]
        for cycle in range(cycles - 1):
            start = (cycle + 0.25) * period
            corners += [(start + rise - edge / 2, 0.0), (start + rise + edge / 2, 1.0),
                        (start + period / 2 + fall - edge / 2, 1.0), (start + period / 2 + fall + edge / 2, 0.0)]
        corners.append((time[-1], 0.0))
        columns.append(np.interp(time, *zip(*corners)))
    return time, np.column_stack(columns)


def test_edge_skews_of_known_rising_and_falling_delays():
    time, table = edge_table([0, 3e-12, -1e-12], [0, -4e-12, 3e-12])
    rising, falling = measure.edge_skews_ps(time, table, 0.5)
    assert rising == pytest.approx(4.0, abs=1e-6)
    assert falling == pytest.approx(7.0, abs=1e-6)


def test_edge_skews_keep_their_edges_in_either_order():
    time, table = edge_table([0, 8e-12, 1e-12], [0, 2e-12, -1e-12])
    assert measure.edge_skews_ps(time, table, 0.5) == pytest.approx((8.0, 3.0), abs=1e-6)
    time, table = edge_table([0, 2e-12, -1e-12], [0, 8e-12, 1e-12])
    assert measure.edge_skews_ps(time, table, 0.5) == pytest.approx((3.0, 8.0), abs=1e-6)


def test_edge_skews_count_only_edges_after_the_start():
    time, table = edge_table([0, 2e-12], [0, 1e-12])
    # tap 1's first cycle 30 ps late on both edges, before the start
    late = edge_table([30e-12, 30e-12], [30e-12, 30e-12])[1]
    table[time < 0.9e-9, 1] = late[time < 0.9e-9, 1]
    assert measure.edge_skews_ps(time, table, 0.5)[0] == pytest.approx(30.0, abs=1e-6)
    assert measure.edge_skews_ps(time, table, 0.5, after=1.0e-9) == pytest.approx((2.0, 1.0), abs=1e-6)


def test_edge_skews_need_the_fewest_edges_of_each_kind():
    time, table = edge_table([0, 1e-12], [0, 1e-12])
    assert measure.edge_skews_ps(time, table, 0.5, fewest=5) == pytest.approx((1.0, 1.0), abs=1e-6)
    with pytest.raises(MeasureError, match="rising"):
        measure.edge_skews_ps(time, table, 0.5, fewest=6)
    # cut before the last falling edge, which leaves five rising edges and four falling ones
    keep = time < 5.5e-9
    with pytest.raises(MeasureError, match="falling"):
        measure.edge_skews_ps(time[keep], table[keep], 0.5, fewest=5)


def test_edge_skews_need_a_table_and_edges():
    time, table = edge_table([0, 1e-12], [0, 1e-12])
    with pytest.raises(MeasureError):
        measure.edge_skews_ps(time, table[:, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_skews_ps(time, np.zeros_like(table), 0.5)


# phase error

def test_phase_error_sign_follows_feedback_lag():
    reference = np.arange(10) * 20e-9
    assert measure.phase_errors_ps(reference, reference + 30e-12) == pytest.approx(np.full(10, 30.0))
    assert measure.phase_errors_ps(reference, reference - 45e-12) == pytest.approx(np.full(10, -45.0))


def test_phase_error_skips_reference_edges_with_no_feedback_near():
    reference = np.arange(4) * 20e-9
    feedback = np.array([10e-12, 20e-9 + 15e-12])
    errors = measure.phase_errors_ps(reference, feedback)
    assert errors == pytest.approx([10.0, 15.0])


def test_phase_error_without_edges_fails():
    with pytest.raises(MeasureError):
        measure.phase_errors_ps(np.array([0.0]), np.array([0.0]))


# spur

@pytest.mark.parametrize("amplitude", [1e-3, 1e-2, 2e-2])
def test_spur_of_known_phase_modulation(amplitude):
    clock, reference = 800e6, 50e6
    count = np.arange(16 * 10 + 1)
    ideal = count / clock
    edges = ideal + amplitude / (2 * math.pi * clock) * np.sin(2 * math.pi * reference * ideal + 0.3)
    assert measure.spur_dbc(edges, reference) == pytest.approx(20 * math.log10(amplitude / 2), abs=0.1)


def test_spur_ignores_a_frequency_offset():
    clock, reference = 801e6, 50e6
    count = np.arange(int(round(clock / reference * 10)) + 1)
    ideal = count / clock
    edges = ideal + 1e-2 / (2 * math.pi * clock) * np.sin(2 * math.pi * reference * ideal)
    cycles = (edges[-1] - edges[0]) * reference
    assert abs(cycles - round(cycles)) < 0.05 * round(cycles)
    assert measure.spur_dbc(edges, reference) == pytest.approx(20 * math.log10(0.5e-2), abs=0.3)


def test_spur_over_a_partial_reference_cycle_fails():
    edges = np.arange(24) / 800e6
    with pytest.raises(MeasureError):
        measure.spur_dbc(edges, 50e6)


# waveform files

def test_read_wrdata_both_layouts(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 0.25\n 2e-9 1 0\n")
    pairs = tmp_path / "pairs.txt"
    pairs.write_text(" 0 0 0 1\n 1e-9 0.5 1e-9 0.25\n 2e-9 1 2e-9 0\n")
    for path in (single, pairs):
        time, columns = measure.read_wrdata(path)
        assert time == pytest.approx([0, 1e-9, 2e-9])
        assert columns[:, 0] == pytest.approx([0, 0.5, 1])
        assert columns[:, 1] == pytest.approx([1, 0.25, 0])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt")


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_read_wrdata_value_not_finite_fails(tmp_path, word):
    path = tmp_path / "run.txt"
    path.write_text(f"0 0.0\n1e-9 {word}\n2e-9 1.8\n")
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_wrdata(path)


def test_read_wrdata_backwards_time_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text("0 0\n2e-9 1\n1e-9 0\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# raw files

def raw_header(names, points, kind="Binary"):
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + f"\n{kind}:\n").encode()


def test_read_raw_binary(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-12, 1.5, -2.5], [2e-12, 1.75, -3.0]])
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(["time", "v(a)", "v(xdut.b)"], 3) + table.astype("<f8").tobytes())
    names, values = measure.read_raw(path)
    assert names == ["time", "v(a)", "v(xdut.b)"]
    assert values[-1] == pytest.approx([2e-12, 1.75, -3.0])
    assert values[:, 1] == pytest.approx([1.0, 1.5, 1.75])


def test_read_raw_ascii(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(["time", "v(a)"], 2, "Values") + b" 0\t0\n\t0.5\n 1\t1e-12\n\t0.75\n")
    names, values = measure.read_raw(path)
    assert values[:, 1] == pytest.approx([0.5, 0.75])


def test_read_raw_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_header(["time", "v(a)"], 3) + np.zeros(5).astype("<f8").tobytes())
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_read_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


# edge pairing and cycle counts

def lock_edges(errors, divide=16, clock_period=1.25e-9, skip=()):
    """Reference edges every 20 ns, feedback edges offset by errors, and a clock of divide cycles per feedback period."""
    reference = np.arange(len(errors)) * divide * clock_period + 5e-9
    feedback = reference + np.asarray(errors)
    clock = [feedback[0] - 2 * clock_period + 0.1e-9]
    for start, end in zip(feedback[:-1], feedback[1:]):
        clock += list(start + 0.1e-9 + (end - start) * np.arange(divide) / divide)
    clock += list(feedback[-1] + 0.1e-9 + clock_period * np.arange(3))
    clock = np.array([edge for index, edge in enumerate(clock) if index not in skip])
    return reference, feedback, clock


def test_paired_errors_known_and_signed():
    reference, feedback, _ = lock_edges([200e-12, -150e-12, 30e-12, 0.0])
    assert measure.paired_errors_ps(reference, feedback) == pytest.approx([200, -150, 30, 0], abs=1e-6)
    assert measure.paired_errors_ps(feedback, reference) == pytest.approx([-200, 150, -30, 0], abs=1e-6)


def test_paired_errors_fail_on_a_missing_feedback_edge():
    reference, feedback, _ = lock_edges([1e-9] * 5)
    with pytest.raises(MeasureError):
        measure.paired_errors_ps(reference, np.delete(feedback, 2))


def test_paired_errors_fail_when_one_feedback_edge_serves_two():
    reference = np.array([0.0, 20e-9, 40e-9, 60e-9])
    feedback = np.array([1e-9, 30e-9, 61e-9])
    with pytest.raises(MeasureError):
        measure.paired_errors_ps(reference, feedback)


def test_paired_errors_fail_on_unsorted_edges():
    reference, feedback, _ = lock_edges([0.0] * 4)
    with pytest.raises(MeasureError):
        measure.paired_errors_ps(reference[::-1], feedback)


def test_feedback_counts_of_a_clean_divider():
    _, feedback, clock = lock_edges([0.0] * 5)
    assert list(measure.feedback_counts(feedback, clock)) == [16] * 4


def test_feedback_counts_see_a_missing_clock_edge():
    _, feedback, clock = lock_edges([0.0] * 5, skip={20})
    assert list(measure.feedback_counts(feedback, clock)) == [16, 15, 16, 16]


def test_feedback_counts_need_clock_over_the_whole_span():
    _, feedback, clock = lock_edges([0.0] * 5)
    with pytest.raises(MeasureError):
        measure.feedback_counts(feedback, clock[clock < feedback[-2]])


def test_count_errors_in_either_place():
    reference, feedback, clock = lock_edges([-200e-12, -160e-12, -120e-12, -90e-12, -70e-12])
    assert measure.count_errors(reference, feedback, clock, 16) == 0
    assert measure.count_errors(reference, feedback, clock, 8) == 4
    early = lock_edges([0.0] * 6, skip={5})
    late = lock_edges([0.0] * 6, skip={70})
    assert measure.count_errors(*early, 16) == 1
    assert measure.count_errors(*late, 16) == 1


def test_count_errors_count_a_lost_feedback_edge():
    reference, feedback, clock = lock_edges([0.0] * 6)
    assert measure.count_errors(reference, np.delete(feedback, 3), clock, 16) == 2


def test_count_errors_need_edges():
    with pytest.raises(MeasureError):
        measure.count_errors(np.array([0.0]), np.array([0.0, 1.0]), np.arange(10.0), 16)


# pump charge and correction sign

def test_net_charge_of_a_known_pulse():
    time = np.array([0.0, 1e-9, 1.001e-9, 3e-9, 3.001e-9, 10e-9])
    current = np.array([0.0, 0.0, 10e-6, 10e-6, 0.0, 0.0])
    assert measure.net_charge(time, current, 0.0, 10e-9) == pytest.approx(20e-15, rel=2e-3)
    assert measure.net_charge(time, -current, 2e-9, 10e-9) == pytest.approx(-10e-15, rel=2e-3)


def test_net_charge_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.net_charge(time, np.zeros(11), 0.0, 2e-9)
    with pytest.raises(MeasureError):
        measure.net_charge(time, np.full(11, np.nan), 0.0, 1e-9)


@pytest.mark.parametrize("charge, start_error, sign", [
    (5e-15, 200e-12, 1), (-5e-15, -200e-12, 1), (5e-15, -200e-12, -1), (-5e-15, 200e-12, -1), (1e-17, 200e-12, 0)])
def test_correction_sign(charge, start_error, sign):
    assert measure.correction_sign(charge, start_error, 1e-16) == sign


def test_correction_sign_needs_an_error_and_a_threshold():
    with pytest.raises(MeasureError):
        measure.correction_sign(1e-15, 0.0, 1e-16)
    with pytest.raises(MeasureError):
        measure.correction_sign(1e-15, 1e-10, 0.0)


# settledness

def test_settled_looks_at_the_last_cycles_only():
    decaying = 1000 * 0.7 ** np.arange(40) + 12
    assert measure.settled(decaying, 10)
    assert not measure.settled(decaying[:15], 10)
    assert not measure.settled(np.concatenate((np.full(30, 12.0), [40.0])), 10)
    assert not measure.settled(np.concatenate(([40.0], np.full(9, 12.0))), 10)


def test_settled_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.settled(np.zeros(9), 10)
    with pytest.raises(MeasureError):
        measure.settled(np.full(12, np.nan), 10)
