import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_corner_figures_read(corner):
    read = figures.read(CASES / f"plant_{corner}.toml")
    assert read["corner"] == corner
    assert len(read["ring"]["band7_hz"]) == len(read["ring"]["vreg_v"])


def test_write_then_read(tmp_path):
    sections = tomllib.loads((CASES / "plant_tt.toml").read_text())
    sections["model"] = {"band": 4, "gain_hz_per_v": 1.7e9}
    path = tmp_path / "figures.toml"
    figures.write(path, "figures of the blocks at tt", sections)
    text = path.read_text()
    assert text.startswith("# figures of the blocks at tt\n")
    read = figures.read(path)
    assert read["pump"]["preset_v"] == pytest.approx(sections["pump"]["preset_v"])
    assert read["reference"]["divide"] == 16
    assert read["model"]["band"] == 4


@pytest.mark.parametrize("name", ["model_figures_missing_key.toml", "model_figures_garbled.toml",
                                  "model_figures_short_table.toml", "missing.toml"])
def test_bad_figures_fail(name):
    with pytest.raises(figures.FiguresError):
        figures.read(CASES / name)


def test_a_value_that_is_not_finite_is_not_written(tmp_path):
    sections = tomllib.loads((CASES / "plant_tt.toml").read_text())
    sections["pump"]["up_a"] = float("nan")
    with pytest.raises(figures.FiguresError):
        figures.write(tmp_path / "figures.toml", "bad", sections)


def test_the_loop_runs_figures_leave_out_the_tank(tmp_path):
    sections = tomllib.loads((CASES / "plant_tt.toml").read_text())
    del sections["tank"]
    path = tmp_path / "figures.toml"
    with pytest.raises(figures.FiguresError, match="tank"):
        figures.write(path, "figures of the blocks at tt", sections)
    figures.write(path, "figures of the blocks at tt, without the tank", sections, ("tank",))
    assert "tank" not in figures.read(path, ("tank",))
    with pytest.raises(figures.FiguresError, match="tank"):
        figures.read(path)


@pytest.mark.parametrize("without", [("ring",), ("",), ("pump", "sweep")])
def test_the_ring_table_and_unknown_sections_cannot_be_left_out(tmp_path, without):
    sections = tomllib.loads((CASES / "plant_tt.toml").read_text())
    with pytest.raises(figures.FiguresError, match="cannot be left out"):
        figures.write(tmp_path / "figures.toml", "figures", sections, without)
