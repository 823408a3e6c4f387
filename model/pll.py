"""Phase-domain model of the loop: pump, filter, regulator, ring and divider, with the pfd's sampling delay.

Phase is kept as time at the phase detector: the error is the feedback edge minus the reference edge, in seconds,
so a late feedback edge is a positive error and turns the up current on.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, optimize

import fit


class LoopError(ValueError):
    pass


def unity():
    return fit.Rational([1.0], [1.0], 1.0)


@dataclass
class Loop:
    up_a: float
    down_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    gain_hz_per_v: float
    regulator: fit.Rational = field(default_factory=unity)
    reference_hz: float = 50e6
    divide: int = 16
    overlap_s: float = 0.0
    recovery: "Recovery | None" = None
    vctrl_load_f: float = 0.0

    def __post_init__(self):
        for name in ("up_a", "down_a", "r_ohm", "c1_f", "c2_f", "gain_hz_per_v", "reference_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} is {value}, not a positive number")
        if self.divide < 1 or self.overlap_s < 0 or not (math.isfinite(self.vctrl_load_f) and self.vctrl_load_f >= 0):
            raise LoopError(f"divide {self.divide}, overlap {self.overlap_s} or vctrl load {self.vctrl_load_f} is out of range")

    @property
    def pump_a(self):
        return (self.up_a + self.down_a) / 2

    @property
    def shunt_f(self):
        """C2 with the other loads on vctrl beside it."""
        return self.c2_f + self.vctrl_load_f

    @property
    def output_hz(self):
        return self.divide * self.reference_hz

    def filter_impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        series = self.r_ohm + 1 / (s * self.c1_f)
        return 1 / (s * self.shunt_f + 1 / series)

    def open_loop(self, frequency):
        frequency = np.asarray(frequency, float)
        s = 2j * np.pi * frequency
        delay = np.exp(-s / (2 * self.reference_hz))
        return (self.pump_a * self.filter_impedance(frequency) * self.regulator(frequency)
                * self.gain_hz_per_v / (self.divide * s) * delay)

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def error_transfer(self, frequency):
        return 1 / (1 + self.open_loop(frequency))

    def crossover_hz(self):
        grid = np.logspace(2, math.log10(self.reference_hz / 2), 2000)
        magnitude = np.abs(self.open_loop(grid))
        below = np.nonzero(magnitude < 1)[0]
        if not below.size or below[0] == 0:
            raise LoopError("the open-loop gain does not cross unity between 100 Hz and half the reference")
        low, high = grid[below[0] - 1], grid[below[0]]
        return optimize.brentq(lambda f: math.log(abs(self.open_loop(f))), low, high, xtol=1e-6 * low)

    def phase_margin_deg(self):
        crossover = self.crossover_hz()
        grid = np.logspace(2, math.log10(crossover), 2000)
        phase = np.unwrap(np.angle(self.open_loop(grid)))
        # the loop is type II, so the phase starts near -180 degrees at low frequency
        phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
        return math.degrees(math.pi + phase[-1])

    def bandwidth_hz(self):
        """The -3 dB frequency of the closed loop, above any peaking."""
        grid = np.logspace(2, math.log10(self.reference_hz / 2), 4000)
        magnitude = np.abs(self.closed_loop(grid))
        peak = int(np.argmax(magnitude))
        below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
        if not below.size:
            raise LoopError("the closed loop does not fall 3 dB below half the reference")
        index = peak + below[0]
        low, high = grid[index - 1], grid[index]
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), low, high, xtol=1e-6 * low)

    def state_space(self):
        """A and B of filter, regulator and phase error, driven by the pump current."""
        ar, br, cr, dr = self.regulator.state_space()
        order = ar.shape[0]
        size = 3 + order
        a = np.zeros((size, size))
        b = np.zeros(size)
        # states: C1 voltage, vctrl, regulator, phase error
        a[0, 0], a[0, 1] = -1 / (self.r_ohm * self.c1_f), 1 / (self.r_ohm * self.c1_f)
        a[1, 0], a[1, 1] = 1 / (self.r_ohm * self.shunt_f), -1 / (self.r_ohm * self.shunt_f)
        b[1] = 1 / self.shunt_f
        a[2:2 + order, 2:2 + order] = ar
        a[2:2 + order, 1] = br[:, 0]
        scale = -self.gain_hz_per_v / self.output_hz
        a[-1, 2:2 + order] = scale * cr[0]
        a[-1, 1] = scale * dr[0, 0]
        return a, b

    def step_response(self, error_s, frequency_error_hz, cycles, release=None, trace=None, trace_step=None):
        """Phase error at each of the next reference edges, the first being the start.

        The loop starts with vctrl and C1 at the voltage that puts the ring frequency_error_hz off its target and the
        regulator settled there. At every reference edge the pump runs for the error's length (up for a late feedback
        edge, down for an early one) and then both run for the pfd's overlap. release, if given, is a Release: the
        current that releasing the preset puts into vctrl, which starts some time before the first reference edge,
        and the error then is whatever gives error_s at that edge. In the first cycles after a release the pump
        delivers the recovery's share of that charge, where the loop has one. trace, if given, is a list that
        receives the time and state at every trace_step and at every change of current.
        """
        a, b = self.state_space()
        size = a.shape[0]
        ar, br, cr, dr = self.regulator.state_space()
        dc = float(self.regulator(0.0).real)
        offset = frequency_error_hz / (self.gain_hz_per_v * dc)
        state = np.zeros(size)
        state[0] = state[1] = offset
        if ar.shape[0]:
            state[2:-1] = -np.linalg.solve(ar, br[:, 0]) * offset
        period = 1 / self.reference_hz
        release = release or Release(0.0, period, np.zeros(0))
        step = Propagator(a, b, max(period, release.lead_s, release.step_s))

        def advance(state, start, end, pulses):
            """From start to end, the pump's current given as (until, current) pieces and the release's added."""
            grid = np.arange(start, end, trace_step) if trace is not None and trace_step else []
            cuts = sorted({start, end, *[until for until, _ in pulses if start < until < end],
                           *[cut for cut in release.cuts() if start < cut < end], *grid})
            for low, high in zip(cuts[:-1], cuts[1:]):
                middle = (low + high) / 2
                pump = next((current for until, current in pulses if middle < until), 0.0)
                state = step(state, pump + release.current(middle), high - low)
                if trace is not None:
                    trace.append((high, state.copy()))
            return state

        recovering = self.recovery is not None and release.currents_a.size > 0
        if recovering and abs(release.lead_s - self.recovery.lead_s) > 1e-12:
            raise LoopError(f"the pump's recovery was measured {self.recovery.lead_s * 1e9:.2f} ns after a release, "
                            f"not {release.lead_s * 1e9:.2f} ns")

        # no pump current before the first edge, and the error there only adds to the phase
        state = advance(state, -release.lead_s, 0.0, [])
        state[-1] = error_s
        errors = [error_s]
        for cycle in range(cycles):
            start = cycle * period
            error = state[-1]
            width = abs(error)
            if width + self.overlap_s >= period:
                raise LoopError(f"a phase error of {error * 1e9:.2f} ns leaves the pfd's linear range")
            share = self.recovery.share(cycle, error) if recovering else 1.0
            pulses = [(start + width, share * (self.up_a if error > 0 else -self.down_a)),
                      (start + width + self.overlap_s, share * (self.up_a - self.down_a))]
            state = advance(state, start, start + period, pulses)
            errors.append(state[-1])
        return np.array(errors)

    def cycle_charge(self, error_s):
        """The pump's charge into vctrl in a settled reference cycle with the given error."""
        drive = self.up_a * error_s if error_s > 0 else self.down_a * error_s
        return drive + (self.up_a - self.down_a) * self.overlap_s

    def settle_time_s(self, errors, within_s):
        """Time of the first reference edge after which the error stays within a bound."""
        outside = np.nonzero(np.abs(errors) > within_s)[0]
        if outside.size and outside[-1] == errors.size - 1:
            raise LoopError(f"the error is still over {within_s * 1e12:.0f} ps at the end of the response")
        return (outside[-1] + 1 if outside.size else 0) / self.reference_hz


SHARE_LIMIT = 10.0


@dataclass
class Recovery:
    """Share of the model's own pump charge that the pfd and pump deliver in each of the first cycles after cp_preset
    and cp_hold are released lead_s before the first reference edge, measured on transistors, by (cycle, sign of the
    error)."""
    lead_s: float
    shares: dict
    cycles: int = field(init=False, default=0)

    def __post_init__(self):
        self.cycles = 1 + max((cycle for cycle, _ in self.shares), default=-1)
        wanted = {(cycle, sign) for cycle in range(self.cycles) for sign in (1, -1)}
        if set(self.shares) != wanted:
            raise LoopError(f"the recovery gives shares for {sorted(self.shares)}, not for both signs of every cycle")
        # a share may be negative, because the pump's first pulse after the release can carry a charge of its own
        # that outweighs a 1 ns error of one sign; a share past SHARE_LIMIT is no pump's
        if not all(math.isfinite(share) and abs(share) < SHARE_LIMIT for share in self.shares.values()):
            raise LoopError(f"the recovery's shares {sorted(self.shares.values())} are not all finite and within "
                            f"{SHARE_LIMIT:g} of zero")

    def share(self, cycle, error_s):
        if cycle >= self.cycles:
            return 1.0
        return self.shares[(cycle, 1 if error_s > 0 else -1)]


@dataclass
class Release:
    """Current into vctrl in equal steps from lead_s before the first reference edge."""
    lead_s: float
    step_s: float
    currents_a: np.ndarray

    def cuts(self):
        return -self.lead_s + self.step_s * np.arange(len(self.currents_a) + 1)

    def current(self, time):
        index = int(np.floor((time + self.lead_s) / self.step_s))
        return float(self.currents_a[index]) if 0 <= index < len(self.currents_a) else 0.0


class Propagator:
    """x(t) of x' = A x + B u over any span for a constant u, from the exponentials of the augmented matrix over
    spans of 2^k fs, so that each step costs a few small products and no matrix exponential."""

    QUANTUM = 1e-15

    def __init__(self, a, b, longest=1e-6):
        size = a.shape[0]
        block = np.zeros((size + 1, size + 1))
        block[:size, :size] = a
        block[:size, size] = b
        self.size = size
        self.powers = []
        span = self.QUANTUM
        while span <= 2 * longest:
            self.powers.append(linalg.expm(block * span))
            span *= 2

    def __call__(self, state, current, span):
        count = int(round(span / self.QUANTUM))
        if count < 0:
            raise LoopError(f"a span of {span:.3g} s is negative")
        if count >> len(self.powers):
            raise LoopError(f"a span of {span:.3g} s is longer than the propagator covers")
        vector = np.append(state, current)
        bit = 0
        while count:
            if count & 1:
                vector = self.powers[bit] @ vector
            count >>= 1
            bit += 1
        return vector[:self.size]
