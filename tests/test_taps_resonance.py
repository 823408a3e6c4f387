import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import taps_resonance  # noqa: E402

DECK = (ROOT / "bench" / "taps.sp").read_text()


def test_clock_moved_in_the_bench_deck():
    text = taps_resonance.resonance_deck(DECK, 900, 950)
    assert "pulse(0 1.0 0 150p 150p 405.556p 1111.111p)" in text
    assert "pulse(1.0 0 0 150p 150p 405.556p 1111.111p)" in text
    assert text.count("let period = 1111.111e-12\n") == 1 and "let period = 1.25e-9" not in text
    assert text.count("let const.frequency_off = 950\n") == 2
    assert "frequency_off = 770" not in text and "frequency_off = 830" not in text
    # the run stops after the step at the upper clock, before the window run
    assert text.index("deg at the upper\nquit\n") < text.index("wrdata taps.txt")


@pytest.mark.parametrize("missing", ["let const.frequency_off = 830\n", taps_resonance.PULSES[1], "delete all\n"])
def test_deck_without_one_of_its_lines_fails(missing):
    with pytest.raises(taps_resonance.ResonanceError):
        taps_resonance.resonance_deck(DECK.replace(missing, ""), 900, 950)


def test_clock_must_move_up():
    with pytest.raises(taps_resonance.ResonanceError):
        taps_resonance.resonance_deck(DECK, 950, 900)


def test_zero_on_the_line_through_both_readings():
    log = "search code 16 tank phase 6 deg\nresonance run: phase 6.0 deg at the lower clock and -14.0 deg at the upper\n"
    assert taps_resonance.resonance_mhz(log, 900, 950) == pytest.approx(915.0)
    log = "resonance run: phase 14 deg at the lower clock and -6 deg at the upper\n"
    assert taps_resonance.resonance_mhz(log, 900, 950) == pytest.approx(935.0)


@pytest.mark.parametrize("log", ["resonance run: phase 6.0 deg at the lower clock and 2.0 deg at the upper\n",
                                 "resonance run: phase -6.0 deg at the lower clock and 2.0 deg at the upper\n",
                                 "search code 16 tank phase 6 deg\n", ""])
def test_readings_that_do_not_bracket_the_zero_fail(log):
    with pytest.raises(taps_resonance.ResonanceError):
        taps_resonance.resonance_mhz(log, 900, 950)
