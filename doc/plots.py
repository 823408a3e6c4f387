"""Draws the datasheet's plots from a sign-off run folder: python3 doc/plots.py build/signoff/ostinato"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402
import tuning  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ["tt", "slow", "fast"]
VDD = {"tt": 1.8, "slow": 1.71, "fast": 1.89}


def tuning_curves(run):
    folders = {corner: run / "spec" / "ring" / corner / "tuning.txt" for corner in CORNERS}
    found = {corner: path for corner, path in folders.items() if path.is_file()}
    if not found:
        raise SystemExit(f"no ring tuning table under {run}")
    figure, axes = plt.subplots(1, len(found), figsize=(3.2 * len(found), 3), sharey=True)
    for axis, (corner, path) in zip(np.atleast_1d(axes), found.items()):
        for band, (vctrl, freq) in tuning.read_table(path).items():
            axis.plot(vctrl, freq, marker=".", label=f"band {band}")
        axis.axhspan(640, 960, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    np.atleast_1d(axes)[0].set_ylabel("clk (MHz)")
    np.atleast_1d(axes)[-1].legend(fontsize=6)
    figure.suptitle("Ring tuning, schematic, ring bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "tuning.png", dpi=80)


def lock_transient(run, corner="tt"):
    path = run / "spec" / "loop" / corner / "settle.txt"
    time_axis, columns = measure.read_wrdata(path)
    level = VDD[corner] / 2
    reference = measure.crossings(time_axis, columns[:, 0], level)
    feedback = measure.crossings(time_axis, columns[:, 1], level)
    errors = []
    # the preset holds the pump until the first reference edge after its span
    for edge in reference[reference > loop.PRESET_SPAN]:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < 10e-9:
            errors.append((edge, nearest - edge))
    errors = np.array(errors)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    top.plot(1e6 * time_axis, columns[:, 2], lw=0.6, label="vctrl")
    top.plot(1e6 * time_axis, columns[:, 3], lw=0.6, label="vreg")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    bottom.plot(1e6 * errors[:, 0], 1e12 * errors[:, 1], marker=".", lw=0.6)
    bottom.axhspan(-50, 50, color="0.9")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"Settling run at {corner}, transistors, loop bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "lock.png", dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/plots.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    tuning_curves(folder)
    lock_transient(folder)
