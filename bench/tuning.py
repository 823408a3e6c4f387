"""Tuning figures of the ring from its table of band, vctrl and frequency, the bands at the pump's preset, and the
settling of the band with every capacitor open."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TARGET_MHZ = 800.0
GRID_STEP_V = 0.1
PRESET_SPREAD_V = 0.005

# band settling, timed from the switch into the band
SETTLE_EARLY_S = 100e-9
SETTLE_LATE_S = 1e-6
SETTLE_CYCLES = 8
STEPS_PER_CYCLE = 50
# a cycle this far from its window's median means a lost edge or a glitch
CYCLE_SPREAD = 0.1


def read_points(path):
    """Rows of 'band vctrl_v freq_mhz' as a list of (band, vctrl, MHz)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            band, vctrl, freq = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected 'band vctrl_v freq_mhz', found {line[:60]!r}") from None
        if len(words) != 3 or not np.isfinite(vctrl) or not np.isfinite(freq) or freq <= 0:
            raise MeasureError(f"{path}:{number}: bad point {line[:60]!r}")
        rows.append((band, vctrl, freq))
    return rows


def read_table(path):
    """Points of the sweep as {band: (vctrl, MHz)}, each sorted by vctrl."""
    points = {}
    for band, vctrl, freq in read_points(path):
        points.setdefault(band, []).append((vctrl, freq))
    if len(points) < 2:
        raise MeasureError(f"{path}: needs at least two bands")
    table = {}
    for band, rows in sorted(points.items()):
        rows.sort()
        vctrl, freq = (np.array(column) for column in zip(*rows))
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise MeasureError(f"{path}: band {band} needs two or more distinct vctrl points")
        table[band] = (vctrl, freq)
    if list(table) != list(range(min(table), max(table) + 1)):
        raise MeasureError(f"{path}: bands {list(table)} are not consecutive")
    # a band without a point at either end of the range would hide its lowest or highest frequency
    ends = {(float(vctrl[0]), float(vctrl[-1])) for vctrl, _ in table.values()}
    if len(ends) != 1:
        raise MeasureError(f"{path}: the bands do not all span the same control range")
    return table


def read_preset(path):
    """Points at the preset as (bands, vctrl, MHz) arrays, one row for each band."""
    rows = read_points(path)
    bands = [band for band, _, _ in rows]
    repeated = sorted({band for band in bands if bands.count(band) > 1})
    if repeated:
        raise MeasureError(f"{path}: band {repeated[0]} is listed {bands.count(repeated[0])} times")
    if len(rows) < 2:
        raise MeasureError(f"{path}: needs one point for each of at least two bands")
    band, vctrl, freq = (np.array(column) for column in zip(*rows))
    return band, vctrl, freq


def lock_point(vctrl, freq, target=TARGET_MHZ):
    """vctrl at which the band gives the target, and the gain there in GHz/V, or None outside the band.

    The gain is the slope between the two neighbouring points around the crossing, so they must be one grid step apart.
    """
    for index in range(vctrl.size - 1):
        low, high = sorted((freq[index], freq[index + 1]))
        if low <= target <= high and freq[index + 1] != freq[index]:
            span = vctrl[index + 1] - vctrl[index]
            if span > GRID_STEP_V * 1.001:
                raise MeasureError(f"the points around {target:g} MHz at {vctrl[index]:g} and {vctrl[index + 1]:g} V "
                                   f"are more than {GRID_STEP_V:g} V apart")
            slope = (freq[index + 1] - freq[index]) / span
            return vctrl[index] + (target - freq[index]) / slope, slope / 1000
    return None


def figures(table):
    bands = sorted(table)
    low = {band: float(np.min(table[band][1])) for band in bands}
    high = {band: float(np.max(table[band][1])) for band in bands}
    overlaps = []
    for band, above in zip(bands[:-1], bands[1:]):
        span = min(high[band] - low[band], high[above] - low[above])
        if span <= 0:
            raise MeasureError(f"band {band} or {above} does not tune")
        overlaps.append(100 * (high[band] - low[above]) / span)
    result = {"f_low_mhz": min(low.values()), "f_high_mhz": max(high.values()), "overlap_pct": min(overlaps)}
    gains = {}
    for band in bands:
        found = lock_point(*table[band])
        if found:
            result[f"lock_vctrl_band{band}_v"] = found[0]
            result[f"gain_band{band}_ghz_per_v"] = gains[band] = found[1]
    if not gains:
        raise MeasureError(f"no band reaches {TARGET_MHZ:g} MHz")
    result["gain_max_ghz_per_v"] = max(gains.values())
    result["gain_min_ghz_per_v"] = min(gains.values())
    return result


def preset_figures(preset):
    _, vctrl, freq = preset
    if np.ptp(vctrl) > PRESET_SPREAD_V:
        raise MeasureError(f"vctrl moved from {np.min(vctrl):.4f} to {np.max(vctrl):.4f} V between the preset runs")
    return {"preset_v": float(np.mean(vctrl)), "preset_slowest_mhz": float(np.min(freq)),
            "preset_fastest_mhz": float(np.max(freq))}


def window(time, rises, what):
    """Frequency over the rises of one window of whole cycles, and its time points a cycle."""
    if rises.size < SETTLE_CYCLES + 1:
        raise MeasureError(f"the {what} window has {rises.size} rising crossings, needs {SETTLE_CYCLES + 1}")
    lengths = np.diff(rises)
    if np.any(np.abs(lengths / np.median(lengths) - 1) > CYCLE_SPREAD):
        raise MeasureError(f"the cycles of the {what} window range from {1e12 * lengths.min():.1f} to "
                           f"{1e12 * lengths.max():.1f} ps")
    steps = np.count_nonzero((time > rises[0]) & (time <= rises[-1])) / SETTLE_CYCLES
    if steps < STEPS_PER_CYCLE:
        raise MeasureError(f"the {what} window has {steps:.1f} time points a cycle, fewer than {STEPS_PER_CYCLE}")
    return SETTLE_CYCLES / (rises[-1] - rises[0])


def settling_figures(time, columns):
    """Frequency of the ring from its differential output (first column) over the first whole cycles from 100 ns
    after the band's select (third column) rises and over the last ones to 1 us after it, the size of their change
    in percent, and the change of vreg (second column) between them."""
    if columns.shape[1] < 3:
        raise MeasureError("the settling run needs the ring's output, vreg and the band select")
    select = columns[:, 2]
    high = select >= 0.5 * select.max()
    if select.max() - select.min() < 0.5 or high[0] or not np.all(high[np.argmax(high):]):
        raise MeasureError("the settling run's band select does not rise once and stay high")
    # the select is altered at a stop, so it steps between the last low point and the next
    switch = time[np.argmax(high) - 1]
    if time[-1] < switch + SETTLE_LATE_S * (1 - 1e-9):
        raise MeasureError(f"the settling run ends {1e9 * (time[-1] - switch):.1f} ns after the band switch, "
                           f"short of {1e9 * SETTLE_LATE_S:g} ns")
    rises = measure.crossings(time, columns[:, 0], 0.0)
    early = rises[rises >= switch + SETTLE_EARLY_S][:SETTLE_CYCLES + 1]
    late = rises[rises <= switch + SETTLE_LATE_S][-(SETTLE_CYCLES + 1):]
    early_hz = window(time, early, "100 ns")
    late_hz = window(time, late, "1 us")
    if late[0] <= early[-1]:
        raise MeasureError("the settling run's two windows overlap")
    vreg = [float(np.mean(columns[(time >= edges[0]) & (time <= edges[-1]), 1])) for edges in (early, late)]
    return {"band_open_100ns_mhz": early_hz / 1e6, "band_open_1us_mhz": late_hz / 1e6,
            "band_drift_pct": 100 * abs(late_hz / early_hz - 1), "band_open_vreg_change_mv": 1000 * (vreg[1] - vreg[0])}


def main(argv):
    tuning_path = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "tuning.txt"
    preset_path = Path(argv[2]) if len(argv) > 2 else tuning_path.with_name("preset.txt")
    settling_path = Path(argv[3]) if len(argv) > 3 else tuning_path.with_name("settling.txt")
    result = figures(read_table(tuning_path)) | preset_figures(read_preset(preset_path))
    result |= settling_figures(*measure.read_wrdata(settling_path))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
