"""Closed-loop bench of the whole IP on transistors, run by signoff once a corner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__dfxtp_1"]

REFERENCE_HZ = 50e6
REFERENCE = 1 / REFERENCE_HZ
DIVIDE = 16
TARGET_HZ = REFERENCE_HZ * DIVIDE
CYCLE = 1 / TARGET_HZ
STEP_SETTLE = CYCLE / 50
STEP_LOCK = CYCLE / 200
SETTLE_SPAN = 2e-6
LOCK_CYCLES = 10
PHASE_STEP = 1e-9
TAPS = 16
BANDS = 8
TRIM_BITS = 5

# band search: the ring starts in band 0, then each band is held for a segment and counted over its second half
BAND_START = 40e-9
BAND_SEGMENT = 30e-9

# trim search: the line rings up, then each step waits for the tank and takes the last eight cycles
TRIM_START = 40e-9
TRIM_STEP = 20e-9
TRIM_SAMPLES = 8

# the settling run releases the preset after this, so that the ring, regulator and line have started
PRESET_SPAN = 60e-9

SOLVER = ".options klu"


class BenchError(RuntimeError):
    pass


def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; signoff runs this bench") from None
    env["vdd"] = float(env["vdd"])
    return env


def bench_cells(netlist, folder):
    """The kit cells that load the IP in the bench, less any that the netlist already holds."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    text = KIT_CELLS.read_text()
    parts = []
    for name in BENCH_CELLS:
        if name.lower() in have:
            continue
        match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        parts.append(match[0])
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def codes(band, trim, line_en=1, gate_en=1):
    values = {f"band{bit}": band >> bit & 1 for bit in range(3)} | {f"trim{bit}": trim >> bit & 1 for bit in range(TRIM_BITS)}
    return values | {"line_en": line_en, "gate_en": gate_en}


def sources(vdd, controls):
    return [f"v{name} {name} 0 {vdd * value:.4g}" for name, value in controls.items()]


def reference(vdd, delay):
    """50 MHz from a 50 ohm source with 200 ps edges."""
    edge = 200e-12
    return [f"vref ref_source 0 pulse(0 {vdd} {delay:.6e} {edge} {edge} {REFERENCE / 2 - edge:.6e} {REFERENCE:.6e})",
            "rref ref_source ref_clk 50"]


def held(vdd, release=None):
    """cp_preset and cp_hold together, released with a 200 ps edge at the given time."""
    if release is None:
        return [f"vcp_preset cp_preset 0 {vdd}", f"vcp_hold cp_hold 0 {vdd}"]
    wave = f"pwl(0 {vdd} {release:.6e} {vdd} {release + 200e-12:.6e} 0)"
    return [f"vcp_preset cp_preset 0 {wave}", f"vcp_hold cp_hold 0 {wave}"]


def preset_ic(vdd, prefix):
    """Starting voltages near the preset, which the preset divider then holds."""
    preset = 1.05 * vdd / 1.8
    return f".ic v({prefix}vctrl)={preset:.4f} v({prefix}xfilter.zero)={preset:.4f} v({prefix}vreg)={preset:.4f}"


def heading(env, title):
    return [f"* loop bench: {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
            f'.include "{ROOT}/circuit/ostinato.sp"', f'.include "{env["cells"]}"', SOLVER,
            f"vsupply vdd 0 {env['vdd']}", f"vline vdd_line 0 {env['vdd']}"]


def ip_deck(env, title, controls, stimulus, control):
    """The whole IP with its next stages: sampler-group clock buffers on the taps, the core clock buffer, logic inputs."""
    taps = " ".join(f"tap{index}" for index in range(TAPS))
    lines = heading(env, title) + stimulus + sources(env["vdd"], controls)
    lines += [f"xdut ref_clk clk_out {taps} det_early fb_clk band0 band1 band2 trim0 trim1 trim2 trim3 trim4 "
              "cp_preset cp_hold line_en gate_en vdd vdd_line 0 ostinato"]
    for index in range(TAPS):
        lines += [f"xload{index} tap{index} 0 0 vdd vdd group{index} sky130_fd_sc_hd__clkbuf_4", f"cgroup{index} group{index} 0 30f"]
    lines += ["xcore clk_out 0 0 vdd vdd core_clock sky130_fd_sc_hd__clkbuf_16", "ccore core_clock 0 200f",
              "xfb_logic fb_clk det_early 0 0 vdd vdd det_sampled sky130_fd_sc_hd__dfxtp_1"]
    return "\n".join(lines + control + [".end", ""])


def core_deck(env, title, controls, control):
    """Pump on hold at the preset, filter, regulator, ring, buffer and divider, with the buffer's real next stages."""
    vdd = env["vdd"]
    lines = heading(env, title) + held(vdd) + sources(vdd, controls) + [
        "xpump upb dn vctrl cp_preset cp_hold vdd 0 charge_pump", f"vupb upb 0 {vdd}", "vdn dn 0 0",
        "xfilter vctrl vdd 0 loop_filter",
        "xregulator vctrl vreg vdd 0 regulator",
        "xring vreg band0 band1 band2 outp outn vdd 0 ring",
        "xbuffer outp outn clk vdd 0 cml2cmos",
        "xdivider clk fb_clk vdd 0 divider",
        "xdriver clk line_en line replica vdd 0 line_driver", "cline line 0 4p",
        "xgate clk gate_en clk_out vdd 0 output_gate",
        "xcore clk_out 0 0 vdd vdd core_clock sky130_fd_sc_hd__clkbuf_16", "ccore core_clock 0 200f",
        "cwclk clk 0 25f", "cwfb fb_clk 0 15f", preset_ic(vdd, "")]
    return "\n".join(lines + control + [".end", ""])


def ngspice(folder, name, text):
    """Run one deck, return its log and minutes, and fail on any ngspice error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|failed!", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: {bad[:2] or done.returncode}; see {path.with_suffix('.log')}")
    return log, minutes


def edges(folder, name, column, level):
    time_axis, columns = measure.read_wrdata(Path(folder) / name)
    return measure.crossings(time_axis, columns[:, column], level)


def band_search(env, folder):
    """Each band at the preset voltage, slowest first, in one transient, as the logic's search does.

    Returns the band nearest 800 MHz. Each band is counted over the second half of its segment, after the regulator
    has recovered from the band change.
    """
    vdd = env["vdd"]
    ends = [BAND_START + (band + 1) * BAND_SEGMENT for band in range(BANDS)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "save v(clk)"]
    control += [f"stop when time = {end:.6e}" for end in ends[:-1]]
    control.append(f"tran {STEP_SETTLE:.4e} {ends[-1]:.6e} 0 {STEP_SETTLE:.4e}")
    for band in range(1, BANDS):
        control += [f"alter vband{bit} dc = {vdd * (band >> bit & 1):.4g}" for bit in range(3)] + ["resume"]
    control += ["wrdata band_search.txt v(clk)", ".endc"]
    _, minutes = ngspice(folder, "band_search", core_deck(env, "band search", codes(0, 16, 0, 0), control))
    clock = edges(folder, "band_search.txt", 0, vdd / 2)
    found = {}
    for band, end in enumerate(ends):
        inside = clock[(clock > end - BAND_SEGMENT / 2) & (clock < end)]
        if inside.size < 4:
            raise BenchError(f"band {band} gave only {inside.size} clock edges in its window")
        found[band] = 1 / measure.period(inside)
    best = min(found, key=lambda band: abs(found[band] - TARGET_HZ))
    return best, found, minutes


def trim_search(env, folder, band):
    """Binary search of the trim code from the MSB on the detector, as the logic's trim does, in one transient.

    The run starts exactly as the settling run does and keeps the preset throughout, so its feedback edges also give
    the time at which the settling run's reference must arrive.
    """
    vdd = env["vdd"]
    decisions = [TRIM_START + step * TRIM_STEP for step in range(TRIM_BITS)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "save v(det_early) v(fb_clk)"]
    control += [f"stop when time = {when:.6e}" for when in decisions[:-1]]
    control.append(f"tran {STEP_SETTLE:.4e} {decisions[-1]:.6e} 0 {STEP_SETTLE:.4e}")
    for step, bit in enumerate(reversed(range(TRIM_BITS))):
        window = decisions[step] - TRIM_SAMPLES * CYCLE
        control += [f"meas tran sampled{bit} avg v(det_early) from={window:.6e} to={decisions[step]:.6e}",
                    f"let early{bit} = sampled{bit} gt {vdd / 2:.4f}",
                    f"echo trim_step bit {bit} early $&early{bit}",
                    f"if early{bit} = 0", f"  alter vtrim{bit} dc = 0", "end"]
        if bit:
            control += [f"alter vtrim{bit - 1} dc = {vdd:.4g}", "resume"]
    control += ["wrdata trim.txt v(fb_clk)", ".endc"]
    text = ip_deck(env, "trim search", codes(band, 1 << (TRIM_BITS - 1)), ["vref ref_source 0 0", "rref ref_source ref_clk 50"]
                   + held(vdd) + [preset_ic(vdd, "xdut.")], control)
    log, minutes = ngspice(folder, "trim_search", text)
    steps = {int(bit): int(float(early)) for bit, early in re.findall(r"(?m)^trim_step bit (\d) early (\S+)", log)}
    if sorted(steps) != list(range(TRIM_BITS)):
        raise BenchError(f"the trim search made the decisions {steps}, not one for each bit")
    code = sum(1 << bit for bit, early in steps.items() if early)
    feedback = edges(folder, "trim.txt", 0, vdd / 2)
    feedback = feedback[feedback > PRESET_SPAN]
    if not feedback.size:
        raise BenchError("the divider gave no edge after the preset span")
    return code, float(feedback[0]), minutes


def settle(env, folder, band, trim, feedback_edge):
    """From preset codes and voltages, with the reference 1 ns ahead of the feedback, for 2 us."""
    vdd = env["vdd"]
    first = feedback_edge - PHASE_STEP
    delay = first % REFERENCE
    release = first - 3e-9
    stop = release + SETTLE_SPAN
    control = [".control", "set num_threads=1", "set wr_singlescale",
               f"tran {STEP_SETTLE:.4e} {stop:.6e} 0 {STEP_SETTLE:.4e}",
               "wrdata settle.txt v(ref_clk) v(fb_clk) v(xdut.vctrl) v(xdut.vreg)",
               "set filetype=binary", "write settle.raw", ".endc"]
    text = ip_deck(env, "settling run", codes(band, trim), reference(vdd, delay) + held(vdd, release)
                   + [preset_ic(vdd, "xdut.")], control)
    _, minutes = ngspice(folder, "settle", text)
    return delay, stop, minutes


def final_state(folder):
    """Node voltages and inductor currents at the end of the settling run, as .ic and alter lines."""
    path = Path(folder) / "settle.raw"
    names, values = measure.read_raw(path)
    nodes, currents = [], []
    for name, value in zip(names, values[-1]):
        if node := re.fullmatch(r"v\((.+)\)", name):
            nodes.append(f"v({node[1]})={value:.9e}")
        elif coil := re.fullmatch(r"i\((l\S*)\)", name):
            currents.append(f"alter {coil[1]} ic = {value:.9e}")
    path.unlink()
    if not nodes:
        raise BenchError("the settling run wrote no node voltages")
    return [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)], currents


def lock_run(env, folder, band, trim, delay, stop):
    """Ten reference cycles at 200 steps a clock cycle, started from the settling run's last state."""
    vdd = env["vdd"]
    ic_lines, currents = final_state(folder)
    taps = " ".join(f"v(tap{index})" for index in range(TAPS))
    control = [".control", "set num_threads=1", "set wr_singlescale", *currents,
               f"tran {STEP_LOCK:.4e} {LOCK_CYCLES * REFERENCE:.6e} 0 {STEP_LOCK:.4e} uic",
               f"wrdata lock.txt v(ref_clk) v(fb_clk) v(clk_out) i(vsupply) i(vline) {taps}", ".endc"]
    phase = (delay - stop) % REFERENCE
    text = ip_deck(env, "lock run", codes(band, trim), reference(vdd, phase)
                   + ["vcp_preset cp_preset 0 0", "vcp_hold cp_hold 0 0"] + ic_lines, control)
    _, minutes = ngspice(folder, "lock", text)
    return minutes


def settle_figures(folder, vdd, stop):
    time_axis, columns = measure.read_wrdata(Path(folder) / "settle.txt")
    reference_edges = measure.crossings(time_axis, columns[:, 0], vdd / 2)
    feedback_edges = measure.crossings(time_axis, columns[:, 1], vdd / 2)
    window = stop - LOCK_CYCLES * REFERENCE
    errors = measure.phase_errors_ps(reference_edges[reference_edges > window], feedback_edges)
    if errors.size < LOCK_CYCLES - 1:
        raise BenchError(f"only {errors.size} reference edges of the last {LOCK_CYCLES} cycles have a feedback edge near")
    return {"phase_error_ps": float(np.max(np.abs(errors))),
            "vctrl_locked_v": float(np.interp(stop, time_axis, columns[:, 2])),
            "vreg_locked_v": float(np.interp(stop, time_axis, columns[:, 3]))}


def lock_figures(folder, vdd):
    time_axis, columns = measure.read_wrdata(Path(folder) / "lock.txt")

    # second half of the run, a whole number of reference cycles, after the restart has died away
    start = time_axis[-1] - (LOCK_CYCLES // 2) * REFERENCE
    inside = time_axis >= start
    span = time_axis[-1] - start
    supply = -np.trapezoid(columns[inside, 3], time_axis[inside]) / span
    line = -np.trapezoid(columns[inside, 4], time_axis[inside]) / span
    taps = [measure.crossings(time_axis, columns[:, 5 + index], vdd / 2) for index in range(TAPS)]
    taps = [edge[edge > start] for edge in taps]
    output = measure.crossings(time_axis, columns[:, 2], vdd / 2)
    output = output[output > start]
    count = (LOCK_CYCLES // 2 - 1) * DIVIDE + 1
    if output.size < count:
        raise BenchError(f"clk_out has {output.size} edges in the last {LOCK_CYCLES // 2} reference cycles, not {count}")
    reference_edges = measure.crossings(time_axis, columns[:, 0], vdd / 2)
    feedback_edges = measure.crossings(time_axis, columns[:, 1], vdd / 2)
    errors = measure.phase_errors_ps(reference_edges[reference_edges > start], feedback_edges)
    return {"power_mw": 1e3 * vdd * (supply + line), "driver_power_mw": 1e3 * vdd * line,
            "skew_ps": measure.skew_ps(taps), "spur_dbc": measure.spur_dbc(output[:count], REFERENCE_HZ),
            "output_mhz": 1e-6 / measure.period(output), "lock_run_phase_error_ps": float(np.max(np.abs(errors)))}


def main():
    env = environment()
    folder = Path(env["dir"])
    env["cells"] = str(bench_cells(env["netlist"], folder))
    vdd = env["vdd"]

    band, found, search_minutes = band_search(env, folder)
    for index, hertz in found.items():
        print(f"preset_band{index}_mhz = {hertz / 1e6:.2f}")
    trim, feedback_edge, trim_minutes = trim_search(env, folder, band)
    delay, stop, settle_minutes = settle(env, folder, band, trim, feedback_edge)
    figures = {"band": band, "trim_code": trim} | settle_figures(folder, vdd, stop)
    lock_minutes = lock_run(env, folder, band, trim, delay, stop)
    figures |= lock_figures(folder, vdd)
    figures |= {"search_minutes": search_minutes + trim_minutes, "settle_minutes": settle_minutes, "lock_minutes": lock_minutes}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
