import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import closed_loop  # noqa: E402
import harness  # noqa: E402
import plant  # noqa: E402
from closed_loop import (ACQUIRE, BAND_SEARCH, FAILED, HOLDOVER, PERIOD_PS, READY, RESET, SETTLE, TRIM,  # noqa: E402
                         LineError, LineRule, ReferenceJitter, Sample)

CASES = Path(__file__).resolve().parent / "cases"
TT = plant.load_figures(CASES / "plant_tt.toml")


def plant_first_edge(figures, conductance_scale=1.0):
    loop = plant.Plant(figures, vctrl_v=0.0)
    loop.preset_g *= conductance_scale
    loop._bases = {}
    while loop.time < 2e-6:
        rises = [time for time, level in loop.advance(loop.time + 1e-9) if level]
        if rises:
            return rises[0]
    return None


def test_first_edge_from_the_closed_form_matches_the_plant():
    ring_start, first = closed_loop.first_edge_under_preset(TT, 0.0)
    assert 0 < ring_start < first < 100e-9
    assert plant_first_edge(TT) == pytest.approx(first, abs=0.2e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_first_edge_catches_a_preset_off_by_two(scale):
    _, first = closed_loop.first_edge_under_preset(TT, 0.0)
    assert abs(plant_first_edge(TT, scale) - first) > 1e-9


def test_first_edge_slower_band_comes_later():
    _, band4 = closed_loop.first_edge_under_preset(TT, 0.0)
    _, band0 = closed_loop.first_edge_under_preset(TT, 0.0, band=0)
    assert band0 > band4


def loop_with(states=(), rises=()):
    loop = closed_loop.ClosedLoop(None, TT)
    loop.history = [Sample(index * PERIOD_PS, state, 4, 16, 0, 0, 0, 0, 0) for index, state in enumerate(states)]
    loop.reference_rises = list(rises)
    return loop


def test_path_collapses_repeats_and_keeps_order():
    loop = loop_with([READY, READY, SETTLE, SETTLE, TRIM, READY, READY])
    assert loop.path_since(0) == [READY, SETTLE, TRIM, READY]
    assert loop.path_since(3 * PERIOD_PS) == [SETTLE, TRIM, READY]


@pytest.mark.parametrize("missing", [[3], [5], [1, 2]])
def test_missing_edges_counts_each_gap(missing):
    rises, time = [], 0
    for gap in [0, 0, *missing, 0]:
        time += (gap + 1) * PERIOD_PS
        rises.append(time)
    assert loop_with(rises=rises).missing_edges(0) == missing


def test_no_gap_gives_no_missing_edges():
    assert loop_with(rises=[index * PERIOD_PS for index in range(10)]).missing_edges(0) == []


def run_line(samples):
    # (state, line, reference edge before the sample) from reset on
    rule = LineRule()
    for index, (state, line, edge) in enumerate(samples):
        rule.check(index * PERIOD_PS, state, line, edge)


def lagged(states, lines):
    # the line follows the state by one reference edge
    return [(state, line, True) for state, line in zip(states, lines)]


def test_line_follows_the_state_a_cycle_late():
    states = [RESET, SETTLE, BAND_SEARCH, ACQUIRE, TRIM, TRIM, READY, HOLDOVER, ACQUIRE, TRIM, READY, SETTLE,
              BAND_SEARCH, ACQUIRE, FAILED, FAILED]
    lines = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    run_line(lagged(states, lines))


@pytest.mark.parametrize("states, lines", [
    # on in the first trim at once, not a cycle later
    ([RESET, SETTLE, ACQUIRE, TRIM, TRIM], [0, 0, 0, 1, 1]),
    # still on a cycle after settle
    ([TRIM, READY, SETTLE, SETTLE, BAND_SEARCH], [0, 1, 1, 1, 1]),
    # off in the acquire after holdover
    ([TRIM, READY, HOLDOVER, ACQUIRE, ACQUIRE], [0, 1, 1, 1, 0]),
    # on in an acquire after band search
    ([SETTLE, BAND_SEARCH, ACQUIRE, ACQUIRE], [0, 0, 0, 1]),
    # on in failed
    ([TRIM, READY, FAILED, FAILED], [0, 1, 1, 1]),
])
def test_line_out_of_its_rule_fails(states, lines):
    with pytest.raises(LineError):
        run_line(lagged(states, lines))


def test_line_without_a_reference_edge_stays():
    # the reference stops just after trim began, so the line cannot have moved
    run_line([(SETTLE, 0, True), (ACQUIRE, 0, True), (TRIM, 0, True), (TRIM, 0, False), (TRIM, 0, False),
              (TRIM, 1, True)])
    with pytest.raises(LineError):
        run_line([(SETTLE, 0, True), (ACQUIRE, 0, True), (TRIM, 0, True), (TRIM, 1, False)])


def test_jitter_has_its_rms_and_repeats_with_its_seed():
    first = ReferenceJitter(300e-12, 5)
    offsets = [first.draw() for _ in range(20_000)]
    rms = (sum(offset * offset for offset in offsets) / len(offsets)) ** 0.5
    assert rms == pytest.approx(300, rel=0.03)
    assert abs(sum(offsets) / len(offsets)) < 10
    assert max(abs(offset) for offset in offsets) <= 1500
    second = ReferenceJitter(300e-12, 5)
    assert [second.draw() for _ in range(100)] == offsets[:100]
    assert [ReferenceJitter(300e-12, 6).draw() for _ in range(100)] != offsets[:100]


def test_no_jitter_gives_the_grid():
    jitter = ReferenceJitter(0.0, None)
    assert {jitter.draw() for _ in range(10)} == {0}


@pytest.mark.parametrize("rms_s, seed", [(300e-12, None), (-1e-12, 3), (500e-12, 3)])
def test_jitter_without_a_seed_or_past_the_tick_fails(rms_s, seed):
    with pytest.raises(ValueError):
        ReferenceJitter(rms_s, seed)


def test_reset_test_counts_its_unknown_outputs():
    for name, expected in (("reset_test_clean.log", 0), ("reset_test_unknown.log", 1)):
        path = CASES / name
        assert harness.reset_unknowns(path.read_text(), path) == expected


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 0\n", ""),
    ("checks = 17476\n", ""),
    ("checks = 17476", "checks = 0"),
    ("unknown_outputs = 0", "unknown_outputs = none"),
    ("unknown_outputs = 0\n", "unknown_outputs = 0\nunknown_outputs = 0\n"),
])
def test_garbled_reset_test_fails(old, new):
    text = (CASES / "reset_test_clean.log").read_text()
    assert old in text
    with pytest.raises(harness.BenchError):
        harness.reset_unknowns(text.replace(old, new), "reset_test.log")
