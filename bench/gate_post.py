"""Shortest clk_out pulse, enable and hold margins and gate power from the waveforms that bench/gate.sp writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, period, read_wrdata  # noqa: E402

# stimulus of bench/gate.sp
PERIOD = 1.25e-9
START = 4 * PERIOD
POWER_WINDOW = (9 * PERIOD, 11 * PERIOD)
BURSTS = 32
COLUMNS = ("v(clk)", "v(clk_out)", "v(xdut.gate)", "i(vgatesupply)")


def read_waveforms(path):
    """Time and a dictionary of the deck's vectors, checked against the wrdata header."""
    time, columns = read_wrdata(path)
    with open(path) as file:
        header = file.readline().split()
    if header != ["time", *COLUMNS]:
        raise MeasureError(f"{path}: header {' '.join(header)[:80]!r}, expected time {' '.join(COLUMNS)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(columns))):
        raise MeasureError(f"{path}: holds a value that is not a finite number")
    return time, {name: columns[:, index] for index, name in enumerate(COLUMNS)}


def pulses(time, signal, level):
    """Rising and falling crossings paired into whole high pulses.

    A fall before the first rise or a rise after the last fall belongs to a pulse cut by the ends of the record,
    so it is dropped.
    """
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if rises.size and falls.size:
        falls = falls[falls > rises[0]]
        rises = rises[rises < falls[-1]] if falls.size else rises[:0]
    else:
        rises, falls = rises[:0], falls[:0]
    if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError(f"crossings of {level:.4g} do not alternate")
    return rises, falls


def split_bursts(rises, falls, gap):
    """Pulses as a list of (rises, falls) bursts, a new burst starting after a low time longer than gap."""
    starts = np.concatenate([[0], np.nonzero(rises[1:] - falls[:-1] > gap)[0] + 1, [rises.size]]).astype(int)
    return [(rises[begin:end], falls[begin:end]) for begin, end in zip(starts[:-1], starts[1:]) if end > begin]


def runts(time, signal, start, target):
    """Number of rising excursions through start that turn back below it before reaching target."""
    ups = crossings(time, signal, start, rising=True)
    downs = crossings(time, signal, start, rising=False)
    reached = crossings(time, signal, target, rising=True)
    count = 0
    for up in ups:
        later = downs[downs > up]
        back = later[0] if later.size else np.inf
        if not np.any((reached > up) & (reached < back)):
            count += 1
    return count


def _last_before(edges, moment, what):
    earlier = edges[edges < moment]
    if not earlier.size:
        raise MeasureError(f"no {what} before {moment:.4g} s")
    return earlier[-1]


def _first_after(edges, moment, what):
    later = edges[edges > moment]
    if not later.size:
        raise MeasureError(f"no {what} after {moment:.4g} s")
    return later[0]


def latch_margins(time, clock, gate, supply):
    """Enable and hold margins, in seconds, of every mid-rail transition of the retimed enable.

    The launching clock edge is the last rise of clk before the transition, and the clock-gate latch opens at the
    next fall. The enable margin runs from the 90% point of the transition (10% when falling) to that fall, and
    the hold margin from the launching rise to the 10% point (90% when falling).
    """
    clock_rises = crossings(time, clock, supply / 2, rising=True)
    clock_falls = crossings(time, clock, supply / 2, rising=False)
    transitions, margins, holds = [], [], []
    for rising, begin, end in ((True, 0.1, 0.9), (False, 0.9, 0.1)):
        begins = crossings(time, gate, begin * supply, rising)
        ends = crossings(time, gate, end * supply, rising)
        for middle in crossings(time, gate, supply / 2, rising):
            launch = _last_before(clock_rises, middle, "rising clock edge")
            opens = _first_after(clock_falls, launch, "falling clock edge")
            starts = _last_before(begins, middle, f"{begin:.0%} crossing of the enable")
            settles = _first_after(ends, middle, f"{end:.0%} crossing of the enable")
            transitions.append(middle)
            margins.append(opens - settles)
            holds.append(starts - launch)
    order = np.argsort(transitions)
    return np.array(margins)[order], np.array(holds)[order]


def average(time, signal, start, end):
    """Mean of a sampled signal over a window, with the ends interpolated."""
    if time[0] > start or time[-1] < end:
        raise MeasureError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {end:.4g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, signal), points) / (end - start))


def figures(time, waves, supply, bursts=BURSTS):
    """The bench's figures and the counts behind them."""
    power = -1e6 * supply * average(time, waves["i(vgatesupply)"], *POWER_WINDOW)

    # start-up of the buffer and divider is left out
    late = time >= START
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"the record ends before {START:.4g} s")
    time = time[late]
    clock, out, gate = (waves[name][late] for name in COLUMNS[:3])

    tper = period(crossings(time, clock, supply / 2, rising=True))
    rises, falls = pulses(time, out, supply / 2)
    found = split_bursts(rises, falls, 2 * tper)
    if len(found) != bursts:
        raise MeasureError(f"clk_out gave {len(found)} bursts, the deck makes {bursts}")
    highs = np.concatenate([ends - starts for starts, ends in found])
    lows = np.concatenate([starts[1:] - ends[:-1] for starts, ends in found])
    shortest = min(highs.min(), lows.min()) if lows.size else highs.min()

    # a runt that turns back before mid-rail has no width there, so it counts as zero
    runt_count = runts(time, out, 0.2 * supply, 0.5 * supply) + runts(time, -out, -0.8 * supply, -0.5 * supply)

    margins, holds = latch_margins(time, clock, gate, supply)
    if margins.size != 2 * bursts:
        raise MeasureError(f"the retimed enable made {margins.size} transitions, the deck makes {2 * bursts}")

    return {
        "min_pulse_pct": 0.0 if runt_count else 100 * shortest / tper,
        "enable_margin_ps": 1e12 * margins.min(),
        "hold_margin_ps": 1e12 * holds.min(),
        "gate_power_uw": power,
        "period_ps": 1e12 * tper,
        "bursts": len(found),
        "fewest_pulses": min(starts.size for starts, _ in found),
        "most_pulses": max(starts.size for starts, _ in found),
        "shortest_high_ps": 1e12 * highs.min(),
        "shortest_low_ps": 1e12 * lows.min() if lows.size else np.nan,
        "runts": runt_count,
        "transitions": margins.size,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="?", help="wrdata file, by default $SIGNOFF_DIR/gate.txt")
    parser.add_argument("vdd", nargs="?", help="supply in volts, by default $SIGNOFF_VDD")
    arguments = parser.parse_args(argv)
    try:
        if arguments.waveforms:
            path = Path(arguments.waveforms)
        elif "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / "gate.txt"
        else:
            raise MeasureError("no waveform file given and no SIGNOFF_DIR")
        text = arguments.vdd or os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise MeasureError("no vdd given and no SIGNOFF_VDD")
        try:
            supply = float(text)
        except ValueError:
            raise MeasureError(f"vdd {text!r} is not a number") from None
        if not 0 < supply < 10:
            raise MeasureError(f"vdd {supply} V is out of range")
        found = figures(*read_waveforms(path), supply)
    except (MeasureError, OSError) as error:
        print(f"gate_post: {error}", file=sys.stderr)
        return 1

    print(f"clock period {found['period_ps']:.2f} ps")
    print(f"clk_out bursts {found['bursts']} with {found['fewest_pulses']} to {found['most_pulses']} pulses")
    print(f"shortest high {found['shortest_high_ps']:.2f} ps, shortest low {found['shortest_low_ps']:.2f} ps")
    print(f"runts {found['runts']}, enable transitions {found['transitions']}")
    for name in ("min_pulse_pct", "enable_margin_ps", "hold_margin_ps", "gate_power_uw"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
