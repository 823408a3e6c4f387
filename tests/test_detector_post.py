import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import detector_post  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = ROOT / "bench" / "detector_post.py"
T = detector_post.PERIOD
STEP = 5e-12
CYCLES = 32
SUPPLY = 1.8
RAMP = 40e-12


def square(time, rise):
    """Full-swing square wave with linear 40 ps ramps whose midpoints are at rise + k T, high for half a cycle."""
    phase = np.mod(time - rise + RAMP / 2, T)
    up = np.clip(phase / RAMP, 0, 1)
    down = np.clip((phase - T / 2) / RAMP, 0, 1)
    return SUPPLY * (up - down)


def run(far_lead, early, settle_at=20 * T, flip_at=None, rep_at=0.5e-9):
    """Columns far, rep, det_early: the replica edge at rep_at in each cycle and the far edge far_lead before it.

    det_early sits at the opposite level until settle_at, so only a decision inside the read window counts.
    """
    time = np.arange(0, CYCLES * T + STEP / 2, STEP)
    rep = square(time, rep_at)
    far = square(time, rep_at - far_lead)
    level = np.where(time < settle_at, 1 - early, early).astype(float)
    if flip_at is not None:
        level = np.where(time > flip_at, 1 - level, level)
    return time, np.column_stack([far, rep, SUPPLY * level])


def test_known_leads_and_sense():
    found = detector_post.figures(run(300e-12, 1), run(-280e-12, 0), SUPPLY)
    assert found["detector_lead_ps"] == pytest.approx(300, abs=0.01)
    assert found["detector_lag_ps"] == pytest.approx(-280, abs=0.01)
    assert (found["detector_early_lead"], found["detector_early_lag"], found["detector_sense"]) == (1, 0, 1)


@pytest.mark.parametrize("rep_at", [0.1e-9, 1.0e-9, 1.2e-9])
def test_far_edge_past_the_end_of_the_run(rep_at):
    found = detector_post.figures(run(300e-12, 1, rep_at=rep_at), run(-300e-12, 0, rep_at=rep_at), SUPPLY)
    assert found["detector_lead_ps"] == pytest.approx(300, abs=0.01)
    assert found["detector_lag_ps"] == pytest.approx(-300, abs=0.01)
    assert found["detector_sense"] == 1


def test_swapped_inputs_give_negative_sense():
    found = detector_post.figures(run(300e-12, 0), run(-300e-12, 1), SUPPLY)
    assert found["detector_sense"] == -1


def test_stuck_decision_gives_zero_sense():
    assert detector_post.figures(run(300e-12, 1), run(-300e-12, 1), SUPPLY)["detector_sense"] == 0
    assert detector_post.figures(run(300e-12, 0), run(-300e-12, 0), SUPPLY)["detector_sense"] == 0


def test_runs_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="not a lead"):
        detector_post.figures(run(-300e-12, 0), run(300e-12, 1), SUPPLY)


def test_small_lead_fails():
    with pytest.raises(MeasureError, match="not a lead"):
        detector_post.figures(run(100e-12, 1), run(-300e-12, 0), SUPPLY)


def test_decision_that_changes_in_the_window_fails():
    with pytest.raises(MeasureError, match="no settled decision"):
        detector_post.figures(run(300e-12, 1, flip_at=(CYCLES - 1) * T), run(-300e-12, 0), SUPPLY)


def test_garbled_runs_fail():
    time, columns = run(300e-12, 1)
    with pytest.raises(MeasureError, match="expected 3"):
        detector_post.run_figures(time, columns[:, :2], SUPPLY)
    columns[10, 1] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        detector_post.run_figures(time, columns, SUPPLY)
    time, columns = run(300e-12, 1)
    with pytest.raises(MeasureError, match="read"):
        detector_post.run_figures(time[:200], columns[:200], SUPPLY)


def write(path, time, columns):
    rows = ["time v(far) v(xdut.rep) v(det_early)"]
    rows += [" ".join(f"{value:.9e}" for value in (moment, *row)) for moment, row in zip(time, columns)]
    path.write_text("\n".join(rows) + "\n")


def test_command_line(tmp_path):
    write(tmp_path / "lead.txt", *run(300e-12, 1))
    write(tmp_path / "lag.txt", *run(-300e-12, 0))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "detector_sense = 1" in done.stdout
    (tmp_path / "lag.txt").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "no such waveform file" in done.stderr
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(env, SIGNOFF_VDD=""), capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_VDD" in done.stderr
