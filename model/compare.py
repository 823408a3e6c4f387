"""Phase-step response of the settling run on transistors against the model's."""

import numpy as np


class CompareError(ValueError):
    pass


def errors_by_edge(reference_edges, feedback_edges, reference_hz):
    """Index of each reference edge from the first, and the nearest feedback edge minus it, for every reference
    edge that has a feedback edge within half a period."""
    reference = np.asarray(reference_edges, float)
    feedback = np.asarray(feedback_edges, float)
    if reference.size < 2 or feedback.size < 1 or not np.all(np.isfinite(reference)) or not np.all(np.isfinite(feedback)):
        raise CompareError("the run gave fewer than two reference edges or no feedback edge")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise CompareError("the run's edges are not in time order")
    period = 1 / reference_hz
    spacing = np.diff(reference)
    if np.any(np.abs(spacing / period - 1) > 0.01):
        raise CompareError(f"the reference edges are {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns apart, "
                           f"not {period * 1e9:.3f} ns")
    indices, errors = [], []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            indices.append(int(round((edge - reference[0]) / period)))
            errors.append(nearest - edge)
    if not errors:
        raise CompareError("no feedback edge lies within half a period of a reference edge")
    indices = np.array(indices)
    return indices - indices[0], np.array(errors)


def step_error_pct(indices, run_errors, model_errors, step_s):
    """Largest difference of the run's and the model's phase error at the same reference edge, as a share of the
    step. model_errors[k] is the model's error k reference edges after the first."""
    indices = np.asarray(indices, int)
    model_errors = np.asarray(model_errors, float)
    if indices.size == 0 or indices.max() >= model_errors.size:
        raise CompareError(f"the model gives {model_errors.size} edges, the run reaches edge {indices.max(initial=-1)}")
    difference = np.abs(np.asarray(run_errors, float) - model_errors[indices])
    return 100 * float(np.max(difference)) / step_s
