"""Block runs of the model bench at one corner, and the figures taken from them."""

import math
import re

import numpy as np

import netlist
from spice import BenchError, deck, measure, printed

BANDS = 8
TRIM_CODES = 32
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
DIVIDE = 16
VREG_GRID = np.round(np.arange(0.80, 1.31, 0.10), 2)

# Ring sweep. Each band runs for a few cycles at each of a few vctrl levels, every run from the regulator's own
# operating point, so the regulator's slow large-signal response never enters. The ring draws its current from the
# first cycle on and vreg droops by some tens of mV, and every cycle is paired with its own mean vreg.
SWEEP_LEVELS = (0.78, 0.97, 1.155, 1.34)
# four cycles after the plates settle leave two or more at each level, the eight in all that the fit needs
SWEEP_CYCLES = 4
SWEEP_REACH = 0.02
STEPS_PER_CYCLE = 50
# the next band is faster by up to this ratio, so its step is set from the band below with this margin
BAND_STEP_MARGIN = 1.2
PROBE_SPAN = 10e-9
PROBE_STEP = 25e-12
STARTUP_CYCLES = 2
# An open band capacitor's plate leaves the operating point off its running level and settles through its resistor
# with a time constant near 3 ns. At slow band 7 ran 0.5% fast in its first cycles, so every run also leaves out
# the cycles of its first 10 ns. The fits at the vreg grid read within 0.02% in frequency and 0.09% in current of
# those from seven cycles after 15 ns at every corner, though the worst cycle now sits up to 0.05% off its fit.
PLATE_SETTLE = 10e-9
START_LEVEL = 0.70
STOP_LEVELS = (0.70, 0.65, 0.60, 0.55, 0.50, 0.45, 0.40)
STOP_STEP = 200e-12
STOP_SPAN = 40e-9
STOP_WINDOW = 30e-9
# A level that swings full in its window with fewer than two rising crossings runs too slowly to judge (its period
# was 23 ns at 0.69 V at ss, -40 C and 1.71 V), so the stop runs are repeated at twice the span and window, at most
# this many times.
STOP_WIDENINGS = 3

# The ring starts from one stage held at the rails of its supply. From its balanced operating point every inverter
# conducts, and the regulator takes tens of ns to recover from that load. A start level above vreg forward-biases
# the pull-up junctions and charges vreg, so the low levels of the stop runs start from a kick instead.
START_KICK = "ikick 0 xring.stage1p pwl(0 0 100p 0 200p 2m 300p 0)"

# wire loads between blocks, as the top level carries them
WIRES = ["cwvreg vreg 0 30f", "cwoutp outp 0 5f", "cwoutn outn 0 5f", "cwclk clk 0 25f"]


def start_levels(prefix, level):
    return f".ic v({prefix}.stage1p)=0 v({prefix}.stage1n)={level:.4f}"


def supply(env):
    return [f"vsupply vdd 0 {env['vdd']}"]


def band_levels(env, band):
    return {f"band{bit}": env["vdd"] * (band >> bit & 1) for bit in range(3)}


def load_table(vreg, current):
    """B-source arguments of the ring's supply current against vreg, falling to zero at 0 V and flat above."""
    points = ", ".join(f"{v:.4f}, {i:.6e}" for v, i in zip([0.0, *vreg], [0.0, *current]))
    return f"pwl(v(%s), {points})"


# ring sweep

def sweep_deck(env, guess):
    circuit = supply(env) + [
        f"vcontrol vctrl 0 {SWEEP_LEVELS[0]}",
        "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
        "xregulator vctrl vreg vdd 0 regulator",
        "vringsupply vreg vreg_ring 0",
        "xring vreg_ring band0 band1 band2 outp outn vdd 0 ring",
        "xbuffer outp outn clk vdd 0 cml2cmos",
    ] + WIRES + [start_levels("xring", START_LEVEL)] + nodeset(guess, xregulator=REGULATOR, xring=("xring",), xbuffer=("xbuffer",))
    # A short run of the slowest band at each level sets its step, and each band's runs set the next band's. The
    # periods are kept in the constants plot, which destroy leaves alone.
    control = [f"let periods = vector({len(SWEEP_LEVELS)})", "let tmax = 0", "let span = 0"]
    for index, level in enumerate(SWEEP_LEVELS):
        control += [f"alter vcontrol dc = {level}", f"tran {PROBE_STEP:.4e} {PROBE_SPAN:.4e} 0 {PROBE_STEP:.4e}",
                    *last_period(f"periods[{index}]"), "destroy all"]
    for band in range(BANDS):
        control += [f"alter v{name} dc = {value:.4g}" for name, value in band_levels(env, band).items()]
        for index, level in enumerate(SWEEP_LEVELS):
            control += [f"alter vcontrol dc = {level}",
                        f"let tmax = periods[{index}] / {STEPS_PER_CYCLE * BAND_STEP_MARGIN}",
                        f"let span = {SWEEP_CYCLES} * periods[{index}] + {PLATE_SETTLE:.4e}",
                        f"echo band{band}_level{index}_tmax = $&tmax",
                        "tran $&tmax $&span 0 $&tmax",
                        f"wrdata sweep{band}_{index}.txt v(outp) v(outn) v(vreg) i(vringsupply)",
                        *last_period(f"periods[{index}]"), "destroy all"]
    return deck(env, "ring through the regulator, every band", circuit, control)


def last_period(target):
    """ngspice lines that set target to the ring's last period, from its last rising and falling crossings."""
    return ["let vdiff = v(outp) - v(outn)", "meas tran last_rise when vdiff=0 rise=last",
            "meas tran last_fall when vdiff=0 fall=last", f"let {target} = 2 * abs(last_rise - last_fall)"]


def stop_deck(env, guess, stretch=1):
    """The slowest band held at each low level, started from a kick, for stretch times the usual span."""
    circuit = supply(env) + [f"vcontrol vctrl 0 {STOP_LEVELS[0]}"]
    circuit += [f"v{name} {name} 0 {level:.4g}" for name, level in band_levels(env, 0).items()]
    circuit += ["xregulator vctrl vreg vdd 0 regulator", "xring vreg band0 band1 band2 outp outn vdd 0 ring",
                "xbuffer outp outn clk vdd 0 cml2cmos"] + WIRES + [START_KICK]
    # the guess holds the ring started, and these runs start from its balanced point
    circuit += nodeset(guess, xregulator=REGULATOR)
    control = []
    for index, level in enumerate(STOP_LEVELS):
        control += [f"alter vcontrol dc = {level}", f"tran {STOP_STEP:.4e} {stretch * STOP_SPAN:.4e} 0 {STOP_STEP:.4e}",
                    f"wrdata stop{index}.txt v(outp) v(outn) v(vreg)", "destroy all"]
    return deck(env, "slowest band at low vreg", circuit, control)


def cycles(time, columns):
    """Per-cycle frequency, mean vreg and mean ring current of one sweep run, less its first cycles and any that
    start before the plates have settled."""
    difference = columns[:, 0] - columns[:, 1]
    edges = measure.crossings(time, difference, 0.0)[STARTUP_CYCLES:]
    edges = edges[edges >= time[0] + PLATE_SETTLE]
    if edges.size < 3:
        raise BenchError(f"the ring gave only {edges.size} edges after {1e9 * PLATE_SETTLE:.0f} ns in a sweep run")
    rows = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        points = np.concatenate(([start], time[inside], [end]))
        vreg = np.interp(points, time, columns[:, 2])
        current = np.interp(points, time, columns[:, 3])
        span = end - start
        rows.append((1 / span, np.trapezoid(vreg, points) / span, np.trapezoid(current, points) / span,
                     np.count_nonzero(inside) + 1))
    return np.array(rows)


def ring_curve(samples, band):
    """Cubic fits of one band's frequency and ring current against vreg, and the frequency fit's worst error."""
    frequency, vreg, current, steps = samples.T
    if frequency.size < 8:
        raise BenchError(f"band {band} has only {frequency.size} cycles")
    if vreg.min() > VREG_GRID[0] + SWEEP_REACH or vreg.max() < VREG_GRID[-1] - SWEEP_REACH:
        raise BenchError(f"band {band} was measured from {vreg.min():.3f} to {vreg.max():.3f} V, "
                         f"short of {VREG_GRID[0]} to {VREG_GRID[-1]} V")
    if steps.min() < STEPS_PER_CYCLE - 1:
        raise BenchError(f"band {band} ran with only {steps.min():.0f} steps in its fastest cycle")
    frequency_fit = np.polynomial.Polynomial.fit(vreg, frequency, 3)
    current_fit = np.polynomial.Polynomial.fit(vreg, current, 3)
    error = np.max(np.abs(frequency_fit(vreg) / frequency - 1))
    return frequency_fit, current_fit, float(error)


class StopWindowError(BenchError):
    """A level swung full but too slowly for the window, so the stop runs need a longer span."""


def stop_voltage(runs, stretch=1):
    """Lowest held vreg at which the slowest band still completes a full-swing cycle in the window, from
    (time, columns) of each level, the window being stretch times the usual one.

    Each level starts from the same kick, so a ring that is already running can stop a little lower.
    """
    running, slow = [], []
    for time, columns in runs:
        window = time >= time[-1] - stretch * STOP_WINDOW
        difference = columns[window, 0] - columns[window, 1]
        vreg = float(np.mean(columns[window, 2]))
        swing = difference.max() - difference.min()
        rises = measure.crossings(time[window], difference, 0.0)
        if swing > vreg:
            (running if rises.size >= 2 else slow).append(vreg)
    if slow and (not running or min(slow) < min(running)):
        raise StopWindowError(f"the slowest band swung full at {min(slow):.3f} V with under two cycles in the "
                              f"{1e9 * stretch * STOP_WINDOW:.0f} ns window")
    if not running:
        raise BenchError("the slowest band ran at none of the low levels")
    if len(running) == len(runs):
        raise BenchError(f"the slowest band still runs at the lowest level, {min(running):.3f} V")
    return min(running)


# starting guesses of operating points

# a kit resistor of about 1 kohm draws the ring's current at 1.05 V
GUESS_LOAD = "xrguess vreg 0 sky130_fd_pr__res_generic_po w=10 l=207"
GUESS_VCTRL = 1.05
REGULATOR = ("xregulator",)


def guess_deck(env, nodes):
    """The regulator near the preset level with the ring and its buffer as in the ring runs, an idle pump and a pump
    holding its filter at the preset, so that their node voltages can start every other deck's operating point.

    From zero the operating point of these blocks takes about a thousand Newton iterations, from these a few, and a
    capacitor behind an open band switch floats, which when cold needs gmin stepping at every operating point.
    """
    circuit = supply(env) + [
        f"vcontrol vctrl 0 {GUESS_VCTRL}", "xregulator vctrl vreg vdd 0 regulator", GUESS_LOAD, "cwvreg vreg 0 30f",
        "xpump vdd 0 vctrl 0 0 vdd 0 charge_pump",
        "xpreset vdd 0 preset vdd vdd vdd 0 charge_pump", "xfilter preset vdd 0 loop_filter",
        "xring vreg 0 0 0 outp outn vdd 0 ring", "xbuffer outp outn clk vdd 0 cml2cmos",
        "cwoutp outp 0 5f", "cwoutn outn 0 5f", "cwclk clk 0 25f", start_levels("xring", START_LEVEL)]
    # a transient's first point, because a plain operating point ignores the ring's start levels
    control = ["tran 1e-12 1e-12"] + [f"print v({node})[0]" for node in nodes]
    return deck(env, "operating point of the regulator, pump and ring", circuit, control)


def guess_values(log, nodes):
    """Node voltages of the guess deck's operating point, by node."""
    values = {}
    for node in nodes:
        found = re.findall(rf"(?m)^v\({re.escape(node)}\)\[0\]\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"the guess operating point gives {len(found)} values of {node}")
        values[node] = float(found[0])
    return values


def nodeset(guess, **instances):
    """.nodeset lines from the guess for each instance named after a guessed block (xring=("xquiet", "xkicked")
    starts both rings from the guessed ring)."""
    items = []
    for block, value in guess.items():
        prefix, _, node = block.partition(".")
        items += [f"v({name}.{node})={value:.6f}" for name in instances.get(prefix, ())]
    return [".nodeset " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


# pump, preset and regulator offset

RAMP_HOLD = 100e-9
RAMP_SPAN = 4e-6
RAMP_STEP = 20e-9
OFFSET_STEPS = (-0.15, -0.05, 0.0, 0.05, 0.15)


def dc_deck(env, vreg_points, current, guess):
    """Pump currents over vctrl from a slow ramp, with an idle pump's pin current taken off both, the preset and
    the leak under hold at the operating point, and the regulator's offset around the preset from operating points.

    A dc sweep of these blocks needs gmin stepping at most points in ngspice's HSPICE mode, which sign-off runs in,
    and the ramp takes a few Newton iterations a point.
    """
    top = env["vdd"] - 0.1
    ramp = f"pwl(0 {top:.3f} {RAMP_HOLD:.3e} {top:.3f} {RAMP_HOLD + RAMP_SPAN:.3e} 0.1)"
    circuit = supply(env) + [
        f"vsweep sweep 0 {ramp}",
        "vsense_up sweep vc_up 0", "xup 0 0 vc_up 0 0 vdd 0 charge_pump",
        "vsense_down sweep vc_down 0", "xdown vdd vdd vc_down 0 0 vdd 0 charge_pump",
        "vsense_idle sweep vc_idle 0", "xidle vdd 0 vc_idle 0 0 vdd 0 charge_pump",
        "xpreset vdd 0 vc_preset vdd vdd vdd 0 charge_pump", "xfilter_preset vc_preset vdd 0 loop_filter",
        "vsense_hold vc_preset vc_hold 0", "xhold vdd 0 vc_hold 0 vdd vdd 0 charge_pump",
        f"vcontrol vctrl 0 {GUESS_VCTRL}", "xregulator vctrl vreg vdd 0 regulator",
        f"bload vreg 0 i = {load_table(vreg_points, current) % 'vreg'}", "cwvreg vreg 0 30f"]
    circuit += nodeset(guess, xregulator=REGULATOR, xpump=("xup", "xdown", "xidle", "xhold"), xpreset=("xpreset",))
    # the level is kept in the constants plot, which destroy leaves alone
    control = ["let preset_level = 0", "let level = 0", "let offset = 0",
               f"tran {RAMP_STEP:.3e} {RAMP_HOLD + RAMP_SPAN:.4e} 0 {RAMP_STEP:.3e}",
               "wrdata ramp.txt v(sweep) i(vsense_up) i(vsense_down) i(vsense_idle) i(vsense_hold) v(vc_preset)",
               "let preset_level = v(vc_preset)[0]", "destroy all"]
    for index, step in enumerate(OFFSET_STEPS):
        control += [f"let level = preset_level {'-' if step < 0 else '+'} {abs(step)}",
                    "alter vcontrol dc = $&level", "op", "let offset = v(vreg) - v(vctrl)", f"echo regulator_level{index} = $&level",
                    f"echo regulator_offset{index} = $&offset", "destroy all"]
    return deck(env, "pump currents, preset and regulator offset", circuit, control)


def pump_figures(time, columns):
    """Currents, mismatch and rails of the pump from the ramp, and the preset and leak from its operating point."""
    preset = float(columns[0, 5])
    hold = float(-columns[0, 4])
    ramp = time > RAMP_HOLD + 5 * RAMP_STEP
    order = np.argsort(columns[ramp, 0])
    vctrl = columns[ramp, 0][order]
    idle = columns[ramp, 3][order]
    up = -(columns[ramp, 1][order] - idle)
    down = columns[ramp, 2][order] - idle
    if np.ptp(columns[:, 5]) > 1e-4:
        raise BenchError("the preset level moved with the swept vctrl of another instance")
    if not vctrl[0] < preset < vctrl[-1]:
        raise BenchError(f"the preset level {preset:.3f} V lies outside the sweep")
    up_preset, down_preset = np.interp(preset, vctrl, up), np.interp(preset, vctrl, down)
    if up_preset <= 0 or down_preset <= 0:
        raise BenchError(f"pump currents at the preset are {up_preset:.3g} and {down_preset:.3g} A")
    within = (np.abs(up / up_preset - 1) <= 0.1) & (np.abs(down / down_preset - 1) <= 0.1)
    centre = int(np.argmin(np.abs(vctrl - preset)))
    if not within[centre]:
        raise BenchError("the pump currents leave 10 % of their preset values at the preset itself")
    low = centre
    while low > 0 and within[low - 1]:
        low -= 1
    high = centre
    while high < vctrl.size - 1 and within[high + 1]:
        high += 1
    control = (vctrl >= 0.8 - 1e-9) & (vctrl <= 1.3 + 1e-9)
    mismatch = 200 * (up[control] - down[control]) / (up[control] + down[control])
    return {"up_a": float(up_preset), "down_a": float(down_preset), "preset_v": preset, "hold_leakage_a": hold,
            "rail_low_v": float(vctrl[low]), "rail_high_v": float(vctrl[high]),
            "mismatch_pct": float(mismatch[np.argmax(np.abs(mismatch))])}


def regulator_offset(log):
    """vctrl levels around the preset and vreg minus vctrl at each, with the ring's current as the load."""
    levels = [printed(log, f"regulator_level{index}") for index in range(len(OFFSET_STEPS))]
    offsets = [printed(log, f"regulator_offset{index}") for index in range(len(OFFSET_STEPS))]
    return np.array(levels), np.array(offsets)


def lock_point(frequency_fit, offset_vctrl, offset):
    """vreg and vctrl at which a band gives 800 MHz, and its gain there in Hz/V."""
    roots = (frequency_fit - TARGET_HZ).roots()
    roots = [float(root.real) for root in roots if abs(root.imag) < 1e-9 and VREG_GRID[0] <= root.real <= VREG_GRID[-1]]
    if len(roots) != 1:
        raise BenchError(f"the chosen band reaches 800 MHz at {len(roots)} points of the control range")
    vreg = roots[0]
    vreg_levels = offset_vctrl + offset
    if np.any(np.diff(vreg_levels) <= 0):
        raise BenchError("vreg does not rise with vctrl around the preset")
    if not vreg_levels[0] <= vreg <= vreg_levels[-1]:
        raise BenchError(f"800 MHz needs vreg {vreg:.3f} V, outside the regulator's measured "
                         f"{vreg_levels[0]:.3f} to {vreg_levels[-1]:.3f} V")
    return vreg, float(np.interp(vreg, vreg_levels, offset_vctrl)), float(frequency_fit.deriv()(vreg))


# filter, regulator, pump noise and preset settling

NOISE_START = 1e4
NOISE_STOP = 3e7
NOISE_POINTS = 5
# the last field asks for each device's share, so that flicker and white noise can be told apart
NOISE_SWEEP = f"dec {NOISE_POINTS} {NOISE_START:.3e} {NOISE_STOP:.3e} 1"
PRESET_START = 0.6
PRESET_SPAN = 3e-6
PRESET_STEP = 3e-9
RELEASE_START = 20e-9
RELEASE_EDGE = 200e-12
RELEASE_SPAN = 100e-9
RELEASE_STEP = 0.25e-9


def write_noise(name):
    """Write the densities of the last noise run and drop every plot. Each noise run adds a plot of every device's
    share, and ngspice slows down by a second a run once a few dozen of them are kept."""
    return ["setplot noise1", f"write {name}", "destroy all"]


def small_signal_deck(env, vctrl, vreg_points, current, guess):
    vdd = env["vdd"]
    circuit = supply(env) + nodeset(guess, xregulator=REGULATOR, xpump=("xpump_on", "xpump_idle")) + [
        f"vfilter filter_in 0 dc {vctrl:.5f} ac 1", "xfilter filter_in vdd 0 loop_filter",
        f"vregulator_in regulator_in 0 dc {vctrl:.5f} ac 1", f"vregulator_supply regulator_vdd 0 dc {vdd} ac 0",
        "xregulator regulator_in regulator_out regulator_vdd 0 regulator",
        f"bload regulator_out 0 i = {load_table(vreg_points, current) % 'regulator_out'}",
        "cwvreg regulator_out 0 30f",
        f"vpump_on pump_on 0 dc {vctrl:.5f} ac 1", "xpump_on 0 vdd pump_on 0 0 vdd 0 charge_pump",
        "hsense_on sense_on 0 vpump_on 1",
        f"vpump_idle pump_idle 0 dc {vctrl:.5f} ac 1", "xpump_idle vdd 0 pump_idle 0 0 vdd 0 charge_pump",
        "hsense_idle sense_idle 0 vpump_idle 1"]
    control = [
        "ac dec 20 1e3 1e9",
        "let filter_real = real(-i(vfilter))", "let filter_imag = imag(-i(vfilter))",
        "let regulator_real = real(v(regulator_out))", "let regulator_imag = imag(v(regulator_out))",
        "wrdata ac_vctrl.txt filter_real filter_imag regulator_real regulator_imag",
        f"noise v(regulator_out) vregulator_in {NOISE_SWEEP}", *write_noise("noise_regulator.raw"),
        f"noise v(sense_on) vpump_on {NOISE_SWEEP}", *write_noise("noise_pump_on.raw"),
        f"noise v(sense_idle) vpump_idle {NOISE_SWEEP}", *write_noise("noise_pump_idle.raw"),
        "alter vregulator_in ac = 0", "alter vregulator_supply ac = 1",
        "ac dec 20 1e3 1e9",
        "let supply_real = real(v(regulator_out))", "let supply_imag = imag(v(regulator_out))",
        "wrdata ac_vdd.txt supply_real supply_imag"]
    return deck(env, "filter, regulator and pump noise", circuit, control)


def preset_deck(env, vreg_points, current, guess):
    """cp_preset and cp_hold asserted with vctrl starting low, the filter and regulator as the pump's load, and beside
    it a copy that starts settled at the preset and has both released with a 200 ps edge, its pump's inputs idle."""
    vdd = env["vdd"]
    release = f"pwl(0 {vdd} {RELEASE_START:.4e} {vdd} {RELEASE_START + RELEASE_EDGE:.4e} 0)"
    load = load_table(vreg_points, current)
    circuit = supply(env) + [
        "xpreset vdd 0 vctrl vdd vdd vdd 0 charge_pump", "xfilter vctrl vdd 0 loop_filter",
        "xregulator vctrl vreg vdd 0 regulator", f"bload vreg 0 i = {load % 'vreg'}", "cwvreg vreg 0 30f",
        f".ic v(vctrl)={PRESET_START} v(xfilter.zero)={PRESET_START}",
        f"vcp_preset cp_preset 0 {release}", f"vcp_hold cp_hold 0 {release}",
        "xrelease vdd 0 released cp_preset cp_hold vdd 0 charge_pump", "xfilter_released released vdd 0 loop_filter",
        "xregulator_released released released_vreg vdd 0 regulator", f"bload_released released_vreg 0 i = "
        f"{load % 'released_vreg'}", "cwvreg_released released_vreg 0 30f"]
    circuit += nodeset(guess, xregulator=("xregulator", "xregulator_released"), xpreset=("xpreset", "xrelease"))
    control = [f"tran {PRESET_STEP:.3e} {PRESET_SPAN:.4e} 0 {PRESET_STEP:.3e}", "wrdata preset.txt v(vctrl) v(released)"]
    return deck(env, "preset settling and release", circuit, control)


def preset_settle(time, level, preset):
    """Time for the preset to bring vctrl within 10 mV of its level, and to stay there."""
    outside = np.nonzero(np.abs(level - preset) > 0.010)[0]
    if outside.size == 0:
        raise BenchError("vctrl started within 10 mV of the preset level")
    last = outside[-1]
    if last >= time.size - 2 or time[last] > 0.75 * time[-1]:
        raise BenchError(f"the preset has not settled within {time[-1] * 1e6:.1f} us")
    return float(time[last + 1])


def release_current(time, level, r_ohm, c1_f, c2_f):
    """Current that releasing cp_preset and cp_hold puts into vctrl, in steps of RELEASE_STEP, from the filter's
    voltage: the charge on C2 and on C1, which follows through R."""
    before = time <= RELEASE_START
    if np.count_nonzero(before) < 2 or time[-1] < RELEASE_START + RELEASE_SPAN:
        raise BenchError("the preset run does not reach over the release")
    grid = RELEASE_START + RELEASE_STEP * np.arange(int(round(RELEASE_SPAN / RELEASE_STEP)) + 1)
    step = np.interp(grid, time, level) - np.mean(level[before])
    decay = math.exp(-RELEASE_STEP / (r_ohm * c1_f))
    series = np.zeros(grid.size)
    for index in range(1, grid.size):
        drive = (step[index] + step[index - 1]) / 2
        series[index] = drive + (series[index - 1] - drive) * decay
    charge = c2_f * step + c1_f * series
    return np.diff(charge) / RELEASE_STEP


# impulse sensitivity of the ring at the lock point

KICKS = 20
KICK_SPACING_CYCLES = 2
KICK_WARMUP_CYCLES = 8
KICK_CHARGE = 3e-15
KICK_WIDTH = 20e-12
KICK_STEPS_PER_CYCLE = 80
RING_NODES = ("stage1p", "stage1n", "stage2p", "stage2n", "outp", "outn")
BIAS_POINTS = 24


# Kicks step through the cycle by the golden ratio, so that their phases stay spread when the ring runs a little
# off the period that the schedule assumes.
KICK_PHASE_STEP = (math.sqrt(5) - 1) / 2


def kick_times(period, count=KICKS):
    """Centre of each kick, a few cycles after the one before."""
    start = KICK_WARMUP_CYCLES * period
    return start + period * (np.arange(count) * (KICK_SPACING_CYCLES + KICK_PHASE_STEP) + 0.5 * KICK_PHASE_STEP)


def kick_deck(env, band, vctrl, period, guess):
    """Two copies of the ring on one regulator, one of them kicked, so that any drift of vreg is common to both. The
    nodes are kicked in turn in one run, KICKS each in the order of RING_NODES, and the times of all kicks are
    returned."""
    times = kick_times(period, KICKS * len(RING_NODES))
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    stop = times[-1] + (KICK_SPACING_CYCLES + 1.5) * period
    step = period / KICK_STEPS_PER_CYCLE
    bands = " ".join(f"band{bit}" for bit in range(3))
    circuit = supply(env) + [f"v{name} {name} 0 {level:.4g}" for name, level in band_levels(env, band).items()] + [
        f"vcontrol vctrl 0 {vctrl:.5f}",
        "xregulator vctrl vreg vdd 0 regulator", "cwvreg vreg 0 60f",
        f"xquiet vreg {bands} quiet_p quiet_n vdd 0 ring", "xbuffer_quiet quiet_p quiet_n quiet_clk vdd 0 cml2cmos",
        f"xkicked vreg {bands} kicked_p kicked_n vdd 0 ring",
        "xbuffer_kicked kicked_p kicked_n kicked_clk vdd 0 cml2cmos",
        "cwquiet_p quiet_p 0 5f", "cwquiet_n quiet_n 0 5f", "cwquiet_clk quiet_clk 0 25f",
        "cwkicked_p kicked_p 0 5f", "cwkicked_n kicked_n 0 5f", "cwkicked_clk kicked_clk 0 25f",
        start_levels("xquiet", vctrl), start_levels("xkicked", vctrl)]
    for index, node in enumerate(RING_NODES):
        target = f"kicked_{node[-1]}" if node.startswith("out") else f"xkicked.{node}"
        wave = " ".join(f"{t - KICK_WIDTH / 2:.6e} 0 {t:.6e} {peak:.4e} {t + KICK_WIDTH / 2:.6e} 0"
                        for t in times[index * KICKS:(index + 1) * KICKS])
        circuit.append(f"icharge_{node} 0 {target} pwl(0 0 {wave})")
    circuit += nodeset(guess, xregulator=REGULATOR, xring=("xquiet", "xkicked"),
                       xbuffer=("xbuffer_quiet", "xbuffer_kicked"))
    nodes = " ".join(f"v(xquiet.{node})" for node in RING_NODES[:4])
    control = [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
               f"wrdata kicks.txt v(quiet_p) v(quiet_n) v(kicked_p) v(kicked_n) {nodes} v(vreg)"]
    return deck(env, "impulse sensitivity of the ring", circuit, control), times


def both_edges(time, signal):
    rising = measure.crossings(time, signal, 0.0, True)
    return np.sort(np.concatenate([rising, measure.crossings(time, signal, 0.0, False)]))


def sensitivity(time, columns, times):
    """Phase of each kick in the quiet ring's cycle and the phase shift per charge that it gave, in rad/C,
    with the cycle's own period."""
    quiet = columns[:, 0] - columns[:, 1]
    kicked = columns[:, 2] - columns[:, 3]
    quiet_edges, kicked_edges = both_edges(time, quiet), both_edges(time, kicked)
    rises = measure.crossings(time, quiet, 0.0)
    period = float(np.median(np.diff(rises[rises > times[0] - KICK_WARMUP_CYCLES / 2 * np.median(np.diff(rises))])))
    # The kicked ring ends the run up to a tenth of a period off the quiet one, so an edge that close to the end
    # can lack its partner. Such edges are left out only when the counts differ, and no window reads them.
    if quiet_edges.size != kicked_edges.size:
        end = time[-1] - 0.1 * period
        quiet_edges, kicked_edges = quiet_edges[quiet_edges < end], kicked_edges[kicked_edges < end]
    if quiet_edges.size != kicked_edges.size:
        raise BenchError(f"the kicked ring has {kicked_edges.size} edges and the quiet one {quiet_edges.size}")
    shift = kicked_edges - quiet_edges
    if np.max(np.abs(shift)) > 0.1 * period:
        raise BenchError(f"the kicks moved the ring by {np.max(np.abs(shift)) * 1e12:.1f} ps, too far for a small kick")

    def settled(after, before):
        inside = (quiet_edges > after) & (quiet_edges < before)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no settled edges between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
        return float(np.mean(shift[inside]))

    phases, gains = [], []
    previous = settled(times[0] - 1.2 * period, times[0] - 0.05 * period)
    for index, centre in enumerate(times):
        following = times[index + 1] if index + 1 < times.size else centre + (KICK_SPACING_CYCLES + 0.5) * period
        now = settled(centre + (KICK_SPACING_CYCLES - 1.2) * period, following - 0.05 * period)
        before = rises[rises <= centre]
        if before.size == 0:
            raise BenchError(f"kick {index} came before the ring's first cycle")
        phases.append(((centre - before[-1]) / period) % 1.0)
        gains.append(-2 * math.pi * (now - previous) / period / KICK_CHARGE)
        previous = now
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(gains)[order], period


def bias_points(time, columns):
    """vreg and the quiet ring's node voltages at evenly spread phases of its last whole cycle."""
    quiet = columns[:, 0] - columns[:, 1]
    rises = measure.crossings(time, quiet, 0.0)
    if rises.size < 3:
        raise BenchError("the quiet ring has no whole cycle to sample")
    start, end = rises[-2], rises[-1]
    phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = start + phases * (end - start)
    nodes = {node: np.interp(at, time, columns[:, 4 + index]) for index, node in enumerate(RING_NODES[:4])}
    nodes["outp"] = np.interp(at, time, columns[:, 0])
    nodes["outn"] = np.interp(at, time, columns[:, 1])
    return phases, nodes, np.interp(at, time, columns[:, 8])


# device noise at held bias points

class HeldNoise:
    """One deck of noise runs, each with a circuit's nodes held at one moment of its operation."""

    def __init__(self, env):
        self.env = env
        self.circuit = supply(env)
        self.control = []
        self.runs = []

    def add_run(self, alters, holder, label, output=None, values=None):
        """One noise run. The output is the current in the holder unless another node is named, and values maps
        names to ngspice expressions echoed at the operating point as name{index}."""
        index = len(self.runs)
        output = output or holder.replace("vhold_", "sense_")
        self.control += [f"alter {name} dc = {value:.6f}" for name, value in alters.items()]
        self.control += ["op", f"let held = i({holder})", f"echo held_current{index} = $&held"]
        for name, expression in (values or {}).items():
            self.control += [f"let held = {expression}", f"echo {name}{index} = $&held"]
        self.control += [f"noise v({output}) {holder} {NOISE_SWEEP}"] + write_noise(f"held{index}.raw")
        self.runs.append(label)
        return index

    def holder(self, name, node):
        self.circuit += [f"vhold_{name} {node} 0 dc 0 ac 1", f"hsense_{name} sense_{name} 0 vhold_{name} 1"]
        return f"vhold_{name}"

    def text(self):
        return deck(self.env, "device noise with the nodes held at points of operation", self.circuit, self.control)


HELD_RING_PORTS = ["ring_vreg", "ring_band0", "ring_band1", "ring_band2", "ring_outp", "ring_outn", "vdd", "0"]


def held_ring_node(node):
    return f"ring_{node}" if node.startswith("out") else f"xring.{node}"


def ring_devices(env):
    """Transistors of the held ring whose channel meets one of its nodes, with that node. Each is keyed by the name
    that ngspice gives its noise and its operating point (m.xring.xdn1p.msky130_fd_pr__nfet_01v8_lvt)."""
    subckts = netlist.read_subckts(env["netlist"])
    named = {held_ring_node(node): node for node in RING_NODES}
    found = {}
    for device in netlist.flatten(subckts, "ring", "xring", HELD_RING_PORTS):
        if not device.is_mos:
            continue
        touched = {named[node] for node in (device.nodes[0], device.nodes[2]) if node in named}
        if len(touched) > 1:
            raise BenchError(f"{device.name} connects ring nodes {sorted(touched)}, so its noise has no one node")
        if touched:
            found[f"m.{device.name}.m{device.model}"] = touched.pop()
    if set(found.values()) != set(RING_NODES):
        raise BenchError(f"no transistor of the ring meets {sorted(set(RING_NODES) - set(found.values()))}")
    return found


def hold_ring(held, env, band, phases, nodes, vreg, guess, devices):
    """The ring held at each bias point of its cycle, with the noise current into all of its nodes and the gm of each
    device that meets one.

    Every node is held, so a device's noise flows into the holder of the node that its channel meets and the sum of
    the six holders' currents carries each device's whole noise once. Its node comes from the netlist.
    """
    held.circuit += [f"vring{name} ring_{name} 0 {level:.4g}" for name, level in band_levels(env, band).items()]
    held.circuit += nodeset(guess, xring=("xring",))
    held.circuit.append("xring " + " ".join(HELD_RING_PORTS) + " ring")
    holders = {"vreg": held.holder("ring_vreg", "ring_vreg")}
    total = "0"
    for index, node in enumerate(RING_NODES):
        holders[node] = held.holder(f"ring_{node}", held_ring_node(node))
        held.circuit.append(f"hsum_ring{index} sum_ring{index} {total} {holders[node]} 1")
        total = f"sum_ring{index}"
    values = {f"held_gm{number}_": f"@{device}[gm]" for number, device in enumerate(devices)}
    for index, phase in enumerate(phases):
        alters = {holders["vreg"]: vreg[index]} | {holders[node]: nodes[node][index] for node in RING_NODES}
        held.add_run(alters, holders[RING_NODES[0]], ("ring", phase), output=total, values=values)


def ring_noise(frequency, table, devices):
    """White and flicker densities of the ring's devices from one held run of the summed holders, grouped by the
    node that each meets: {node: {device: density}}. The devices that meet no node must carry no noise."""
    white, flicker = device_noise(frequency, table, "m.xring.")
    names = {name.removeprefix("onoise."): name for name in white}
    missing = sorted(set(devices) - set(names))
    if missing:
        raise BenchError(f"the held run gives no noise of {missing[:3]}")
    stray = sum(white[name] for device, name in names.items() if device not in devices)
    counted = sum(white[names[device]] for device in devices)
    if not counted > 0 or stray > 1e-3 * counted:
        raise BenchError(f"devices off the ring's nodes carry {stray:.3g} A^2/Hz of white noise against {counted:.3g}")
    by_node_white = {node: {} for node in RING_NODES}
    by_node_flicker = {node: {} for node in RING_NODES}
    for device, node in devices.items():
        by_node_white[node][device] = white[names[device]]
        by_node_flicker[node][device] = flicker[names[device]]
    return by_node_white, by_node_flicker


def hold_edges(held, blocks_, chains, waves):
    """Each block held at its values at the crossing of every node of its chain, with the noise current into
    that node and its current at the operating point."""
    ports = {"divider": ("clk", "fb_clk"), "pfd": PFD_PORTS}
    held.circuit += ["xdivider divider_clk divider_fb_clk vdd 0 divider",
                     "xpfd " + " ".join(f"pfd_{port}" for port in PFD_PORTS) + " vdd 0 pfd"]
    holders = {}
    for block, (_, nodes) in blocks_.items():
        for index, node in enumerate(nodes):
            holders[block, node] = held.holder(f"{block}{index}", f"{block}_{node}" if node in ports[block] else node)
    for name, (block, chain) in chains.items():
        time, wave = waves[block]
        for node, when, direction in chain[1:]:
            alters = {holders[block, other]: np.interp(when, time, wave[other]) for other in blocks_[block][1]}
            held.add_run(alters, holders[block, node], (name, node, when, direction))


def device_noise(frequency, table, prefix):
    """White and flicker densities of every device under a prefix. White is the sum of each device's other shares,
    taken as the median over frequency, and flicker its 1/f share at every frequency."""
    devices = {name for name in table if name.startswith(f"onoise.{prefix}") and f"{name}.1overf" in table}
    shares = {name: [] for name in devices}
    for key, density in table.items():
        parent, _, share = key.rpartition(".")
        if parent in devices and share != "1overf":
            shares[parent].append(density)
    white = {name: float(np.median(np.sum(values, axis=0))) if values else 0.0 for name, values in shares.items()}
    flicker = {name: table[f"{name}.1overf"] for name in devices}
    if not white:
        raise BenchError(f"the noise run gives no device under {prefix}")
    return white, flicker


# checks of the ring's noise estimate at one corner

CHECK_CORNER = "slow"
# 1000 cycles read the white part within about 0.15 dB, by the spread of the quarters of a 1600-cycle run
WHITE_CYCLES = 1000
WHITE_WARMUP_CYCLES = 20
WHITE_STEPS_PER_CYCLE = 100
# Without noise the integrator and the regulator's slow start give the white run's ring about 35 fs of period jitter
# by its own measure at slow, against about 200 fs from the devices. The seeded sources carry four times the devices'
# noise current, which puts that 27 dB down, and the result is scaled back, the phase being linear in the noise.
WHITE_SCALE = 4.0
WHITE_SEED = 1
# keeps the angle finite when all three stages cross together, which a running ring never does
ANGLE_FLOOR = 1e-6
# A series source at the gate moves a device's current as a threshold shift does.
THRESHOLD_SHIFT = 5e-3
THRESHOLD_COPIES = 4
THRESHOLD_CYCLES = 12
THRESHOLD_WARMUP_CYCLES = 3

# long run for the phase noise at 1 MHz, a make target
LONG_CYCLES = 10000
# The regulator's start moves the noiseless ring's phase by more than the devices' noise at 3 to 25 MHz over the
# first few hundred cycles, so the long run leaves out its first 400.
LONG_WARMUP_CYCLES = 400
LONG_SEED = 2
# the gates' 1/f sources are drawn on a coarser grid and stop well below the ring's frequency
FLICKER_STEPS_PER_CYCLE = 10
FLICKER_TOP_HZ = 100e6


def ring_angle(nodes):
    """Angle of the ring in its cycle from its node voltages, 0 to 4 once round, as the white deck's B-sources
    compute it: the three stages' differential voltages summed in three phases and the diamond angle of that
    vector, since ngspice has no atan2."""
    stage1 = nodes["stage1p"] - nodes["stage1n"]
    stage2 = nodes["stage2p"] - nodes["stage2n"]
    out = nodes["outp"] - nodes["outn"]
    x = stage1 - (stage2 + out) / 2
    y = (stage2 - out) * math.sqrt(3) / 2
    q = y / (np.abs(x) + np.abs(y) + ANGLE_FLOOR)
    return np.where(x >= 0, np.where(y >= 0, q, 4 + q), 2 - q)


def angle_points(angles, values):
    """pwl arguments of values against the ring's angle at the bias points, which must go once round in one
    direction, with a point past each end so that the table covers 0 to 4."""
    angles, values = np.asarray(angles, float), np.asarray(values, float)
    steps = np.mod(np.diff(np.append(angles, angles[0])), 4)
    forward, backward = np.all((steps > 0) & (steps < 2)), np.all((steps > 2) & (steps < 4))
    if not (forward or backward) or not math.isclose(float(np.sum(steps if forward else 4 - steps)), 4):
        raise BenchError("the ring's angle does not go once round its cycle in one direction over the bias points")
    order = np.argsort(angles)
    angles, values = angles[order], values[order]
    angles = np.concatenate([[angles[-1] - 4], angles, [angles[0] + 4]])
    values = np.concatenate([[values[-1]], values, [values[0]]])
    return ", ".join(f"{angle:.5f}, {value:.5e}" for angle, value in zip(angles, values))


def ring_only(env, band, vctrl, rings, guess, cell="ring"):
    """Rings on one regulator held at vctrl, each loaded by its buffer, with the outputs of ring r named r_p and
    r_n. The cell may carry added ports before its name."""
    bands = " ".join(f"band{bit}" for bit in range(3))
    circuit = supply(env) + [f"v{name} {name} 0 {level:.4g}" for name, level in band_levels(env, band).items()]
    circuit += [f"vcontrol vctrl 0 {vctrl:.5f}", "xregulator vctrl vreg vdd 0 regulator", "cwvreg vreg 0 30f"]
    for ring in rings:
        circuit += [f"x{ring} vreg {bands} {ring}_p {ring}_n vdd 0 {cell}",
                    f"xbuffer_{ring} {ring}_p {ring}_n {ring}_clk vdd 0 cml2cmos",
                    f"cw{ring}_p {ring}_p 0 5f", f"cw{ring}_n {ring}_n 0 5f", f"cw{ring}_clk {ring}_clk 0 25f",
                    start_levels(f"x{ring}", vctrl)]
    return circuit + nodeset(guess, xregulator=REGULATOR, xring=tuple(f"x{ring}" for ring in rings),
                             xbuffer=tuple(f"xbuffer_{ring}" for ring in rings))


def noise_file(path, step, stop, columns, seed):
    """Seeded unit normal samples in the given number of columns, every step from 0 to past stop."""
    rng = np.random.default_rng(seed)
    count = int(math.ceil(stop / step)) + 2
    table = np.column_stack([np.arange(count) * step, rng.standard_normal((count, columns))])
    np.savetxt(path, table, fmt=["%.7e"] + ["%.5f"] * columns)


def flicker_file(path, step, stop, frequency, densities, seed):
    """Seeded gate noise (V) of each device, one column each, every step from 0 to past stop. Each column is
    Gaussian with the device's one-sided density (V^2/Hz, on the given frequencies) up to FLICKER_TOP_HZ, and
    carried on as 1/f beyond both ends of the given frequencies."""
    count = int(math.ceil(stop / step)) + 2
    bins = np.fft.rfftfreq(count, step)
    inside = (bins > 0) & (bins <= FLICKER_TOP_HZ)
    rng = np.random.default_rng(seed)
    columns = []
    for density in densities:
        density = np.asarray(density, float)
        clipped = np.clip(bins[inside], frequency[0], frequency[-1])
        level = np.exp(np.interp(np.log(clipped), np.log(frequency), np.log(density))) * clipped / bins[inside]
        spectrum = np.zeros(bins.size, complex)
        spectrum[inside] = np.sqrt(level * count / (4 * step)) * (rng.standard_normal(level.size)
                                                                  + 1j * rng.standard_normal(level.size))
        columns.append(np.fft.irfft(spectrum, count))
    table = np.column_stack([np.arange(count) * step, *columns])
    np.savetxt(path, table, fmt=["%.7e"] + ["%.6e"] * len(columns))


def gate_source_ring(env, devices, name="ring_gates", driven=False):
    """The ring's subcircuit with a source in series with the gate of each device, named vgate_ plus the device, all
    at 0 V, so that a copy can have the gate of one device shifted by alter. Driven, each source follows an added
    port gate_noise{index}, in the order of devices."""
    ports, body = netlist.read_subckts(env["netlist"])["ring"]
    extra = [f"gate_noise{index}" for index in range(len(devices))] if driven else []
    lines = [f".subckt {name} " + " ".join(ports + extra)]
    found = set()
    for words in body:
        key = f"m.xring.{words[0].lower()}.m{words[5].lower()}" if words[0][0] in "xX" and len(words) > 5 else None
        if key in devices:
            found.add(key)
            gate = f"gate_{words[0].lower()}"
            if driven:
                lines.append(f"egate_{words[0].lower()} {words[2]} {gate} gate_noise{list(devices).index(key)} 0 1")
            else:
                lines.append(f"vgate_{words[0].lower()} {words[2]} {gate} 0")
            words = [words[0], words[1], gate, *words[3:]]
        lines.append(" ".join(words))
    if found != set(devices):
        raise BenchError(f"the ring's subcircuit does not hold {sorted(set(devices) - found)[:3]}")
    return lines + [f".ends {name}"]


def white_deck(env, band, vctrl, period, amplitudes, angles, guess, cycles=WHITE_CYCLES,
               warmup=WHITE_WARMUP_CYCLES, gates=None):
    """The ring alone on its regulator at the lock point with a seeded white current into each node from
    white_noise.txt, whose rms follows the node's own noise over the cycle by the ring's angle. With gates (the
    devices in order), each device's gate also follows its column of flicker_noise.txt.

    amplitudes[node] holds the square root of the node's white density (A/sqrt(Hz)) at each bias point. The samples
    are interpolated linearly between steps, which gives a one-sided density of 2 step a unit.
    """
    step = period / WHITE_STEPS_PER_CYCLE
    stop = (cycles + warmup) * period
    gain = WHITE_SCALE / math.sqrt(2 * step)
    circuit = ring_only(env, band, vctrl, ["ring"], guess)
    if gates:
        ports = " ".join(f"gate_noise{index}" for index in range(len(gates)))
        circuit = gate_source_ring(env, gates, "ring_noisy_gates", driven=True) + ring_only(
            env, band, vctrl, ["ring"], guess, f"{ports} ring_noisy_gates")
        circuit += [f"aflicker %vd([{' '.join(f'gate_noise{index} 0' for index in range(len(gates)))}]) flicker_source",
                    f'.model flicker_source filesource (file="flicker_noise.txt" amploffset=[{" ".join(["0"] * len(gates))}] '
                    f'amplscale=[{" ".join([f"{WHITE_SCALE:g}"] * len(gates))}] timeoffset=0 timescale=1 '
                    'timerelative=false amplstep=false)']
    difference = {stage: f"(v({prefix}p) - v({prefix}n))"
                  for stage, prefix in (("stage1", "xring.stage1"), ("stage2", "xring.stage2"), ("out", "ring_"))}
    circuit += [
        f"bring_x ring_x 0 v = {difference['stage1']} - ({difference['stage2']} + {difference['out']}) / 2",
        f"bring_y ring_y 0 v = ({difference['stage2']} - {difference['out']}) * {math.sqrt(3) / 2:.8f}",
        f"bring_q ring_q 0 v = v(ring_y) / (abs(v(ring_x)) + abs(v(ring_y)) + {ANGLE_FLOOR:g})",
        "bring_angle ring_angle 0 v = v(ring_x) >= 0 ? (v(ring_y) >= 0 ? v(ring_q) : 4 + v(ring_q)) : 2 - v(ring_q)",
        "awhite %vd([" + " ".join(f"white{index} 0" for index in range(len(RING_NODES))) + "]) white_source",
        f'.model white_source filesource (file="white_noise.txt" amploffset=[{" ".join(["0"] * len(RING_NODES))}] '
        f'amplscale=[{" ".join(["1"] * len(RING_NODES))}] timeoffset=0 timescale=1 timerelative=false amplstep=false)']
    for index, node in enumerate(RING_NODES):
        target = f"ring_{node[-1]}" if node.startswith("out") else f"xring.{node}"
        circuit.append(f"bnoise_{node} 0 {target} i = {gain:.6e} * v(white{index}) * "
                       f"pwl(v(ring_angle), {angle_points(angles, amplitudes[node])})")
    control = [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "let vdiff = v(ring_p) - v(ring_n)",
               "wrdata white.txt vdiff v(vreg)"]
    return deck(env, "ring alone with seeded noise", circuit, control)


def white_periods(time, difference, period, cycles=WHITE_CYCLES, warmup=WHITE_WARMUP_CYCLES):
    """Rising crossings of the white run after its warm-up, and the periods between them."""
    rises = measure.crossings(time, difference, 0.0)
    rises = rises[rises > warmup * period]
    if rises.size < 0.9 * cycles:
        raise BenchError(f"the white run gave {rises.size} cycles after its warm-up, not about {cycles}")
    return rises, np.diff(rises)


def threshold_deck(env, band, vctrl, period, devices, guess):
    """A quiet ring and THRESHOLD_COPIES copies on one regulator at the lock point. Each run shifts the gate of one
    device in each copy down by THRESHOLD_SHIFT through its series source and writes threshold{run}.txt."""
    rings = ["quiet"] + [f"shift{copy}" for copy in range(THRESHOLD_COPIES)]
    circuit = gate_source_ring(env, devices) + ring_only(env, band, vctrl, rings, guess, cell="ring_gates")
    step = period / KICK_STEPS_PER_CYCLE
    control = []
    for group in range(math.ceil(len(devices) / THRESHOLD_COPIES)):
        shifted = []
        for copy, device in enumerate(devices[group * THRESHOLD_COPIES:(group + 1) * THRESHOLD_COPIES]):
            source = f"v.xshift{copy}.vgate_{device.split('.')[2]}"
            shifted.append(source)
            control += [f"alter {source} dc = {THRESHOLD_SHIFT:g}", f"let moved = @{source}[dc]",
                        f"echo threshold_shift{group * THRESHOLD_COPIES + copy} = $&moved"]
        control += [f"tran {step:.4e} {THRESHOLD_CYCLES * period:.6e} 0 {step:.4e}",
                    f"wrdata threshold{group}.txt " + " ".join(f"v({ring}_p) v({ring}_n)" for ring in rings)
                    + " v(vreg)"]
        control += [f"alter {source} dc = 0" for source in shifted] + ["destroy all"]
    return deck(env, "ring with the gate of each device shifted", circuit, control)


def threshold_sensitivity(time, columns, period):
    """Frequency change of each shifted copy against the quiet ring per volt of gate shift, from the slope of the lag
    of its rising crossings behind the quiet ring's after the warm-up. The columns are each ring's two outputs."""
    quiet = measure.crossings(time, columns[:, 0] - columns[:, 1], 0.0)
    late = quiet > THRESHOLD_WARMUP_CYCLES * period
    if np.count_nonzero(late) < 4:
        raise BenchError(f"the threshold run gave {np.count_nonzero(late)} cycles after its warm-up")
    frequency = 1 / float(np.median(np.diff(quiet[late])))
    result = []
    for index in range(1, columns.shape[1] // 2):
        edges = measure.crossings(time, columns[:, 2 * index] - columns[:, 2 * index + 1], 0.0)
        if edges.size != quiet.size or np.max(np.abs(edges - quiet)) > period / 4:
            raise BenchError(f"copy {index} of the threshold run does not follow the quiet ring edge for edge")
        slope = np.polyfit(quiet[late], edges[late] - quiet[late], 1)[0]
        result.append(-frequency * slope / (1 + slope) / THRESHOLD_SHIFT)
    return np.array(result)


# switching edges of the divider and the pfd

CLOCK_EDGE = 60e-12
REFERENCE_EDGE = 200e-12
REFERENCE_START = 0.5e-9
FEEDBACK_START = 1.5e-9
PFD_SPAN = 3e-9
DIVIDER_SPAN = 24e-9
# the divider's first output edges come from its starting state, so its chain is traced from a later edge
DIVIDER_SETTLE = 3e-9
EDGE_STEP = 20e-12
TRACE_WINDOW = 400e-12
# An edge leaves its level once it has moved a tenth of its own swing. The inner nodes of a stack rest close to
# vdd/2 and can cross it within that tenth (xdivider.m1 at fs, -40 C and 1.71 V starts its fall 86 mV above it),
# so a node that crosses within a fifth of its swing leaves its level half way to the crossing.
DEPARTURE_SWING = 0.1
DEPARTURE_DISTANCE = 0.5
CROSSING_TOLERANCE = 1e-6
# A node's held current over its slew at the crossing is the capacitance that its devices charge. The keeper node
# a_1270_413# of each pfd flop implies under 1e-6 fF at three cold corners, with both its PMOS off, because the
# edges beside it lift it by coupling, while every node that its devices drive implies 0.86 fF or more. A node under
# this floor leads no edge, so its noise is left out of the chain.
DRIVEN_CAPACITANCE = 0.01e-15
PFD_PORTS = ("ref_clk", "fb_clk", "up", "upb", "dn", "dnb")


def edge_blocks(env):
    """Leaf devices and nodes of the divider and the pfd, as the edge deck names them."""
    subckts = netlist.read_subckts(env["netlist"])
    divider = netlist.flatten(subckts, "divider", "xdivider", ["clk", "fb_clk", "vdd", "0"])
    pfd = netlist.flatten(subckts, "pfd", "xpfd", [*PFD_PORTS, "vdd", "0"])
    return {"divider": (divider, ["clk", "fb_clk"] + netlist.internal_nodes(divider, ["clk", "fb_clk"])),
            "pfd": (pfd, list(PFD_PORTS) + netlist.internal_nodes(pfd, PFD_PORTS))}


def divider_deck(env, nodes):
    """The divider clocked at 800 MHz through 50 ohm, with its wire loads, for one whole output cycle."""
    vdd = env["vdd"]
    cycle = 1 / TARGET_HZ
    circuit = supply(env) + [
        f"vclock clock_source 0 pulse(0 {vdd} {cycle / 2:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
        f"{cycle / 2 - CLOCK_EDGE:.4e} {cycle:.4e})", "rclock clock_source clk 50",
        "xdivider clk fb_clk vdd 0 divider", "cwclk clk 0 25f", "cwfb fb_clk 0 15f"]
    control = [f"tran {EDGE_STEP:.3e} {DIVIDER_SPAN:.4e} 0 {EDGE_STEP:.3e}",
               "wrdata divider.txt " + " ".join(f"v({node})" for node in nodes)]
    return deck(env, "divider edges", circuit, control)


def pfd_deck(env, vctrl, nodes, guess):
    """The pfd fed by reference and feedback edges through 50 ohm, the feedback later, and the pump on a held vctrl
    as its load."""
    vdd = env["vdd"]
    circuit = supply(env) + [
        f"vreference reference_source 0 pwl(0 0 {REFERENCE_START:.3e} 0 {REFERENCE_START + REFERENCE_EDGE:.3e} {vdd})",
        "rreference reference_source ref_clk 50", "cwref ref_clk 0 5f",
        f"vfeedback feedback_source 0 pwl(0 0 {FEEDBACK_START:.3e} 0 {FEEDBACK_START + REFERENCE_EDGE:.3e} {vdd})",
        "rfeedback feedback_source fb_clk 50", "cwfb fb_clk 0 15f",
        f"xpfd {' '.join(PFD_PORTS)} vdd 0 pfd",
        f"vpump pump 0 {vctrl:.5f}", "xpump upb dn pump 0 0 vdd 0 charge_pump"] + nodeset(guess, xpump=("xpump",))
    control = [f"tran {EDGE_STEP:.3e} {PFD_SPAN:.4e} 0 {EDGE_STEP:.3e}",
               "wrdata pfd.txt " + " ".join(f"v({node})" for node in nodes)]
    return deck(env, "pfd edges", circuit, control)


def crossings_both(time, wave, level):
    rising = measure.crossings(time, wave, level, True)
    falling = measure.crossings(time, wave, level, False)
    return np.concatenate([rising, falling]), np.concatenate([np.ones(rising.size), -np.ones(falling.size)])


def trace(time, waves, devices, end, after, start_nodes, level, rising=True):
    """The chain of nodes whose switching led to the first crossing of node end after a given time, traced back
    through the transistors that drive each node to a crossing of one of start_nodes.

    Returns (node, crossing time, direction) from the start to the end of the chain.
    """
    at, direction = crossings_both(time, waves[end], level)
    later = (at > after) & (direction == (1 if rising else -1))
    if not np.any(later):
        raise BenchError(f"{end} does not switch after {after * 1e9:.2f} ns")
    first = int(np.argmin(np.where(later, at, np.inf)))
    chain = [(end, float(at[first]), int(direction[first]))]
    while chain[-1][0] not in start_nodes:
        node, when, _ = chain[-1]
        best = None
        for source in netlist.drivers(devices, node):
            if source not in waves or source in [link[0] for link in chain]:
                continue
            times, ways = crossings_both(time, waves[source], level)
            inside = (times < when) & (times > when - TRACE_WINDOW)
            if np.any(inside):
                latest = int(np.argmax(np.where(inside, times, -np.inf)))
                if best is None or times[latest] > best[1]:
                    best = (source, float(times[latest]), int(ways[latest]))
        if best is None:
            raise BenchError(f"no driver of {node} switched in the {TRACE_WINDOW * 1e12:.0f} ps before it")
        chain.append(best)
    return chain[::-1]


def edge_window(time, wave, when, direction, level):
    """Time that an edge took from leaving its level to its crossing of level at when. Nodes inside a stack never
    reach the rails, so the swing is taken around the edge itself."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise BenchError(f"an edge needs a time axis and a wave of the same length, not {time.shape} and {wave.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise BenchError("an edge needs a finite wave on a rising time axis")
    if direction not in (1, -1):
        raise BenchError(f"an edge's direction is 1 or -1, not {direction}")
    before = (time >= when - TRACE_WINDOW) & (time <= when)
    after = (time >= when) & (time <= when + TRACE_WINDOW)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise BenchError(f"the edge at {when * 1e9:.3f} ns lies at the end of its run")
    at = float(np.interp(when, time, wave))
    if abs(at - level) > CROSSING_TOLERANCE:
        raise BenchError(f"the node is at {at:.4f} V at {when * 1e9:.3f} ns, not at its crossing level {level:.4f} V")
    if direction > 0:
        rest, far = wave[before].min(), wave[after].max()
    else:
        rest, far = wave[before].max(), wave[after].min()
    if not (rest - level) * direction < 0 < (far - level) * direction:
        raise BenchError(f"the edge at {when * 1e9:.3f} ns does not pass {level:.4f} V from {rest:.4f} to {far:.4f} V")
    share = min(DEPARTURE_SWING * abs(far - rest), DEPARTURE_DISTANCE * abs(level - rest))
    start_level = rest + direction * share
    inside = np.nonzero(before)[0]
    away = inside[(wave[inside] - start_level) * direction < 0]
    if away.size == 0 or away[-1] + 1 >= time.size:
        raise BenchError(f"the edge at {when * 1e9:.3f} ns never sat at its level")
    index = away[-1]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(when - (t0 + (start_level - v0) / (v1 - v0) * (t1 - t0)))


def crossing_slew(time, wave, when):
    """Slope, in V/s and of either sign, of the sampled step that holds the crossing at when."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise BenchError(f"an edge needs a time axis and a wave of the same length, not {time.shape} and {wave.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise BenchError("an edge needs a finite wave on a rising time axis")
    if not time[0] < when < time[-1]:
        raise BenchError(f"the crossing at {when * 1e9:.3f} ns lies outside its run")
    index = int(np.searchsorted(time, when))
    slope = (wave[index] - wave[index - 1]) / (time[index] - time[index - 1])
    if slope == 0:
        raise BenchError(f"the node does not move at {when * 1e9:.3f} ns")
    return float(slope)


def driven(current, slew):
    """Whether a node's devices carry its edge, rather than the edges beside it through their coupling."""
    if not (np.isfinite(current) and np.isfinite(slew)) or slew == 0:
        raise BenchError(f"a switching node has current {current:.3g} A and slew {slew:.3g} V/s")
    return abs(current) >= DRIVEN_CAPACITANCE * abs(slew)


def pump_conduction(time, waves, vdd):
    """How long up (upb low) and down (dn high) conduct together at the pfd's reset, which is how long both
    conduct in each reference cycle at lock."""
    up = waves["upb"] < vdd / 2
    down = waves["dn"] > vdd / 2
    both = (up & down).astype(float)
    starts = measure.crossings(time, both, 0.5, True)
    ends = measure.crossings(time, both, 0.5, False)
    if starts.size != 1 or ends.size != 1 or ends[0] <= starts[0]:
        raise BenchError(f"up and down conducted together {starts.size} times in the pfd run, not once")
    return float(ends[0] - starts[0])


# tank of the clock line

TAPS = 16
TRIM_BITS = 5
# the sweep steps by 10 MHz, so that 800 MHz is one of its points
TANK_SPAN = (500e6, 1.3e9)
TANK_POINTS = 81
SETTLE_DECADES = math.log(100)
TAP_LOAD = "sky130_fd_sc_hd__clkbuf_4"
# The phase moves by about a degree a code and in a straight line, so five codes are enough. Each code needs its own
# operating point, which the self-biased receivers make slow to find when cold.
TANK_CODES = (0, 8, 16, 24, TRIM_CODES - 1)
TANK_SWEPT_CODE = 16
TAP_ARRAY_PORTS = ["line", *[f"tap{index}" for index in range(TAPS)], "far", "line_end",
                   *[f"trim{bit}" for bit in range(TRIM_BITS)], "coil_ret", "line_en", "vdd", "0"]

# running line, fed as the taps bench feeds it
LINE_CYCLES = 6
LINE_STEP = 25e-12
LINE_RETURN_STEP = 0.1
RING_SWING = 1.0
RING_EDGE = 150e-12
RING_SOURCE = "1k"
# Gauss-Chebyshev points of the second kind over the line's swing, exact for a cubic C(V) of the mos pair
SWING_POINTS = 5
# the inverted channel of a mos capacitor contacted at both ends acts as a twelfth of its resistance in series
CHANNEL_SHARE = 1 / 12


def tank_circuit(env, code):
    """The tap array with its trim code, the taps' clock buffers and the coil."""
    circuit = [f"xtaps {' '.join(TAP_ARRAY_PORTS)} tap_array", "xcoil line_end coil_ret 0 coil"]
    circuit += [f"vtrim{bit} trim{bit} 0 {env['vdd'] * (code >> bit & 1):.4g}" for bit in range(TRIM_BITS)]
    for index in range(TAPS):
        circuit += [f"xload{index} tap{index} 0 0 vdd vdd group{index} {TAP_LOAD}", f"cgroup{index} group{index} 0 30f"]
    return circuit


def trim_alters(env, code):
    return [f"alter vtrim{bit} dc = {env['vdd'] * (code >> bit & 1):.4g}" for bit in range(TRIM_BITS)]


def line_deck(env, cells, return_v, name):
    """The driver running the line at 800 MHz from the cml2cmos buffer, its inputs fed through 1 kohm, with the
    coil return started at a given level."""
    period = 1 / TARGET_HZ
    width = period / 2 - RING_EDGE
    pulse = f"{RING_EDGE:.3e} {RING_EDGE:.3e} {width:.4e} {period:.4e}"
    circuit = supply(env) + [
        f"vringp ringp 0 pulse(0 {RING_SWING} 0 {pulse})", f"vringn ringn 0 pulse({RING_SWING} 0 0 {pulse})",
        f"rringp ringp inp {RING_SOURCE}", f"rringn ringn inn {RING_SOURCE}", "xbuffer inp inn clk vdd 0 cml2cmos",
        f"vline_en line_en 0 {env['vdd']}", "xdriver clk line_en drive replica vdd 0 line_driver",
        "vprobe drive line 0", "xdetector replica far det_early line_en vdd 0 detector"]
    circuit += tank_circuit(env, TANK_SWEPT_CODE) + [f".ic v(coil_ret)={return_v:.4f}"]
    span = LINE_CYCLES * period
    control = [f"tran {LINE_STEP:.3e} {span:.4e} 0 {LINE_STEP:.3e}", f"wrdata {name} i(vprobe) v(line_end)"]
    return deck(env, "running line", circuit, control, cells)


def fundamental(time, wave, start, stop, frequency):
    """Complex amplitude of a wave's component at one frequency over [start, stop], a whole number of its cycles."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise BenchError(f"only {np.count_nonzero(inside)} points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return complex(2 * np.trapezoid(values * np.exp(-2j * np.pi * frequency * points), points) / (stop - start))


def line_cycle(time, columns):
    """Mean driver current and the far end's swing (amplitude of its fundamental) over the last cycle of a line run."""
    period = 1 / TARGET_HZ
    stop = LINE_CYCLES * period
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the line run ends at {time[-1] * 1e9:.2f} ns, short of {stop * 1e9:.2f} ns")
    start = stop - period
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    current = np.trapezoid(np.interp(points, time, columns[:, 0]), points) / period
    return float(current), abs(fundamental(time, columns[:, 1], start, stop, TARGET_HZ))


def running_point(runs):
    """Coil-return level at which the driver's mean current is zero, and the far end's swing there, from
    (start level, mean current, swing) of two line runs."""
    (first, current_first, swing_first), (second, current_second, swing_second) = runs
    if first == second or current_first == current_second:
        raise BenchError("the two line runs give no slope of the driver's mean current against the coil return")
    share = current_first / (current_first - current_second)
    if not -1 <= share <= 2:
        raise BenchError(f"the driver's mean current ({current_first * 1e6:.1f} and {current_second * 1e6:.1f} uA) "
                         f"crosses zero far outside the two starting levels")
    return first + share * (second - first), swing_first + share * (swing_second - swing_first)


def swing_levels(return_v, swing_v, points=SWING_POINTS):
    """Levels and weights over a sinusoidal swing whose weighted sum of a small-signal admittance is the admittance
    of the fundamental, the describing function of a memoryless C(V) or G(V)."""
    angles = np.arange(1, points + 1) * np.pi / (points + 1)
    return return_v + swing_v * np.cos(angles), 2 / (points + 1) * np.sin(angles) ** 2


def pair_devices(subckts):
    """ngspice names of the mos capacitors on the coil end of the line: gate on line_end, drain tied to source."""
    names = []
    for device in netlist.flatten(subckts, "tap_array", "xtaps", TAP_ARRAY_PORTS):
        if device.is_mos and len(device.nodes) >= 3 and device.nodes[1] == "line_end" \
                and device.nodes[0] == device.nodes[2]:
            names.append(f"m.{device.name}.m{device.model}")
    if not names:
        raise BenchError("the tap array has no mos capacitor on line_end")
    return names


def tank_deck(env, cells, return_v, levels, pair):
    """The tank alone, its coil return held at the running level through a 1 H feed, with the mos pair's .op at
    every level of the swing, then an ac current into the line at 800 MHz at a few trim codes, and swept over
    frequency at one of them. A driver held on each edge, its output apart from the line, gives its own output
    admittance in the same sweeps."""
    vdd = env["vdd"]
    # The feed is open at 800 MHz and sets the line's DC where the running driver leaves it. A driver held on one
    # edge puts the line at a rail, where the pmos half of the pair is off.
    circuit = supply(env) + [
        f"vreturn return_bias 0 {return_v:.4f}", "lreturn return_bias coil_ret 1",
        "iprobe 0 line dc 0 ac 1",
        "vclock clk 0 0", f"vline_en line_en 0 {vdd}", "xdriver clk line_en driver_out replica vdd 0 line_driver",
        "idriver 0 driver_out dc 0 ac 1", "xdetector replica far det_early line_en vdd 0 detector"]
    circuit += tank_circuit(env, 0)
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vreturn dc = {level:.4f}", "op"]
        for number, name in enumerate(pair):
            control += [f"let pair_c = @{name}[cgg]", f"let pair_g = @{name}[gds]",
                        f"echo pair_c{index}_{number} = $&pair_c", f"echo pair_g{index}_{number} = $&pair_g"]
        control.append("destroy all")
    control.append(f"alter vreturn dc = {return_v:.4f}")
    for code in TANK_CODES:
        control += trim_alters(env, code)
        if code == TANK_SWEPT_CODE:
            for edge, level in (("low", 0.0), ("high", vdd)):
                control += [f"alter vclock dc = {level:.4g}",
                            f"ac lin {TANK_POINTS} {TANK_SPAN[0]:.4e} {TANK_SPAN[1]:.4e}",
                            "let line_re = real(v(line))", "let line_im = imag(v(line))",
                            "let end_re = real(v(line_end))", "let end_im = imag(v(line_end))",
                            "let driver_re = real(v(driver_out))", "let driver_im = imag(v(driver_out))",
                            f"wrdata tank_{edge}.txt line_re line_im end_re end_im driver_re driver_im",
                            "destroy all"]
        else:
            control += [f"ac lin 1 {TARGET_HZ:.4e} {TARGET_HZ:.4e}"]
            for node, label in (("line", "line"), ("line_end", "end")):
                control += [f"let part = real(v({node}))", f"echo tank_{label}_re{code} = $&part",
                            f"let part = imag(v({node}))", f"echo tank_{label}_im{code} = $&part"]
            control.append("destroy all")
    return deck(env, "tank of the clock line", circuit, control, cells)


def pair_figures(log, pair, levels, weights):
    """Capacitance of the mos pair at the running level and over the swing, and the loss conductance that its
    channel resistance would add over the swing at 800 MHz, which the kit's quasi-static models leave out.

    Each device's channel resistance is 1/gds at Vds = 0, which in inversion is L/(mu Cox W (Vgs - Vt)), and a
    twelfth of it is in series with its gate capacitance.
    """
    omega = 2 * math.pi * TARGET_HZ
    capacitance = np.zeros(len(levels))
    loss = np.zeros(len(levels))
    series = np.zeros(len(levels))
    for index in range(len(levels)):
        for number in range(len(pair)):
            c = printed(log, f"pair_c{index}_{number}")
            g = printed(log, f"pair_g{index}_{number}")
            if c <= 0 or g <= 0:
                raise BenchError(f"{pair[number]} gives cgg {c:.3g} F and gds {g:.3g} S at {levels[index]:.3f} V")
            resistance = CHANNEL_SHARE / g
            capacitance[index] += c
            loss[index] += omega ** 2 * c ** 2 * resistance / (1 + (omega * c * resistance) ** 2)
            series[index] += 1 / resistance
    middle = len(levels) // 2
    return {"running_f": float(capacitance[middle]), "swing_f": float(weights @ capacitance),
            "loss_s": float(weights @ loss), "series_ohm": float(1 / series[middle])}


def tank_responses(log, frequency, columns, driver_high, extra_f):
    """Transfer from the driver's current to the far end at each code at 800 MHz, and over frequency at the swept
    code: the tank alone, and loaded by the driver's output admittance, the mean of its two held edges. extra_f is
    capacitance added at the line, where a change of the mos pair's at the coil end sits 1.7 ohm away."""
    omega = 2 * np.pi * frequency
    line = columns[:, 0] + 1j * columns[:, 1]
    end = columns[:, 2] + 1j * columns[:, 3]
    driver = 0.5 / (columns[:, 4] + 1j * columns[:, 5]) + 0.5 / (driver_high[:, 4] + 1j * driver_high[:, 5])
    added = 1j * omega * extra_f
    phases = []
    at_target = np.argmin(np.abs(frequency - TARGET_HZ))
    for code in TANK_CODES:
        if code == TANK_SWEPT_CODE:
            far = end[at_target] / (1 + added[at_target] * line[at_target])
        else:
            near = complex(printed(log, f"tank_line_re{code}"), printed(log, f"tank_line_im{code}"))
            far = complex(printed(log, f"tank_end_re{code}"), printed(log, f"tank_end_im{code}"))
            far /= 1 + 2j * math.pi * TARGET_HZ * extra_f * near
        phases.append(float(np.angle(far)))
    return {"phases": phases, "far": end / (1 + added * line), "unloaded": line / (1 + added * line),
            "loaded": line / (1 + (added + driver) * line), "driver_s": driver[at_target]}


def phase_zero_hz(frequency, response):
    """Frequency at which a response's phase falls through zero, from inductive to capacitive."""
    phase = np.angle(response)
    for index in range(phase.size - 1):
        if phase[index] > 0 >= phase[index + 1]:
            share = phase[index] / (phase[index] - phase[index + 1])
            return float(frequency[index] + share * (frequency[index + 1] - frequency[index]))
    raise BenchError("the tank's phase does not fall through zero over the swept span")


def zero_code(codes, phases):
    """Fractional trim code at which the tank's phase at 800 MHz crosses zero, going from inductive to capacitive."""
    codes, phases = np.asarray(codes, float), np.asarray(phases, float)
    for index in range(phases.size - 1):
        if phases[index] > 0 >= phases[index + 1]:
            share = phases[index] / (phases[index] - phases[index + 1])
            return float(codes[index] + share * (codes[index + 1] - codes[index]))
    raise BenchError(f"the tank's phase at 800 MHz does not cross zero over the trim codes "
                     f"({math.degrees(phases[0]):.1f} to {math.degrees(phases[-1]):.1f} deg)")


def ring_up(frequency, impedance):
    """Time for the line's envelope to settle within 1 % after a step, from the half-power width of the tank."""
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak in (0, magnitude.size - 1):
        raise BenchError("the tank's resonance lies outside the swept span")
    half = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    if not below.size or not above.size:
        raise BenchError("the tank's half-power points lie outside the swept span")
    low_index, high_index = below[-1], peak + above[0]
    low = np.interp(half, magnitude[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(half, magnitude[high_index - 1:high_index + 1][::-1], frequency[high_index - 1:high_index + 1][::-1])
    width = high - low
    # the peak between grid points, from a parabola through the three around it
    left, centre, right = magnitude[peak - 1:peak + 2]
    shift = 0.5 * (left - right) / (left - 2 * centre + right)
    resonance = float(frequency[peak] + shift * (frequency[peak + 1] - frequency[peak]))
    return SETTLE_DECADES / (math.pi * width), resonance, resonance / width


# supply ripple through the held pump, filter and regulator

RIPPLE_V = 0.05
RIPPLE_HZ = 1e6
# the filter's slowest time constant is under 1 us, so the tone is read after three ripple cycles
HOLD_SETTLE = 3e-6
HOLD_CYCLES = 2
HOLD_STEP = 1e-9
HOLD_SAMPLES_PER_CYCLE = 200
# the vdd tone read back from the run must be this close to the source's own
HOLD_TOLERANCE = 0.05


def hold_ripple_deck(env, vctrl, vreg_points, current, guess):
    """Pump in hold, filter and regulator on a vdd that carries the ripple from its crest, with vctrl starting at the
    lock point and the ring's current as the regulator's load."""
    vdd = env["vdd"]
    stop = HOLD_SETTLE + HOLD_CYCLES / RIPPLE_HZ
    circuit = [
        f"vsupply vdd 0 sin({vdd} {RIPPLE_V} {RIPPLE_HZ:.4e} 0 0 90)",
        "xhold_pump vdd 0 vctrl 0 vdd vdd 0 charge_pump", "xhold_filter vctrl vdd 0 loop_filter",
        "xhold_regulator vctrl vreg vdd 0 regulator", f"bload vreg 0 i = {load_table(vreg_points, current) % 'vreg'}",
        "cwvreg vreg 0 30f", f".ic v(vctrl)={vctrl:.5f} v(xhold_filter.zero)={vctrl:.5f}"]
    circuit += nodeset(guess, xregulator=("xhold_regulator",), xpump=("xhold_pump",))
    control = [f"tran {HOLD_STEP:.3e} {stop:.4e} 0 {HOLD_STEP:.3e}", "wrdata hold_ripple.txt v(vctrl) v(vreg) v(vdd)"]
    return deck(env, "supply ripple with the pump in hold", circuit, control)


def tone_amplitude(time, signal, hertz, start, cycles):
    """Amplitude of one frequency over whole cycles from start, fitted together with a mean, a linear trend and the
    second harmonic, so that a drift of the held level does not read as the tone."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    stop = start + cycles / hertz
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, not the window of "
                         f"{start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * cycles:
        raise BenchError(f"the run holds only {inside} points in {cycles} cycles of the tone")
    grid = start + np.arange(HOLD_SAMPLES_PER_CYCLE * cycles) / (HOLD_SAMPLES_PER_CYCLE * hertz)
    values = np.interp(grid, time, signal)
    phase = 2 * math.pi * hertz * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase), grid - grid.mean(),
                             np.cos(2 * phase), np.sin(2 * phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(coefficients[1], coefficients[2]))


def hold_ripple(time, columns):
    """Ripple amplitude on vctrl and vreg, in V, from the hold run's vctrl, vreg and vdd."""
    if columns.ndim != 2 or columns.shape[1] != 3:
        raise BenchError(f"the hold run gives {columns.shape[-1]} signals, not vctrl, vreg and vdd")
    vctrl, vreg, vdd = (tone_amplitude(time, columns[:, index], RIPPLE_HZ, HOLD_SETTLE, HOLD_CYCLES)
                        for index in range(3))
    if abs(vdd / RIPPLE_V - 1) > HOLD_TOLERANCE:
        raise BenchError(f"vdd carries {vdd * 1e3:.2f} mV of the ripple, not {RIPPLE_V * 1e3:g} mV")
    return {"vctrl_v": vctrl, "vreg_v": vreg}
