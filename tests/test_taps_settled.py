import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import taps_settled  # noqa: E402


def test_window_moved_in_the_bench_deck():
    text = taps_settled.settled_deck((ROOT / "bench" / "taps.sp").read_text())
    assert "let settle_cycles = 152\n" in text and "let window_cycles = 46\n" in text
    assert "let settle_cycles = 8\n" not in text and "let window_cycles = 4\n" not in text


@pytest.mark.parametrize("text", ["let settle_cycles = 8\n", "let settle_cycles = 8\nlet window_cycles = 4\n"
                                  "let window_cycles = 4\n", "let settle_cycles = 9\nlet window_cycles = 4\n"])
def test_deck_without_one_window_line_fails(text):
    with pytest.raises(taps_settled.SettledError):
        taps_settled.settled_deck(text)


def test_supply_read_once():
    assert taps_settled.supply_of("* run\n.param vdd=1.71\n.include cells.spice\n") == pytest.approx(1.71)
    assert taps_settled.supply_of(".param vdd=1.71\n.include cells.spice\n.param vdd=1.71\n") == pytest.approx(1.71)
    with pytest.raises(taps_settled.SettledError):
        taps_settled.supply_of(".param vdd=1.71\n.param vdd=1.8\n")
    with pytest.raises(taps_settled.SettledError):
        taps_settled.supply_of(".param vddio=1.8\n")


def test_folder_without_samples_fails(tmp_path):
    assert taps_settled.main([str(tmp_path)]) == 1


def test_rerun_beside_the_folder_with_its_cells(tmp_path):
    folder = tmp_path / "slow_sample_3"
    folder.mkdir()
    (folder / "cells.spice").write_text("r1 a 0 1k\n")
    deck = "rerun\n.include cells.spice\nv1 a 0 1\n.control\nop\necho current $&v1#branch\n.endc\n.end\n"
    work, log = taps_settled.rerun(folder, "check", deck)
    assert work == tmp_path / "slow_sample_3_check"
    assert (work / "cells.spice").read_text() == "r1 a 0 1k\n"
    assert "current -0.001" in log


def test_rerun_of_a_failing_deck_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("")
    with pytest.raises(taps_settled.SettledError):
        taps_settled.rerun(folder, "check", "rerun\n.control\nquit 1\n.endc\n.end\n")
