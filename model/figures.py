"""The corner figures file that the model bench writes and the plant, the lock-time harness and the loop runs read."""

import math
import tomllib
from pathlib import Path

BANDS = 8

REQUIRED = {
    "": ("corner", "vdd_v", "temperature_c"),
    "reference": ("frequency_hz", "divide"),
    "pump": ("up_a", "down_a", "preset_v", "preset_settle_s", "hold_leakage_a", "rail_low_v", "rail_high_v"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "regulator": ("gain", "pole_hz", "offset_v"),
    "ring": ("vreg_v", *(f"band{band}_hz" for band in range(BANDS)),
             *(f"band{band}_current_a" for band in range(BANDS)), "stop_v"),
    "tank": ("zero_code", "ring_up_s"),
}

COMMENTS = {
    ("pump", "up_a"): "up current at vctrl = preset",
    ("pump", "down_a"): "down current at vctrl = preset",
    ("pump", "preset_v"): "vctrl that cp_preset (with cp_hold) settles to",
    ("pump", "preset_settle_s"): "time for the preset to bring vctrl from 0.6 V to within 10 mV",
    ("pump", "hold_leakage_a"): "net current into vctrl with cp_hold on (negative lowers vctrl)",
    ("pump", "rail_low_v"): "lowest vctrl the pump can pull to, with its currents within 10 %",
    ("pump", "rail_high_v"): "highest",
    ("filter", "r_ohm"): "series zero resistor",
    ("filter", "c1_f"): "series capacitor",
    ("filter", "c2_f"): "shunt capacitor",
    ("regulator", "gain"): "dc gain from vctrl to vreg",
    ("regulator", "pole_hz"): "single-pole fit of vctrl to vreg",
    ("regulator", "offset_v"): "vreg minus vctrl at the preset",
    ("ring", "vreg_v"): "vreg points of the tables below",
    ("ring", "stop_v"): "vreg below which the slowest band stops oscillating",
    ("tank", "zero_code"): "trim code of zero tank phase at 800 MHz; det_early is high (add capacitance) below it",
    ("tank", "ring_up_s"): "time for the line to settle after it is enabled or the code changes",
}


class FiguresError(ValueError):
    pass


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    value = float(value)
    if not math.isfinite(value):
        raise FiguresError(f"{value} cannot be written to the figures file")
    text = f"{value:.6g}"
    return text if "e" in text or "." in text else f"{text}.0"


def write(path, title, figures, without=()):
    """Write the figures, a dict of sections, under a first comment line, every required section present but those
    named in without."""
    lines = [f"# {title}"]
    for key, value in figures.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {_value(value)}")
    for section, values in figures.items():
        if not isinstance(values, dict):
            continue
        lines += ["", f"[{section}]"]
        for key, value in values.items():
            comment = COMMENTS.get((section, key))
            lines.append(f"{key} = {_value(value)}" + (f"  # {comment}" if comment else ""))
    text = "\n".join(lines) + "\n"
    check(tomllib.loads(text), path, without)
    Path(path).write_text(text)


def check(figures, where, without=()):
    if set(without) - (set(REQUIRED) - {"", "ring"}):
        raise FiguresError(f"{where}: the sections {sorted(without)} cannot be left out")
    for section, keys in REQUIRED.items():
        if section in without:
            continue
        values = figures.get(section, {}) if section else figures
        if not isinstance(values, dict):
            raise FiguresError(f"{where}: [{section}] is not a section")
        missing = [key for key in keys if key not in values]
        if missing:
            raise FiguresError(f"{where}: [{section or 'top'}] lacks {', '.join(missing)}")
    points = len(figures["ring"]["vreg_v"])
    for band in range(BANDS):
        for key in (f"band{band}_hz", f"band{band}_current_a"):
            if len(figures["ring"][key]) != points:
                raise FiguresError(f"{where}: [ring] {key} has {len(figures['ring'][key])} points, vreg_v has {points}")
    return figures


def read(path, without=()):
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no such figures file")
    try:
        figures = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FiguresError(f"{path}: {error}") from None
    return check(figures, path, without)
