"""Supply bench: period jitter of the clock under a 50 mV, 1 MHz ripple on vdd, with vctrl held on the loop filter."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench as model_bench  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
import spice  # noqa: E402

# The output gate is left off clk. At tt it moved the figure by -0.03 ps and made the run 38% longer.
BLOCKS = ("charge_pump", "loop_filter", "regulator", "ring", "cml2cmos", "divider", "line_driver")
TOP = "ostinato_supply"
# the pump's inputs come from the pfd, which this bench leaves out
PUMP_INPUTS = ("upb", "dn")
LOADS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")
LOGIC_OHMS = 1e3

RIPPLE_V = 0.05
RIPPLE_HZ = 1e6
# the vdd tone read back from the run must be this close to the source's own
RIPPLE_TOLERANCE = 0.05

# package pin and bond wire
SOURCE_OHMS = 0.5
SOURCE_HENRY = 1e-9

# Against 200 steps a cycle the period jitter moved by 0.014, 0.064 and 0.019 ps at tt, slow and fast, while 90 and 75
# steps moved it at fast by 0.041 and 0.057 ps. Against 100 steps, 80 moved it by +0.012, +0.070 and +0.079 ps with
# 15% fewer Newton iterations in the ripple run, and 50 moved it at fast by 1.18 ps.
STEPS = 80
START_STEPS = 50
START_SPAN = 12e-9
SHORT_SPAN = 60e-9
SHORT_WINDOW = 20e-9
# Windows of one ripple cycle from 40 to 70 ns after the restart read the same period jitter at tt, slow and fast,
# with the halves within 0.03 ps.
SETTLE_SPAN = 40e-9
# the ripple run's mean clock must lie this close to 800 MHz
MEAN_TOLERANCE = 2e-3
# a floating plate more than this below vss at its lowest is still charging through its switch
PLATE_MARGIN = 0.05
# the swing of a sampled sine is read within 0.05% of its peak with 100 samples a cycle
PERIODS_PER_RIPPLE = 100
# twice this is the drift across the window, 5% of the row's 6 ps
SETTLED_PS = 0.15
# In dropout the clock's period carries the ripple's second harmonic, which a fit of the tone alone passed to the
# trend, so that a settled run at ss, -40 C and 1.71 V read 1.99 ps between the halves. The fit takes the first three.
HARMONICS = 3

# regulator alone under the ripple
PERIODIC_STEP = 1e-9
PERIODIC_CYCLES = 3
# a node whose crest moves by more than this share of its last move in the next cycle is too slow to extrapolate
PERIODIC_RATIO = 0.5
PERIODIC_SETTLED_V = 1e-6


class SupplyError(RuntimeError):
    pass


# measurement

def clock_periods(time, clock, level, start):
    """Rising-edge times and periods of a clock from start to the end of the run, with every cycle present."""
    edges = measure.crossings(time, clock, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise measure.MeasureError(f"the clock has {edges.size} rising edges after {start:.4g} s")
    periods = np.diff(edges)
    median = float(np.median(periods))
    if np.any(periods > 1.5 * median) or np.any(periods < 0.5 * median):
        raise measure.MeasureError("clock periods differ from their median by over half, so an edge is missing or a "
                                   "glitch was counted")
    if edges[0] - start > 1.5 * median or time[-1] - edges[-1] > 1.5 * median:
        raise measure.MeasureError("the clock's edges do not reach the ends of the window")
    return edges, periods


def tone_fit(at, values, hertz, harmonics=HARMONICS):
    """Least-squares mean, cosine and sine of a frequency and its harmonics, and a linear trend over the window."""
    phase = 2 * math.pi * hertz * at
    middle = 0.5 * (at[0] + at[-1])
    waves = [wave(order * phase) for order in range(1, harmonics + 1) for wave in (np.cos, np.sin)]
    basis = np.column_stack([np.ones_like(at), *waves, at - middle])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return basis, coefficients


def period_jitter(time, clock, level, start, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak period of the clock from start to the end of the run, whose edges must span one ripple cycle.

    The tone and the residual come from a fit of the periods with the ripple's tone and a linear trend. The trend, as
    the difference of the second and first halves' mean period, comes from a fit that also takes the tone's
    harmonics, and shows whether the run had settled.
    """
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    edges, periods = clock_periods(time, clock, level, start)
    cycles = (edges[-1] - edges[0]) * ripple_hz
    if cycles < 1:
        raise measure.MeasureError(f"the clock's edges span {(edges[-1] - edges[0]) * 1e6:.4f} us after settling, "
                                   "less than one ripple cycle")
    if periods.size < PERIODS_PER_RIPPLE * cycles:
        raise measure.MeasureError(f"the clock has {periods.size} periods in {cycles:.2f} ripple cycles, fewer than "
                                   f"{PERIODS_PER_RIPPLE} a cycle")
    at = 0.5 * (edges[1:] + edges[:-1])
    basis, coefficients = tone_fit(at, periods, ripple_hz, 1)
    residual = periods - basis @ coefficients
    drift = tone_fit(at, periods, ripple_hz)[1][-1]
    half = periods.size // 2
    pairs = periods.size // 2 * 2
    return {"period_jitter_pp_ps": 1e12 * float(np.ptp(periods)),
            "mean_frequency_mhz": 1e-6 / float(np.mean(periods)),
            "clock_periods": int(periods.size),
            "ripple_tone_pp_ps": 2e12 * math.hypot(coefficients[1], coefficients[2]),
            "period_residual_pp_ps": 1e12 * float(np.ptp(residual)),
            "even_odd_difference_ps": 1e12 * abs(float(np.mean(residual[1:pairs:2]) - np.mean(residual[:pairs:2]))),
            "halves_difference_ps": 1e12 * drift * float(np.mean(at[half:]) - np.mean(at[:half]))}


def tone_amplitude(time, signal, hertz, start):
    """Amplitude of one frequency in a signal over whole cycles from start, by the trapezoidal rule on the signal's own
    points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    cycles = math.floor((time[-1] - start) * hertz + 1e-6)
    if cycles < 1:
        raise measure.MeasureError("the signal holds no whole cycle of the tone after settling")
    stop = start + cycles / hertz
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    phase = 2 * math.pi * hertz * points
    span = stop - start
    cosine = 2 * np.trapezoid(values * np.cos(phase), points) / span
    sine = 2 * np.trapezoid(values * np.sin(phase), points) / span
    return math.hypot(cosine, sine)


def ripple_figures(path, vdd, start, target_hz=blocks.TARGET_HZ):
    """Period jitter of the clock and the ripple's tone on vreg, vctrl and vdd from a run's waveform file, whose
    columns are clk, vreg, vctrl and vdd. The run must have settled, which the mean period over the window's halves
    shows, at its 800 MHz point under the ripple that the source applies."""
    time, columns = measure.read_wrdata(path)
    if columns.shape[1] != 4:
        raise measure.MeasureError(f"{path}: {columns.shape[1]} signals, not clk, vreg, vctrl and vdd")
    found = period_jitter(time, columns[:, 0], vdd / 2, start)

    # a regulator in dropout also moves the halves, so the mean is judged first to name the cause
    if abs(1e6 * found["mean_frequency_mhz"] / target_hz - 1) > MEAN_TOLERANCE:
        raise measure.MeasureError(f"the clock ran at {found['mean_frequency_mhz']:.3f} MHz under the ripple, more "
                                   f"than {100 * MEAN_TOLERANCE:g}% from {target_hz / 1e6:g} MHz")
    if abs(found["halves_difference_ps"]) > SETTLED_PS:
        raise measure.MeasureError(f"the mean period moved by {found['halves_difference_ps']:.3f} ps between the "
                                   f"window's halves, more than {SETTLED_PS} ps, so the run had not settled")
    signals = {"vreg": columns[:, 1], "vctrl": columns[:, 2], "vdd": columns[:, 3],
               "regulator": columns[:, 1] - columns[:, 2]}
    ripple = {name: tone_amplitude(time, signal, RIPPLE_HZ, start) for name, signal in signals.items()}
    if abs(ripple["vdd"] / RIPPLE_V - 1) > RIPPLE_TOLERANCE:
        raise measure.MeasureError(f"vdd carries {1e3 * ripple['vdd']:.2f} mV of the ripple, not {1e3 * RIPPLE_V:g} mV")
    if ripple["vreg"] <= 0:
        raise measure.MeasureError("vreg holds none of the ripple")
    return found | {"vdd_ripple_mv": 1e3 * ripple["vdd"], "vreg_ripple_uv": 1e6 * ripple["vreg"],
                    "vctrl_ripple_uv": 1e6 * ripple["vctrl"], "regulator_ripple_uv": 1e6 * ripple["regulator"],
                    "vreg_rejection_db": 20 * math.log10(ripple["vdd"] / ripple["vreg"])}


def vreg_jitter_ps(slope_hz_per_v, vreg_ripple_v, mean_hz):
    """Peak-to-peak period that a ripple of the given amplitude on vreg alone gives through the ring's slope."""
    return 2e12 * slope_hz_per_v * vreg_ripple_v / mean_hz ** 2


def nearest_band(at_preset, target_hz):
    """The band whose frequency at the preset lies nearest the target, the lower band on a tie."""
    if not at_preset:
        raise SupplyError("no band has a frequency at the preset")
    return min(sorted(at_preset), key=lambda band: abs(at_preset[band] - target_hz))


def plate_offsets(names, values, prefix, span):
    """Lift that brings each node under prefix whose lowest point over the last span of a run lies more than
    PLATE_MARGIN below vss up to vss, by node name without its v()."""
    if not names or names[0] != "time":
        raise measure.MeasureError("the run has no time axis")
    last = values[:, 0] >= values[-1, 0] - span
    if np.count_nonzero(last) < 3:
        raise measure.MeasureError(f"the run holds under three points in its last {span:.3g} s")
    offsets = {}
    for index, name in enumerate(names):
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in node[1] and node[1].startswith(prefix):
            lowest = float(np.min(values[last, index]))
            if lowest < -PLATE_MARGIN:
                offsets[node[1]] = -lowest
    return offsets


def lifted(ic_lines, offsets):
    """.ic lines with each named node moved by its offset."""
    def lift(match):
        return f"v({match[1]})={float(match[2]) + offsets.get(match[1], 0.0):.9e}"
    return [re.sub(r"v\(([^)]+)\)=(\S+)", lift, line) for line in ic_lines]


def placed(ic_lines, values):
    """.ic lines with each named node set to its value."""
    def place(match):
        return f"v({match[1]})={values[match[1]]:.9e}" if match[1] in values else match[0]
    return [re.sub(r"v\(([^)]+)\)=(\S+)", place, line) for line in ic_lines]


# periodic start

def extrapolated(samples, ratio=PERIODIC_RATIO, settled=PERIODIC_SETTLED_V):
    """Limit of a node's samples one ripple period apart, taken as a geometric approach to the periodic value."""
    samples = np.asarray(samples, float)
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError("a periodic value needs three finite samples a ripple period apart")
    earlier, last = samples[-2] - samples[-3], samples[-1] - samples[-2]
    if abs(last) < settled:
        return float(samples[-1])
    shrink = last / earlier if earlier else math.inf
    if shrink <= 0:
        return float(samples[-1])
    if shrink >= ratio:
        raise measure.MeasureError(f"a node moved by {1e3 * last:.4g} mV in its last ripple cycle, {shrink:.2f} of "
                                   f"the cycle before, so it is too slow to extrapolate")
    return float(samples[-1] + last * shrink / (1 - shrink))


def periodic_values(names, values, prefix, period):
    """Value at the ripple's crest in the periodic steady state of every node under prefix, from the crests of a run
    that starts at one, by the node name it has in the whole IP's runs."""
    if not names or names[0] != "time":
        raise measure.MeasureError("the regulator's ripple run has no time axis")
    time = values[:, 0]
    crests = np.arange(1, PERIODIC_CYCLES + 1) * period
    if time[-1] < crests[-1] * (1 - 1e-9):
        raise measure.MeasureError(f"the regulator's ripple run ends at {time[-1]:.4g} s, short of "
                                   f"{PERIODIC_CYCLES} ripple cycles")
    found = {}
    for index, name in enumerate(names):
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in node[1] and node[1].startswith(prefix):
            try:
                found[f"xdut.{node[1]}"] = extrapolated(np.interp(crests, time, values[:, index]))
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{node[1]}: {error}") from None
    if not found:
        raise measure.MeasureError(f"the regulator's ripple run holds no node under {prefix}")
    return found


def dropout_shift(names, values, axis, hertz, period):
    """Move of the ring's mean frequency over the last ripple cycle of the regulator's run from its frequency at the
    run's last point, a crest, through the band's table, as a share, and vreg's mean less its crest. A regulated vreg
    moves it by its own ripple, 0.1 mV or 0.02% at tt."""
    if not names or names[0] != "time" or "v(vreg)" not in names:
        raise measure.MeasureError("the regulator's ripple run holds no time axis and vreg")
    time, vreg = values[:, 0], values[:, names.index("v(vreg)")]
    last = time > time[-1] - period * (1 - 1e-9)
    if np.count_nonzero(last) < 3 or time[0] > time[-1] - period:
        raise measure.MeasureError("the regulator's ripple run holds no whole ripple cycle")
    crest = float(np.interp(vreg[-1], axis, hertz))
    mean = float(np.mean(np.interp(vreg[last], axis, hertz)))
    return mean / crest - 1, float(np.mean(vreg[last]) - vreg[-1])


def periodic_deck(env, figures, band, vctrl):
    """The regulator alone under the ripple from its crest, with the ring's current table as its load and vctrl held."""
    axis, _, current = runs.ring_table(figures, band)
    load = runs.table_pwl(np.concatenate(([0.0], axis)), np.concatenate(([0.0], current)), -10, 10)
    stop = PERIODIC_CYCLES / RIPPLE_HZ
    lines = ["* supply bench: regulator alone under supply ripple", f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"', runs.SOLVER]
    lines += source(env["vdd"], True) + [env["core"]["lines"]["regulator"], *runs.wires(env, "vctrl", "vreg"),
                                         f"bring vreg 0 i = pwl(v(vreg), {load})", f"vvctrl vctrl 0 {vctrl:.9e}"]
    control = [".control", "set num_threads=1", f"tran {PERIODIC_STEP:.4e} {stop:.9e} 0 {PERIODIC_STEP:.4e}",
               "set filetype=binary", "write periodic.raw", "rusage all", ".endc"]
    return "\n".join(lines + control + [".end", ""])


def periodic_start(env, folder, figures, band, vctrl):
    """The regulator's own nodes at the ripple's crest in its periodic steady state, and the run's CPU minutes.

    A regulator that drops out on the ripple's troughs already pulls vreg's mean below its crest here. At cold this
    moved the table's mean frequency by 0.76%, where the ripple run's clock then read 1.02% low, so when the table
    puts the regulator alone past the ripple run's tolerance on the mean, the bench stops before the ripple run.
    """
    _, minutes = runs.ngspice(folder, "periodic", periodic_deck(env, figures, band, vctrl))
    names, values = measure.read_raw(Path(folder) / "periodic.raw")
    (Path(folder) / "periodic.raw").unlink()
    axis, hertz, _ = runs.ring_table(figures, band)
    shift, sag = dropout_shift(names, values, axis, hertz, 1 / RIPPLE_HZ)
    if abs(shift) > MEAN_TOLERANCE:
        raise SupplyError(f"the regulator alone under the ripple holds vreg's mean {-1e3 * sag:.2f} mV below its crest, "
                          f"which moves the clock's mean by {100 * shift:.2f}% through band {band}'s table, more than "
                          f"the {100 * MEAN_TOLERANCE:g}% that the ripple run allows, so the regulator drops out")
    instance = env["core"]["instances"]["regulator"]
    return periodic_values(names, values, f"{instance}.", 1 / RIPPLE_HZ), minutes


# circuit

def supply_top(env, folder, blocks_=BLOCKS):
    """The probed top level cut down to the given blocks, their wire loads and the pump's probe, as one subcircuit.

    Instance and net names stay those of the top level, so that the whole-IP warm start and restart apply to it.
    """
    text = Path(env["top"]).read_text().replace("\n+", " ")
    ports = runs.subckt_ports(text, "ostinato")
    instances, nets, found = [], set(), set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in blocks_:
            instances.append(line)
            nets |= set(words[1:-1])
            found.add(words[-1])
    if set(blocks_) - found:
        raise SupplyError(f"the top level has no instance of {sorted(set(blocks_) - found)}")
    others = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cCvV" and {words[1], words[2]} <= nets | {"vss"}:
            others.append(line)
    outer = [port for port in ports if port in nets] + [net for net in PUMP_INPUTS if net in nets]
    path = Path(folder) / f"{TOP}.sp"
    path.write_text("\n".join([f".subckt {TOP} {' '.join(outer)}", *instances, *others, f".ends {TOP}", ""]))
    return path, outer


def source(vdd, ripple):
    """The supply behind its source impedance, at the ripple's crest when still, so that every run starts there."""
    wave = f"sin({vdd:.4g} {RIPPLE_V:g} {RIPPLE_HZ:g} 0 0 90)" if ripple else f"{vdd + RIPPLE_V:.4g}"
    return [f"vsupply supply_source 0 {wave}", f"rsupply supply_source supply_pin {SOURCE_OHMS:g}",
            f"lsupply supply_pin vdd {SOURCE_HENRY:g}"]


def pins(band):
    """Codes and pump inputs at logic levels, each through the on-resistance of a logic output on the same supply."""
    levels = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    levels |= {"cp_preset": 0, "cp_hold": 1, "line_en": 0, "upb": 1, "dn": 0}
    return [f"r{name} {name} {'vdd' if high else '0'} {LOGIC_OHMS:g}" for name, high in levels.items()]


def supply_deck(env, title, band, ripple, ic_lines, control):
    # the line driver's own supply pin is fed from the same rippled vdd
    ports = " ".join({"vss": "0", "vdd_line": "vdd", "vdd_array": "vdd"}.get(port, port) for port in env["supply_ports"])
    lines = [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
             f'.include "{env["loads"]}"', f'.include "{env["supply_top"]}"', runs.SOLVER]
    lines += source(env["vdd"], ripple) + pins(band) + [f"xdut {ports} {TOP}"]

    # divider load: the pfd's feedback flop and the logic's sampling flop
    lines += ["xpfd_load fb_clk vdd 0 0 0 vdd vdd pfd_sampled sky130_fd_sc_hd__dfrtp_1",
              "xlogic_load fb_clk 0 0 0 vdd vdd logic_sampled sky130_fd_sc_hd__dfxtp_1"]
    return "\n".join(lines + ic_lines + control + [".end", ""])


def step_s(figures, steps=STEPS):
    return 1 / runs.target_hz(figures) / steps


def still_control(name, step, stop, kept):
    """A run without ripple that keeps every node over its last span, for the clock and the next restart."""
    return [".control", "set num_threads=1", "set wr_singlescale",
            f"tran {step:.4e} {stop:.9e} {stop - kept:.9e} {step:.4e}",
            f"wrdata {name}.txt v(xdut.clk) v(xdut.vreg)", "set filetype=binary", f"write {name}.raw", "rusage all",
            ".endc"]


def ripple_control(figures, stop):
    step = step_s(figures)
    vectors = "v(xdut.clk) v(xdut.vreg) v(xdut.vctrl) v(vdd)"
    return [".control", "set num_threads=1", "set wr_singlescale", f"save {vectors}",
            f"tran {step:.4e} {stop:.9e} 0 {step:.4e}", f"wrdata ripple.txt {vectors}", "rusage all", ".endc"]


# runs

def ring_curves(run, guess):
    """Frequency and current fits of every band against vreg from the model bench's ring sweep."""
    log = run("sweep", blocks.sweep_deck(run.env, guess))
    curves, errors = [], []
    for band in range(blocks.BANDS):
        samples = np.vstack([blocks.cycles(*run.table(f"sweep{band}_{index}.txt"))
                             for index in range(len(blocks.SWEEP_LEVELS))])
        frequency, current, error = blocks.ring_curve(samples, band)
        curves.append((frequency, current))
        errors.append(error)
        for index in range(len(blocks.SWEEP_LEVELS)):
            spice.printed(log, f"band{band}_level{index}_tmax")
    return curves, 100 * max(errors)


def preset_deck(env, grid, current, guess):
    """The pump's preset into the filter with a held pump's leak on it, and the regulator's offset around the preset
    from operating points with the ring's mean current as its load, as in the model bench's dc deck without its
    pump ramp."""
    circuit = blocks.supply(env) + [
        "xpreset vdd 0 vc_preset vdd vdd vdd 0 charge_pump", "xfilter_preset vc_preset vdd 0 loop_filter",
        "vsense_hold vc_preset vc_hold 0", "xhold vdd 0 vc_hold 0 vdd vdd 0 charge_pump",
        f"vcontrol vctrl 0 {blocks.GUESS_VCTRL}", "xregulator vctrl vreg vdd 0 regulator",
        f"bload vreg 0 i = {blocks.load_table(grid, current) % 'vreg'}", "cwvreg vreg 0 30f"]
    circuit += blocks.nodeset(guess, xregulator=blocks.REGULATOR, xpump=("xhold",), xpreset=("xpreset",))
    # the levels are kept in the constants plot, which destroy leaves alone
    control = ["let preset_level = 0", "let level = 0", "let offset = 0", "op", "let preset_level = v(vc_preset)",
               "print preset_level", "destroy all"]
    for index, step in enumerate(blocks.OFFSET_STEPS):
        control += [f"let level = preset_level {'-' if step < 0 else '+'} {abs(step)}",
                    "alter vcontrol dc = $&level", "op", "let offset = v(vreg) - v(vctrl)",
                    f"echo regulator_level{index} = $&level", f"echo regulator_offset{index} = $&offset", "destroy all"]
    return spice.deck(env, "preset and regulator offset", circuit, control)


def corner_figures(run):
    """Ring tables, preset and the regulator's offset and gain at the corner, with the band that the band search
    chooses, as the model bench finds it: the band whose fit lies nearest 800 MHz at the preset."""
    env = run.env
    grid = blocks.VREG_GRID
    guess = model_bench.operating_guess(run)
    curves, fit_error = ring_curves(run, guess)
    current_mean = np.mean([current(grid) for _, current in curves], axis=0)
    log = run("preset", preset_deck(env, grid, current_mean, guess))
    preset = spice.printed(log, "preset_level")
    levels, offsets = blocks.regulator_offset(log)
    offset = float(np.interp(preset, levels, offsets))
    gain = float(np.polyfit(levels, levels + offsets, 1)[0])
    at_preset = {index: float(frequency(preset + offset)) for index, (frequency, _) in enumerate(curves)}
    band = nearest_band(at_preset, blocks.TARGET_HZ)
    figures = {
        "corner": env["corner"],
        "reference": {"frequency_hz": blocks.REFERENCE_HZ, "divide": blocks.DIVIDE},
        "pump": {"preset_v": preset},
        "regulator": {"gain": gain, "offset_v": offset},
        "ring": {"vreg_v": [float(value) for value in grid]}
        | {f"band{index}_hz": [float(value) for value in frequency(grid)]
           for index, (frequency, _) in enumerate(curves)}
        | {f"band{index}_current_a": [float(value) for value in current(grid)]
           for index, (_, current) in enumerate(curves)},
        "band": band}
    return figures, {"ring_fit_error_pct": fit_error, "preset_v": preset, "regulator_dc_gain": gain,
                     "band": band, "preset_band_mhz": at_preset[band] / 1e6}


def ripple_run(env, folder, figures):
    """The clock under ripple at the ring's own 800 MHz point at this step, from the warm start at the ripple's crest.

    A start-up run at 50 steps a cycle brings the ring up, and the short run restarts from its last point at the final
    step, without ripple, to measure the clock with the regulator settled on the running ring. The ripple run restarts
    from the short run's last point with vctrl moved to 800 MHz by the tables' gain and the regulator's own nodes at
    their periodic values, settles, and then runs until the clock's edges span a whole ripple cycle.
    """
    folder = Path(folder)
    env = runs.prepare(env, folder)
    top, ports = supply_top(env, folder)
    loads = runs.bench_cells(env["netlist"], folder, LOADS)
    env |= {"supply_top": str(top), "supply_ports": ports, "loads": str(loads)}
    vdd = env["vdd"]
    band = runs.chosen_band(figures)
    target = runs.target_hz(figures)
    vreg = runs.vreg_at(figures, band, target)
    gain = runs.ring_gain(figures, band, vreg)
    minutes = {}

    guess, _, warm, slopes, minutes["warm"] = runs.warm_start(dict(env, vdd=vdd + RIPPLE_V), folder, figures, band)
    outp, outn = runs.ring_outputs(env)
    ic_lines = warm + [f".ic v({outp})={vreg:.6f} v({outn})=0"]
    _, minutes["start"] = runs.ngspice(folder, "start", supply_deck(
        env, "supply bench: ring start at the ripple's crest", band, False, ic_lines,
        still_control("start", step_s(figures, START_STEPS), START_SPAN, 1 / target)))

    # The plates of open band capacitors hold their operating-point charge, so a plate whose node started high swings
    # below vss and charges through its switch's reverse conduction over microseconds, which drifts the clock. Each
    # is lifted to the level where its lowest point sits at vss, which is close to where it settles.
    names, values = measure.read_raw(folder / "start.raw")
    offsets = plate_offsets(names, values, f"xdut.{env['core']['instances']['ring']}.", 1 / target)
    ic_lines, _ = runs.restart(env, folder / "start.raw")
    (folder / "start.raw").unlink()
    _, minutes["short"] = runs.ngspice(folder, "short", supply_deck(
        env, "supply bench: clock at the ripple's crest", band, False, lifted(ic_lines, offsets),
        still_control("short", step_s(figures), SHORT_SPAN, SHORT_WINDOW)))
    time, columns = runs.waveform(folder, "short.txt")
    measured = runs.clock_hz(time, columns[:, 0], vdd, SHORT_SPAN - SHORT_WINDOW, SHORT_SPAN)
    vctrl = guess + (target - measured) / gain

    # the regulator's nodes move with vctrl, because vreg left behind took over 100 ns to follow at tt, longer than the
    # settling span
    ic_lines, _ = runs.restart(env, folder / "short.raw", vctrl - guess, slopes=slopes)
    (folder / "short.raw").unlink()

    # The follower bias filter relaxes over about 470 ns, so the still runs cannot settle it, and under ripple its
    # crest sits about 7 mV below its still level at tt. The regulator's own nodes therefore start at their periodic
    # values from the regulator alone under the same ripple.
    periodic, minutes["periodic"] = periodic_start(env, folder, figures, band, vctrl)
    missing = [node for node in re.findall(r"v\(([^)]+)\)=", " ".join(ic_lines))
               if node.startswith(f"xdut.{env['core']['instances']['regulator']}.") and node not in periodic]
    if missing:
        raise SupplyError(f"the regulator's ripple run gives no periodic value for {missing[:3]}")
    ic_lines = placed(ic_lines, periodic)
    stop = SETTLE_SPAN + 1 / RIPPLE_HZ + 3 / target
    _, minutes["ripple"] = runs.ngspice(folder, "ripple", supply_deck(
        env, "supply bench: clock under supply ripple", band, True, ic_lines, ripple_control(figures, stop)))

    found = ripple_figures(folder / "ripple.txt", vdd, SETTLE_SPAN, target)
    slope = gain / runs.need(figures, "regulator", "gain")
    from_vreg = vreg_jitter_ps(slope, 1e-6 * found["vreg_ripple_uv"], 1e6 * found["mean_frequency_mhz"])
    return found | {"period_jitter_from_vreg_ps": from_vreg, "vctrl_v": float(vctrl), "short_run_mhz": measured / 1e6,
                    "plates_lifted": len(offsets), "plate_lift_v": max(offsets.values(), default=0.0)} | {
        f"{name}_minutes": value for name, value in minutes.items()}


def show(printed):
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    run = spice.Runner(folder, env)
    figures, printed = corner_figures(run)
    show(printed | {"block_minutes": run.cpu_s / 60})
    show(ripple_run(env, folder, figures))
    show({"cpu_minutes": spice.cpu_minutes()})


if __name__ == "__main__":
    try:
        main()
    except (SupplyError, runs.RunError, measure.MeasureError, *model_bench.FAILURES) as error:
        # the minutes spent before the stop, for CI's CPU table, ahead of the reason that sign-off quotes
        print(f"cpu_minutes = {spice.cpu_minutes():.6g}", flush=True)
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
