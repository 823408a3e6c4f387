"""Tuning figures of the ring from its table of band, vctrl and frequency."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

TARGET_MHZ = 800.0


def read_table(path):
    """Points of the sweep as {band: (vctrl, MHz)}, each sorted by vctrl."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no tuning table")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            band, vctrl, freq = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: expected 'band vctrl_v freq_mhz', found {line[:60]!r}") from None
        if len(words) != 3 or not np.isfinite(freq) or freq <= 0:
            raise MeasureError(f"{path}:{number}: bad point {line[:60]!r}")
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
    return table


def lock_point(vctrl, freq, target=TARGET_MHZ):
    """vctrl at which the band gives the target, and the gain there in GHz/V, or None outside the band."""
    for index in range(vctrl.size - 1):
        low, high = sorted((freq[index], freq[index + 1]))
        if low <= target <= high and freq[index + 1] != freq[index]:
            slope = (freq[index + 1] - freq[index]) / (vctrl[index + 1] - vctrl[index])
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


def main(argv):
    path = argv[1] if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "tuning.txt"
    for name, value in figures(read_table(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
