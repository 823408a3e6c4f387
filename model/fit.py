"""Fits of measured responses: the loop filter's R, C1, C2 and rational fits of the regulator."""

import numpy as np
from scipy import optimize, signal


class FitError(ValueError):
    pass


def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    s = 2j * np.pi * np.asarray(frequency, float)
    return s * c2_f + 1 / (r_ohm + 1 / (s * c1_f))


def fit_filter(frequency, admittance):
    """R, C1, C2 of a series R-C1 branch beside C2, fitted to the admittance seen at vctrl, with the worst
    relative error of the fit."""
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    if frequency.size < 8 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise FitError("the filter admittance needs eight or more finite points")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r = 1 / admittance[-1].real if admittance[-1].real > 0 else None
    if not (total > c2 > 0 and r and r > 0):
        raise FitError(f"the filter does not look like R and C1 beside C2 (C {total:.3g}, C2 {c2:.3g}, R {r})")
    start = np.log([r, total - c2, c2])

    def residual(log_values):
        model = filter_admittance(frequency, *np.exp(log_values))
        ratio = model / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    found = optimize.least_squares(residual, start, x_scale=1.0)
    r, c1, c2 = np.exp(found.x)
    error = np.max(np.abs(filter_admittance(frequency, r, c1, c2) / admittance - 1))
    return float(r), float(c1), float(c2), float(error)


class Rational:
    """A real rational transfer N(s)/D(s), with s scaled by a reference angular frequency."""

    def __init__(self, numerator, denominator, scale):
        self.numerator = np.asarray(numerator, float)
        self.denominator = np.asarray(denominator, float)
        self.scale = float(scale)

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float) / self.scale
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def poles_hz(self):
        return np.roots(self.denominator) * self.scale / (2 * np.pi)

    def state_space(self):
        """A, B, C, D in seconds."""
        if self.denominator.size == 1:
            gain = self.numerator[-1] / self.denominator[0]
            return np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.array([[gain]])
        a, b, c, d = signal.tf2ss(self.numerator, self.denominator)
        return a * self.scale, b * self.scale, c, d


def fit_rational(frequency, response, zeros, poles, scale_hz, iterations=30):
    """Sanathanan-Koerner fit of N(s)/D(s) with D(0) = 1, weighted for relative error."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    scale = 2 * np.pi * scale_hz
    s = 2j * np.pi * frequency / scale
    weight = 1 / np.abs(response)
    previous = np.ones_like(s)
    for _ in range(iterations):
        columns = [s ** power for power in range(zeros + 1)] + [-response * s ** power for power in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / np.abs(previous))[:, None]
        target = response * weight / np.abs(previous)
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1][::-1]
        denominator = np.concatenate([solution[zeros + 1:][::-1], [1.0]])
        previous = np.polyval(denominator, s)
    return Rational(numerator, denominator, scale)


def fit_regulator(frequency, response, top_hz=50e6, limit=0.02):
    """The lowest-order stable rational fit of the regulator that matches it within the limit up to top_hz."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    inside = frequency <= top_hz * (1 + 1e-9)
    if np.count_nonzero(inside) < 8 or not np.all(np.isfinite(response)):
        raise FitError("the regulator response needs eight or more finite points up to the fit's top")
    best = None
    for zeros, poles in ((0, 1), (0, 2), (1, 2), (1, 3), (2, 3), (2, 4), (3, 4)):
        fit = fit_rational(frequency[inside], response[inside], zeros, poles, top_hz)
        if np.any(fit.poles_hz().real >= 0):
            continue
        error = float(np.max(np.abs(fit(frequency[inside]) / response[inside] - 1)))
        if best is None or error < best[1]:
            best = (fit, error)
        if error <= limit:
            return fit, error
    if best is None:
        raise FitError("no stable rational fit of the regulator")
    raise FitError(f"the best rational fit of the regulator is off by {100 * best[1]:.1f} % below {top_hz / 1e6:g} MHz")


def fit_single_pole(frequency, response, top_hz=50e6):
    """dc gain and the pole of g / (1 + j f / p) that best match the response up to top_hz."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    inside = frequency <= top_hz * (1 + 1e-9)
    gain = float(response[0].real)

    def misfit(log_pole):
        model = gain / (1 + 1j * frequency[inside] / np.exp(log_pole))
        return float(np.sum(np.abs(model / response[inside] - 1) ** 2))

    found = optimize.minimize_scalar(misfit, bounds=(np.log(1e5), np.log(1e10)), method="bounded")
    return gain, float(np.exp(found.x))
