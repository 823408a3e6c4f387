import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import compare  # noqa: E402

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ


def edges(errors, start=100e-9):
    reference = start + PERIOD * np.arange(len(errors))
    return reference, reference + np.asarray(errors)


def test_errors_by_edge_are_feedback_minus_reference():
    reference, feedback = edges([1e-9, 600e-12, -200e-12, 30e-12])
    indices, errors = compare.errors_by_edge(reference, feedback, REFERENCE_HZ)
    assert list(indices) == [0, 1, 2, 3]
    assert errors == pytest.approx([1e-9, 600e-12, -200e-12, 30e-12], abs=1e-15)


def test_a_reference_edge_without_a_feedback_edge_is_skipped():
    reference, feedback = edges([1e-9, 600e-12, -200e-12, 30e-12])
    feedback = np.delete(feedback, 1)
    indices, errors = compare.errors_by_edge(reference, feedback, REFERENCE_HZ)
    assert list(indices) == [0, 2, 3]


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_is_the_worst_edge_in_either_order(order):
    run = np.array([1e-9, 500e-12, 100e-12, 0.0])[::order]
    model = np.array([1e-9, 400e-12, 150e-12, 0.0])[::order]
    assert compare.step_error_pct(np.arange(4), run, model, 1e-9) == pytest.approx(10.0)


def test_step_error_needs_the_model_to_cover_the_run():
    with pytest.raises(compare.CompareError):
        compare.step_error_pct(np.array([0, 5]), np.zeros(2), np.zeros(3), 1e-9)


@pytest.mark.parametrize("reference, feedback", [
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 30e-9]), np.array([0.0])),
    (np.array([0.0, PERIOD, 3 * PERIOD]), np.array([0.0, PERIOD])),
    (np.array([0.0, PERIOD]), np.array([PERIOD, 0.0])),
    (np.array([0.0, np.nan]), np.array([0.0])),
])
def test_garbled_edges_fail(reference, feedback):
    with pytest.raises(compare.CompareError):
        compare.errors_by_edge(reference, feedback, REFERENCE_HZ)
