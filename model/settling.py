"""Settling run alone at one corner, with its loop nodes written beside the model's own trajectory (design aid)."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bench  # noqa: E402
import blocks  # noqa: E402
import charge  # noqa: E402
import compare  # noqa: E402
import figures as figures_file  # noqa: E402
import pll  # noqa: E402
import runs  # noqa: E402
import spice  # noqa: E402

# regulator and pump nodes beside vctrl and vreg, and the pump's current through its own probe
REGULATOR_NODES = ("drive", "lead", "gate", "folda", "foldb", "tail")
PUMP_NODES = ("up_node", "dn_node", "dump", "psrc1", "nsrc1", "up_on_b", "up_on", "dn_on_b", "dn_on")
TRACE_STEP = 0.25e-9
TRACE_CYCLES = 12


def probed_deck(env, figures):
    """The loop bench's settling deck with the pump's current probed and the regulator's nodes written out."""
    text, released = runs.settle_deck(env, figures, runs.chosen_band(figures))
    pump = env["core"]["instances"]["charge_pump"]
    regulator = env["core"]["instances"]["regulator"]
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [pump]]
    if len(found) != 1 or " vctrl " not in lines[found[0]]:
        raise runs.RunError("the settling deck has no single pump instance on vctrl")
    lines[found[0]] = lines[found[0]].replace(" vctrl ", " pump_out ", 1)
    lines.insert(found[0] + 1, "vprobe pump_out vctrl 0")
    inner = " ".join([f"v({regulator}.{node})" for node in REGULATOR_NODES] + [f"v({pump}.{node})" for node in PUMP_NODES])
    vectors = f"v(ref_clk) v(fb_clk) v(vctrl) v(vreg) v(phase) i(vprobe) {inner}"
    lines = [f"save {vectors}" if line.startswith("save ") else
             f"wrdata settle.txt {vectors}" if line.startswith("wrdata settle.txt") else line for line in lines]
    return "\n".join(lines), released


def model_trace(model, figures, measured, errors, lead):
    """The model's step response and its vctrl and vreg, as offsets from the lock point, every TRACE_STEP."""
    table = figures["ring"][f"band{figures['band']}_hz"]
    preset_hz = float(np.interp(measured["preset_vreg"], figures["ring"]["vreg_v"], table))
    release = pll.Release(lead, figures["model"]["release_step_s"], np.array(figures["model"]["release_current_a"]))
    trace = []
    response = model.step_response(errors[0], preset_hz - blocks.TARGET_HZ, TRACE_CYCLES, release,
                                   trace=trace, trace_step=TRACE_STEP)
    _, _, cr, dr = model.regulator.state_space()
    rows = [(time, state[1], float(cr[0] @ state[2:-1]) + dr[0, 0] * state[1], state[-1]) for time, state in trace]
    return response, np.array(rows)


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    run = spice.Runner(folder, env)
    sections, printed, model, measured = bench.measure_blocks(run, with_noise=False)
    path = folder / "figures.toml"
    figures_file.write(path, f"figures of the blocks at {env['corner']}, written by model/settling.py", sections)
    figures = figures_file.read(path) | {"band": sections["model"]["band"]}
    bench.show(printed | {"block_cpu_minutes": run.cpu_s / 60})

    before = run.cpu_s
    plain = model
    model, extra = charge.settling_model(run, model, sections, bench.SETTLE_LEAD_S, measured["guess"])
    bench.show(extra | {"settling_model_cpu_minutes": (run.cpu_s - before) / 60})

    loop_env = runs.prepare(env, folder)
    text, released = probed_deck(loop_env, figures)
    _, minutes = runs.ngspice(folder, "settle", text)
    settling = runs.settle_figures(folder, loop_env["vdd"], released, blocks.REFERENCE_HZ)
    indices, errors = compare.errors_by_edge(settling["reference_edges_s"], settling["feedback_edges_s"],
                                             blocks.REFERENCE_HZ)
    lead = float(settling["reference_edges_s"][0] - released)

    table = figures["ring"][f"band{figures['band']}_hz"]
    preset_hz = float(np.interp(measured["preset_vreg"], figures["ring"]["vreg_v"], table))
    release = pll.Release(lead, figures["model"]["release_step_s"], np.array(figures["model"]["release_current_a"]))
    response = model.step_response(errors[0], preset_hz - blocks.TARGET_HZ, int(indices.max()), release)
    without = plain.step_response(errors[0], preset_hz - blocks.TARGET_HZ, int(indices.max()), release)
    bench.show({"step_error_dc_pump_pct": compare.step_error_pct(indices, errors, without, bench.STEP_S)})
    worst = int(indices[np.argmax(np.abs(errors - response[indices]))])
    bench.show(bench.scalars(settling, "settle") | {
        "step_error_pct": compare.step_error_pct(indices, errors, response, bench.STEP_S), "step_error_edge": worst,
        "preset_offset_mhz": (preset_hz - blocks.TARGET_HZ) / 1e6, "settle_cpu_minutes": minutes})

    with open(folder / "edges.txt", "w") as out:
        out.write("# edge run_ns model_ns dc_pump_model_ns\n")
        for index, error in zip(indices, errors):
            out.write(f"{index} {error * 1e9:.5f} {response[index] * 1e9:.5f} {without[index] * 1e9:.5f}\n")

    # the model's own trajectory in the run's time, from the first reference edge
    _, rows = model_trace(model, figures, measured, errors, lead)
    first = settling["reference_edges_s"][0]
    rows[:, 0] += first
    rows[:, 1] += sections["model"]["lock_vctrl_v"]
    rows[:, 2] += sections["model"]["lock_vreg_v"]
    np.savetxt(folder / "model_trace.txt", rows, fmt="%.9e", header="time vctrl vreg phase_error")
    bench.show({"cpu_minutes": bench.cpu_minutes()})


if __name__ == "__main__":
    try:
        main()
    except (*bench.FAILURES, runs.RunError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        sys.exit(1)
