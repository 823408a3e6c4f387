import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import closed_loop  # noqa: E402
import plant  # noqa: E402
from closed_loop import PERIOD_PS, READY, SETTLE, TRIM, Sample  # noqa: E402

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
    loop.history = [Sample(index * PERIOD_PS, state, 4, 16, 0, 0, 0, 0) for index, state in enumerate(states)]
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
