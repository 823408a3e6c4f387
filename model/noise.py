"""Jitter of the locked loop by source: each density shaped by its own transfer to the output and integrated.

Every figure here is an estimate from simulated sensitivities and device noise. ngspice's devices are silent in
transient and .noise is a small-signal analysis, so the densities come from .noise at operating points and the
ring's from its impulse sensitivity.
"""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6
OFFSETS_HZ = np.logspace(math.log10(JITTER_LOW_HZ), math.log10(JITTER_HIGH_HZ), 400)

# An ordinary packaged 50 MHz crystal oscillator's floor, assumed and not measured: the reference is outside the IP.
REFERENCE_FLOOR_DBC = -145.0


class NoiseError(ValueError):
    pass


def integrate(frequency, density, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """Integral of a density over a band, trapezoidal in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a density is negative or not finite")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    log_f = np.log(frequency[inside])
    return float(np.trapezoid(density[inside] * frequency[inside], log_f))


def resample(frequency, density, at):
    """A measured density on other frequencies, straight in log-log between points."""
    frequency, density, at = np.asarray(frequency, float), np.asarray(density, float), np.asarray(at, float)
    if at.min() < frequency.min() * (1 - 1e-9) or at.max() > frequency.max() * (1 + 1e-9):
        raise NoiseError(f"a density measured from {frequency.min():.3g} to {frequency.max():.3g} Hz cannot be read "
                         f"at {at.min():.3g} to {at.max():.3g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def resistor_density(r_ohm, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + CELSIUS) * r_ohm


def reference_density(reference_hz, floor_dbc=REFERENCE_FLOOR_DBC):
    """Time-noise density at the phase detector of a reference with a flat single-sideband floor."""
    return 2 * 10 ** (floor_dbc / 10) / (2 * math.pi * reference_hz) ** 2


def ring_phase_density(frequency, kick_phases, sensitivity, bias_phases, white, flicker, nodes):
    """Free-running single-sided phase density of the ring, rad^2/Hz.

    sensitivity is the phase shift per charge (rad/C) of a kick into one node at each kick phase. white[d] holds the
    white current density (A^2/Hz) of device d into that node at each bias phase, flicker[d] its flicker density with
    one row per bias phase and one column per frequency. White noise is weighted by the cycle's mean of the squared
    sensitivity, flicker, which changes slowly, by the square of the cycle's mean of sensitivity times its amplitude.
    The other nodes of the ring repeat the first, shifted in phase.
    """
    gain = np.interp(bias_phases, kick_phases, sensitivity, period=1.0)
    frequency = np.asarray(frequency, float)
    white_rate = sum(float(np.mean(gain ** 2 * np.asarray(density))) for density in white.values())
    flicker_rate = np.zeros(frequency.size)
    for density in flicker.values():
        amplitude = np.sqrt(np.asarray(density))
        flicker_rate += np.mean(gain[:, None] * amplitude, axis=0) ** 2
    return nodes * (white_rate + flicker_rate) / (2 * math.pi * frequency) ** 2


def ring_parts(frequency, sensitivities, bias_phases, white, flicker):
    """White and flicker parts of the ring's free-running phase density, rad^2/Hz, each node taken with its own
    sensitivity and the devices that meet it. sensitivities[node] holds its kick phases and rad/C, white[node] and
    flicker[node] its devices' densities as ring_phase_density takes them."""
    if set(sensitivities) != set(white) or set(white) != set(flicker):
        raise NoiseError("the ring's sensitivities and noise are not given for the same nodes")
    empty = sorted(node for node in white if not white[node])
    if empty:
        raise NoiseError(f"no device noise reaches {empty}")
    white_part = sum(ring_phase_density(frequency, *sensitivities[node], bias_phases, white[node], {}, 1)
                     for node in white)
    flicker_part = sum(ring_phase_density(frequency, *sensitivities[node], bias_phases, {}, flicker[node], 1)
                       for node in white)
    return white_part, flicker_part


def period_diffusion(periods, scale):
    """Phase diffusion (rad^2/s) of a ring from its period jitter, with seeded noise scaled up by scale in amplitude.

    Each period takes up the phase diffused over one cycle, var(T) = D T / omega^2. The variance is taken as half the
    mean square of successive differences, which holds for periods that are not correlated and leaves out the slow
    drift of the period that the ring's start leaves.
    """
    periods = np.asarray(periods, float)
    if periods.size < 100 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise NoiseError(f"{periods.size} periods, or periods that are not positive, give no period jitter")
    if not scale > 0:
        raise NoiseError(f"the noise scale {scale} is not positive")
    variance = float(np.mean(np.diff(periods) ** 2)) / 2
    mean = float(np.mean(periods))
    return (2 * math.pi / mean) ** 2 * variance / mean / scale ** 2


def diffusion_density(frequency, diffusion):
    """One-sided phase density (rad^2/Hz) of a phase that diffuses at a given rate."""
    return diffusion / (2 * math.pi ** 2 * np.asarray(frequency, float) ** 2)


def gate_noise(flicker, gm):
    """A device's 1/f noise referred to its gate, V^2/Hz at each frequency: its drain current's 1/f density summed
    over the bias points (one row each) over the sum of its gm squared, which weights the points where it conducts."""
    flicker, gm = np.asarray(flicker, float), np.asarray(gm, float)
    if flicker.ndim != 2 or flicker.shape[0] != gm.size:
        raise NoiseError(f"{flicker.shape[0] if flicker.ndim == 2 else 'no'} rows of 1/f noise for {gm.size} gm values")
    weight = float(np.sum(gm ** 2))
    if not weight > 0:
        raise NoiseError("a device has no gm at any bias point")
    return np.sum(flicker, axis=0) / weight


def threshold_density(frequency, sensitivity, gate):
    """One-sided phase density (rad^2/Hz) of a ring whose frequency moves by sensitivity[d] Hz/V with the gate
    noise gate[d] (V^2/Hz) of each device d."""
    if set(sensitivity) != set(gate) or not sensitivity:
        raise NoiseError("the threshold sensitivities and gate noise are not given for the same devices")
    frequency = np.asarray(frequency, float)
    return sum(sensitivity[name] ** 2 * np.asarray(gate[name]) for name in sensitivity) / frequency ** 2


def error_db(check, estimate):
    """Difference in dB of a check from the estimate that it checks."""
    if not (check > 0 and estimate > 0 and math.isfinite(check) and math.isfinite(estimate)):
        raise NoiseError(f"a check of {check:.3g} against an estimate of {estimate:.3g} gives no ratio")
    return 10 * math.log10(check / estimate)


def worst_error_db(*errors):
    """The largest absolute difference of several checks, in dB."""
    if not errors or not all(math.isfinite(error) for error in errors):
        raise NoiseError(f"checks of {errors} give no worst difference")
    return max(abs(error) for error in errors)


def figure_of_merit(phase_noise_dbc, offset_hz, frequency_hz, power_w):
    """Oscillator figure of merit, dB: the phase noise at an offset normalised to the carrier and to 1 mW."""
    if not (offset_hz > 0 and frequency_hz > 0 and power_w > 0):
        raise NoiseError(f"an offset of {offset_hz:.3g} Hz, a carrier of {frequency_hz:.3g} Hz and {power_w:.3g} W "
                         "give no figure of merit")
    return phase_noise_dbc - 20 * math.log10(frequency_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


# the long run's phase noise is read over these offsets, as a ratio to the estimate's shape
LONG_BAND_HZ = (0.6e6, 1.6e6)


def crossing_phase_density(rises):
    """One-sided phase density (rad^2/Hz) of a clock from its rising crossings, one sample a cycle, with a Hann window.
    A parabola through the crossings is taken out, which takes the slow end of a supply's start with it."""
    rises = np.asarray(rises, float)
    if rises.size < 64 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise NoiseError(f"{rises.size} crossings, or crossings that do not rise, give no phase density")
    index = np.arange(rises.size)
    slope = np.polyfit(index, rises, 1)[0]
    phase = 2 * math.pi * (rises - np.polyval(np.polyfit(index, rises, 2), index)) / slope
    window = np.hanning(rises.size)
    spectrum = np.fft.rfft(window * (phase - np.mean(phase)))
    density = 2 * slope * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    return np.fft.rfftfreq(rises.size, slope)[1:], density[1:]


def band_ratio(frequency, density, estimate_frequency, estimate, band):
    """Mean ratio of a measured density to an estimate over the bins inside a band, and the number of bins."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"{np.count_nonzero(inside)} bins between {band[0]:.3g} and {band[1]:.3g} Hz")
    expected = resample(estimate_frequency, estimate, frequency[inside])
    return float(np.mean(density[inside] / expected)), int(np.count_nonzero(inside))


def edge_density(frequency, reference_hz, white, flicker, current, window):
    """Time-noise density of one switching node's crossing, which happens once a reference cycle.

    The node's current charges it for the window before the crossing, so white noise moves the crossing by its
    charge over the window divided by the current, and flicker, steady over the window, by window / current times
    its current.
    """
    if current <= 0 or window <= 0:
        raise NoiseError(f"a switching node has current {current:.3g} A and window {window:.3g} s")
    return white * window / (current ** 2 * reference_hz) + (window / current) ** 2 * np.asarray(flicker)


def dbc(time_density, output_hz):
    """Single-sideband phase noise of the output, dBc/Hz, from its time-noise density."""
    return 10 * np.log10((2 * math.pi * output_hz) ** 2 * np.asarray(time_density) / 2)


def shaped(loop, kind, density, frequency=OFFSETS_HZ):
    """Output time-noise density (s^2/Hz) of one source through its transfer to the output."""
    s = 2j * np.pi * frequency
    error = np.abs(loop.error_transfer(frequency)) ** 2
    closed = np.abs(loop.closed_loop(frequency)) ** 2
    ring = np.abs(loop.gain_hz_per_v / (loop.output_hz * s)) ** 2
    if kind == "input":
        transfer = closed
    elif kind == "pump":
        transfer = closed / (loop.pump_a * loop.reference_hz) ** 2
    elif kind == "vctrl":
        transfer = ring * np.abs(loop.regulator(frequency)) ** 2 * error
    elif kind == "vreg":
        transfer = ring * error
    elif kind == "ring":
        transfer = error
    else:
        raise NoiseError(f"no transfer for a source of kind {kind}")
    return transfer * np.asarray(density)


def filter_voltage_density(loop, temperature_c, frequency=OFFSETS_HZ):
    """vctrl noise of the filter's series resistor, the pump being a current source."""
    s = 2j * np.pi * frequency
    share = loop.c1_f / (loop.c1_f + loop.c2_f + s * loop.r_ohm * loop.c1_f * loop.c2_f)
    return resistor_density(loop.r_ohm, temperature_c) * np.abs(share) ** 2


def jitter(sources, frequency=OFFSETS_HZ):
    """rms jitter in seconds of each shaped source and their root sum of squares."""
    result = {name: math.sqrt(integrate(frequency, density)) for name, density in sources.items()}
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def write_table(path, sources, output_hz, frequency=OFFSETS_HZ, every=8):
    """Phase noise of the output by source and in total, dBc/Hz, one row per offset."""
    names = list(sources)
    total = sum(sources.values())
    lines = ["# phase noise of the 800 MHz output, dBc/Hz, an estimate from simulated sensitivities and device noise",
             "offset_hz " + " ".join(names) + " total"]
    for index in list(range(0, frequency.size, every)) + ([frequency.size - 1] if (frequency.size - 1) % every else []):
        values = [dbc(sources[name][index], output_hz) for name in names] + [dbc(total[index], output_hz)]
        lines.append(f"{frequency[index]:.4e} " + " ".join(f"{value:.2f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Offsets and each column of a phase-noise table, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such phase-noise table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split()[0] != "offset_hz":
        raise NoiseError(f"{path}: the first line is not a header starting with offset_hz")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}: row {number} is not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise NoiseError(f"{path}: row {number} has {len(row)} values for {len(names)} columns")
        rows.append(row)
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: the offsets do not rise")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names[1:], 1)}
