"""Sense of the phase detector from the two runs that bench/detector.sp writes: far edge leading, then lagging."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, crossings, read_wrdata, run_environment  # noqa: E402

PERIOD = 1.25e-9
# v(far), v(xdut.rep), v(det_early)
SIGNALS = 3
# the decision is read over the last four cycles, once the replica receiver's bias has settled
READ_CYCLES = 4
# the deck places the far edge 300 ps from the replica edge; under 150 ps either way the run did not test a clear lead
CLEAR_LEAD = 150e-12


def run_figures(time, columns, supply):
    """Mean lead of the far edge over the replica edge in the read window (ps, positive when far is first) and the
    decision there (1 early, 0 late)."""
    if columns.ndim != 2 or columns.shape[1] != SIGNALS:
        raise MeasureError(f"holds {columns.shape[1] if columns.ndim == 2 else 0} signals, expected {SIGNALS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(columns))):
        raise MeasureError("holds a value that is not a finite number")
    start = time[-1] - READ_CYCLES * PERIOD
    if start <= time[0]:
        raise MeasureError(f"spans {time[-1] - time[0]:.3g} s, under the {READ_CYCLES} cycles that are read")
    level = supply / 2
    far = crossings(time, columns[:, 0], level)
    if not far.size:
        raise MeasureError("the far input has no rising edge")
    rep = crossings(time, columns[:, 1], level)
    # A replica edge is read only between two far edges. When its own far edge falls past the end of the run, the
    # nearest one left is a cycle early and reads as a lead of most of a period.
    rep = rep[(rep > start) & (rep > far[0]) & (rep < far[-1])]
    if rep.size < READ_CYCLES - 1:
        raise MeasureError(f"the replica has {rep.size} rising edges between far edges in the read window, "
                           f"at least {READ_CYCLES - 1} are needed")
    # each replica edge against the nearest far edge
    leads = [edge - far[np.argmin(np.abs(far - edge))] for edge in rep]
    inside = time > start
    decision = columns[inside, 2]
    high, low = np.all(decision > level), np.all(decision < level)
    if not (high or low):
        raise MeasureError("det_early changes inside the read window, so the run has no settled decision")
    return 1e12 * float(np.mean(leads)), int(high)


def figures(lead_run, lag_run, supply):
    lead_ps, early_lead = run_figures(*lead_run, supply)
    lag_ps, early_lag = run_figures(*lag_run, supply)
    if lead_ps < 1e12 * CLEAR_LEAD or -lag_ps < 1e12 * CLEAR_LEAD:
        raise MeasureError(f"the far edge led by {lead_ps:.1f} ps and {lag_ps:.1f} ps in the two runs, which is not a "
                           f"lead of at least {1e12 * CLEAR_LEAD:.0f} ps and a lag of as much")
    return {"detector_lead_ps": lead_ps, "detector_lag_ps": lag_ps,
            "detector_early_lead": early_lead, "detector_early_lag": early_lag,
            "detector_sense": early_lead - early_lag}


def main():
    try:
        folder, supply = run_environment()
        found = figures(read_wrdata(folder / "lead.txt"), read_wrdata(folder / "lag.txt"), supply)
    except MeasureError as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
