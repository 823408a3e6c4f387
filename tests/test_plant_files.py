import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import plant  # noqa: E402
import plant_files  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAPS = CASES / "plant_taps_slow.log"


def test_taps_figures_read():
    found = plant_files.taps_figures(TAPS)
    assert found["trim_code"] == 9
    assert found["zero_phase_code"] == pytest.approx(9.7433089866)


def test_offset_keeps_its_sign():
    # settled at 9 below a zero at 9.74, so the threshold (9.5) lies below the zero
    sections = plant_files.plant_sections(CASES / "plant_tt.toml", TAPS)
    assert sections["detector"]["offset_codes"] == pytest.approx(9.5 - 9.7433089866)
    assert sections["tank"]["zero_code"] == pytest.approx(9.7433089866)
    assert sections["tank"]["model_zero_code"] == pytest.approx(plant.load_figures(CASES / "plant_tt.toml").zero_code)


def test_written_file_names_its_run_and_loads(tmp_path):
    run = tmp_path / "run"
    (run / "model" / "tt").mkdir(parents=True)
    (run / "taps" / "tt").mkdir(parents=True)
    (run / "model" / "tt" / "figures.toml").write_text((CASES / "plant_tt.toml").read_text())
    (run / "taps" / "tt" / "run.log").write_text(TAPS.read_text())
    path = plant_files.write_corner(run, "tt", "0123abc", tmp_path)
    assert path.read_text().startswith("# written by tb/plant_files.py from runs of commit 0123abc")
    figures = plant.load_figures(path)
    assert figures.zero_code + figures.detector_offset_codes == pytest.approx(9.5, abs=1e-4)


def bench_runs(tmp_path):
    # one run folder a bench, each with its results under spec/, as signoff sim writes them
    model = tmp_path / "model-tt" / "spec" / "model" / "tt"
    taps = tmp_path / "taps-tt" / "spec" / "taps" / "tt"
    model.mkdir(parents=True)
    taps.mkdir(parents=True)
    (model / "figures.toml").write_text((CASES / "plant_tt.toml").read_text())
    (taps / "run.log").write_text(TAPS.read_text())
    return [tmp_path / "model-tt", tmp_path / "taps-tt"]


def test_files_found_in_separate_bench_runs(tmp_path):
    runs = bench_runs(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    path = plant_files.write_corner(runs, "tt", "0123abc", out)
    assert plant.load_figures(path).zero_code == pytest.approx(9.7433089866)


def test_missing_bench_run_fails(tmp_path):
    runs = bench_runs(tmp_path)
    with pytest.raises(plant_files.PlantFilesError, match="0 files taps/tt/run.log"):
        plant_files.write_corner(runs[:1], "tt", "0123abc", tmp_path)


def test_two_runs_of_one_bench_fail(tmp_path):
    runs = bench_runs(tmp_path)
    again = tmp_path / "taps-again" / "taps" / "tt"
    again.mkdir(parents=True)
    (again / "run.log").write_text(TAPS.read_text())
    with pytest.raises(plant_files.PlantFilesError, match="2 files taps/tt/run.log"):
        plant_files.write_corner([*runs, tmp_path / "taps-again"], "tt", "0123abc", tmp_path)


@pytest.mark.parametrize("old, new", [
    ("trim_code = 9.0000000000e+00\n", ""),
    ("zero_phase_code = 9.7433089866e+00", "zero_phase_code = nan"),
    ("zero_phase_code = 9.7433089866e+00", "zero_phase_code = 9.74e"),
    ("detector_offset_codes = 7.4330898658e-01", "detector_offset_codes = 1.4866e+00"),
    ("trim_code = 9.0000000000e+00", "trim_code = 9.5000000000e+00"),
    ("trim_code = 9.0000000000e+00\n", "trim_code = 9.0000000000e+00\ntrim_code = 8.0000000000e+00\n"),
])
def test_garbled_taps_log_fails(tmp_path, old, new):
    text = TAPS.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(plant_files.PlantFilesError):
        plant_files.taps_figures(path)


def test_missing_taps_log_fails(tmp_path):
    with pytest.raises(plant_files.PlantFilesError, match="no taps bench log"):
        plant_files.taps_figures(tmp_path / "run.log")
