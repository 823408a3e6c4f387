"""Far-tap duty and tap skew from the waveforms that bench/taps.sp writes at the settled trim code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, duty_pct, edge_skews_ps, read_wrdata, run_environment  # noqa: E402

TAPS = 16
# v(tap0) to v(tap15), then v(far)
SIGNALS = TAPS + 1
FEWEST_CYCLES = 3

# wake.txt: v(line_en), then the gates of the 16 tap receivers, the far receiver and the replica receiver
GATES = TAPS + 2
LINE_GATES = TAPS + 1
PERIOD = 1.25e-9
WAKE_TOLERANCE = 0.010
# The windows are 80 ns because the replica's gate wanders by about 2 mV from one 16-cycle window to the next when its
# edge nearly meets the far edge, as the arbiter's changing decision loads the replica receiver's output.
WINDOW_CYCLES = 64
# The line's receivers follow one slow tail of the coil return, whose ratio from one window to the next is 0.6 at tt
# and 0.76 at slow. A ratio above this one leaves too long a tail to extrapolate.
LARGEST_RATIO = 0.9
# steps whose rms over the line receivers is under this are noise, not a tail
LEAST_STEP = 1e-6
# the deck checks its fit every half window, and the fit half a window earlier must give the same wake-up time
FIT_SHIFT = WINDOW_CYCLES // 2
WAKE_AGREEMENT_CYCLES = 2


def figures(time, columns, supply):
    """Duty of tap 15 in percent, and the worst skew across the 16 taps in ps, rising and falling edges apart."""
    if columns.ndim != 2 or columns.shape[1] != SIGNALS:
        raise MeasureError(f"taps.txt holds {columns.shape[1] if columns.ndim == 2 else 0} signals, expected {SIGNALS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(columns))):
        raise MeasureError("taps.txt holds a value that is not a finite number")

    # the deck stores only the settled window, so every cycle in the file counts
    level = supply / 2
    rising, falling = edge_skews_ps(time, columns[:, :TAPS], level, fewest=FEWEST_CYCLES + 1)
    return {"duty_far_pct": duty_pct(time, columns[:, TAPS - 1], level), "skew_ps": max(rising, falling),
            "skew_rising_ps": rising, "skew_falling_ps": falling}


def cycle_means(time, signals, start, period):
    """Mean of each signal over every whole cycle from start, as rows of cycles."""
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("wake.txt holds no whole cycle after line_en rises")
    # a uniform grid of 50 points a cycle, so that unevenly spaced time steps weigh by their length
    grid = start + np.arange(count * 50 + 1) * period / 50
    values = np.column_stack([np.interp(grid, time, signal) for signal in signals.T])
    pieces = (values[:-1] + values[1:]) / 2
    return pieces.reshape(count, 50, -1).mean(axis=1)


def settled_levels(means):
    """Settled mean of every gate, from the last three windows and the line's common tail."""
    if means.shape[0] < 3 * WINDOW_CYCLES:
        raise MeasureError(f"wake.txt holds {means.shape[0]} cycles after line_en rises, "
                           f"at least {3 * WINDOW_CYCLES} are needed")
    windows = means[-3 * WINDOW_CYCLES:].reshape(3, WINDOW_CYCLES, -1).mean(axis=1)
    first, second = np.diff(windows, axis=0)

    # one ratio for the tail, fitted over the line's receivers
    power = np.mean(first[:LINE_GATES] ** 2)
    ratio = np.mean(first[:LINE_GATES] * second[:LINE_GATES]) / power if power > LEAST_STEP ** 2 else 0.0
    ratio = max(ratio, 0.0)
    if ratio >= LARGEST_RATIO:
        raise MeasureError(f"the gates' window means shrink by a ratio of {ratio:.3f} a window, so the run ends "
                           "before the tail can be extrapolated")
    return windows[-1] + second * ratio / (1 - ratio)


def last_outside(means, settled):
    """Number of cycles from line_en rising to the end of the last one in which a gate lies outside the tolerance."""
    outside = np.nonzero(np.any(np.abs(means - settled) > WAKE_TOLERANCE, axis=1))[0]
    if outside.size == 0 or outside[0] != 0:
        raise MeasureError("the gates start within the tolerance of their running bias, so the run did not "
                           "start from the line-off point")
    return outside[-1] + 1


def wake_ns(time, columns, supply):
    """Time from line_en rising until every gate's cycle mean stays within the tolerance of its settled mean, in ns."""
    if columns.ndim != 2 or columns.shape[1] != GATES + 1:
        raise MeasureError(f"wake.txt holds {columns.shape[1] if columns.ndim == 2 else 0} signals, "
                           f"expected line_en and {GATES} gates")
    rises = crossings(time, columns[:, 0], supply / 2, rising=True)
    if rises.size != 1:
        raise MeasureError(f"line_en rises {rises.size} times in wake.txt, expected once")
    if np.any(columns[time < rises[0], 0] > supply / 2):
        raise MeasureError("line_en is high before it rises, so the run did not start with the line off")
    means = cycle_means(time, columns[:, 1:], rises[0], PERIOD)
    if means.shape[0] < 3 * WINDOW_CYCLES + FIT_SHIFT:
        raise MeasureError(f"wake.txt holds {means.shape[0]} cycles after line_en rises, "
                           f"at least {3 * WINDOW_CYCLES + FIT_SHIFT} are needed")

    cycles = last_outside(means, settled_levels(means))
    earlier = last_outside(means, settled_levels(means[:-FIT_SHIFT]))
    if abs(cycles - earlier) > WAKE_AGREEMENT_CYCLES:
        raise MeasureError(f"the fit half a window earlier gives {1e9 * earlier * PERIOD:.1f} ns against "
                           f"{1e9 * cycles * PERIOD:.1f} ns, so the tail is not yet a single exponential")
    if cycles > means.shape[0] - 2 * WINDOW_CYCLES:
        raise MeasureError("a gate lies outside the tolerance within the last two windows")
    return 1e9 * cycles * PERIOD


def run_kind(folder):
    path = folder / "run_kind.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the run kind is unknown")
    kind = path.read_text().strip()
    if kind not in ("nominal", "sample"):
        raise MeasureError(f"{path}: reads {kind[:40]!r}, neither nominal nor sample")
    return kind


def main():
    try:
        folder, supply = run_environment()
        found = figures(*read_wrdata(folder / "taps.txt"), supply)
        if run_kind(folder) == "nominal":
            found["receiver_wake_ns"] = wake_ns(*read_wrdata(folder / "wake.txt"), supply)
    except (MeasureError, OSError) as error:
        print(f"taps_post: {error}", file=sys.stderr)
        return 1

    print(f"duty_far_pct = {found['duty_far_pct']:.3f}")
    for name in ("skew_ps", "skew_rising_ps", "skew_falling_ps"):
        print(f"{name} = {found[name]:.3f}")
    if "receiver_wake_ns" in found:
        print(f"receiver_wake_ns = {found['receiver_wake_ns']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
