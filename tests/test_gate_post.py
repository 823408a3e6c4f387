import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import gate_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "bench" / "gate_post.py"
T = gate_post.PERIOD
EDGE = 40e-12


class Bench:
    """Edge times of a synthetic gate bench, drawn as piecewise-linear waveforms like the deck's.

    Every burst starts at a launching clock edge: the enable rises 110 to 190 ps after it (10% to 90%), clk_out
    follows the next three clock cycles, and the enable falls the same way after the third. Crossings land on
    sample points or inside one linear piece, so every figure is exact: pulses of 50%, an enable margin of
    T/2 - 190 ps = 435 ps, a hold margin of 110 ps and 90 uW at 1.8 V.
    """

    def __init__(self, bursts=32, supply=1.8):
        self.supply = supply
        self.cycles = 6 * bursts + 14
        slots = [6 + 6 * number for number in range(bursts)]
        self.pulses = [[[(slot + cycle) * T, (slot + cycle + 0.5) * T] for cycle in (1, 2, 3)] for slot in slots]
        # launching edge, then the 10% and 90% points after it
        self.transitions = [[launch * T, 110e-12, 190e-12] for slot in slots for launch in (slot, slot + 3)]
        self.bumps = []

    def bump(self, centre, peak, base=0.0):
        """A 100 ps triangle on clk_out from base to peak, both as shares of vdd."""
        self.bumps.append([(centre - 50e-12, base), (centre, peak), (centre + 50e-12, base)])

    def render(self):
        supply, end = self.supply, self.cycles * T
        clock = [(0.0, 0.0)]
        for cycle in range(1, self.cycles):
            for centre, rising in ((cycle * T, True), ((cycle + 0.5) * T, False)):
                clock += [(centre - EDGE / 2, 0.0 if rising else 1.0), (centre + EDGE / 2, 1.0 if rising else 0.0)]

        out = [(0.0, 0.0), (end, 0.0)]
        for burst in self.pulses:
            for rise, fall in burst:
                out += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
        for bump in self.bumps:
            out += bump

        gate, level = [(0.0, 0.0)], 0.0
        for launch, starts, settles in self.transitions:
            # a linear ramp from 0 to 1 crosses 10% and 90% a tenth of its length from each end
            length = (settles - starts) / 0.8
            begin = launch + starts - 0.1 * length
            gate += [(begin, level), (begin + length, 1.0 - level)]
            level = 1.0 - level
        gate.append((end, level))

        current = [(0.0, -200e-6), (9 * T - 10e-12, -200e-6), (9 * T, -40e-6), (11 * T, -60e-6),
                   (11 * T + 10e-12, -200e-6), (end, -200e-6)]

        signals = [sorted(clock), sorted(out), sorted(gate), current]
        time = np.unique(np.concatenate([np.linspace(0, end, 5001), *[[t for t, _ in corners] for corners in signals]]))
        waves = [np.interp(time, *zip(*corners)) for corners in signals]
        waves = [supply * wave for wave in waves[:3]] + waves[3:]
        return time, dict(zip(gate_post.COLUMNS, waves))

    def figures(self):
        return gate_post.figures(*self.render(), self.supply)

    def write(self, path):
        time, waves = self.render()
        header = " time " + " ".join(gate_post.COLUMNS)
        np.savetxt(path, np.column_stack([time, *waves.values()]), fmt="% .10e", header=header, comments="")
        return path


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


# known answers

@pytest.mark.parametrize("supply", [1.71, 1.8, 1.89])
def test_figures_of_clean_bench(supply):
    found = Bench(supply=supply).figures()
    assert found["bursts"] == 32
    assert found["fewest_pulses"] == found["most_pulses"] == 3
    assert found["runts"] == 0
    assert found["period_ps"] == pytest.approx(1250, abs=1e-6)
    assert found["min_pulse_pct"] == pytest.approx(50, abs=1e-6)
    assert found["enable_margin_ps"] == pytest.approx(435, abs=1e-3)
    assert found["hold_margin_ps"] == pytest.approx(110, abs=1e-3)
    assert found["gate_power_uw"] == pytest.approx(50 * supply, rel=1e-9)


def test_pulse_widths_and_bursts():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 20, 21, 22, 23], float)
    volts = np.array([0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0], float)
    rises, falls = gate_post.pulses(time, volts, 0.5)
    assert rises == pytest.approx([0.5, 4.5, 20.5])
    assert falls == pytest.approx([2.5, 6.5, 22.5])
    bursts = gate_post.split_bursts(rises, falls, 5.0)
    assert [starts.tolist() for starts, _ in bursts] == [[0.5, 4.5], [20.5]]


def test_pulses_cut_by_the_record_are_dropped():
    time = np.arange(8.0)
    volts = np.array([1, 1, 0, 0, 1, 1, 0, 1], float)
    rises, falls = gate_post.pulses(time, volts, 0.5)
    assert rises == pytest.approx([3.5])
    assert falls == pytest.approx([5.5])
    rises, falls = gate_post.pulses(time[:3], volts[:3], 0.5)
    assert rises.size == falls.size == 0


@pytest.mark.parametrize("first, last", [(0.42, 0.36), (0.36, 0.42)])
def test_shortest_high_pulse_first_or_last(first, last):
    bench = Bench()
    bench.pulses[0][0][1] = bench.pulses[0][0][0] + first * T
    bench.pulses[-1][-1][1] = bench.pulses[-1][-1][0] + last * T
    found = bench.figures()
    assert found["min_pulse_pct"] == pytest.approx(36, abs=1e-6)
    assert found["shortest_high_ps"] == pytest.approx(0.36 * 1250, abs=1e-3)


@pytest.mark.parametrize("first, last", [(0.33, 0.30), (0.30, 0.33)])
def test_shortest_low_pulse_first_or_last(first, last):
    # moving a rise earlier shortens the low before it and stretches the high after it
    bench = Bench()
    bench.pulses[0][1][0] = bench.pulses[0][0][1] + first * T
    bench.pulses[-1][-1][0] = bench.pulses[-1][-2][1] + last * T
    found = bench.figures()
    assert found["min_pulse_pct"] == pytest.approx(30, abs=1e-6)
    assert found["shortest_low_ps"] == pytest.approx(0.30 * 1250, abs=1e-3)
    assert found["shortest_high_ps"] == pytest.approx(0.5 * 1250, abs=1e-3)


def test_single_pulse_burst():
    bench = Bench()
    rise = bench.pulses[5][0][0]
    bench.pulses[5] = [[rise, rise + 0.44 * T]]
    found = bench.figures()
    assert found["fewest_pulses"] == 1
    assert found["min_pulse_pct"] == pytest.approx(44, abs=1e-6)


def test_start_up_is_left_out():
    # a runt and a short pulse before the fourth period belong to the buffer's start-up
    bench = Bench()
    bench.bump(2 * T, 0.4)
    bench.pulses.insert(0, [[1 * T, 1.3 * T]])
    found = bench.figures()
    assert found["bursts"] == 32
    assert found["min_pulse_pct"] == pytest.approx(50, abs=1e-6)


# runts

@pytest.mark.parametrize("peak, base", [(0.4, 0.0), (0.25, 0.0), (0.6, 1.0), (0.75, 1.0)])
def test_runt_gives_zero(peak, base):
    bench = Bench()
    # between bursts for a bump up, inside the middle high pulse for a dip
    centre = 11.25 * T if base == 0 else (bench.pulses[3][1][0] + bench.pulses[3][1][1]) / 2
    bench.bump(centre, peak, base)
    found = bench.figures()
    assert found["runts"] == 1
    assert found["min_pulse_pct"] == 0


@pytest.mark.parametrize("peak, base", [(0.15, 0.0), (0.85, 1.0)])
def test_small_bump_is_no_runt(peak, base):
    bench = Bench()
    centre = 11.25 * T if base == 0 else (bench.pulses[3][1][0] + bench.pulses[3][1][1]) / 2
    bench.bump(centre, peak, base)
    found = bench.figures()
    assert found["runts"] == 0
    assert found["min_pulse_pct"] == pytest.approx(50, abs=1e-6)


def test_runt_counting():
    time = np.arange(9.0)
    volts = np.array([0, 0.3, 0, 0.7, 0, 0.3, 0.45, 0.1, 0.3])
    # the last excursion is still rising when the record ends, so it counts
    assert gate_post.runts(time, volts, 0.2, 0.5) == 3


# enable and hold margins

def test_late_enable_gives_negative_margin():
    bench = Bench()
    bench.transitions[7][2] = T / 2 + 61e-12
    found = bench.figures()
    assert found["enable_margin_ps"] == pytest.approx(-61, abs=1e-3)
    assert found["hold_margin_ps"] == pytest.approx(110, abs=1e-3)


def test_early_enable_gives_negative_hold():
    # the 10% point comes before the launching edge, the mid-rail crossing after it
    bench = Bench()
    bench.transitions[4][1:] = [-22e-12, 150e-12]
    found = bench.figures()
    assert found["hold_margin_ps"] == pytest.approx(-22, abs=1e-3)
    assert found["enable_margin_ps"] == pytest.approx(435, abs=1e-3)


@pytest.mark.parametrize("first, last", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_worst_enable_margin_first_or_last(first, last):
    bench = Bench()
    bench.transitions[0][2] = T / 2 - first
    bench.transitions[-1][2] = T / 2 - last
    assert bench.figures()["enable_margin_ps"] == pytest.approx(200, abs=1e-3)


@pytest.mark.parametrize("first, last", [(60e-12, 45e-12), (45e-12, 60e-12)])
def test_worst_hold_margin_first_or_last(first, last):
    bench = Bench()
    bench.transitions[0][1] = first
    bench.transitions[-1][1] = last
    assert bench.figures()["hold_margin_ps"] == pytest.approx(45, abs=1e-3)


# command line

def test_script_prints_the_four_figures(tmp_path):
    done = run_script(Bench().write(tmp_path / "gate.txt"), 1.8)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert list(found) == ["min_pulse_pct", "enable_margin_ps", "hold_margin_ps", "gate_power_uw"]
    assert found["min_pulse_pct"] == pytest.approx(50, abs=1e-3)
    assert found["enable_margin_ps"] == pytest.approx(435, abs=1e-2)
    assert found["hold_margin_ps"] == pytest.approx(110, abs=1e-2)
    assert found["gate_power_uw"] == pytest.approx(90, abs=1e-3)


def test_script_reads_the_signoff_environment(tmp_path, monkeypatch, capsys):
    Bench(supply=1.71).write(tmp_path / "gate.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert gate_post.main([]) == 0
    assert printed(capsys.readouterr().out)["gate_power_uw"] == pytest.approx(85.5, abs=1e-3)


def check_failure(done):
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not printed(done.stdout)


@pytest.mark.parametrize("case", ["gate_garbled.txt", "gate_truncated.txt", "gate_swapped.txt", "gate_nan.txt",
                                  "gate_no_header.txt", "gate_short.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    check_failure(run_script(CASES / case, 1.8))


def test_swapped_columns_fail(tmp_path):
    path = Bench().write(tmp_path / "gate.txt")
    lines = path.read_text().split("\n")
    lines[0] = lines[0].replace("v(clk) v(clk_out)", "v(clk_out) v(clk)")
    path.write_text("\n".join(lines))
    check_failure(run_script(path, 1.8))


def test_nan_sample_fails(tmp_path):
    path = Bench().write(tmp_path / "gate.txt")
    lines = path.read_text().split("\n")
    words = lines[2000].split()
    lines[2000] = " ".join([*words[:2], "nan", *words[3:]])
    path.write_text("\n".join(lines))
    check_failure(run_script(path, 1.8))


@pytest.mark.parametrize("bursts", [31, 33])
def test_wrong_burst_count_fails(tmp_path, bursts):
    done = run_script(Bench(bursts=bursts).write(tmp_path / "gate.txt"), 1.8)
    check_failure(done)
    assert "bursts" in done.stderr


def test_missing_enable_transition_fails():
    bench = Bench()
    del bench.transitions[-1]
    with pytest.raises(MeasureError, match="transitions"):
        bench.figures()


@pytest.mark.parametrize("supply", [None, "", "1.8V", "0"])
def test_bad_supply_fails(tmp_path, supply):
    path = Bench().write(tmp_path / "gate.txt")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    check_failure(run_script(path, *([] if supply is None else [supply]), environment=environment))
