"""Ring bench: the tuning deck over every band and the preset, then the band with every capacitor open on the ring
alone for a microsecond."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import spice  # noqa: E402
import measure  # noqa: E402
import tuning  # noqa: E402

TUNING_DECK = ROOT / "bench" / "ring.sp"

# band settling
SETTLE_BAND = 7
SETTLE_VCTRL = 1.05
SETTLE_LEAD_S = 150e-9
SETTLE_SPAN_S = 1e-6
STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.03


def tuning_deck(env, text):
    """The tuning deck on the corner's header and netlist, less its own models, cells and supply level."""
    lines = text.splitlines()
    if not lines or not re.search(r"(?im)^\.end\s*$", text):
        raise spice.BenchError(f"{TUNING_DECK} is not a whole deck")
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*(\.lib|\.include|\.param\s+vdd\s*=)", line)]
    return "\n".join([lines[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"'] + body) + "\n"


def settle_rate(preset):
    """Frequency in Hz of the settling band at the preset, which sets the settling run's step."""
    bands, _, freq = preset
    found = freq[bands == SETTLE_BAND]
    if found.size != 1:
        raise tuning.MeasureError(f"the preset runs give no frequency of band {SETTLE_BAND}")
    return float(found[0]) * 1e6


def settling_deck(env, rate):
    """The band with every capacitor open from band 0 at a fixed vctrl, on the ring alone.

    The regulator stays in, because the figure includes its answer to the ring's load step at the band switch. A
    fixed vreg behind a model of its output impedance would save about 15% a time point, and the 150 ns lead that
    its start needs, 13% of the run.
    """
    levels = [env["vdd"] * ((SETTLE_BAND >> bit) & 1) for bit in range(3)]
    step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * rate)
    end = SETTLE_LEAD_S + SETTLE_SPAN_S
    return "\n".join([
        "ring band settling: regulator at a fixed vctrl, ring and buffer, the band with every capacitor open",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "vsupply vdd 0 {vdd}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "vband2 band2 0 0",
        f"vcontrol control 0 {SETTLE_VCTRL}",
        "rcontrol control vctrl 1m",
        "xregulator vctrl vreg vdd 0 regulator",
        "xring vreg band0 band1 band2 outp outn vdd 0 ring",
        "xbuffer outp outn clk vdd 0 cml2cmos",
        "cwclk clk 0 18f $ clock route, and 3 fF of the divider's clock pins",
        ".ic v(xring.stage1p)=0 v(xring.stage1n)=1",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(vreg) v(band0)",
        f"stop when time = {SETTLE_LEAD_S:.6g}",
        f"tran {step:.6g} {end:.6g} 0 {step:.6g}",
        f"alter vband0 dc = {levels[0]:g}",
        f"alter vband1 dc = {levels[1]:g}",
        f"alter vband2 dc = {levels[2]:g}",
        "resume",
        "let time_points = length(time)",
        f'echo "ring bench: settling run, band {SETTLE_BAND} at {SETTLE_VCTRL} V, $&time_points time points"',
        "let vdiff = v(outp) - v(outn)",
        "wrdata settling.txt vdiff v(vreg) v(band0)",
        "quit",
        ".endc",
        ".end",
        ""])


def bench(env, folder):
    run = spice.Runner(folder, env)
    run("tuning", tuning_deck(env, TUNING_DECK.read_text()))
    preset = tuning.read_preset(folder / "preset.txt")
    result = tuning.figures(tuning.read_table(folder / "tuning.txt")) | tuning.preset_figures(preset)

    run("settling", settling_deck(env, settle_rate(preset)))
    result |= tuning.settling_figures(*measure.read_wrdata(folder / "settling.txt"))
    result["tuning_cpu_minutes"] = run.runs["tuning"][0] / 60
    result["settling_cpu_minutes"] = run.runs["settling"][0] / 60
    result["cpu_minutes"] = result["tuning_cpu_minutes"] + result["settling_cpu_minutes"]
    return result


def main():
    env = spice.environment()
    try:
        result = bench(env, Path(env["dir"]))
    except (spice.BenchError, tuning.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
