"""Model bench and loop bench: block runs at the corner, the corner figures file, then the phase-domain model
(model), the transistor loop runs and their agreement with the model (loop), or the ring's long noise run
(ringnoise), or the line-off operating point alone (lineoff)."""

import argparse
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
import charge  # noqa: E402
import compare  # noqa: E402
import figures as figures_file  # noqa: E402
import fit  # noqa: E402
import pll  # noqa: E402
import runs  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, cpu_minutes, measure  # noqa: E402

ROOT = HERE.parent
LOCK_TIME = ROOT / "tb" / "lock_time.py"
STEP_S = 1e-9
SETTLED_S = 50e-12
STEP_CYCLES = 150
# the loop's own settling, a phase step alone judged within a share of itself
PHASE_STEP_S = 100e-12
PHASE_STEP_SHARE = 0.05
PHASE_STEP_CYCLES = 600
# the model's own step response releases the preset this long before its first reference edge
SETTLE_LEAD_S = 3e-9
# The plant and the settling run take the ring's frequency as linear from the table's first point down to the stop,
# so a level slower than this share of the slowest band's frequency there counts as stopped.
STOPPED_SHARE = 0.1
# At ss, -40 C and 1.71 V the first two line runs, 0.1 V apart, put the zero 0.33 V beyond them
TANK_LINE_RUNS = 4
RIPPLE_V = 0.05
RIPPLE_HZ = 1e6
FAILURES = (BenchError, measure.MeasureError, netlist.NetlistError, fit.FitError, pll.LoopError, noise.NoiseError,
            figures_file.FiguresError, compare.CompareError, runs.RunError)


def operating_guess(run):
    subckts = netlist.read_subckts(run.env["netlist"])
    instances = {"xregulator": ("regulator", ["vctrl", "vreg", "vdd", "0"]),
                 "xpump": ("charge_pump", ["vdd", "0", "vctrl", "0", "0", "vdd", "0"]),
                 "xpreset": ("charge_pump", ["vdd", "0", "preset", "vdd", "vdd", "vdd", "0"]),
                 "xring": ("ring", ["vreg", "0", "0", "0", "outp", "outn", "vdd", "0"]),
                 "xbuffer": ("cml2cmos", ["outp", "outn", "clk", "vdd", "0"])}
    nodes = []
    for instance, (cell, ports) in instances.items():
        nodes += netlist.internal_nodes(netlist.flatten(subckts, cell, instance, ports), ports)
    return blocks.guess_values(run("guess", blocks.guess_deck(run.env, nodes)), nodes)


def ring_tables(run, guess):
    log = run("sweep", blocks.sweep_deck(run.env, guess))
    curves, steps, errors = [], [], []
    for band in range(blocks.BANDS):
        samples = np.vstack([blocks.cycles(*run.table(f"sweep{band}_{index}.txt"))
                             for index in range(len(blocks.SWEEP_LEVELS))])
        frequency_fit, current_fit, error = blocks.ring_curve(samples, band)
        curves.append((frequency_fit, current_fit))
        steps.append(samples[:, 3].min())
        errors.append(error)
        for index in range(len(blocks.SWEEP_LEVELS)):
            spice.printed(log, f"band{band}_level{index}_tmax")
    stretch = 1
    while True:
        run("stop", blocks.stop_deck(run.env, guess, stretch))
        levels = [run.table(f"stop{index}.txt") for index in range(len(blocks.STOP_LEVELS))]
        try:
            stop, counted = blocks.stop_voltage(levels, stretch), 0
            break
        except blocks.StopWindowError:
            if stretch >= 2 ** blocks.STOP_WIDENINGS:
                stop, counted = widest_stop(levels, stretch, float(curves[0][0](blocks.VREG_GRID[0])))
                break
            stretch *= 2
    return curves, {"ring_stop_v": stop, "ring_stop_window_ns": 1e9 * stretch * blocks.STOP_WINDOW,
                    "ring_stop_slow_levels": counted, "ring_fit_error_pct": 100 * max(errors),
                    "ring_sweep_steps_min": min(steps)}


def widest_stop(levels, stretch, lowest_hz):
    """Stop voltage from the stop runs at the widest window, where a level that swings full with under two cycles in
    the window counts as stopped if that bound on its frequency is a small share of the slowest band's frequency at
    the table's first point, and the number of levels so counted."""
    bound = 2 / (stretch * blocks.STOP_WINDOW)
    if bound > STOPPED_SHARE * lowest_hz:
        raise blocks.StopWindowError(f"a level of the slowest band ran under {bound / 1e6:.2f} MHz in the widest "
                                     f"window, which is not small against its {lowest_hz / 1e6:.1f} MHz at "
                                     f"{blocks.VREG_GRID[0]} V")
    counted = []
    for time, columns in levels:
        try:
            blocks.stop_voltage([(time, columns)], stretch)
        except blocks.StopWindowError:
            # the swing is taken out, so that the stop function itself counts the level as stopped
            columns = columns.copy()
            columns[:, 0] = columns[:, 1]
        except BenchError:
            pass
        counted.append((time, columns))
    slow = sum(not np.array_equal(columns, original) for (_, columns), (_, original) in zip(counted, levels))
    return blocks.stop_voltage(counted, stretch), slow


def measure_blocks(run, with_noise, for_loop=False):
    """Every block figure at the corner. Returns the figures file's sections, the model's extra figures and the
    loop model. For the loop bench the hold ripple and the tank are left out, since its model does not take the
    ripple and its own line run gives the zero-phase code."""
    env = run.env
    grid = blocks.VREG_GRID
    guess = operating_guess(run)
    curves, printed = ring_tables(run, guess)
    current_mean = np.mean([current(grid) for _, current in curves], axis=0)

    log = run("dc", blocks.dc_deck(env, grid, current_mean, guess))
    pump = blocks.pump_figures(*run.table("ramp.txt"))
    offset_vctrl, offset = blocks.regulator_offset(log)
    offset_preset = float(np.interp(pump["preset_v"], offset_vctrl, offset))

    # band search as the logic makes it: the band nearest 800 MHz at the preset
    preset_vreg = pump["preset_v"] + offset_preset
    at_preset = {band: float(frequency(preset_vreg)) for band, (frequency, _) in enumerate(curves)}
    band = min(at_preset, key=lambda index: abs(at_preset[index] - blocks.TARGET_HZ))
    lock_vreg, lock_vctrl, gain = blocks.lock_point(curves[band][0], offset_vctrl, offset)
    band_current = curves[band][1](grid)

    neighbours = neighbour_gains([frequency for frequency, _ in curves], band, offset_vctrl, offset)

    run("small_signal", blocks.small_signal_deck(env, lock_vctrl, grid, band_current, guess))
    frequency, columns = run.table("ac_vctrl.txt")
    r_ohm, c1_f, c2_f, filter_error = fit.fit_filter(frequency, columns[:, 0] + 1j * columns[:, 1])
    response = columns[:, 2] + 1j * columns[:, 3]
    regulator, regulator_error = fit.fit_regulator(frequency, response)
    regulator_gain, pole_hz = fit.fit_single_pole(frequency, response)
    supply_frequency, supply_columns = run.table("ac_vdd.txt")
    supply_response = supply_columns[:, 0] + 1j * supply_columns[:, 1]
    rejection = abs(np.interp(RIPPLE_HZ, supply_frequency, supply_response.real)
                    + 1j * np.interp(RIPPLE_HZ, supply_frequency, supply_response.imag))
    hold, hold_printed = ({}, {}) if for_loop else hold_ripple_run(run, lock_vctrl, grid, band_current, guess)

    # the regulator's input sits on vctrl beside c2, which the filter's own fit leaves out
    run("load", charge.load_deck(env, lock_vctrl, grid, band_current, guess))
    load_frequency, load_columns = run.table("load.txt")
    vctrl_load = charge.load_capacitance(load_frequency, load_columns[:, 0] + 1j * load_columns[:, 1],
                                         charge.filter_admittance(load_frequency, r_ohm, c1_f, c2_f))

    run("preset", blocks.preset_deck(env, grid, band_current, guess))
    preset_time, preset_columns = run.table("preset.txt")
    settle = blocks.preset_settle(preset_time, preset_columns[:, 0], pump["preset_v"])
    release = blocks.release_current(preset_time, preset_columns[:, 1], r_ohm, c1_f, c2_f)

    blocks_ = blocks.edge_blocks(env)
    run("pfd", blocks.pfd_deck(env, lock_vctrl, blocks_["pfd"][1], guess))
    pfd_time, pfd_columns = run.table("pfd.txt")
    pfd_waves = {node: pfd_columns[:, index] for index, node in enumerate(blocks_["pfd"][1])}
    overlap = blocks.pump_conduction(pfd_time, pfd_waves, env["vdd"])

    tank = {} if for_loop else tank_figures(run)

    sections = {
        "corner": env["corner"], "vdd_v": env["vdd"], "temperature_c": env["temp"],
        "reference": {"frequency_hz": blocks.REFERENCE_HZ, "divide": blocks.DIVIDE},
        "pump": {"up_a": pump["up_a"], "down_a": pump["down_a"], "preset_v": pump["preset_v"],
                 "preset_settle_s": settle, "hold_leakage_a": pump["hold_leakage_a"],
                 "rail_low_v": pump["rail_low_v"], "rail_high_v": pump["rail_high_v"]},
        "filter": {"r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f},
        "regulator": {"gain": regulator_gain, "pole_hz": pole_hz, "offset_v": offset_preset},
        "ring": {"vreg_v": [float(value) for value in grid]}
        | {f"band{index}_hz": [float(value) for value in frequency_fit(grid)] for index, (frequency_fit, _) in enumerate(curves)}
        | {f"band{index}_current_a": [float(value) for value in current(grid)] for index, (_, current) in enumerate(curves)}
        | {"stop_v": printed["ring_stop_v"]},
        "model": {"band": band, "lock_vreg_v": lock_vreg, "lock_vctrl_v": lock_vctrl, "gain_hz_per_v": gain,
                  "pump_overlap_s": overlap, "release_step_s": blocks.RELEASE_STEP,
                  "release_current_a": [float(value) for value in release]},
    }
    model = pll.Loop(pump["up_a"], pump["down_a"], r_ohm, c1_f, c2_f, gain, regulator,
                      blocks.REFERENCE_HZ, blocks.DIVIDE, overlap, vctrl_load_f=vctrl_load)
    printed |= {
        "band": band, "preset_band_mhz": at_preset[band] / 1e6, "lock_vreg_v": lock_vreg, "lock_vctrl_v": lock_vctrl,
        "ring_gain_ghz_per_v": gain / 1e9,
        **{f"{name}_band_gain_ghz_per_v": value / 1e9 for name, value in neighbours.items()},
        "pump_up_ua": pump["up_a"] * 1e6, "pump_down_ua": pump["down_a"] * 1e6, "pump_mismatch_pct": pump["mismatch_pct"],
        "pump_rail_low_v": pump["rail_low_v"], "pump_rail_high_v": pump["rail_high_v"],
        "pump_overlap_ps": overlap * 1e12, "preset_v": pump["preset_v"], "preset_settle_us": settle * 1e6,
        "hold_leakage_na": pump["hold_leakage_a"] * 1e9,
        "pump_release_fc": float(np.sum(release)) * blocks.RELEASE_STEP * 1e15,
        "pump_release_peak_fc": float(np.max(np.cumsum(release))) * blocks.RELEASE_STEP * 1e15,
        "filter_r_kohm": r_ohm / 1e3, "filter_c1_pf": c1_f * 1e12, "filter_c2_pf": c2_f * 1e12,
        "pump_times_filter_mv": model.pump_a * r_ohm * 1e3,
        "filter_fit_error_pct": 100 * filter_error, "vctrl_load_pf": vctrl_load * 1e12,
        "regulator_gain": regulator_gain, "regulator_pole_mhz": pole_hz / 1e6, "regulator_offset_mv": offset_preset * 1e3,
        "regulator_fit_error_pct": 100 * regulator_error, "regulator_psrr_1mhz_db": -20 * math.log10(rejection)} | tank \
        | hold_printed
    if tank:
        sections["tank"] = {"zero_code": tank["tank_zero_code"], "ring_up_s": tank["tank_ring_up_ns"] * 1e-9}
    measured = {"band": band, "preset_vreg": preset_vreg, "rejection": rejection, "hold_vreg_v": hold.get("vreg_v"),
                "guess": guess,
                "neighbours": neighbours}
    if with_noise:
        measured |= noise_runs(run, blocks_, band, lock_vctrl, pfd_time, pfd_waves, guess)
    return sections, printed, model, measured


def tank_figures(run):
    """Zero code, resonance and Q of the tank at the line's running bias, and an estimate of the mos pair's channel
    loss."""
    env = run.env
    cells = spice.kit_cells(env["netlist"], run.folder, [blocks.TAP_LOAD])

    # coil return where the running driver's mean current is zero, from two starts as in the taps bench, and
    # further starts at the secant of the last two while their zero lies far outside them
    runs = []
    start = env["vdd"] / 2
    for index in range(TANK_LINE_RUNS):
        run(f"line{index}", blocks.line_deck(env, cells, start, f"line{index}.txt"))
        current, swing = blocks.line_cycle(*run.table(f"line{index}.txt"))
        runs.append((start, current, swing))
        if index == 0:
            start += blocks.LINE_RETURN_STEP if current > 0 else -blocks.LINE_RETURN_STEP
            continue
        try:
            return_v, swing_v = blocks.running_point(runs[-2:])
            break
        except BenchError:
            if index == TANK_LINE_RUNS - 1:
                raise
            start = secant_return(runs[-2:], env["vdd"])

    levels, weights = blocks.swing_levels(return_v, swing_v)
    pair = blocks.pair_devices(netlist.read_subckts(env["netlist"]))
    log = run("tank", blocks.tank_deck(env, cells, return_v, levels, pair))
    frequency, low = run.table("tank_low.txt")
    frequency_high, high = run.table("tank_high.txt")
    if frequency.size != blocks.TANK_POINTS or not np.array_equal(frequency, frequency_high):
        raise BenchError(f"the tank sweeps hold {frequency.size} and {frequency_high.size} points, not "
                         f"{blocks.TANK_POINTS} each at the same frequencies")
    capacitance = blocks.pair_figures(log, pair, levels, weights)
    responses = blocks.tank_responses(log, frequency, low, high, capacitance["swing_f"] - capacitance["running_f"])

    # the ring-up comes from the unloaded Q, the longer, because the running driver leaves triode over part of
    # each cycle and loads the tank less than when held on an edge
    ring_up_s, _, unloaded_q = blocks.ring_up(frequency, responses["unloaded"])
    _, _, loaded_q = blocks.ring_up(frequency, responses["loaded"])
    peak_ohm = float(np.max(np.abs(responses["unloaded"])))
    return {"tank_return_v": return_v, "tank_swing_v": swing_v,
            "tank_zero_code": blocks.zero_code(blocks.TANK_CODES, responses["phases"]),
            "tank_resonance_mhz": blocks.phase_zero_hz(frequency, responses["far"]) / 1e6,
            "tank_unloaded_q": unloaded_q, "tank_q": loaded_q, "tank_ring_up_ns": ring_up_s * 1e9,
            "tank_peak_ohm": peak_ohm, "tank_driver_ohm": 1 / float(responses["driver_s"].real),
            "tank_pair_pf": capacitance["swing_f"] * 1e12, "tank_pair_running_pf": capacitance["running_f"] * 1e12,
            "tank_channel_ohm": capacitance["series_ohm"],
            "tank_channel_q": unloaded_q / (peak_ohm * capacitance["loss_s"])}


def secant_return(runs, vdd):
    """Coil-return level of the next line run at the secant of the last two, held a tenth of vdd inside the rails."""
    (first, current_first, _), (second, current_second, _) = runs
    if first == second or not np.isfinite(current_first - current_second) or current_first == current_second:
        raise BenchError("the two line runs give no slope of the driver's mean current against the coil return")
    level = first + current_first / (current_first - current_second) * (second - first)
    return float(min(max(level, 0.1 * vdd), 0.9 * vdd))


def neighbour_gains(frequency_fits, band, offset_vctrl, offset):
    """Gains of the bands either side of the chosen one at their own 800 MHz points, in Hz/V, by "slower" and
    "faster". A band search one band off would lock on one of them, so the loop keeps its rows on both."""
    gains = {}
    for name, index in (("slower", band - 1), ("faster", band + 1)):
        if 0 <= index < len(frequency_fits):
            gains |= unmeasured_if_failed(
                f"band {index}'s gain",
                lambda: {name: blocks.lock_point(frequency_fits[index], offset_vctrl, offset)[2]})
    return gains


def neighbour_loops(model, gains):
    printed = {}
    for name, gain in gains.items():
        neighbour = dataclasses.replace(model, gain_hz_per_v=gain)
        printed |= unmeasured_if_failed(f"the loop on the {name} band", lambda: {
            f"{name}_band_bandwidth_mhz": neighbour.bandwidth_hz() / 1e6,
            f"{name}_band_margin_deg": neighbour.phase_margin_deg()})
    return printed


def noise_runs(run, blocks_, band, lock_vctrl, pfd_time, pfd_waves, guess):
    """Ring kicks, divider edges and every held-node noise run, with the densities that they give."""
    env = run.env
    vdd = env["vdd"]
    kicks = ring_kicks(run, band, lock_vctrl, guess)

    run("divider", blocks.divider_deck(env, blocks_["divider"][1]))
    divider_time, divider_columns = run.table("divider.txt")
    divider_waves = {node: divider_columns[:, index] for index, node in enumerate(blocks_["divider"][1])}
    chains = {
        "divider": ("divider", blocks.trace(divider_time, divider_waves, blocks_["divider"][0], "fb_clk",
                                            blocks.DIVIDER_SETTLE, ["clk"], vdd / 2)),
        "pfd_up": ("pfd", blocks.trace(pfd_time, pfd_waves, blocks_["pfd"][0], "upb", 0.0, ["ref_clk"], vdd / 2,
                                       rising=False)),
        "pfd_down": ("pfd", blocks.trace(pfd_time, pfd_waves, blocks_["pfd"][0], "dn", blocks.FEEDBACK_START,
                                         ["fb_clk"], vdd / 2))}

    held = blocks.HeldNoise(env)
    devices = blocks.ring_devices(env)
    blocks.hold_ring(held, env, band, kicks["bias_phases"], kicks["nodes"], kicks["vreg"], guess, list(devices))
    waves = {"divider": (divider_time, divider_waves), "pfd": (pfd_time, pfd_waves)}
    blocks.hold_edges(held, blocks_, chains, waves)
    log = run("held", held.text())

    ring_runs = []
    edges = {"divider": np.zeros(noise.OFFSETS_HZ.size), "pfd": np.zeros(noise.OFFSETS_HZ.size)}
    edge_white = {"divider": 0.0, "pfd": 0.0}
    coupled = {"divider": 0, "pfd": 0}
    for index, label in enumerate(held.runs):
        frequency, table = spice.noise_table(run.folder / f"held{index}.raw")
        if label[0] == "ring":
            ring_runs.append((index, frequency, table))
            continue
        chain, node, when, direction = label
        block = "divider" if chain == "divider" else "pfd"
        device_white, device_flicker = blocks.device_noise(frequency, table, f"m.x{block}.")
        current = abs(spice.printed(log, f"held_current{index}"))
        time_axis, wave = waves[block]
        if not blocks.driven(current, blocks.crossing_slew(time_axis, wave[node], when)):
            coupled[block] += 1
            continue
        window = blocks.edge_window(time_axis, wave[node], when, direction, vdd / 2)
        edges[block] += noise.edge_density(noise.OFFSETS_HZ, blocks.REFERENCE_HZ, sum(device_white.values()),
                                           noise.resample(frequency, sum(device_flicker.values()), noise.OFFSETS_HZ),
                                           current, window)
        edge_white[block] += sum(device_white.values()) * window / (2 * current ** 2)
    ring = ring_estimate(log, ring_runs, devices, kicks)

    regulator_frequency, regulator_table = spice.noise_table(run.folder / "noise_regulator.raw")
    on_frequency, on_table = spice.noise_table(run.folder / "noise_pump_on.raw")
    idle_frequency, idle_table = spice.noise_table(run.folder / "noise_pump_idle.raw")
    on_white, on_flicker = blocks.device_noise(on_frequency, on_table, "m.xpump_on.")
    measured = {
        "ring_phase": ring["white_part"] + ring["flicker_part"], "ring_white": ring["white_part"],
        "ring_flicker": ring["flicker_part"], "edges": edges, "edge_white_s2": edge_white, "coupled": coupled,
        "kick_mhz": 1e-6 / kicks["period"],
        "regulator_noise": noise.resample(regulator_frequency, regulator_table["onoise_spectrum"], noise.OFFSETS_HZ),
        "regulator_noise_band": regulator_table["onoise_spectrum"][(regulator_frequency >= 1e6)
                                                                  & (regulator_frequency <= 25e6)],
        "pump_on_white": sum(on_white.values()),
        "pump_on_flicker": noise.resample(on_frequency, sum(on_flicker.values()), noise.OFFSETS_HZ),
        "pump_idle": noise.resample(idle_frequency, idle_table["onoise_spectrum"], noise.OFFSETS_HZ)}
    measured["ring_runs"] = (band, lock_vctrl, guess, kicks, ring)
    return measured


def ring_kicks(run, band, lock_vctrl, guess):
    """Impulse sensitivity of every node of the ring from its own kicks in one run, and the quiet ring's bias
    points."""
    text, times = blocks.kick_deck(run.env, band, lock_vctrl, 1 / blocks.TARGET_HZ, guess)
    run("kicks", text)
    kick_time, kick_columns = run.table("kicks.txt")
    sensitivities = {}
    for index, node in enumerate(blocks.RING_NODES):
        phases, gains, period = blocks.sensitivity(kick_time, kick_columns,
                                                   times[index * blocks.KICKS:(index + 1) * blocks.KICKS])
        sensitivities[node] = (phases, gains)
    bias_phases, nodes, vreg = blocks.bias_points(kick_time, kick_columns)
    return {"sensitivities": sensitivities, "period": period, "bias_phases": bias_phases, "nodes": nodes,
            "vreg": vreg}


def ring_estimate(log, ring_runs, devices, kicks):
    """White and flicker parts of the ring's phase density from each node's sensitivity and the noise of the devices
    that meet it, with every device's noise and gm at each bias point."""
    white = {node: {} for node in blocks.RING_NODES}
    flicker = {node: {} for node in blocks.RING_NODES}
    gm = {device: [] for device in devices}
    for index, frequency, table in ring_runs:
        node_white, node_flicker = blocks.ring_noise(frequency, table, devices)
        for node, found in node_white.items():
            for device, density in found.items():
                white[node].setdefault(device, []).append(density)
                flicker[node].setdefault(device, []).append(
                    noise.resample(frequency, node_flicker[node][device], noise.OFFSETS_HZ))
        for number, device in enumerate(devices):
            gm[device].append(abs(spice.printed(log, f"held_gm{number}_{index}")))
    flicker = {node: {device: np.array(rows) for device, rows in found.items()} for node, found in flicker.items()}
    white_part, flicker_part = noise.ring_parts(noise.OFFSETS_HZ, kicks["sensitivities"], kicks["bias_phases"],
                                                white, flicker)
    by_device = {device: rows for found in flicker.values() for device, rows in found.items()}
    return {"white": white, "flicker": by_device, "gm": {device: np.array(values) for device, values in gm.items()},
            "white_part": white_part, "flicker_part": flicker_part}


def ring_check(run, band, vctrl, guess, kicks, ring):
    """The ring's white part against the period jitter of a seeded white-noise run of the ring alone, and its 1/f
    part against its frequency's sensitivity to each device's threshold times that device's 1/f noise, at 1 MHz."""
    env = run.env
    period = kicks["period"]
    one_mhz = int(np.argmin(np.abs(noise.OFFSETS_HZ - 1e6)))

    blocks.noise_file(run.folder / "white_noise.txt", period / blocks.WHITE_STEPS_PER_CYCLE,
                      (blocks.WHITE_CYCLES + blocks.WHITE_WARMUP_CYCLES) * period, len(blocks.RING_NODES),
                      blocks.WHITE_SEED)
    run("white", blocks.white_deck(env, band, vctrl, period, white_amplitudes(ring), blocks.ring_angle(kicks["nodes"]),
                                   guess))
    time, columns = run.table("white.txt")
    _, periods = blocks.white_periods(time, columns[:, 0], period)
    diffusion = noise.period_diffusion(periods, blocks.WHITE_SCALE)
    white_check = float(noise.diffusion_density(noise.OFFSETS_HZ[one_mhz], diffusion))
    white_vreg = float(np.mean(columns[:, 1]))

    devices = list(ring["gm"])
    log = run("threshold", blocks.threshold_deck(env, band, vctrl, period, devices, guess))
    for index in range(len(devices)):
        moved = spice.printed(log, f"threshold_shift{index}")
        if not math.isclose(moved, blocks.THRESHOLD_SHIFT, rel_tol=1e-6):
            raise BenchError(f"the gate of {devices[index]} moved by {moved:.4g} V, not {blocks.THRESHOLD_SHIFT} V")
    sensitivity, threshold_vreg = {}, []
    for group in range(math.ceil(len(devices) / blocks.THRESHOLD_COPIES)):
        time, columns = run.table(f"threshold{group}.txt")
        shifted = devices[group * blocks.THRESHOLD_COPIES:(group + 1) * blocks.THRESHOLD_COPIES]
        sensitivity |= dict(zip(shifted, blocks.threshold_sensitivity(time, columns[:, :-1], period)))
        threshold_vreg.append(float(np.mean(columns[:, -1])))
    flicker_check = float(noise.threshold_density(noise.OFFSETS_HZ, sensitivity, gate_densities(ring))[one_mhz])

    white_error = noise.error_db(white_check, float(ring["white_part"][one_mhz]))
    flicker_error = noise.error_db(flicker_check, float(ring["flicker_part"][one_mhz]))
    return {"ring_white_check_1mhz_dbc": 10 * math.log10(white_check / 2),
            "ring_flicker_check_1mhz_dbc": 10 * math.log10(flicker_check / 2),
            "ring_white_error_db": white_error, "ring_flicker_error_db": flicker_error,
            "ring_noise_error_db": noise.worst_error_db(white_error, flicker_error),
            "ring_white_jitter_fs": float(np.sqrt(np.mean(np.diff(periods) ** 2) / 2)) / blocks.WHITE_SCALE * 1e15,
            "ring_white_run_mhz": 1e-6 / float(np.mean(periods)), "ring_white_vreg_v": white_vreg,
            "ring_threshold_vreg_v": float(np.mean(threshold_vreg)),
            "ring_threshold_largest_mhz_per_v": max(abs(value) for value in sensitivity.values()) / 1e6}


def white_amplitudes(ring):
    """Square root of each node's white density at each bias point, its devices summed."""
    return {node: np.sqrt(sum(np.array(rows) for rows in ring["white"][node].values())) for node in blocks.RING_NODES}


def gate_densities(ring):
    return {device: noise.gate_noise(ring["flicker"][device], ring["gm"][device]) for device in ring["gm"]}


def ring_long_run(run, band, vctrl, guess, kicks, ring):
    """Phase noise of the ring alone read from a seeded run of LONG_CYCLES with every device's white and 1/f noise,
    against the estimate, over the bins about 1 MHz."""
    period = kicks["period"]
    stop = (blocks.LONG_CYCLES + blocks.LONG_WARMUP_CYCLES) * period
    devices = list(ring["gm"])
    blocks.noise_file(run.folder / "white_noise.txt", period / blocks.WHITE_STEPS_PER_CYCLE, stop,
                      len(blocks.RING_NODES), blocks.LONG_SEED)
    gates = gate_densities(ring)
    blocks.flicker_file(run.folder / "flicker_noise.txt", period / blocks.FLICKER_STEPS_PER_CYCLE, stop,
                        noise.OFFSETS_HZ, [gates[device] for device in devices], blocks.LONG_SEED + 1)
    run("long", blocks.white_deck(run.env, band, vctrl, period, white_amplitudes(ring),
                                  blocks.ring_angle(kicks["nodes"]), guess, blocks.LONG_CYCLES,
                                  blocks.LONG_WARMUP_CYCLES, devices))
    time, columns = run.table("white.txt")
    rises, _ = blocks.white_periods(time, columns[:, 0], period, blocks.LONG_CYCLES, blocks.LONG_WARMUP_CYCLES)
    offsets, density = noise.crossing_phase_density(rises)
    estimate = ring["white_part"] + ring["flicker_part"]
    ratio, bins = noise.band_ratio(offsets, density / blocks.WHITE_SCALE ** 2, noise.OFFSETS_HZ, estimate,
                                   noise.LONG_BAND_HZ)
    one_mhz = int(np.argmin(np.abs(noise.OFFSETS_HZ - 1e6)))
    return {"ring_long_1mhz_dbc": float(10 * np.log10(ratio * estimate[one_mhz] / 2)),
            "ring_long_error_db": 10 * math.log10(ratio), "ring_long_bins": bins, "ring_long_cycles": rises.size - 1,
            "ring_long_minutes": run.runs["long"][0] / 60}


def model_figures(model, sections, measured, env, folder):
    """Loop figures, the jitter by source and the phase-noise table."""
    printed = {"bandwidth_mhz": model.bandwidth_hz() / 1e6, "crossover_mhz": model.crossover_hz() / 1e6,
               "phase_margin_deg": model.phase_margin_deg()}
    printed |= neighbour_loops(model, measured["neighbours"])

    # phase-step response from the settling run's start: the preset voltage and a 1 ns error
    table = sections["ring"][f"band{measured['band']}_hz"]
    preset_hz = float(np.interp(measured["preset_vreg"], sections["ring"]["vreg_v"], table))
    release = pll.Release(SETTLE_LEAD_S, sections["model"]["release_step_s"],
                          np.array(sections["model"]["release_current_a"]))
    def step():
        response = model.step_response(STEP_S, preset_hz - blocks.TARGET_HZ, STEP_CYCLES, release)
        return {"step_peak_ns": float(np.max(np.abs(response))) * 1e9,
                "step_settle_us": model.settle_time_s(response, SETTLED_S) * 1e6}
    printed |= unmeasured_if_failed("the phase-step response", step)
    printed |= unmeasured_if_failed("the phase step's settling",
                                    lambda: {"model_step_settling_us": step_settling_s(model) * 1e6})

    share = sections["model"]["pump_overlap_s"] * blocks.REFERENCE_HZ
    # white noise of a current that flows for a share d of each cycle averages to d times its density, flicker,
    # which is steady over the pulse, to d squared
    pump_density = share * measured["pump_on_white"] + share ** 2 * measured["pump_on_flicker"] + measured["pump_idle"]
    sources = {
        "pump": noise.shaped(model, "pump", pump_density),
        "filter": noise.shaped(model, "vctrl", noise.filter_voltage_density(model, env["temp"])),
        "regulator": noise.shaped(model, "vreg", measured["regulator_noise"]),
        "ring": noise.shaped(model, "ring", measured["ring_phase"] / (2 * math.pi * model.output_hz) ** 2),
        "divider": noise.shaped(model, "input", measured["edges"]["divider"]),
        "pfd": noise.shaped(model, "input", measured["edges"]["pfd"]),
        "reference": noise.shaped(model, "input", np.full(noise.OFFSETS_HZ.size, noise.reference_density(model.reference_hz))),
    }
    jitters = noise.jitter(sources)
    printed["jitter_rms_ps"] = jitters["total"] * 1e12
    printed |= {f"jitter_{name}_ps": value * 1e12 for name, value in jitters.items() if name != "total"}
    noise.write_table(folder / "phase_noise.txt", sources, model.output_hz)

    one_mhz = int(np.argmin(np.abs(noise.OFFSETS_HZ - 1e6)))
    printed["ring_noise_1mhz_dbc"] = float(10 * np.log10(measured["ring_phase"][one_mhz] / 2))
    printed["ring_white_1mhz_dbc"] = float(10 * np.log10(measured["ring_white"][one_mhz] / 2))
    printed["ring_flicker_1mhz_dbc"] = float(10 * np.log10(measured["ring_flicker"][one_mhz] / 2))
    # the figure of merit takes the power that the ring draws from vreg at the lock point
    vreg = sections["model"]["lock_vreg_v"]
    ring_power = vreg * float(np.interp(vreg, sections["ring"]["vreg_v"],
                                        sections["ring"][f"band{measured['band']}_current_a"]))
    printed["ring_power_mw"] = ring_power * 1e3
    printed["ring_fom_db"] = noise.figure_of_merit(printed["ring_noise_1mhz_dbc"], noise.OFFSETS_HZ[one_mhz],
                                                   measured["kick_mhz"] * 1e6, ring_power)
    printed["regulator_noise_nv"] = float(np.sqrt(np.mean(measured["regulator_noise_band"]))) * 1e9
    printed["kick_run_mhz"] = measured["kick_mhz"]
    printed["divider_jitter_fs"] = math.sqrt(measured["edge_white_s2"]["divider"]) * 1e15
    printed["pfd_jitter_fs"] = math.sqrt(measured["edge_white_s2"]["pfd"]) * 1e15
    printed["divider_coupled_nodes"] = measured["coupled"]["divider"]
    printed["pfd_coupled_nodes"] = measured["coupled"]["pfd"]

    # ripple on vdd reaches vreg through vctrl in hold and the regulator's own rejection, and moves the ring's period
    estimate = ripple_jitter_ps(model.gain_hz_per_v, measured["hold_vreg_v"], model.output_hz)
    printed["ripple_jitter_estimate_ps"] = estimate
    printed["ripple_jitter_in_loop_ps"] = estimate * abs(model.error_transfer(RIPPLE_HZ))
    printed["ripple_jitter_rejection_only_ps"] = ripple_jitter_ps(model.gain_hz_per_v, RIPPLE_V * measured["rejection"],
                                                                  model.output_hz)
    return printed


def hold_ripple_run(run, vctrl, grid, current, guess):
    """Ripple on vctrl and vreg with the pump in hold, and the figures that it prints."""
    run("hold_ripple", blocks.hold_ripple_deck(run.env, vctrl, grid, current, guess))
    ripple = blocks.hold_ripple(*run.table("hold_ripple.txt"))
    return ripple, {"hold_vctrl_ripple_uv": ripple["vctrl_v"] * 1e6, "hold_vreg_ripple_uv": ripple["vreg_v"] * 1e6}


def ripple_jitter_ps(gain_hz_per_v, vreg_ripple_v, output_hz):
    """Peak-to-peak period, in ps, that a sine of the given amplitude on vreg gives through the ring's gain."""
    return 2e12 * gain_hz_per_v * vreg_ripple_v / output_hz ** 2


def step_settling_s(model, step_s=PHASE_STEP_S, share=PHASE_STEP_SHARE, cycles=PHASE_STEP_CYCLES):
    """Time after which the model's error from a phase step, started in lock, stays within a share of the step.

    The response from no error is taken off, so that the static offset of the pump's mismatch during the pfd's
    overlap does not count as error.
    """
    response = model.step_response(step_s, 0.0, cycles)
    rest = model.step_response(0.0, 0.0, cycles)
    return model.settle_time_s(response - rest, share * step_s)


def lock_time(path, folder):
    if not LOCK_TIME.is_file():
        raise BenchError(f"{LOCK_TIME.relative_to(ROOT)} is missing, so the lock time has no figure")
    done = subprocess.run([sys.executable, str(LOCK_TIME), str(path), "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "lock_time.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^lock_time_us\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"the lock-time harness failed (exit {done.returncode}, {len(found)} lock times); "
                         f"see {folder / 'lock_time.log'}")
    return float(found[0])


def loop_runs(env, folder, figures, model, measured):
    """The transistor runs, each run's figures printed as soon as it ends."""
    settling = runs.settling_run(env, folder, figures)
    indices, errors = compare.errors_by_edge(settling["reference_edges_s"], settling["feedback_edges_s"],
                                             blocks.REFERENCE_HZ)
    table = figures["ring"][f"band{figures['band']}_hz"]
    preset_hz = float(np.interp(measured["preset_vreg"], figures["ring"]["vreg_v"], table))
    if "release_s" not in settling:
        raise BenchError("the settling run does not say when it released cp_preset and cp_hold (release_s)")
    lead = float(settling["reference_edges_s"][0] - settling["release_s"])
    release = pll.Release(lead, figures["model"]["release_step_s"], np.array(figures["model"]["release_current_a"]))
    response = model.step_response(errors[0], preset_hz - blocks.TARGET_HZ, int(indices.max()), release)
    show(scalars(settling, "settle") | {"step_error_pct": compare.step_error_pct(indices, errors, response, STEP_S)})
    search = runs.trim_search(env, folder, figures | {"operating_guess": measured["guess"]})
    show(scalars(search, "trim"))
    lock = runs.lock_run(env, folder, figures, search["trim_code"])
    show(scalars(lock, "lock") | lock_model(model, lock["errors_s"], Path(folder) / "lock_model.txt"))
    off = runs.line_off_run(env, folder)
    show(scalars(off, "line_off") | {"power_line_off_mw": runs.line_off_power(lock, off)})


def lock_model(model, errors_s, path=None):
    """The model's largest error over the lock run's last five reference edges, from the first edge that the pump acts
    on, and each edge's error beside the run's when a path is given.

    The lock run's first reference edge falls while cp_hold is on, so the model starts at the second edge with the
    run's own error there and the ring at 800 MHz.
    """
    errors_s = np.asarray(errors_s, float)
    if errors_s.size != runs.LOCK_CYCLES + 1 or not np.all(np.isfinite(errors_s)):
        raise BenchError(f"the lock run gave {errors_s.size} finite errors, not one at each of its "
                         f"{runs.LOCK_CYCLES + 1} reference edges")
    response = model.step_response(float(errors_s[1]), 0.0, errors_s.size - 2)
    if path is not None:
        rows = [f"{index} {1e12 * run:.3f} {1e12 * modelled:.3f}" for index, (run, modelled)
                in enumerate(zip(errors_s[1:], response), 1)]
        Path(path).write_text("# edge run_ps model_ps\n" + "\n".join(rows) + "\n")
    return {"lock_model_error_ps": 1e12 * float(np.max(np.abs(response[-(runs.LOCK_CYCLES // 2):])))}


def unmeasured_if_failed(what, compute):
    """A figure that can't be measured is left out with its reason, and its row then fails for want of a
    value; the figures that don't depend on it are still printed."""
    try:
        return compute()
    except FAILURES as error:
        print(f"model bench: {what} has no figure: {error}", file=sys.stderr)
        return {}


def scalars(result, run):
    """The figures of a run's result, less its arrays, with its minutes named after the run."""
    return {(f"{run}_minutes" if name == "minutes" else name): value for name, value in result.items()
            if not isinstance(value, np.ndarray)}


def show(printed):
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["model", "loop", "ringnoise", "lineoff"])
    mode = parser.parse_args(argv).mode
    env = spice.environment()
    folder = Path(env["dir"])
    if mode == "lineoff":
        show(scalars(runs.line_off_run(env, str(folder)), "line_off") | {"cpu_minutes": cpu_minutes()})
        return
    run = spice.Runner(folder, env)

    loop = mode == "loop"
    sections, printed, model, measured = measure_blocks(run, with_noise=not loop, for_loop=loop)
    path = folder / "figures.toml"
    without = ("tank",) if loop else ()
    title = f"figures of the blocks at {env['corner']}, written by model/bench.py from its own block runs"
    figures_file.write(path, title + (", without the tank, for the loop runs" if loop else ""), sections, without)
    show(printed)
    if mode == "ringnoise":
        show(model_figures(model, sections, measured, env, folder))
        show(ring_long_run(run, *measured["ring_runs"]))
    elif mode == "model":
        show(model_figures(model, sections, measured, env, folder))
        if env["corner"] == blocks.CHECK_CORNER:
            show(unmeasured_if_failed("the check of the ring's noise", lambda: ring_check(run, *measured["ring_runs"])))
        show({"block_cpu_minutes": run.cpu_s / 60})
        (folder / "block_minutes.txt").write_text(
            "".join(f"{name} {cpu / 60:.3f} cpu {wall / 60:.3f} wall\n" for name, (cpu, wall) in run.runs.items()))
        show(unmeasured_if_failed("the lock time", lambda: {"lock_time_us": lock_time(path, folder / "lock_time")}))
    else:
        figures = figures_file.read(path, without) | {"band": sections["model"]["band"]}
        # the settling run's loop also has the pump's recovery from the release
        model, extra = charge.settling_model(run, model, sections, SETTLE_LEAD_S, measured["guess"])
        show(extra)
        loop_runs(env, str(folder), figures, model, measured)
    show({"cpu_minutes": cpu_minutes()})


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
