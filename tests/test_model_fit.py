import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

FREQUENCY = np.logspace(3, 9, 121)


def test_filter_fit_recovers_its_parts():
    admittance = fit.filter_admittance(FREQUENCY, 9e3, 52e-12, 1.5e-12)
    r_ohm, c1_f, c2_f, error = fit.fit_filter(FREQUENCY, admittance)
    assert (r_ohm, c1_f, c2_f) == pytest.approx((9e3, 52e-12, 1.5e-12), rel=1e-6)
    assert error < 1e-6


def test_filter_fit_refuses_a_plain_capacitor():
    with pytest.raises(fit.FitError):
        fit.fit_filter(FREQUENCY, 2j * math.pi * FREQUENCY * 30e-12)


def test_regulator_fit_of_a_two_pole_response():
    s = 2j * math.pi * FREQUENCY
    response = 0.998 / ((1 + s / (2 * math.pi * 25e6)) * (1 + s / (2 * math.pi * 120e6)))
    rational, error = fit.fit_regulator(FREQUENCY, response)
    inside = FREQUENCY <= 50e6
    assert error < 0.02
    assert np.max(np.abs(rational(FREQUENCY[inside]) / response[inside] - 1)) < 0.02
    assert rational(0.0).real == pytest.approx(0.998, rel=1e-3)
    assert np.all(rational.poles_hz().real < 0)


def test_regulator_fit_refuses_what_no_low_order_fit_matches():
    # a long delay turns the phase round many times below 50 MHz
    response = np.exp(-2j * math.pi * FREQUENCY * 100e-9)
    with pytest.raises(fit.FitError):
        fit.fit_regulator(FREQUENCY, response)


def test_single_pole_fit():
    s = 2j * math.pi * FREQUENCY
    gain, pole = fit.fit_single_pole(FREQUENCY, 0.99 / (1 + s / (2 * math.pi * 30e6)))
    assert gain == pytest.approx(0.99, rel=1e-4)
    assert pole == pytest.approx(30e6, rel=1e-3)


def test_state_space_matches_the_response():
    rational = fit.Rational([0.5, 1.0], [0.2, 1.3, 1.0], 2 * math.pi * 20e6)
    a, b, c, d = rational.state_space()
    f = 7e6
    s = 2j * math.pi * f
    direct = (c @ np.linalg.solve(s * np.eye(a.shape[0]) - a, b) + d)[0, 0]
    assert direct == pytest.approx(rational(f), rel=1e-9)
