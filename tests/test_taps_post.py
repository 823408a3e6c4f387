import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import taps_post  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = ROOT / "bench" / "taps_post.py"
T = 1.25e-9
EDGE = 40e-12
STEP = 2.5e-12
SUPPLY = 1.8


def waveforms(rises, highs, supply=SUPPLY, cycles=8):
    """Trapezoids that cross mid rail exactly at the given times.

    rises[signal][cycle] is a rising crossing in seconds after the start of its cycle and highs[signal] the high
    time. Every ramp is 40 ps long and the samples are 2.5 ps apart, so the samples on each side of a crossing lie
    on the same ramp and linear interpolation finds it exactly.
    """
    end = (cycles + 1) * T
    time = np.arange(0, end + STEP / 2, STEP)
    columns = []
    for offsets, high in zip(rises, highs):
        corners = [(0.0, 0.0)]
        for cycle in range(cycles):
            rise = (cycle + 0.5) * T + offsets[cycle]
            fall = rise + high
            corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
        corners.append((end, 0.0))
        columns.append(supply * np.interp(time, *zip(*corners)))
    return time, np.column_stack(columns)


def write(path, time, columns, names=None):
    names = names or [f"v(tap{tap})" for tap in range(taps_post.TAPS)] + ["v(far)"]
    header = " time " + " ".join(names[: columns.shape[1]])
    np.savetxt(path, np.column_stack([time, columns]), fmt="% .10e", header=header, comments="")


def bench(late_tap=8, worst_cycle=7, cycles=8, shifts=()):
    """Taps 3 ps apart at most, one tap 6.5 ps late in one cycle, every tap at 47% duty and the far receiver 160 ps late.

    shifts holds (tap, rise, fall) triples that move a tap's rising and falling crossings in every cycle apart.
    """
    spread = np.linspace(-1.5e-12, 1.5e-12, taps_post.TAPS)
    rises = np.tile(spread[:, None], (1, cycles))
    rises[late_tap, worst_cycle] = np.delete(spread, late_tap).min() + 6.5e-12
    highs = [0.47 * T] * taps_post.TAPS
    for tap, rise, fall in shifts:
        rises[tap] += rise
        highs[tap] += fall - rise
    rises = np.vstack([rises, np.full(cycles, 160e-12)])
    highs.append(0.5 * T)
    return waveforms(rises, highs, cycles=cycles)


def run(folder, supply="1.8", drop=()):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": supply})
    for name in drop:
        environment.pop(name)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def assert_fails(result, message):
    """The script stopped with a reason naming the message and printed no figure."""
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_figures_of_known_bench():
    found = taps_post.figures(*bench(), SUPPLY)
    assert found["duty_far_pct"] == pytest.approx(47.0, abs=1e-6)
    assert found["skew_ps"] == pytest.approx(6.5, abs=1e-6)
    assert found["skew_rising_ps"] == pytest.approx(6.5, abs=1e-6)
    assert found["skew_falling_ps"] == pytest.approx(6.5, abs=1e-6)


@pytest.mark.parametrize("late_tap", [0, 15])
@pytest.mark.parametrize("worst_cycle", [0, 7])
def test_worst_skew_with_late_tap_first_or_last(late_tap, worst_cycle):
    found = taps_post.figures(*bench(late_tap, worst_cycle), SUPPLY)
    assert found["skew_ps"] == pytest.approx(6.5, abs=1e-6)


def test_late_falling_edge_sets_skew():
    # tap 4 falls 9 ps late from -0.7 ps, against tap 0 at -1.5 ps
    found = taps_post.figures(*bench(shifts=[(4, 0.0, 9e-12)]), SUPPLY)
    assert found["skew_rising_ps"] == pytest.approx(6.5, abs=1e-6)
    assert found["skew_falling_ps"] == pytest.approx(9.8, abs=1e-6)
    assert found["skew_ps"] == pytest.approx(9.8, abs=1e-6)


def test_early_rising_edge_sets_skew():
    # tap 0 rises 8 ps early and falls on time, which widens the worst cycle's rising edges to 9.5 + 5 ps
    found = taps_post.figures(*bench(shifts=[(0, -8e-12, 0.0)]), SUPPLY)
    assert found["skew_rising_ps"] == pytest.approx(14.5, abs=1e-6)
    assert found["skew_falling_ps"] == pytest.approx(6.5, abs=1e-6)
    assert found["skew_ps"] == pytest.approx(14.5, abs=1e-6)


def test_level_follows_supply():
    time, columns = bench()
    found = taps_post.figures(time, columns * 1.71 / SUPPLY, 1.71)
    assert found["duty_far_pct"] == pytest.approx(47.0, abs=1e-6)
    assert found["skew_ps"] == pytest.approx(6.5, abs=1e-6)


def printed_figures(folder, time, columns):
    """Figures that the script prints for a sample's waveforms."""
    write(folder / "taps.txt", time, columns)
    (folder / "run_kind.txt").write_text("sample\n")
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_script_prints_figures(tmp_path):
    printed = printed_figures(tmp_path, *bench())
    assert printed["duty_far_pct"] == pytest.approx(47.0, abs=1e-3)
    assert printed["skew_ps"] == pytest.approx(6.5, abs=1e-3)


def test_script_prints_the_falling_edges_skew(tmp_path):
    printed = printed_figures(tmp_path, *bench(shifts=[(4, 0.0, 9e-12)]))
    assert printed["skew_ps"] == pytest.approx(9.8, abs=1e-3)
    assert printed["skew_rising_ps"] == pytest.approx(6.5, abs=1e-3)
    assert printed["skew_falling_ps"] == pytest.approx(9.8, abs=1e-3)


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_unset_variable_fails(tmp_path, name):
    write(tmp_path / "taps.txt", *bench())
    result = run(tmp_path, drop=[name])
    assert_fails(result, name)


@pytest.mark.parametrize("supply", ["", "high", "0", "-1.8"])
def test_bad_supply_fails(tmp_path, supply):
    write(tmp_path / "taps.txt", *bench())
    result = run(tmp_path, supply=supply)
    assert result.returncode != 0
    assert result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert_fails(result, "taps.txt")


def test_too_few_signals_fails(tmp_path):
    time, columns = bench()
    write(tmp_path / "taps.txt", time, columns[:, : taps_post.TAPS])
    result = run(tmp_path)
    assert_fails(result, "signals")


def test_four_cycles_are_enough():
    found = taps_post.figures(*bench(worst_cycle=2, cycles=4), SUPPLY)
    assert found["duty_far_pct"] == pytest.approx(47.0, abs=1e-6)
    assert found["skew_ps"] == pytest.approx(6.5, abs=1e-6)


def test_too_few_cycles_fails(tmp_path):
    write(tmp_path / "taps.txt", *bench(worst_cycle=1, cycles=3))
    result = run(tmp_path)
    assert_fails(result, "rising edges")


def test_truncated_file_fails(tmp_path):
    write(tmp_path / "taps.txt", *bench())
    lines = (tmp_path / "taps.txt").read_text().splitlines()
    # the last row cut in the middle, as a killed run leaves it
    (tmp_path / "taps.txt").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_row_fails(tmp_path):
    write(tmp_path / "taps.txt", *bench())
    lines = (tmp_path / "taps.txt").read_text().splitlines()
    lines[200] = "Error: simulation interrupted"
    (tmp_path / "taps.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert_fails(result, "not a row of numbers")


def test_nan_value_fails():
    time, columns = bench()
    columns[100, 3] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        taps_post.figures(time, columns, SUPPLY)


def test_flat_tap_fails():
    time, columns = bench()
    columns[:, 5] = 0.0
    with pytest.raises(MeasureError):
        taps_post.figures(time, columns, SUPPLY)


WAKE_STEP = 50e-12
WAKE_ON = 2.5e-9


def wake_waveforms(ramps, stop=800e-9, settled=0.85, depth=0.9):
    """line_en rising at 2.5 ns and gates that ramp linearly onto their settled level, under a 0.1 V ripple.

    ramps[gate] is the ramp's length in seconds, and a negative length ramps down from above. The ripple has whole
    cycles in every window, so each cycle's mean follows the ramp alone.
    """
    time = np.arange(0, stop + WAKE_STEP / 2, WAKE_STEP)
    after = np.clip(time - WAKE_ON, 0, None)
    enable = SUPPLY * np.clip((time - WAKE_ON) / 100e-12 + 0.5, 0, 1)
    columns = [enable]
    for ramp in ramps:
        sign = 1 if ramp > 0 else -1
        gate = settled - sign * depth * np.clip(1 - after / abs(ramp), 0, None) + 0.1 * np.sin(2 * np.pi * after / T)
        columns.append(np.where(time < WAKE_ON, settled - sign * depth, gate))
    return time, np.column_stack(columns)


def ramps(slow_gate=None, slow=300e-9):
    lengths = [200e-9] * taps_post.GATES
    lengths[1] = -150e-9
    if slow_gate is not None:
        lengths[slow_gate] = slow
    return lengths


def test_wake_of_known_ramps():
    # a 0.9 V ramp over 200 ns leaves 10 mV at 197.8 ns, and the cycle that ends at 197.5 ns is the last one outside
    assert taps_post.wake_ns(*wake_waveforms(ramps()), SUPPLY) == pytest.approx(197.5, abs=1e-6)


@pytest.mark.parametrize("slow_gate", [0, taps_post.GATES - 1])
def test_slowest_gate_sets_wake(slow_gate):
    # 300 ns leaves 10 mV at 296.7 ns, inside the cycle from 295 to 296.25 ns
    assert taps_post.wake_ns(*wake_waveforms(ramps(slow_gate)), SUPPLY) == pytest.approx(296.25, abs=1e-6)


def test_wake_from_above():
    assert taps_post.wake_ns(*wake_waveforms(ramps(4, -300e-9)), SUPPLY) == pytest.approx(296.25, abs=1e-6)


def test_wake_with_uneven_steps():
    time, columns = wake_waveforms(ramps())
    keep = np.ones(time.size, bool)
    keep[1::3] = False
    assert taps_post.wake_ns(time[keep], columns[keep], SUPPLY) == pytest.approx(197.5, abs=0.05)


def test_wake_still_ramping_fails():
    with pytest.raises(MeasureError, match="ratio of 1.000"):
        taps_post.wake_ns(*wake_waveforms(ramps(3, 820e-9)), SUPPLY)


def test_wake_without_line_off_start_fails():
    time, columns = wake_waveforms(ramps(), depth=0.005)
    with pytest.raises(MeasureError, match="line-off"):
        taps_post.wake_ns(time, columns, SUPPLY)


def test_wake_without_enable_edge_fails():
    time, columns = wake_waveforms(ramps())
    columns[:, 0] = SUPPLY
    with pytest.raises(MeasureError, match="line_en"):
        taps_post.wake_ns(time, columns, SUPPLY)


def test_wake_missing_gate_fails():
    time, columns = wake_waveforms(ramps())
    with pytest.raises(MeasureError, match="gates"):
        taps_post.wake_ns(time, columns[:, :-1], SUPPLY)


def test_wake_short_run_fails():
    with pytest.raises(MeasureError, match="cycles"):
        taps_post.wake_ns(*wake_waveforms(ramps(), stop=200e-9), SUPPLY)


def tail_waveforms(tails, stop=800e-9, settled=0.85, depth=0.9, fast=20e-9):
    """line_en rising at 2.5 ns, every gate waking from 0.9 V below its settled level with a 20 ns time constant.

    The line receivers' gates carry the exponential tails given as (amplitude, time constant) on top, and every gate a
    0.1 V ripple of whole cycles.
    """
    time = np.arange(0, stop + WAKE_STEP / 2, WAKE_STEP)
    after = np.clip(time - WAKE_ON, 0, None)
    enable = SUPPLY * np.clip((time - WAKE_ON) / 100e-12 + 0.5, 0, 1)
    columns = [enable]
    for gate in range(taps_post.GATES):
        level = settled - depth * np.exp(-after / fast) + 0.1 * np.sin(2 * np.pi * after / T)
        if gate < taps_post.LINE_GATES:
            for amplitude, constant in tails:
                level = level + amplitude * np.exp(-after / constant)
        columns.append(np.where(time < WAKE_ON, settled - depth, level))
    return time, np.column_stack(columns)


def test_wake_of_known_tail():
    # A cycle's mean of 40 mV e^(-t/200 ns) is 0.99688 of its value at the cycle's start, so the mean stays over
    # 10 mV up to the cycle from 276.25 to 277.5 ns. The last window's mean lies 0.91 mV above the settled level and
    # would give 260 ns.
    assert taps_post.wake_ns(*tail_waveforms([(0.04, 200e-9)]), SUPPLY) == pytest.approx(277.5, abs=1e-6)


def test_settled_levels_of_known_tail():
    time, columns = tail_waveforms([(0.04, 200e-9)])
    means = taps_post.cycle_means(time, columns[:, 1:], WAKE_ON, T)
    assert taps_post.settled_levels(means) == pytest.approx(np.full(taps_post.GATES, 0.85), abs=1e-6)


def test_wake_of_long_tail_fails():
    # 1 us gives a ratio of 0.923 from one 80 ns window to the next
    with pytest.raises(MeasureError, match="ratio of 0.923"):
        taps_post.wake_ns(*tail_waveforms([(0.04, 1000e-9)]), SUPPLY)


def test_wake_of_two_tails_fails():
    with pytest.raises(MeasureError, match="single exponential"):
        taps_post.wake_ns(*tail_waveforms([(0.03, 400e-9), (0.5, 120e-9)]), SUPPLY)


def test_wake_within_the_last_windows_fails():
    with pytest.raises(MeasureError, match="last two windows"):
        taps_post.wake_ns(*tail_waveforms([(0.04, 200e-9)], stop=400e-9, fast=5e-9), SUPPLY)


def test_garbled_wake_row_fails(tmp_path):
    write(tmp_path / "taps.txt", *bench())
    time, columns = tail_waveforms([(0.04, 200e-9)])
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, columns]), fmt="% .10e")
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[5000] = lines[5000][:30] + " nan?"
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run_kind.txt").write_text("nominal\n")
    result = run(tmp_path)
    assert_fails(result, "wake.txt")


def test_nominal_run_prints_wake(tmp_path):
    write(tmp_path / "taps.txt", *bench())
    time, columns = wake_waveforms(ramps())
    np.savetxt(tmp_path / "wake.txt", np.column_stack([time, columns]), fmt="% .10e")
    (tmp_path / "run_kind.txt").write_text("nominal\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["receiver_wake_ns"]) == pytest.approx(197.5, abs=0.05)
    assert float(printed["skew_ps"]) == pytest.approx(6.5, abs=1e-3)


def test_nominal_run_without_wake_fails(tmp_path):
    write(tmp_path / "taps.txt", *bench())
    (tmp_path / "run_kind.txt").write_text("nominal\n")
    result = run(tmp_path)
    assert_fails(result, "wake.txt")


def test_sample_prints_no_wake(tmp_path):
    write(tmp_path / "taps.txt", *bench())
    (tmp_path / "run_kind.txt").write_text("sample\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "receiver_wake_ns" not in result.stdout


@pytest.mark.parametrize("kind", [None, "", "nomnal"])
def test_unknown_run_kind_fails(tmp_path, kind):
    write(tmp_path / "taps.txt", *bench())
    if kind is not None:
        (tmp_path / "run_kind.txt").write_text(kind)
    result = run(tmp_path)
    assert_fails(result, "run_kind.txt")


def test_wake_through_a_wandering_gate():
    # The replica's gate wanders by 2 mV with a period of 32 cycles, which whole 80 ns windows average out. Near
    # 198 ns it sits 2 mV low, so its ramp leaves 10 mV at 198.2 ns, in the cycle that ends at 198.75 ns.
    time, columns = wake_waveforms(ramps())
    after = np.clip(time - WAKE_ON, 0, None)
    columns[:, -1] += 0.002 * np.sign(np.sin(2 * np.pi * after / (32 * T) + 1e-9))
    assert taps_post.wake_ns(time, columns, SUPPLY) == pytest.approx(198.75, abs=1e-6)


def nominal_folder(folder, time, columns):
    write(folder / "taps.txt", *bench())
    np.savetxt(folder / "wake.txt", np.column_stack([time, columns]), fmt="% .10e")
    (folder / "run_kind.txt").write_text("nominal\n")


def test_nominal_run_prints_known_tail(tmp_path):
    nominal_folder(tmp_path, *tail_waveforms([(0.04, 200e-9)]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["receiver_wake_ns"]) == pytest.approx(277.5, abs=0.05)


def test_truncated_wake_file_fails(tmp_path):
    nominal_folder(tmp_path, *tail_waveforms([(0.04, 200e-9)]))
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    # a killed run leaves its last row cut short
    (tmp_path / "wake.txt").write_text("\n".join(lines[:-1] + [lines[-1][:60]]) + "\n")
    result = run(tmp_path)
    assert_fails(result, "wake.txt")


def test_wake_file_with_nan_fails(tmp_path):
    time, columns = tail_waveforms([(0.04, 200e-9)])
    columns[7000, 5] = np.nan
    nominal_folder(tmp_path, time, columns)
    result = run(tmp_path)
    assert_fails(result, "finite")


def test_empty_wake_file_fails(tmp_path):
    nominal_folder(tmp_path, *tail_waveforms([(0.04, 200e-9)]))
    (tmp_path / "wake.txt").write_text("")
    result = run(tmp_path)
    assert_fails(result, "wake.txt")


def test_unsettled_tail_through_the_script_fails(tmp_path):
    nominal_folder(tmp_path, *tail_waveforms([(0.04, 1000e-9)]))
    result = run(tmp_path)
    assert_fails(result, "ratio of 0.923")
