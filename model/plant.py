import bisect
import math
import random
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANDS = 8

REQUIRED = {
    "reference": ("frequency_hz", "divide"),
    "pump": ("up_a", "down_a", "preset_v", "preset_settle_s", "hold_leakage_a", "rail_low_v", "rail_high_v"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "regulator": ("gain", "pole_hz", "offset_v"),
    "ring": ("vreg_v", *(f"band{band}_hz" for band in range(BANDS)), "stop_v"),
    "tank": ("zero_code", "ring_up_s"),
    "model": ("pump_overlap_s",),
}

DETECTOR = ("settled_code", "offset_codes")

POSITIVE = ("reference.frequency_hz", "pump.up_a", "pump.down_a", "pump.preset_v", "pump.preset_settle_s",
            "filter.r_ohm", "filter.c1_f", "filter.c2_f", "regulator.pole_hz", "tank.ring_up_s",
            "model.pump_overlap_s")


class FiguresError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    source: str
    corner: str
    reference_hz: float
    divide: int
    up_a: float
    down_a: float
    preset_v: float
    preset_settle_s: float
    hold_leakage_a: float
    rail_low_v: float
    rail_high_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    regulator_gain: float
    regulator_pole_hz: float
    regulator_offset_v: float
    vreg_v: tuple
    band_hz: tuple
    stop_v: float
    zero_code: float
    ring_up_s: float
    pump_overlap_s: float
    detector_offset_codes: float


def _number(value, name, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{source}: {name} must be a finite number, not {value!r}")
    return float(value)


def figures_from_dict(data, source="figures", detector=True):
    values = {}
    for section, keys in REQUIRED.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise FiguresError(f"{source}: section [{section}] is missing")
        for key in keys:
            if key not in table:
                raise FiguresError(f"{source}: key {section}.{key} is missing")
            values[f"{section}.{key}"] = table[key]

    vreg = values["ring.vreg_v"]
    if not isinstance(vreg, list) or len(vreg) < 2:
        raise FiguresError(f"{source}: ring.vreg_v must be an array of at least two points")
    vreg = tuple(_number(point, "ring.vreg_v", source) for point in vreg)
    if any(later <= earlier for earlier, later in zip(vreg, vreg[1:])):
        raise FiguresError(f"{source}: ring.vreg_v must rise strictly")
    bands = []
    for band in range(BANDS):
        name = f"ring.band{band}_hz"
        table = values[name]
        if not isinstance(table, list) or len(table) != len(vreg):
            raise FiguresError(f"{source}: {name} must be an array of {len(vreg)} points, one for each vreg point")
        points = tuple(_number(point, name, source) for point in table)
        if any(point < 0 for point in points):
            raise FiguresError(f"{source}: {name} holds a negative frequency")
        bands.append(points)

    scalars = {name: _number(value, name, source) for name, value in values.items()
               if not name.startswith("ring.band") and name != "ring.vreg_v"}
    for name in POSITIVE:
        if scalars[name] <= 0:
            raise FiguresError(f"{source}: {name} must be positive, not {scalars[name]}")
    divide = scalars["reference.divide"]
    if divide != int(divide) or divide < 2 or int(divide) % 2:
        raise FiguresError(f"{source}: reference.divide must be an even whole number, not {divide}")
    if scalars["pump.rail_low_v"] >= scalars["pump.rail_high_v"]:
        raise FiguresError(f"{source}: pump.rail_low_v must lie below pump.rail_high_v")
    if scalars["ring.stop_v"] >= vreg[0]:
        raise FiguresError(f"{source}: ring.stop_v must lie below the first vreg point")

    # The model bench's own figures carry no detector, and the lock time read
    # from them does not depend on the trim code, so only they may leave it out.
    offset = 0.0
    if detector:
        table = data.get("detector")
        if not isinstance(table, dict):
            raise FiguresError(f"{source}: section [detector] is missing")
        for key in DETECTOR:
            if key not in table:
                raise FiguresError(f"{source}: key detector.{key} is missing")
        offset = _number(table["offset_codes"], "detector.offset_codes", source)
        settled = _number(table["settled_code"], "detector.settled_code", source)
        if abs(scalars["tank.zero_code"] + offset - settled - 0.5) > 1e-3:
            raise FiguresError(f"{source}: detector.offset_codes does not put the threshold half a code above "
                               f"detector.settled_code")

    return Figures(
        source=str(source), corner=str(data.get("corner", "")),
        reference_hz=scalars["reference.frequency_hz"], divide=int(divide),
        up_a=scalars["pump.up_a"], down_a=scalars["pump.down_a"], preset_v=scalars["pump.preset_v"],
        preset_settle_s=scalars["pump.preset_settle_s"], hold_leakage_a=scalars["pump.hold_leakage_a"],
        rail_low_v=scalars["pump.rail_low_v"], rail_high_v=scalars["pump.rail_high_v"],
        r_ohm=scalars["filter.r_ohm"], c1_f=scalars["filter.c1_f"], c2_f=scalars["filter.c2_f"],
        regulator_gain=scalars["regulator.gain"], regulator_pole_hz=scalars["regulator.pole_hz"],
        regulator_offset_v=scalars["regulator.offset_v"],
        vreg_v=vreg, band_hz=tuple(bands), stop_v=scalars["ring.stop_v"],
        zero_code=scalars["tank.zero_code"], ring_up_s=scalars["tank.ring_up_s"],
        pump_overlap_s=scalars["model.pump_overlap_s"], detector_offset_codes=offset,
    )


def load_dict(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise FiguresError(f"{path}: no such figures file") from None
    except tomllib.TOMLDecodeError as error:
        raise FiguresError(f"{path}: not a readable TOML file ({error})") from None


def load_figures(path, detector=True):
    return figures_from_dict(load_dict(path), source=str(path), detector=detector)


def vreg_at(figures, vctrl):
    return figures.regulator_gain * (vctrl - figures.preset_v) + figures.preset_v + figures.regulator_offset_v


def vctrl_at(figures, vreg):
    return figures.preset_v + (vreg - figures.preset_v - figures.regulator_offset_v) / figures.regulator_gain


def ring_hz(figures, band, vreg):
    # linear in the table, falling linearly to zero at stop_v below it, and
    # extended along the last segment above it
    table = figures.band_hz[band]
    points = figures.vreg_v
    if vreg < figures.stop_v:
        return 0.0
    if vreg < points[0]:
        return table[0] * (vreg - figures.stop_v) / (points[0] - figures.stop_v)
    index = min(bisect.bisect_right(points, vreg), len(points) - 1)
    low, high = points[index - 1], points[index]
    return max(table[index - 1] + (table[index] - table[index - 1]) * (vreg - low) / (high - low), 0.0)


def preset_conductance(figures):
    # conductance of the preset switch that brings vctrl from 0.6 V to within
    # 10 mV of the preset in preset_settle_s, both capacitors starting at 0.6 V
    r, c1, c2 = figures.r_ohm, figures.c1_f, figures.c2_f
    start_error = figures.preset_v - 0.6
    times = np.linspace(0.0, 4.0 * figures.preset_settle_s, 4001)

    def settle_time(conductance):
        a = np.array([[-(1.0 / r + conductance) / c2, 1.0 / (r * c2)], [1.0 / (r * c1), -1.0 / (r * c1)]])
        values, vectors = np.linalg.eig(a)
        weights = np.linalg.solve(vectors, np.array([start_error, start_error]))
        error = np.real((vectors[0] * weights) @ np.exp(np.outer(values, times)))
        outside = np.nonzero(np.abs(error) > 0.01)[0]
        if not len(outside):
            return 0.0
        return times[outside[-1] + 1] if outside[-1] + 1 < len(times) else math.inf

    low, high = 1e-9, 1e3
    for _ in range(80):
        middle = math.sqrt(low * high)
        if settle_time(middle) > figures.preset_settle_s:
            low = middle
        else:
            high = middle
    return high


class Plant:
    def __init__(self, figures, step_s=0.5e-9, vctrl_v=None, fb_phase=0.5, time_s=0.0, detector_noise_codes=0.0,
                 seed=None):
        self.figures = figures
        self.pfd_reset_s = figures.pump_overlap_s
        if detector_noise_codes < 0 or (detector_noise_codes > 0 and seed is None):
            raise ValueError("detector noise must not be negative, and needs a seed")
        self.detector_noise_codes = detector_noise_codes
        self._noise = random.Random(seed)
        self.detector_calls = 0
        self.detector_flips = 0
        self.preset_g = preset_conductance(figures)
        self.time = time_s
        self._bases = {}

        # Simpson pieces of at most a quarter of the fastest time constant. The
        # exponential part is exact at any length, and with these pieces the
        # fb_clk edges stay within 0.01 ps a reference cycle of 20 ps pieces.
        fastest = min(-1.0 / value for preset in (False, True)
                      for value in self._basis(preset)[0] if value < -1.0)
        self.step_s = min(step_s, fastest / 4.0)

        # filter and regulator state: vctrl, C1 voltage, vreg
        vctrl = figures.preset_v if vctrl_v is None else vctrl_v
        self.state = [vctrl, vctrl, self._vreg_target(vctrl)]

        # ring phase in ring cycles; fb_clk rises at whole multiples of divide
        self.phase = fb_phase * figures.divide
        half = figures.divide // 2
        self.next_edge = (math.floor(self.phase / half) + 1) * half
        self.fb_level = int(self.phase // half) % 2 == 0

        self.up = False
        self.down = False
        self.reset_at = None
        self.divider_running = True

        self.band = 4
        self.trim = 16
        self.preset = True
        self.hold = True
        self.line = False
        self.line_since = None
        self.trim_since = -math.inf
        self.trim_before = 16

        self.frequency = self.ring_hz(self.state[2])

    # controls from the logic
    def set_controls(self, band=None, trim=None, preset=None, hold=None, line=None):
        if band is not None and band != self.band:
            self.band = band
            self.frequency = self.ring_hz(self.state[2])
        if trim is not None and trim != self.trim:
            self.trim_before = self._settled_trim(self.time)
            self.trim = trim
            self.trim_since = self.time
        if preset is not None:
            self.preset = bool(preset)
        if hold is not None:
            self.hold = bool(hold)
        if line is not None:
            if line and not self.line:
                self.line_since = self.time
            if not line:
                self.line_since = None
            self.line = bool(line)

    @property
    def vctrl(self):
        return self.state[0]

    @property
    def vreg(self):
        return self.state[2]

    def _vreg_target(self, vctrl):
        return vreg_at(self.figures, vctrl)

    def ring_hz(self, vreg, band=None):
        return ring_hz(self.figures, self.band if band is None else band, vreg)

    # tank detector
    def _settled_trim(self, time):
        return self.trim if time - self.trim_since >= self.figures.ring_up_s else self.trim_before

    # threshold at the zero code plus the detector's offset, with a seeded
    # gaussian noise on it for every sample
    def threshold(self):
        return self.figures.zero_code + self.figures.detector_offset_codes

    def det_early(self, time=None):
        time = self.time if time is None else time
        if self.line_since is None or time - self.line_since < self.figures.ring_up_s:
            return False
        code = self._settled_trim(time)
        quiet = code < self.threshold()
        if not self.detector_noise_codes:
            return quiet
        early = code < self.threshold() + self._noise.gauss(0.0, self.detector_noise_codes)
        self.detector_calls += 1
        self.detector_flips += early != quiet
        return early

    # linear part: x' = A x + c over a piece of constant pump current, solved
    # exactly in the eigenbasis of A, because every piece has its own length
    def _basis(self, preset):
        cached = self._bases.get(preset)
        if cached is not None:
            return cached
        figures = self.figures
        r, c1, c2 = figures.r_ohm, figures.c1_f, figures.c2_f
        conductance = self.preset_g if preset else 0.0
        pole = 2.0 * math.pi * figures.regulator_pole_hz
        a = np.array([
            [-(1.0 / r + conductance) / c2, 1.0 / (r * c2), 0.0],
            [1.0 / (r * c1), -1.0 / (r * c1), 0.0],
            [pole * figures.regulator_gain, 0.0, -pole],
        ])
        values, vectors = np.linalg.eig(a)
        if np.max(np.abs(values.imag)) > 0 or np.linalg.cond(vectors) > 1e8:
            raise FiguresError(f"{figures.source}: the regulator pole coincides with the filter's own pole")
        result = (values.real.tolist(), vectors.real.tolist(), np.linalg.inv(vectors.real).tolist())
        self._bases[preset] = result
        return result

    def _propagate(self, state, drive, duration):
        values, vectors, inverse = self._basis(self.preset)
        modes = []
        for row in range(3):
            x = inverse[row][0] * state[0] + inverse[row][1] * state[1] + inverse[row][2] * state[2]
            c = inverse[row][0] * drive[0] + inverse[row][1] * drive[1] + inverse[row][2] * drive[2]
            product = values[row] * duration
            growth = math.exp(product)
            integral = duration if abs(product) < 1e-12 else math.expm1(product) / values[row]
            modes.append(growth * x + integral * c)
        return [vectors[row][0] * modes[0] + vectors[row][1] * modes[1] + vectors[row][2] * modes[2]
                for row in range(3)]

    def _drive(self):
        figures = self.figures
        vctrl = self.state[0]
        current = 0.0
        if self.hold:
            current = figures.hold_leakage_a
        else:
            if self.up and vctrl < figures.rail_high_v:
                current += figures.up_a
            if self.down and vctrl > figures.rail_low_v:
                current -= figures.down_a
        if self.preset:
            current += self.preset_g * figures.preset_v
        pole = 2.0 * math.pi * figures.regulator_pole_hz
        offset = figures.preset_v + figures.regulator_offset_v - figures.regulator_gain * figures.preset_v
        return (current / figures.c2_f, 0.0, pole * offset)

    def _piece(self, duration):
        drive = self._drive()
        middle = self._propagate(self.state, drive, duration / 2)
        end = self._propagate(middle, drive, duration / 2)
        start_hz = self.frequency
        middle_hz = self.ring_hz(middle[2])
        end_hz = self.ring_hz(end[2])
        advance = (start_hz + 4.0 * middle_hz + end_hz) * duration / 6.0
        return end, end_hz, advance

    # phase detector
    def _reference_edge(self):
        if self.reset_at is not None:
            return
        self.up = True
        if self.down:
            self.reset_at = self.time + self.pfd_reset_s

    def _feedback_edge(self):
        if self.reset_at is not None:
            return
        self.down = True
        if self.up:
            self.reset_at = self.time + self.pfd_reset_s

    def advance(self, end_time, reference_edges=()):
        edges = []
        pending = sorted(edge for edge in reference_edges if self.time < edge <= end_time)
        index = 0
        while self.time < end_time:
            stop = min(self.time + self.step_s, end_time)
            reference_due = index < len(pending) and pending[index] <= stop
            if reference_due:
                stop = pending[index]
            reset_due = self.reset_at is not None and self.reset_at <= stop
            if reset_due:
                stop = self.reset_at
                reference_due = index < len(pending) and pending[index] == stop
            duration = stop - self.time

            if duration > 0:
                end, end_hz, advance = self._piece(duration)
                if self.phase + advance >= self.next_edge:
                    crossing = self._crossing(self.next_edge - self.phase, advance, duration)
                    if crossing < duration:
                        end, end_hz, _ = self._piece(crossing)
                        stop = self.time + crossing
                        reference_due = reset_due = False
                    self.state, self.frequency, self.time = end, end_hz, stop
                    self.phase = self.next_edge
                    self.next_edge += self.figures.divide // 2
                    # a stopped divider holds fb_clk, and the pfd sees no edge of it
                    if self.divider_running:
                        self.fb_level = not self.fb_level
                        edges.append((stop, self.fb_level))
                        if self.fb_level:
                            self._feedback_edge()
                    if not (reference_due or reset_due):
                        continue
                else:
                    self.state, self.frequency, self.time = end, end_hz, stop
                    self.phase += advance
            self.time = stop

            if reset_due:
                self.up = self.down = False
                self.reset_at = None
            if reference_due:
                self._reference_edge()
                index += 1
        return edges

    def _crossing(self, needed, advance, duration):
        # phase is taken as quadratic over the piece, with the start frequency
        # as its slope and the Simpson advance at its end
        slope = self.frequency
        curve = (advance - slope * duration) / duration ** 2
        if abs(curve) * duration < 1e-9 * max(slope, 1.0):
            return min(needed / slope, duration)
        root = slope * slope + 4.0 * curve * needed
        time = (-slope + math.sqrt(max(root, 0.0))) / (2.0 * curve)
        return min(max(time, 0.0), duration)
