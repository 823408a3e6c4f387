"""Edge-based measurements on ngspice waveforms."""

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def run_environment():
    """Run folder and supply voltage that signoff gives a deck's post script."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    if not 0 < supply < 10:
        raise MeasureError(f"SIGNOFF_VDD {supply} V is out of range")
    return Path(os.environ["SIGNOFF_DIR"]), supply


def read_wrdata(path):
    """Time and signal columns of a wrdata file, with or without wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if rows or number > 1:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 2 or len({len(row) for row in rows}) != 1 or len(rows[0]) < 2:
        raise MeasureError(f"{path}: needs at least two rows of equal length with time and a signal")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")

    # without wr_singlescale every vector comes with its own copy of the scale
    pairs = table.shape[1] % 2 == 0 and table.shape[1] > 2 and all(
        np.array_equal(table[:, 0], table[:, column]) for column in range(2, table.shape[1], 2))
    time = table[:, 0]
    columns = table[:, 1::2] if pairs else table[:, 1:]
    # ngspice repeats a time point at some breakpoints, so only a step back is an error
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes back")
    return time, columns


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, interpolated linearly."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need the same length, at least two points")
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def duty_pct(time, signal, level):
    """Mean share of each whole cycle, rising edge to rising edge, that the signal spends above the level."""
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    if rises.size >= 2:
        lengths = np.diff(rises)
        if np.any(np.abs(lengths - np.median(lengths)) > 0.25 * np.median(lengths)):
            raise MeasureError("cycles differ in length by over 25%, so an edge is missing or a glitch was counted")
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        duties.append((inside[0] - start) / (end - start))
    if not duties:
        raise MeasureError("no whole cycle in the waveform")
    return 100 * float(np.mean(duties))


def period(edges):
    """Mean spacing of a train of edges."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("a period needs at least two edges")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def skew_ps(edge_lists):
    """Largest spread, in ps, of one cycle's rising edge across signals, matched to the first signal's edges."""
    if len(edge_lists) < 2:
        raise MeasureError("skew needs at least two signals")
    lists = [np.asarray(edges, float) for edges in edge_lists]
    if any(edges.size < 2 for edges in lists):
        raise MeasureError("every signal needs at least two edges")
    half = period(lists[0]) / 2
    worst = None
    for edge in lists[0]:
        matched = [edge]
        for other in lists[1:]:
            nearest = other[np.argmin(np.abs(other - edge))]
            if abs(nearest - edge) >= half:
                break
            matched.append(nearest)
        else:
            spread = max(matched) - min(matched)
            worst = spread if worst is None else max(worst, spread)
    if worst is None:
        raise MeasureError("no cycle has an edge on every signal")
    return 1e12 * worst


def edge_skews_ps(time, signals, level, after=-math.inf, fewest=2):
    """Skew across the signals (columns) of their rising and of their falling edges after a time, in ps, each signal
    holding at least the fewest edges of each kind."""
    signals = np.asarray(signals, float)
    if signals.ndim != 2:
        raise MeasureError("edge skew needs a table of signals, one a column")
    skews = []
    for rising in (True, False):
        edges = [crossings(time, signal, level, rising) for signal in signals.T]
        edges = [edge[edge > after] for edge in edges]
        count = min(edge.size for edge in edges)
        if count < fewest:
            kind = "rising" if rising else "falling"
            raise MeasureError(f"a signal has {count} {kind} edges, at least {fewest} are needed")
        skews.append(skew_ps(edges))
    return tuple(skews)


def phase_errors_ps(reference, feedback):
    """Feedback edge minus the nearest reference edge, in ps, for each reference edge that has a feedback edge within half a period."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase error needs two reference edges and a feedback edge")
    half = period(reference) / 2
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < half:
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies near a reference edge")
    return 1e12 * np.array(errors)


def spur_dbc(edges, reference_hz):
    """Level of the phase-modulation sideband at the reference frequency, from a clock's rising edges.

    The edges must span a whole number of reference cycles. A line through them removes the mean frequency, and the
    sideband of a small sinusoidal phase modulation of amplitude a lies at 20 log10(a / 2) below the carrier.
    """
    edges = np.asarray(edges, float)
    if edges.size < 8:
        raise MeasureError("spur needs at least eight edges")
    count = np.arange(edges.size)
    slope, offset = np.polyfit(count, edges, 1)
    phase = 2 * math.pi * (edges - (offset + slope * count)) / slope
    span = edges[-1] - edges[0]
    cycles = span * reference_hz
    if abs(cycles - round(cycles)) > 0.05 * max(1, round(cycles)) or round(cycles) < 1:
        raise MeasureError(f"the edges span {cycles:.3f} reference cycles, not a whole number")
    # trapezoidal weights on the edge times, which are not quite evenly spaced
    weights = np.gradient(edges)
    tone = np.sum(weights * phase * np.exp(-2j * math.pi * reference_hz * edges)) / np.sum(weights)
    amplitude = 2 * abs(tone)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / 2)


def read_raw(path):
    """Names and a (points, variables) array of a real binary or ascii ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    names, count, points, at = [], None, None, 0
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise MeasureError(f"{path}: the header never ends")
        line = data[at:end].decode("ascii", "replace")
        at = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasureError(f"{path}: variables come before their count")
            for _ in range(count):
                end = data.find(b"\n", at)
                words = data[at:end].decode("ascii", "replace").split()
                at = end + 1
                if len(words) < 3:
                    raise MeasureError(f"{path}: bad variable line {words}")
                names.append(words[1])
        elif line.startswith(("Binary:", "Values:")):
            break
    if not names or points is None:
        raise MeasureError(f"{path}: no variables or no point count")
    if line.startswith("Binary:"):
        values = np.frombuffer(data, dtype="<f8", count=len(names) * points, offset=at) if len(data) - at >= 8 * len(names) * points else None
    else:
        try:
            numbers = [float(word) for word in data[at:].decode("ascii").split()]
        except ValueError:
            raise MeasureError(f"{path}: the values are not numbers") from None
        # each point is its index followed by its values
        values = np.array(numbers).reshape(points, len(names) + 1)[:, 1:] if len(numbers) == points * (len(names) + 1) else None
    if values is None:
        raise MeasureError(f"{path}: holds fewer values than {points} points of {len(names)} variables")
    return names, np.asarray(values).reshape(points, len(names))


def paired_errors_ps(reference, feedback):
    """Feedback edge minus reference edge, in ps, for every reference edge, each paired with its nearest feedback edge.

    Every reference edge must have a feedback edge within half a reference period, and no feedback edge may serve two
    reference edges, so a missing, extra or slipped edge fails here instead of being skipped.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("pairing needs two reference edges and a feedback edge")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge times must rise")
    half = period(reference) / 2
    nearest = np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)
    errors = feedback[nearest] - reference
    lonely = np.nonzero(np.abs(errors) >= half)[0]
    if lonely.size:
        raise MeasureError(f"reference edge at {reference[lonely[0]]:.6g} s has no feedback edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("one feedback edge lies nearest to two reference edges")
    return 1e12 * errors


def feedback_counts(feedback, clock):
    """Clock edges in each feedback period, from one feedback edge up to the next."""
    feedback, clock = np.asarray(feedback, float), np.asarray(clock, float)
    if feedback.size < 2:
        raise MeasureError("a feedback period needs two feedback edges")
    if np.any(np.diff(feedback) <= 0) or np.any(np.diff(clock) <= 0):
        raise MeasureError("edge times must rise")
    if clock.size == 0 or clock[0] > feedback[0] or clock[-1] < feedback[-1]:
        raise MeasureError("the clock edges do not cover the feedback periods")
    return np.diff(np.searchsorted(clock, feedback))


def count_errors(reference, feedback, clock, divide):
    """Reference cycles whose feedback period holds other than divide clock cycles.

    Each reference edge is paired with its nearest feedback edge. A reference cycle is counted when either of its edges
    has no feedback edge within half a period, when both share one, or when the feedback period between the two holds
    other than divide clock edges.
    """
    reference, feedback, clock = (np.asarray(edges, float) for edges in (reference, feedback, clock))
    if reference.size < 2 or feedback.size < 2:
        raise MeasureError("counting needs two reference and two feedback edges")
    if divide < 1:
        raise MeasureError(f"divide ratio {divide} is not positive")
    half = period(reference) / 2
    nearest = np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)
    paired = np.abs(feedback[nearest] - reference) < half
    errors = 0
    for index in range(reference.size - 1):
        first, second = nearest[index], nearest[index + 1]
        if not (paired[index] and paired[index + 1]) or first == second:
            errors += 1
        elif feedback_counts(feedback[[first, second]], clock)[0] != divide:
            errors += 1
    return errors


def net_charge(time, current, start, stop):
    """Charge in coulombs that a current delivers from start to stop, by the trapezoidal rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current need the same length, at least two points")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the current holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the span {start:.6g} to {stop:.6g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(span, time, current)
    return float(np.trapezoid(values, span))


def correction_sign(charge, start_error, threshold):
    """1 when the net charge into vctrl works against the starting phase error, -1 when with it, 0 when below threshold.

    The start error is feedback minus reference. A late feedback edge needs a faster ring, which a positive charge into
    vctrl gives.
    """
    if threshold <= 0:
        raise MeasureError("the charge threshold must be positive")
    if start_error == 0:
        raise MeasureError("a correction needs a starting phase error")
    if abs(charge) < threshold:
        return 0
    return 1 if (charge > 0) == (start_error > 0) else -1


def settled(errors, span, cycles=10):
    """True when the last cycles of a phase-error sequence lie within span of each other."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasureError(f"settling needs {cycles} errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not a number")
    last = errors[-cycles:]
    return bool(np.ptp(last) <= span)
