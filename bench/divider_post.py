"""Division count of the divider bench from its waveforms of clk and fb_clk."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DIVIDE = 16
START_PERIODS = 1
MIN_PERIODS = 8


def division(time, clock, feedback, vdd):
    """Clock frequency and the feedback periods that hold other than 16 clock cycles, after the start-up periods."""
    level = vdd / 2
    clock_edges = measure.crossings(time, clock, level)
    feedback_edges = measure.crossings(time, feedback, level)[START_PERIODS:]
    # a feedback edge after the last clock edge ends a period whose count is not known
    feedback_edges = feedback_edges[feedback_edges <= clock_edges[-1]] if clock_edges.size else feedback_edges[:0]
    if feedback_edges.size < MIN_PERIODS + 1:
        raise MeasureError(f"only {max(feedback_edges.size - 1, 0)} feedback periods after start-up, "
                           f"{MIN_PERIODS} are needed")
    counts = measure.feedback_counts(feedback_edges, clock_edges)
    inside = clock_edges[(clock_edges >= feedback_edges[0]) & (clock_edges <= feedback_edges[-1])]
    return {"divider_input_mhz": 1e-6 / measure.period(inside),
            "divider_periods": int(counts.size),
            "divider_miscounts": int(np.count_nonzero(counts != DIVIDE))}


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "divider.txt"
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ["SIGNOFF_VDD"])
    time, columns = measure.read_wrdata(path)
    if columns.shape[1] != 2:
        raise MeasureError(f"{path}: expected the columns time, clk and fb_clk")
    result = division(time, columns[:, 0], columns[:, 1], vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
