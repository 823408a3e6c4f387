"""Settling run of the whole IP on transistors, kept for the record beside the loop bench's behavioural one."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import runs  # noqa: E402

REFERENCE_HZ = 50e6
REFERENCE = 1 / REFERENCE_HZ
DIVIDE = 16
TARGET_HZ = REFERENCE_HZ * DIVIDE
CYCLE = 1 / TARGET_HZ
STEP = CYCLE / 50
SETTLE_SPAN = 2e-6
LAST_CYCLES = 10
PHASE_STEP = 1e-9
BANDS = 8
MIDDLE_CODE = 16
PRESET_V = 1.05

# band search: the ring starts in band 0, then each band is held for a segment and counted over its second half
BAND_START = 40e-9
BAND_SEGMENT = 30e-9

# the preset is held at least this long, so that the ring, regulator and line have started
PRESET_SPAN = 60e-9


class BenchError(RuntimeError):
    pass


def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; signoff runs this bench") from None
    env["vdd"] = float(env["vdd"])
    return env


def preset_ic(prefix):
    """Starting voltages at the preset, which the pump's preset then holds."""
    return f".ic v({prefix}vctrl)={PRESET_V} v({prefix}xfilter.zero)={PRESET_V} v({prefix}vreg)={PRESET_V}"


def held(vdd):
    return [runs.level("cp_preset", vdd), runs.level("cp_hold", vdd)]


def core_deck(env, title, controls, control):
    """Pump on hold at the preset, filter, regulator, ring, buffer and divider, with the buffer's real next stages."""
    vdd = env["vdd"]
    lines = runs.heading(env, f"loop bench: {title}", (env["cells"],)) + held(vdd)
    lines += [runs.level(name, vdd * value) for name, value in controls.items()] + [
        "xpump upb dn vctrl cp_preset cp_hold vdd 0 charge_pump", f"vupb upb 0 {vdd}", "vdn dn 0 0",
        "xfilter vctrl vdd 0 loop_filter",
        "xregulator vctrl vreg vdd 0 regulator",
        "xring vreg band0 band1 band2 outp outn vdd 0 ring",
        "xbuffer outp outn clk vdd 0 cml2cmos",
        "xdivider clk fb_clk vdd 0 divider",
        f"vline vdd_line 0 {vdd}", "xdriver clk line_en line replica vdd_line 0 line_driver", "cline line 0 4p",
        "xgate clk gate_en clk_out vdd 0 output_gate",
        "xcore clk_out 0 0 vdd vdd core_clock sky130_fd_sc_hd__clkbuf_16", "ccore core_clock 0 200f",
        "cwclk clk 0 25f", "cwfb fb_clk 0 15f", preset_ic("")]
    return "\n".join(lines + control + [".end", ""])


def edges(folder, name, column, vdd):
    time_axis, columns = measure.read_wrdata(Path(folder) / name)
    return measure.crossings(time_axis, columns[:, column], vdd / 2)


def band_search(env, folder):
    """Each band at the preset voltage, slowest first, in one transient, as the logic's search does.

    Returns the band nearest 800 MHz. Each band is counted over the second half of its segment, after the regulator
    has recovered from the band change.
    """
    vdd = env["vdd"]
    ends = [BAND_START + (band + 1) * BAND_SEGMENT for band in range(BANDS)]
    control = [".control", "set num_threads=1", "set wr_singlescale", "save v(clk)"]
    control += [f"stop when time = {end:.6e}" for end in ends[:-1]]
    control.append(f"tran {STEP:.4e} {ends[-1]:.6e} 0 {STEP:.4e}")
    for band in range(1, BANDS):
        control += [f"alter vband{bit} dc = {vdd * (band >> bit & 1):.4g}" for bit in range(3)] + ["resume"]
    control += ["wrdata band_search.txt v(clk)", ".endc"]
    _, minutes = runs.ngspice(folder, "band_search", core_deck(env, "band search", runs.codes(0, MIDDLE_CODE, 0, 0), control))
    clock = edges(folder, "band_search.txt", 0, vdd)
    found = {}
    for band, end in enumerate(ends):
        inside = clock[(clock > end - BAND_SEGMENT / 2) & (clock < end)]
        if inside.size < 4:
            raise BenchError(f"band {band} gave only {inside.size} clock edges in its window")
        found[band] = 1 / measure.period(inside)
    best = min(found, key=lambda band: abs(found[band] - TARGET_HZ))
    return best, found, minutes


def settle_deck(env, band, stop, first=None, clear=None, released=None):
    """The whole IP from preset codes and voltages; without a first reference edge, under the preset throughout."""
    vdd = env["vdd"]
    if first is None:
        stimulus = runs.quiet_reference() + held(vdd)
        title, vectors = "divider edges under the preset", "v(fb_clk)"
    else:
        train = runs.reference(vdd, first, REFERENCE_HZ)
        stimulus = [train[0].replace("vref ref_source 0", "vref ref_train 0"),
                    f"vclear ref_source ref_train pulse(0 {vdd} {clear - runs.EDGE / 2:.9e} {runs.EDGE} {runs.EDGE} 5e-9 1)",
                    train[1], runs.release(vdd, "cp_preset", released), runs.release(vdd, "cp_hold", released)]
        title, vectors = "settling run on transistors", "v(ref_clk) v(fb_clk) v(xdut.vctrl) v(xdut.vreg)"
    control = [".control", "set num_threads=1", "set wr_singlescale", f"save {vectors}",
               f"tran {STEP:.4e} {stop:.9e} 0 {STEP:.4e}", f"wrdata {'settle' if first else 'preset'}.txt {vectors}", ".endc"]
    return runs.ip_deck(env, f"loop bench: {title}", runs.codes(band, MIDDLE_CODE), stimulus + [preset_ic("xdut.")], control)


def settle(env, folder, band):
    """From preset codes and voltages with the divider 1 ns early, for 2 us after the release.

    A run of the same deck under the preset finds the divider's edges, since the two runs are the same until the
    reference starts. The divider edges before the reference leave dn set in the pfd, so a single reference pulse
    1 ns after one of them clears it, the presets are released, and the reference proper starts 1 ns after the next
    divider edge.
    """
    vdd = env["vdd"]
    lead = PRESET_SPAN + 3 * REFERENCE
    _, preset_minutes = runs.ngspice(folder, "preset", settle_deck(env, band, lead))
    divider = edges(folder, "preset.txt", 0, vdd)
    later = divider[divider > PRESET_SPAN]
    if later.size < 2 or divider[divider < later[0]].size < 2:
        raise BenchError(f"the divider gave too few edges under the preset: {divider}")
    clear = later[0] + PHASE_STEP
    released = clear + (later[1] - later[0]) / 2
    first = later[1] + PHASE_STEP
    stop = released + SETTLE_SPAN
    _, minutes = runs.ngspice(folder, "settle", settle_deck(env, band, stop, first, clear, released))
    return released, stop, preset_minutes + minutes


def settle_figures(folder, vdd, released):
    time_axis, columns = measure.read_wrdata(Path(folder) / "settle.txt")
    reference = measure.crossings(time_axis, columns[:, 0], vdd / 2)
    reference = reference[reference > released]
    feedback = measure.crossings(time_axis, columns[:, 1], vdd / 2)
    feedback = feedback[feedback > reference[0] - REFERENCE / 2]
    errors = measure.paired_errors_ps(reference, feedback)
    last = errors[-LAST_CYCLES:]
    return {"start_error_ps": float(errors[0]), "phase_error_ps": float(np.max(np.abs(last))),
            "last_spread_ps": float(np.ptp(last)), "cycles": int(reference.size),
            "vctrl_locked_v": float(columns[-1, 2]), "vreg_locked_v": float(columns[-1, 3])}


def main():
    env = environment()
    folder = Path(env["dir"])
    env = runs.prepare(env, folder)
    vdd = env["vdd"]

    band, found, search_minutes = band_search(env, folder)
    for index, hertz in found.items():
        print(f"preset_band{index}_mhz = {hertz / 1e6:.2f}")
    released, stop, settle_minutes = settle(env, folder, band)
    figures = {"band": band} | settle_figures(folder, vdd, released)
    figures |= {"search_minutes": search_minutes, "settle_minutes": settle_minutes}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runs.RunError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
