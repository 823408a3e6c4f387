"""Resonance of the line at code 16 from the taps bench's nominal run with its clock moved to either side of it.

Reruns the nominal deck of a taps bench run (signoff sim ... taps --samples 0) with the ring's clock at the lower
frequency through the search, whose first step reads the tank phase at code 16, and at the upper one for the
bench's step at code 16 after the search, and stops there. The resonance is where the tank phase crosses zero
between the two, found by a straight line, which is close to the curve only when both lie near the zero.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from taps_settled import SettledError, rerun  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PULSES = ("pulse(0 1.0 0 150p 150p 475p 1.25n)", "pulse(1.0 0 0 150p 150p 475p 1.25n)")
EDGE_PS = 150


class ResonanceError(Exception):
    pass


def once(text, old, new):
    if text.count(old) != 1:
        raise ResonanceError(f"the deck holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def resonance_deck(text, below_mhz, above_mhz):
    """The nominal deck with its clock at below_mhz through the search and at above_mhz for the step after it."""
    if not 0 < below_mhz < above_mhz:
        raise ResonanceError(f"the clock must move up, from {below_mhz} to {above_mhz} MHz")
    period_ps = 1e6 / below_mhz
    high_ps = period_ps / 2 - EDGE_PS
    text = once(text, PULSES[0], f"pulse(0 1.0 0 150p 150p {high_ps:.3f}p {period_ps:.3f}p)")
    text = once(text, PULSES[1], f"pulse(1.0 0 0 150p 150p {high_ps:.3f}p {period_ps:.3f}p)")
    first = "let period = 1.25e-9\n"
    if text.count(first) != 2:
        raise ResonanceError(f"the deck sets the period {text.count(first)} times, not twice")
    text = text.replace(first, f"let period = {period_ps:.3f}e-12\n", 1)
    for frequency in (770, 830):
        text = once(text, f"let const.frequency_off = {frequency}\n", f"let const.frequency_off = {above_mhz}\n")

    # stop once the step at the upper frequency has been read
    stop = re.compile(r"^destroy all\ndelete all\nlet period = 1\.25e-9$", re.M)
    if len(stop.findall(text)) != 1:
        raise ResonanceError("the deck has no single end of its search")
    return stop.sub("echo resonance run: phase $&phase_16 deg at the lower clock and $&phase_off deg at the upper\nquit",
                    text)


def resonance_mhz(log, below_mhz, above_mhz):
    """Zero of the tank phase at code 16 from the run's log, on a line through its two readings."""
    found = re.findall(rf"^resonance run: phase ({NUMBER}) deg at the lower clock and ({NUMBER}) deg at the upper", log,
                       re.M)
    if len(found) != 1:
        raise ResonanceError(f"the log holds {len(found)} readings of the tank phase at both clocks, not one")
    low, high = (float(value) for value in found[0])
    if not low > 0 > high:
        raise ResonanceError(f"the tank phase reads {low} deg at {below_mhz} MHz and {high} deg at {above_mhz} MHz, "
                             "so the two clocks do not lie on either side of its zero")
    return below_mhz + (above_mhz - below_mhz) * low / (low - high)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the nominal run's folder of a taps bench run")
    parser.add_argument("below", type=float, help="clock through the search, MHz, below the resonance")
    parser.add_argument("above", type=float, help="clock of the step after the search, MHz, above the resonance")
    args = parser.parse_args(argv)
    try:
        text = (args.folder / "run.sp").read_text()
        if not re.search(r"^\.param MC_MM_SWITCH=0$", text, re.M):
            raise ResonanceError(f"{args.folder}: not a nominal run")
        suffix = f"resonance_{args.below:g}_{args.above:g}"
        _, log = rerun(args.folder, suffix, resonance_deck(text, args.below, args.above))
        print(f"resonance_mhz = {resonance_mhz(log, args.below, args.above):.1f}")
    except (ResonanceError, SettledError, OSError) as error:
        print(f"taps_resonance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
