"""Headroom, switch overdrive and currents of the pump bench from its sweeps of vctrl over the control range."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CONTROL_RANGE = (0.8, 1.3)
PRESET_V = 1.05
SATURATION_MV = 50
OVERDRIVE_MV = 100
TOLERANCE_V = 1e-6
RAMP_START = 100e-9
RAMP_END = 2.3e-6


def read_table(path, prefix):
    """vctrl over the ramp, in rising order, and the named columns of a wrdata file written with wr_singlescale and
    wr_vecnames, whose first column after time is v(sweep)."""
    path = Path(path)
    time, columns = measure.read_wrdata(path)
    names = path.read_text().split("\n", 1)[0].split()[1:]
    if len(names) != columns.shape[1] or len(names) < 2 or names[0] != "v(sweep)":
        raise MeasureError(f"{path}: the header does not name v(sweep) and one column for each value")
    names = names[1:]
    if prefix is not None and not all(name.startswith(prefix) for name in names):
        raise MeasureError(f"{path}: columns without the prefix {prefix!r}")
    ramp = (time > RAMP_START) & (time <= RAMP_END)
    # a breakpoint can repeat a time point
    keep = np.flatnonzero(ramp)
    keep = keep[np.concatenate([[True], np.diff(columns[keep, 0]) != 0])]
    vctrl = columns[keep, 0]
    if vctrl.size < 20 or np.any(np.diff(vctrl) > 0):
        raise MeasureError(f"{path}: vctrl does not fall through the ramp from {RAMP_START * 1e9:.0f} ns to "
                           f"{RAMP_END * 1e6:.1f} us")
    if vctrl[-1] > CONTROL_RANGE[0] + TOLERANCE_V or vctrl[0] < CONTROL_RANGE[1] - TOLERANCE_V:
        raise MeasureError(f"{path}: the ramp runs {vctrl[-1]:.3f} to {vctrl[0]:.3f} V, short of the control range")
    return vctrl[::-1], [name[len(prefix or ""):] for name in names], columns[keep, 1:][::-1]


def least(vctrl, names, columns, bar, label):
    """Least value over the control range with the state and device that give it, the least at the preset, and the
    span of vctrl around the preset over which every column meets the bar (None where the preset itself misses it)."""
    inside = (vctrl >= CONTROL_RANGE[0] - TOLERANCE_V) & (vctrl <= CONTROL_RANGE[1] + TOLERANCE_V)
    worst = columns.min(axis=1)
    row = int(np.flatnonzero(inside)[np.argmin(worst[inside])])
    column = int(np.argmin(columns[row]))
    preset = int(np.argmin(np.abs(vctrl - PRESET_V)))
    at_preset = min(float(np.interp(PRESET_V, vctrl, columns[:, index])) for index in range(columns.shape[1]))
    state, _, device = names[column].partition("_")
    result = {f"{label}_mv": float(worst[row]), f"{label}_preset_mv": at_preset,
              f"{label}_where": f"{device} of the {state} pump at {vctrl[row]:.3f} V"}
    if worst[preset] < bar:
        return result
    low = high = preset
    while low > 0 and inside[low - 1] and worst[low - 1] >= bar:
        low -= 1
    while high < vctrl.size - 1 and inside[high + 1] and worst[high + 1] >= bar:
        high += 1
    result[f"{label}_low_v"] = float(vctrl[low])
    result[f"{label}_high_v"] = float(vctrl[high])
    return result


def currents(vctrl, names, columns):
    """Up and down currents at the preset in uA, with the idle pump's pin current taken off both, and the up/down
    mismatch of largest size over the control range."""
    if names != ["up_a", "down_a", "idle_a"]:
        raise MeasureError(f"the currents file holds {names}, not up_a, down_a and idle_a")
    up = columns[:, 0] + columns[:, 2]
    down = columns[:, 1] - columns[:, 2]
    up_preset, down_preset = np.interp(PRESET_V, vctrl, up), np.interp(PRESET_V, vctrl, down)
    if up_preset <= 0 or down_preset <= 0:
        raise MeasureError(f"pump currents at the preset are {up_preset:.3g} and {down_preset:.3g} A")
    inside = (vctrl >= CONTROL_RANGE[0] - TOLERANCE_V) & (vctrl <= CONTROL_RANGE[1] + TOLERANCE_V)
    mismatch = 200 * (up[inside] - down[inside]) / (up[inside] + down[inside])
    return {"pump_up_ua": float(up_preset * 1e6), "pump_down_ua": float(down_preset * 1e6),
            "pump_mismatch_pct": float(mismatch[np.argmax(np.abs(mismatch))])}


def figures(folder):
    folder = Path(folder)
    result = least(*read_table(folder / "pump_sources.txt", "sat_"), SATURATION_MV, "pump_saturation")
    result.update(least(*read_table(folder / "pump_switches.txt", "od_"), OVERDRIVE_MV, "pump_switch_overdrive"))
    result.update(currents(*read_table(folder / "pump_currents.txt", None)))
    return result


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else measure.run_environment()[0]
    result = figures(folder)
    for name, value in result.items():
        if name.endswith("_where"):
            print(f"{name.removesuffix('_where')} least at {value}")
    for name, value in result.items():
        if not name.endswith("_where"):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
