"""Duty and skew of the taps bench's mismatch samples in a window after the receivers' bias has settled.

Reruns the sample decks of a taps bench run (signoff sim ... taps) with the window of duty and skew moved from
10 to 15 ns to 190 to 247.5 ns, and prints each sample's figures and the worst over the samples.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_wrdata  # noqa: E402
from taps_post import figures  # noqa: E402

# the bench's own window and the settled one, in clock cycles of 1.25 ns
WINDOW = {"settle_cycles": (8, 152), "window_cycles": (4, 46)}


class SettledError(Exception):
    pass


def settled_deck(text):
    """The sample deck with its window moved, each window line found exactly once."""
    for name, (bench, settled) in WINDOW.items():
        pattern = re.compile(rf"^let {name} = {bench}$", re.M)
        if len(pattern.findall(text)) != 1:
            raise SettledError(f"the deck does not set {name} to {bench} exactly once")
        text = pattern.sub(f"let {name} = {settled}", text)
    return text


def supply_of(text):
    found = set(re.findall(r"^\.param vdd=([-+\d.eE]+)$", text, re.M))
    if len(found) != 1:
        raise SettledError(f"the deck sets vdd to {len(found)} values, not one")
    return float(found.pop())


def rerun(folder, suffix, deck):
    """A run folder's deck, changed, run in a folder of its own beside it with the same cells; the folder and log."""
    work = folder.parent / f"{folder.name}_{suffix}"
    work.mkdir(exist_ok=True)
    (work / "cells.spice").write_text((folder / "cells.spice").read_text())
    (work / "run.sp").write_text(deck)
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise SettledError(f"{work}: ngspice exited {done.returncode}")
    return work, (work / "run.log").read_text(errors="replace")


def run_sample(folder):
    """Figures of one sample folder, rerun with the settled window."""
    text = (folder / "run.sp").read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=1$", text, re.M):
        raise SettledError(f"{folder}: not a mismatch sample")
    work, _ = rerun(folder, "settled", settled_deck(text))
    return figures(*read_wrdata(work / "taps.txt"), supply_of(text))


def sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the taps bench's folder of runs, spec/taps of a signoff sim")
    parser.add_argument("-j", type=int, default=2, help="samples run at once")
    args = parser.parse_args(argv)
    samples = sorted((path for path in args.folder.glob("*_sample_*") if re.fullmatch(r".*_sample_\d+", path.name)),
                     key=sample_number)
    if not samples:
        print(f"taps_settled: {args.folder} holds no sample folders", file=sys.stderr)
        return 1
    try:
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            found = list(pool.map(run_sample, samples))
    except (SettledError, MeasureError, OSError) as error:
        print(f"taps_settled: {error}", file=sys.stderr)
        return 1

    print("| sample | duty (%) | rising skew (ps) | falling skew (ps) |")
    print("|---|---|---|---|")
    for folder, figure in zip(samples, found):
        print(f"| {sample_number(folder)} | {figure['duty_far_pct']:.2f} | {figure['skew_rising_ps']:.2f} "
              f"| {figure['skew_falling_ps']:.2f} |")
    duty = [figure["duty_far_pct"] for figure in found]
    print(f"duty_far_pct {min(duty):.2f} to {max(duty):.2f}")
    for name in ("skew_rising_ps", "skew_falling_ps", "skew_ps"):
        print(f"worst {name} = {max(figure[name] for figure in found):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
