"""Transistor runs of the closed loop: the settling run, the trim search and the lock run."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__dfxtp_1"]
SOLVER = ".options klu"
CORE_BLOCKS = ("pfd", "charge_pump", "loop_filter", "regulator", "ring", "cml2cmos", "divider")
SUPPLIES = {"vdd", "vss", "vdd_line", "vdd_array", "0"}
BENCH_DRIVEN = {"cp_preset", "cp_hold", "band0", "band1", "band2", "ref_clk"}

TAPS = 16
BANDS = 8
TRIM_BITS = 5
EDGE = 200e-12
STEPS_FREQUENCY = 50
# The short run at the same step finds the ring's own 800 MHz point, so the step only sets how well edges are placed.
# At tt, 100 steps a cycle moved lock by 0.03 ps, skew by 0.05 ps and the spur by 0.2 dB against 200, in 61% of the time.
STEPS_LOCK = 100

# settling run
STEP_ERROR = 1e-9
SETTLE_FIRST_CYCLES = 100
SETTLE_CHECK_CYCLES = 10
SETTLE_MAX_CYCLES = 300
SETTLED_SPAN = 10e-12
SETTLE_MAX_STEP = 0.5e-9
SETTLE_TRTOL = 0.3
DIVIDER_OHMS = 1e3
DIVIDER_EDGE = 0.01

# whole-IP runs
WARM_ITERATIONS = 3
WARM_TOLERANCE = 1e-3
# vctrl step between the warm start's two points, which give each loop node's slope for a restart at another vctrl
SLOPE_STEP = 2e-3
SLOPE_TOLERANCE = 1e-3
# a node of a true operating point lies no further outside the rails than a forward-biased junction's drop
RAIL_MARGIN = 0.5
FREQUENCY_SPAN = 24e-9
FREQUENCY_WINDOW = 14e-9
TRIM_STEP = 20e-9
TRIM_SAMPLES = 8
FREQUENCY_TOLERANCE = 2.5e-3
LOCK_START = 2.5e-9
SHORT_SPAN = 12e-9
SHORT_WINDOW = 9e-9
LOCK_OFFSET = 100e-12
LOCK_CYCLES = 10
LOCK_TAIL = 1.5e-9
HOLD_AFTER_REFERENCE = 1e-9

# line's short runs
LINE_BLOCKS = ("cml2cmos", "divider", "line_driver", "tap_array", "coil", "detector", "output_gate")
# the ring's outputs reach the clock buffer through about their own source resistance
RING_OHMS = 1e3
POINT_CYCLES = 8
MEAN_CYCLES = 2
LINE_RUNS = 6
# Slope of each residual against its node's starting level (A/V for the return), for the first step. The return
# measured -3.1e-4 at slow, -6.8e-4 at tt and -1.2e-3 at fast, the gates -0.9 at fast to -1.55 at slow.
FIRST_SLOPES = {"return": -6.5e-4, "replica": -0.21, "gate": -1.2}
# The replica receiver's residual also follows the replica's swing, so a gate's secant is held within this range.
GATE_SLOPES = (-2.5, -0.8)
POINT_TOLERANCE = {"return": 5e-3, "replica": 5e-3, "gate": 2e-3}
# a run whose corrections are all within this many tolerances goes on to the zero-phase codes
LONG_RUN_FACTOR = 4
DUTY_TOLERANCE = 1.0
ZERO_RING_CYCLES = 12
ZERO_CODE_CYCLES = 6
ZERO_SLOPE_DEG = -2.5
ZERO_GAP = 3
ZERO_RUNS = 2

# line off
RESET_CODE = 1 << (TRIM_BITS - 1)
# The ring's outputs are held apart at the preset rail, where the ring runs from reset with the line off. The held
# level only moves the clock path's own current, which the operating point leaves to the lock run.
HELD_RING_V = 1.05
HELD_CLOCK_SHARE = 0.1
OFF_SUPPLIES = ("vsupply", "vline", "varray", "vload")
PRESET_SUPPLIES = ("vpreset_on", "vpreset_off")


class RunError(RuntimeError):
    pass


def need(figures, section, key):
    try:
        return figures[section][key]
    except (KeyError, TypeError):
        raise RunError(f"the corner figures have no [{section}] {key}") from None


def target_hz(figures):
    return need(figures, "reference", "frequency_hz") * need(figures, "reference", "divide")


def ring_table(figures, band):
    vreg = np.asarray(need(figures, "ring", "vreg_v"), float)
    hertz = np.asarray(need(figures, "ring", f"band{band}_hz"), float)
    current = np.asarray(need(figures, "ring", f"band{band}_current_a"), float)
    if not (vreg.size == hertz.size == current.size) or vreg.size < 2 or np.any(np.diff(vreg) <= 0):
        raise RunError(f"the ring table of band {band} is not a rising vreg axis with one frequency and current each")
    return vreg, hertz, current


def chosen_band(figures):
    try:
        band = int(figures["band"])
    except (KeyError, TypeError, ValueError):
        raise RunError("the corner figures name no band") from None
    if not 0 <= band < BANDS:
        raise RunError(f"band {band} does not exist")
    return band


def vreg_at(figures, band, hertz):
    """vreg at which the band's table gives the frequency, on the rising part of the table."""
    vreg, table, _ = ring_table(figures, band)
    running = table > 0
    if np.any(np.diff(table[running]) <= 0):
        raise RunError(f"band {band} does not rise with vreg in the figures")
    if not table[running][0] <= hertz <= table[running][-1]:
        raise RunError(f"band {band} does not reach {hertz / 1e6:.1f} MHz inside its table")
    return float(np.interp(hertz, table[running], vreg[running]))


def ring_gain(figures, band, vreg):
    """Clock frequency per volt of vctrl at the given vreg, from the table slope and the regulator's gain."""
    axis, table, _ = ring_table(figures, band)
    slope = float(np.interp(vreg, 0.5 * (axis[1:] + axis[:-1]), np.diff(table) / np.diff(axis)))
    gain = slope * need(figures, "regulator", "gain")
    if gain <= 0:
        raise RunError(f"band {band} has no positive gain at vreg {vreg:.3f} V")
    return gain


def table_pwl(axis, values, low, high):
    """Points of a B-source pwl, held flat beyond the table."""
    points = [(low, values[0])] + list(zip(axis, values)) + [(high, values[-1])]
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in points)


def ngspice(folder, name, text):
    """Run one deck and return its log and CPU minutes, failing on any ngspice error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    with open(Path(folder) / "minutes.txt", "a") as record:
        record.write(f"{name} {minutes:.3f}\n")
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!", line, re.I)]
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice failed on {name}: {bad[:2] or done.returncode}; see {path.with_suffix('.log')}")
    return log, minutes


def merge_fingers(cell):
    """A kit cell with its parallel fingers merged into one device each, with m set to the finger count."""
    lines = cell.splitlines()
    groups, others = {}, []
    for line in lines[1:-1]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and "fet" in words[5]:
            drain, gate, source, bulk = words[1:5]
            key = (tuple(sorted((drain, source))), gate, bulk, words[5], tuple(words[6:]))
            groups.setdefault(key, [drain, source, 0])[2] += 1
        else:
            others.append(line)
    devices = [f"Xf{index} {drain} {gate} {source} {bulk} {model} {' '.join(parameters)} m={count}"
               for index, ((_, gate, bulk, model, parameters), (drain, source, count)) in enumerate(groups.items())]
    return "\n".join([lines[0]] + others + devices + [lines[-1]])


def bench_cells(netlist, folder, names=BENCH_CELLS):
    """The kit cells that load the IP in the benches, less any that the netlist already holds.

    Parallel fingers are merged, which is electrically the same and cuts about a third of the whole-IP runs' time,
    because every kit MOS device carries several internal nodes.
    """
    try:
        return spice.kit_cells(netlist, folder, names, merge_fingers)
    except spice.BenchError as error:
        raise RunError(str(error)) from None


def subckt_ports(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text)
    if not match:
        raise RunError(f"no subcircuit {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def probed_top(env, folder, source=ROOT / "circuit" / "ostinato.sp"):
    """The top level with a 0 V source between the pump's vctrl port and vctrl, to read the pump's current."""
    pump = subckt_ports(Path(env["netlist"]).read_text(), "charge_pump")
    if "vctrl" not in pump:
        raise RunError("the charge pump has no vctrl port")
    text = Path(source).read_text()
    lines = text.replace("\n+", " ").splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[-1:] == ["charge_pump"] and line[0] in "xX"]
    if len(found) != 1:
        raise RunError(f"{source} has no single charge pump instance")
    words = lines[found[0]].split()
    if len(words) != len(pump) + 2 or words[1 + pump.index("vctrl")] != "vctrl":
        raise RunError(f"the pump's vctrl port is not on the vctrl net in {source}")
    words[1 + pump.index("vctrl")] = "pump_out"
    lines[found[0]] = " ".join(words)
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\.ends", line)]
    lines.insert(ends[-1], "vpump pump_out vctrl 0")
    path = Path(folder) / "ostinato_probed.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, subckt_ports(text, "ostinato")


def prepare(env, folder):
    """A copy of the environment with the bench cells and the probed top level written into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top, ports = probed_top(env, folder)
    env = dict(env, vdd=float(env["vdd"]), cells=str(bench_cells(env["netlist"], folder)), top=str(top), top_ports=ports)
    return env | {"core": core(env)}


def heading(env, title, includes=()):
    lines = [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{path}"' for path in includes]
    return lines + [SOLVER, f"vsupply vdd 0 {env['vdd']}"]


def level(name, value):
    return f"v{name} {name} 0 {value:.4g}"


def codes(band, trim, line_en=1, gate_en=1):
    values = {f"band{bit}": band >> bit & 1 for bit in range(3)} | {f"trim{bit}": trim >> bit & 1 for bit in range(TRIM_BITS)}
    return values | {"line_en": line_en, "gate_en": gate_en}


def reference(vdd, first, hertz):
    """Reference clock from a 50 ohm source with 200 ps edges, its first rising edge crossing half vdd at first."""
    period = 1 / hertz
    return [f"vref ref_source 0 pulse(0 {vdd} {first - EDGE / 2:.9e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
            "rref ref_source ref_clk 50"]


def quiet_reference():
    return ["vref ref_source 0 0", "rref ref_source ref_clk 50"]


def release(vdd, name, when):
    """A control held at vdd, released with a 200 ps edge at the given time."""
    return f"v{name} {name} 0 pwl(0 {vdd} {when:.9e} {vdd} {when + EDGE:.9e} 0)"


def ip_deck(env, title, controls, stimulus, control):
    """The whole IP with the pump's current probed and its next stages: tap clock buffers, core clock buffer, logic flop."""
    vdd = env["vdd"]
    ports = " ".join("0" if port == "vss" else port for port in env["top_ports"])
    lines = heading(env, title, (env["cells"], env["top"])) + [f"vline vdd_line 0 {vdd}", f"varray vdd_array 0 {vdd}"]
    lines += stimulus + [level(name, vdd * value) for name, value in controls.items()]
    lines += [f"xdut {ports} ostinato"] + next_stages(vdd)
    return "\n".join(lines + control + [".end", ""])


def next_stages(vdd):
    """The IP's next stages on a bench supply of their own, so that the IP's supplies carry only its blocks."""
    lines = [f"vload vdd_load 0 {vdd}"]
    for index in range(TAPS):
        lines += [f"xload{index} tap{index} 0 0 vdd_load vdd_load group{index} sky130_fd_sc_hd__clkbuf_4",
                  f"cgroup{index} group{index} 0 30f"]
    return lines + ["xcore clk_out 0 0 vdd_load vdd_load core_clock sky130_fd_sc_hd__clkbuf_16", "ccore core_clock 0 200f",
                    "xfb_logic fb_clk det_early 0 0 vdd_load vdd_load det_sampled sky130_fd_sc_hd__dfxtp_1"]


def core(env):
    """The loop's own blocks in the top level: their instances, their nodes in a run, and the wire loads between them."""
    text = Path(env["top"]).read_text().replace("\n+", " ")
    ports = set(subckt_ports(text, "ostinato"))
    instances, lines, nets, wires = {}, {}, set(), {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in CORE_BLOCKS:
            instances[words[-1]] = words[0].lower()
            lines[words[-1]] = " ".join("0" if net == "vss" else "vctrl" if net == "pump_out" else net for net in words)
            nets |= {net if net in ports else f"xdut.{net}" for net in words[1:-1] if net not in SUPPLIES}
        elif len(words) >= 4 and words[0][0] in "cC" and words[2] == "vss":
            wires.setdefault(words[1], []).append(f"{words[0]} {words[1]} 0 {words[3]}")
    if set(CORE_BLOCKS) - set(instances):
        raise RunError(f"the top level has no instance of {sorted(set(CORE_BLOCKS) - set(instances))}")
    if not {"xdut.vctrl", "xdut.vreg"} <= nets:
        raise RunError("the top level has no vctrl and vreg nets between the loop's blocks")
    return {"instances": instances, "lines": lines, "prefixes": tuple(f"xdut.{name}." for name in instances.values()),
            "nets": nets - BENCH_DRIVEN, "wires": wires}


def wires(env, *nets):
    return [line for net in nets for line in env["core"]["wires"].get(net, [])]


def ring_outputs(env):
    """Nodes of the ring's outp and outn in a run, from the ring's ports and its instance in the top level."""
    ports = subckt_ports(Path(env["netlist"]).read_text(), "ring")
    lines = [line.split() for line in Path(env["top"]).read_text().replace("\n+", " ").splitlines()]
    found = [words for words in lines if words and words[0][0] in "xX" and words[-1] == "ring"]
    if len(found) != 1 or len(found[0]) != len(ports) + 2 or not {"outp", "outn"} <= set(ports):
        raise RunError("the top level has no single ring instance with outp and outn ports")
    return tuple(f"xdut.{found[0][1 + ports.index(port)]}" for port in ("outp", "outn"))


def restart(env, raw, shift=0.0, row=-1, slopes=None):
    """.ic lines that restart the loop's own blocks from one time point of an earlier run's raw file.

    Only node voltages are restored, and the operating point solves the rest. The devices' internal nodes cannot take
    an .ic, so a restart with uic would start them at 0 V. The line, taps and coil start from their operating point
    and ring up again within 20 ns. A shift of vctrl, for a restart at another vctrl, moves every node of the pump,
    filter and regulator by its own slope against vctrl, so that vreg starts where the regulator holds it. Without
    slopes it moves vctrl and the filter alone.
    """
    prefixes, nets = env["core"]["prefixes"], env["core"]["nets"]
    filter_prefix = f"xdut.{env['core']['instances']['loop_filter']}."
    names, values = measure.read_raw(raw)
    if names[0] != "time":
        raise RunError(f"{raw} has no time axis")
    nodes = []
    for name, value in zip(names[1:], values[row, 1:]):
        node = re.fullmatch(r"v\((.+)\)", name)
        if not node or "#" in node[1] or not (node[1] in nets or node[1].startswith(prefixes)):
            continue
        if slopes is not None:
            value += shift * slopes.get(node[1], 0.0)
        elif node[1] in ("xdut.vctrl", "xdut.pump_out") or node[1].startswith(filter_prefix):
            value += shift
        nodes.append(f"v({node[1]})={value:.9e}")
    if not any(node.startswith("v(xdut.vctrl)=") for node in nodes):
        raise RunError(f"{raw} holds no vctrl to restart from")
    return [".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8)], float(values[row, 0])


def write_slopes(path, slopes):
    Path(path).write_text("".join(f"{node} {slope:.9e}\n" for node, slope in slopes.items()))


def read_slopes(path):
    slopes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        try:
            node, slope = words[0], float(words[1])
        except (IndexError, ValueError):
            raise RunError(f"{path}: {line!r} is not a node and its slope") from None
        if len(words) != 2 or not np.isfinite(slope) or node in slopes:
            raise RunError(f"{path}: {line!r} is not a single finite slope of a new node")
        slopes[node] = slope
    if not abs(slopes.get("xdut.vctrl", np.nan) - 1) <= SLOPE_TOLERANCE:
        raise RunError(f"{path} does not hold vctrl at a slope of 1")
    return slopes


def operating_seed(raw, ic_lines):
    """.nodeset lines for every node without an .ic, from the operating point that starts an earlier run's raw file.

    Solved from nothing by gmin stepping, a line run's operating point takes 390 to 1,920 Newton iterations and the
    lock run's 170 to 1,300, against about ten from the previous run of the same deck. The kit cells' inner nets are
    set as well, because a flop left to the solver can settle in its other state. The devices' body nodes take no
    nodeset.
    """
    names, values = measure.read_raw(raw)
    if names[0] != "time" or values[0, 0] != 0:
        raise RunError(f"{raw} does not start at an operating point")
    fixed = set(re.findall(r"v\(([^)\s]+)\)=", " ".join(ic_lines)))
    items = []
    for name, value in zip(names[1:], values[0, 1:]):
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and node[1] not in fixed and not re.search(r"#[ds]?body$", node[1]):
            items.append(f"v({node[1]})={value:.9e}")
    if not items:
        raise RunError(f"{raw} holds no node voltage to start from")
    return [".nodeset " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def waveform(folder, name):
    return measure.read_wrdata(Path(folder) / name)


def edges_of(time, signal, vdd):
    return measure.crossings(time, signal, vdd / 2)


# settling run

def loop_blocks(env):
    """Pfd, pump, filter and regulator as the top level connects them, with its wire loads on their nets."""
    lines = [env["core"]["lines"][block] for block in ("pfd", "charge_pump", "loop_filter", "regulator")]
    nets = dict.fromkeys(net for line in lines for net in line.split()[1:-1] if net not in SUPPLIES)
    return lines + wires(env, *nets)


def settle_deck(env, figures, band):
    vdd = env["vdd"]
    hertz = need(figures, "reference", "frequency_hz")
    divide = need(figures, "reference", "divide")
    period = 1 / hertz
    axis, table, current = ring_table(figures, band)
    stop_v = need(figures, "ring", "stop_v")
    if not 0 < stop_v < axis[0]:
        raise RunError(f"stop_v {stop_v} V does not lie below the ring table")
    frequency = table_pwl(np.concatenate(([stop_v], axis)), np.concatenate(([0.0], table)), -10, 10)
    supply = table_pwl(np.concatenate(([0.0], axis)), np.concatenate(([0.0], current)), -10, 10)

    # the divider runs alone for three edges, which leaves dn set in the pfd whatever its first state. The first
    # reference edge comes 1 ns after a divider edge and clears both, so the pfd is idle at the release.
    first = 2.5 * period
    released = first + period - 3e-9
    checks = [released + cycles * period for cycles in range(SETTLE_FIRST_CYCLES, SETTLE_MAX_CYCLES + 1, SETTLE_CHECK_CYCLES)]
    lines = heading(env, "settling run, behavioural ring and divider", (env["cells"],))
    lines += reference(vdd, first, hertz) + [release(vdd, "cp_preset", released), release(vdd, "cp_hold", released)]
    lines += loop_blocks(env) + [
              "xfb_logic fb_clk 0 0 0 vdd vdd det_sampled sky130_fd_sc_hd__dfxtp_1",

              # ring load on vreg
              f"bring vreg 0 i = pwl(v(vreg), {supply})",

              # phase of the divided clock against the reference, 1 V a cycle on a 1 nF integrator. It is frozen
              # while cp_hold is asserted, so the first edge after the release keeps the set error.
              f"bphase 0 phase i = 1e-9 * (pwl(v(vreg), {frequency}) / {divide} - {hertz:.9g})"
              f" * max(0, min(1, 1 - v(cp_hold) / {vdd}))",
              "cphase phase 0 1n",

              # divider output stage
              f"bdivider divided 0 v = {vdd / 2} * (1 + tanh(sin(6.283185307179586 * (v(phase) + {hertz:.9g} * (time - {first:.9e})))"
              f" / {DIVIDER_EDGE}))",
              f"rdivider divided fb_clk {DIVIDER_OHMS:g}",
              f".ic v(phase)={STEP_ERROR * hertz:.6f}",

              # the pump's charge a cycle must be right to a few aC. The default truncation tolerance with a 100 ps
              # step left the settled error 32 ps off a run at 20 ps, so the tolerance is tightened instead.
              f".option trtol={SETTLE_TRTOL}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "save v(ref_clk) v(fb_clk) v(vctrl) v(vreg) v(phase)"]
    control += [f"stop when time = {when:.9e}" for when in checks[:-1]]
    control += [f"tran {period / 2000:.4e} {checks[-1]:.9e} 0 {SETTLE_MAX_STEP:.4e}",
                "let check = 0",
                f"dowhile check < {len(checks) - 1}",
                "  let now = time[length(time) - 1]",
                f"  let window = now - {SETTLE_CHECK_CYCLES * period:.9e}",
                "  meas tran phase_high max v(phase) from=$&window to=$&now",
                "  meas tran phase_low min v(phase) from=$&window to=$&now",
                f"  let spread = (phase_high - phase_low) / {hertz:.9g}",
                "  echo settle_check $&now $&spread",
                f"  if spread < {SETTLED_SPAN:.4e}",
                "    break",
                "  end",
                "  resume",
                "  let check = check + 1",
                "end",
                "wrdata settle.txt v(ref_clk) v(fb_clk) v(vctrl) v(vreg)", "rusage all", ".endc"]
    return "\n".join(lines + control + [".end", ""]), released


def settling_run(env, folder, figures):
    """From preset codes and voltages with the divider 1 ns early, until the last ten reference cycles have settled.

    Pump, pfd, filter and regulator are transistors. The ring and divider are behavioural, fitted to the figures' ring
    table of the chosen band. The run is checked every ten reference cycles from the hundredth after the release and
    stops once the divider's phase has spanned under 10 ps over the last ten. The edges returned start at the first
    reference edge after the release of cp_hold.
    """
    env = prepare(env, folder)
    text, released = settle_deck(env, figures, chosen_band(figures))
    _, minutes = ngspice(folder, "settle", text)
    return settle_figures(folder, env["vdd"], released, need(figures, "reference", "frequency_hz")) | {"minutes": minutes}


def settle_figures(folder, vdd, released, hertz):
    time, columns = waveform(folder, "settle.txt")
    reference_edges = edges_of(time, columns[:, 0], vdd)
    reference_edges = reference_edges[reference_edges > released]
    if reference_edges.size < SETTLE_FIRST_CYCLES:
        raise RunError(f"the settling run holds only {reference_edges.size} reference cycles after the release")
    feedback_edges = edges_of(time, columns[:, 1], vdd)
    feedback_edges = feedback_edges[feedback_edges > reference_edges[0] - 0.5 / hertz]
    errors = measure.paired_errors_ps(reference_edges, feedback_edges)
    if not measure.settled(errors, 1e12 * SETTLED_SPAN, SETTLE_CHECK_CYCLES):
        raise RunError(f"the phase error had not settled after {reference_edges.size} reference cycles: "
                       f"{np.ptp(errors[-SETTLE_CHECK_CYCLES:]):.1f} ps over the last {SETTLE_CHECK_CYCLES}")
    return {"reference_edges_s": reference_edges, "feedback_edges_s": feedback_edges,
            "phase_error_ps": float(np.max(np.abs(errors[-SETTLE_CHECK_CYCLES:]))),
            "settle_start_error_ps": float(errors[0]), "settle_cycles": int(reference_edges.size),
            "vctrl_settled_v": float(columns[-1, 2]), "release_s": float(released)}


# whole-IP runs under cp_hold

def warm_start(env, folder, figures, band):
    """Regulator, pump and filter voltages at the vctrl that gives 800 MHz by the figures, with the ring's load, and
    a second point 2 mV higher that gives each loop node's slope against vctrl.

    The whole IP has no usable operating point of its own, because the ring then sits at its metastable point and the
    regulator settles for that load, after which it takes over 60 ns to recover from the ring's start.
    """
    vdd = env["vdd"]
    vreg_800 = vreg_at(figures, band, target_hz(figures))
    axis, _, current = ring_table(figures, band)
    supply = table_pwl(np.concatenate(([0.0], axis)), np.concatenate(([0.0], current)), -10, 10)
    guess = vreg_800 - need(figures, "regulator", "offset_v")
    lines = heading(env, "warm start of the regulator at its 800 MHz load") + [
        level("cp_preset", 0), level("cp_hold", vdd), level("ref_clk", 0), level("fb_clk", 0)] + loop_blocks(env) + [
        f"bring vreg 0 i = pwl(v(vreg), {supply})", f"vvctrl vctrl 0 {guess:.6f}"]
    # the model bench's guess of the blocks' own nodes steers the op away from false points
    lines += nodesets(figures.get("operating_guess", {}), ("xregulator", "xpump"))
    control = [".control", "set num_threads=1", f"let vctrl_800 = {guess:.6f}"]
    for _ in range(WARM_ITERATIONS):
        control += ["op", f"let vctrl_800 = vctrl_800 + {vreg_800:.6f} - v(vreg)", "alter vvctrl dc = $&vctrl_800"]
    control += ["op", "echo warm_vctrl $&vctrl_800 $&v(vreg)", "set filetype=binary", "write warm.raw",
                f"let vctrl_moved = vctrl_800 + {SLOPE_STEP:.4g}", "alter vvctrl dc = $&vctrl_moved", "op",
                "write warm_moved.raw", ".endc"]
    raws = ("warm.raw", "warm_moved.raw")
    log, minutes = ngspice(folder, "warm", "\n".join(lines + control + [".end", ""]))
    (names, values), (moved_names, moved) = [measure.read_raw(Path(folder) / raw) for raw in raws]

    # Gmin stepping once ended at tt with the regulator's ncas at -4430 V, a point that no node can hold but that
    # the relative tolerance of so large a voltage passes, so such a point is solved again by source stepping.
    if not (rail_bound(names, values[-1], vdd) and rail_bound(moved_names, moved[-1], vdd)):
        log, again = ngspice(folder, "warm", "\n".join(lines + [".option gminsteps=0"] + control + [".end", ""]))
        minutes += again
        (names, values), (moved_names, moved) = [measure.read_raw(Path(folder) / raw) for raw in raws]
        if not (rail_bound(names, values[-1], vdd) and rail_bound(moved_names, moved[-1], vdd)):
            raise RunError("the warm start's operating point holds node voltages outside the rails")
    found = re.findall(r"(?m)^warm_vctrl (\S+) (\S+)", log)
    if len(found) != 1:
        raise RunError("the warm start printed no vctrl")
    nodes, shifted = loop_nodes(env, names, values[-1]), loop_nodes(env, moved_names, moved[-1])
    if abs(nodes.get("xdut.vctrl", np.inf) - float(found[0][0])) > 1e-6:
        raise RunError("the warm start's operating point is not at the vctrl it found")
    # judged on the written point, which the restart uses: once an echo of the last op read 42 mV below it at tt
    if abs(nodes.get("xdut.vreg", np.inf) - vreg_800) > WARM_TOLERANCE:
        raise RunError(f"the warm start left vreg at {nodes.get('xdut.vreg', np.nan):.4f} V, not {vreg_800:.4f} V")
    found_slopes = vctrl_slopes(nodes, shifted)
    nodes["xdut.pump_out"] = nodes["xdut.vctrl"]
    items = [f"v({node})={value:.9e}" for node, value in nodes.items()]
    ic_lines = [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    return nodes["xdut.vctrl"], nodes["xdut.vreg"], ic_lines, found_slopes, minutes


def loop_nodes(env, names, values):
    """vctrl, vreg and every node of the pump, filter and regulator in an operating point, by their names in the IP."""
    blocks = tuple(f"{env['core']['instances'][block]}." for block in ("charge_pump", "loop_filter", "regulator"))
    nodes = {}
    for name, value in zip(names, values):
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in node[1] and (node[1] in ("vctrl", "vreg") or node[1].startswith(blocks)):
            nodes[f"xdut.{node[1]}"] = float(value)
    return nodes


def vctrl_slopes(nodes, shifted, step=SLOPE_STEP):
    """Each node's move against vctrl's between two operating points, vctrl moved by the step in the second."""
    if set(nodes) != set(shifted) or "xdut.vctrl" not in nodes or "xdut.vreg" not in nodes:
        raise RunError("the two operating points of the warm start do not hold the same loop nodes")
    moved = shifted["xdut.vctrl"] - nodes["xdut.vctrl"]
    if abs(moved / step - 1) > SLOPE_TOLERANCE:
        raise RunError(f"vctrl moved by {moved * 1e3:.4g} mV between the warm start's points, not {step * 1e3:.4g} mV")
    slopes = {node: (shifted[node] - value) / moved for node, value in nodes.items()}
    if not 0 < slopes["xdut.vreg"] < 2:
        raise RunError(f"vreg follows vctrl at a slope of {slopes['xdut.vreg']:.3g} between the warm start's points")
    return slopes | {"xdut.pump_out": slopes["xdut.vctrl"]}


def nodesets(guess, instances):
    """.nodeset lines for the guessed nodes of the named instances, whose names the guess shares."""
    kept = {node: value for node, value in guess.items() if -RAIL_MARGIN <= value <= 2 * RAIL_MARGIN + 2}
    return blocks.nodeset(kept, **{instance: (instance,) for instance in instances})


def rail_bound(names, values, vdd, margin=RAIL_MARGIN):
    """Whether every node voltage of an operating point lies within the rails and a margin."""
    voltages = [value for name, value in zip(names, values) if name.startswith("v(") and "#" not in name]
    if not voltages:
        raise RunError("the operating point holds no node voltage")
    return all(-margin <= value <= vdd + margin for value in voltages)


def clock_hz(time, signal, vdd, start, stop):
    edges = edges_of(time, signal, vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 5:
        raise RunError(f"the clock has only {edges.size} edges from {start:.3g} to {stop:.3g} s")
    return 1 / measure.period(edges)


def held_controls(vdd):
    return quiet_reference() + [level("cp_preset", 0), level("cp_hold", vdd)]


def step_control(step, stop, vectors, name):
    """Control block of a run under cp_hold that keeps every node of its last point for a restart."""
    return [".control", "set num_threads=1", "set wr_singlescale", f"tran {step:.4e} {stop:.9e} 0 {step:.4e}",
            f"wrdata {name}.txt {vectors}", "set filetype=binary", f"write {name}.raw", "rusage all", ".endc"]


def frequency_run(env, folder, figures, band, warm, vreg):
    """The whole IP from the warm start under cp_hold, line on at the middle code, clock measured at 50 steps a cycle.

    The ring's outputs start apart. From its metastable point the ring takes 4 ns to start, and the regulator's
    response to that load step settles over 150 ns, while its open band capacitors' plates keep another history.
    """
    vdd = env["vdd"]
    step = 1 / target_hz(figures) / STEPS_FREQUENCY
    controls = codes(band, 1 << (TRIM_BITS - 1))
    outp, outn = ring_outputs(env)
    text = ip_deck(env, "clock frequency of the whole IP under cp_hold", controls,
                   held_controls(vdd) + warm + [f".ic v({outp})={vreg:.6f} v({outn})=0"],
                   step_control(step, FREQUENCY_SPAN, "v(xdut.clk) v(fb_clk)", "frequency"))
    _, minutes = ngspice(folder, "frequency", text)
    time, columns = waveform(folder, "frequency.txt")
    hertz = clock_hz(time, columns[:, 0], vdd, FREQUENCY_SPAN - FREQUENCY_WINDOW, FREQUENCY_SPAN)
    return hertz, edges_of(time, columns[:, 1], vdd), minutes


# line's running points

def ring_swing(time, signal, start, stop):
    """Low and high level and the 0 to 100 % rise and fall times of a ring output, from its 10 to 90 % edges."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise RunError(f"the ring output has {np.count_nonzero(inside)} points from {start:.3g} to {stop:.3g} s")
    low, high = float(np.min(signal[inside])), float(np.max(signal[inside]))
    if high - low < 0.2:
        raise RunError(f"the ring output swings {high - low:.3f} V, so it is not running")
    times, values = time[inside], signal[inside]
    edges = []
    for rising in (True, False):
        first = measure.crossings(times, values, low + 0.1 * (high - low), rising)
        second = measure.crossings(times, values, low + 0.9 * (high - low), rising)
        if not rising:
            first, second = second, first
        spans = [second[index] - early for early, index in zip(first, np.searchsorted(second, first)) if index < second.size]
        if len(spans) < 3:
            raise RunError(f"the ring output has only {len(spans)} whole {'rising' if rising else 'falling'} edges")
        edges.append(float(np.median(spans)) / 0.8)
    return low, high, edges[0], edges[1]


def window_mean(time, signal, start, stop):
    """Mean of a sampled signal from start to stop, with the signal linear between its points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    # the run's last point can fall a rounding error short of its stop time
    if not time[0] <= start < stop <= time[-1] + 1e-6 * (stop - start):
        raise RunError(f"the window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    axis = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, axis) / (stop - start))


def fundamental(time, signal, hertz, start, stop):
    """Complex amplitude of the signal's component at the frequency, A exp(j phi) for A cos(wt + phi)."""
    cycles = (stop - start) * hertz
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RunError(f"the window holds {cycles:.4f} cycles, not a whole number")
    omega = 2 * np.pi * hertz
    return 2 * (window_mean(time, signal * np.cos(omega * time), start, stop)
                - 1j * window_mean(time, signal * np.sin(omega * time), start, stop))


def tank_phase_deg(time, far, drive, hertz, start, stop):
    """Phase of the line end's fundamental against the driver current's, positive below resonance."""
    far_tone = fundamental(time, far, hertz, start, stop)
    drive_tone = fundamental(time, drive, hertz, start, stop)
    if abs(far_tone) == 0 or abs(drive_tone) == 0:
        raise RunError("the line end or the driver current has no fundamental, so the tank phase is undefined")
    return float(np.degrees(np.angle(far_tone / drive_tone)))


def zero_phase_code(codes, phases):
    """Fractional code at which the tank phase crosses zero, from the measured codes next to the crossing."""
    codes, phases = np.asarray(codes, float), np.asarray(phases, float)
    if codes.size != phases.size or codes.size < 2 or not np.all(np.isfinite(phases)):
        raise RunError(f"{codes.size} codes and {phases.size} tank phases give no zero")
    order = np.argsort(codes)
    codes, phases = codes[order], phases[order]
    if np.any(np.diff(codes) == 0):
        raise RunError(f"the code {codes[np.argmax(np.diff(codes) == 0)]:.0f} was measured twice")
    crossings = np.nonzero((phases[:-1] > 0) & (phases[1:] <= 0))[0]
    if crossings.size != 1 or np.any((phases[:-1] <= 0) & (phases[1:] > 0)):
        raise RunError("the tank phase does not fall through zero exactly once over the codes "
                       + ", ".join(f"{code:.0f}: {phase:.2f} deg" for code, phase in zip(codes, phases)))
    index = crossings[0]
    share = phases[index] / (phases[index] - phases[index + 1])
    return float(codes[index] + share * (codes[index + 1] - codes[index])), (int(codes[index]), int(codes[index + 1]))


def zero_codes(phase, code=1 << (TRIM_BITS - 1)):
    """Two codes to measure after the given one, next to the zero that its phase and the expected slope give, the
    nearer first so that the tank moves by small steps."""
    guess = code + phase / -ZERO_SLOPE_DEG
    low = min(max(int(np.floor(guess)), 0), 2 ** TRIM_BITS - 2)
    chosen = {low, low + 1}
    if code in chosen:
        # keep the given code between two neighbours
        chosen = {code - 1, code + 1} & set(range(2 ** TRIM_BITS)) or chosen - {code}
    return sorted(chosen - {code}, key=lambda other: (abs(other - code), other))


def line_blocks(env):
    """The line and the clock path's own loads as the top level connects them, the driver's output through a probe."""
    text = Path(env["top"]).read_text().replace("\n+", " ")
    found, nets = {}, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in LINE_BLOCKS:
            words = ["0" if net == "vss" else net for net in words]
            if words[-1] == "line_driver":
                ports = subckt_ports(Path(env["netlist"]).read_text(), "line_driver")
                if "line" not in ports or words[1 + ports.index("line")] != "line":
                    raise RunError("the line driver's line port is not on the line net")
                words[1 + ports.index("line")] = "drive"
            found[words[-1]] = " ".join(words)
            nets |= set(words[1:-1]) - SUPPLIES
    if set(LINE_BLOCKS) - set(found):
        raise RunError(f"the top level has no instance of {sorted(set(LINE_BLOCKS) - set(found))}")
    instances = {block: line.split()[0].lower() for block, line in found.items()}
    return list(found.values()) + ["vprobe drive line 0"] + wires(env, *sorted(nets)), instances


def receivers(env, instances):
    """Gate and first-stage output of every self-biased receiver, the array's and the detector's."""
    netlist = Path(env["netlist"]).read_text()
    pairs = []
    for block in ("tap_array", "detector"):
        body = re.search(rf"(?ims)^\.subckt\s+{block}\s.*?^\.ends", netlist)
        if not body:
            raise RunError(f"the netlist has no subcircuit {block}")
        nodes = set(re.findall(r"\S+", body[0].lower()))
        gates = sorted(node[:-5] for node in nodes if re.fullmatch(r"rx\w*_gate", node))
        pairs += [(f"{instances[block]}.{name}_gate", f"{instances[block]}.{name}_amp") for name in gates
                  if f"{name}_amp" in nodes]
    if len(pairs) < TAPS + 2:
        raise RunError(f"the array and the detector hold {len(pairs)} receivers with a gate and an amp node, "
                       f"not the {TAPS} taps, the far receiver and the replica receiver")
    return pairs


def slow_nodes(env, instances):
    """Every slow node of the line, its kind and the node of the run that stands for it."""
    nodes = {"coil_ret": "return", "replica": "replica"}
    return nodes | {gate: "gate" for gate, _ in receivers(env, instances)}


def point_lines(points, prefix=""):
    items = [f"v({prefix}{node})={value:.6f}" for node, value in points.items()]
    return [".ic " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def line_deck(env, swing, trim, points, schedule, name, seed=None):
    """The line alone, from a clock with the ring's own levels and edges behind the ring's source resistance.

    The slow nodes start from the given points. The return of the replica's load has no DC path but the load, so the
    operating point starts it at the replica's level. Given an .ic of its own, it stopped the taps bench's runs at
    slow and fast with a time step too small. Each entry of the schedule is a code and the time at which it ends.
    """
    vdd = env["vdd"]
    clock = 1 / env["line_hz"]
    low, high, rise, fall = swing
    width = clock / 2 - (rise + fall) / 2
    lines, instances = line_blocks(env)
    pairs = receivers(env, instances)
    text = heading(env, "line with its driver, array, coil and detector", (env["cells"],))
    text += [f"vline vdd_line 0 {vdd}", f"varray vdd_array 0 {vdd}",
             f"vringp ringp 0 pulse({low:.4f} {high:.4f} 0 {rise:.4e} {fall:.4e} {width:.4e} {clock:.6e})",
             f"vringn ringn 0 pulse({low:.4f} {high:.4f} {clock / 2:.6e} {rise:.4e} {fall:.4e} {width:.4e} {clock:.6e})",
             f"rringp ringp outp {RING_OHMS:g}", f"rringn ringn outn {RING_OHMS:g}"]
    text += [level(net, vdd * value) for net, value in codes(0, trim).items() if not net.startswith("band")]
    text += lines + next_stages(vdd) + point_lines(points)
    if seed is not None:
        text += operating_seed(seed, point_lines(points))
    vectors = ["i(vprobe)", "v(line_end)", "v(coil_ret)", "v(replica)", f"v({instances['line_driver']}.replica_return)",
               "v(clk)"]
    vectors += [f"v({node})" for pair in pairs for node in pair]
    step = clock / STEPS_FREQUENCY
    # every node is kept, so that the next run can start from this one's operating point
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    control += [f"stop when time = {end:.9e}" for _, end in schedule[:-1]]
    control.append(f"tran {step:.4e} {schedule[-1][1]:.9e} 0 {step:.4e}")
    for code, _ in schedule[1:]:
        control += [f"alter vtrim{bit} dc = {vdd * (code >> bit & 1):.4g}" for bit in range(TRIM_BITS)] + ["resume"]
    control += [f"wrdata {name}.txt {' '.join(vectors)}", "set filetype=binary", f"write {name}.raw", "rusage all",
                ".endc"]
    return "\n".join(text + control + [".end", ""]), pairs


def line_residuals(time, columns, pairs, stop, hertz):
    """Mean of what charges each slow node over the cycles before stop: the driver's current for the coil return, the
    replica's load for its return and each receiver's feedback resistor for its gate."""
    start = stop - MEAN_CYCLES / hertz

    def mean(column):
        return window_mean(time, column, start, stop)

    residuals = {"coil_ret": mean(columns[:, 0]), "replica": mean(columns[:, 3] - columns[:, 4])}
    for index, (gate, _) in enumerate(pairs):
        residuals[gate] = mean(columns[:, 7 + 2 * index] - columns[:, 6 + 2 * index])
    return residuals


def next_points(kinds, history):
    """Starting points of the next run, and whether every one lies within tolerance of the last run's.

    Each entry of the history is a run's starting points and the residuals that they gave, all measured at the same
    time into the run. The nodes move as the line rings up, so the search is made on the starting points. Each node
    follows the secant of its last two runs once it has moved by a quarter of its tolerance, a gate's secant held
    within the expected range.
    """
    started, residuals = history[-1]
    moved, settled = {}, True
    return_moved = len(history) > 1 and abs(started["coil_ret"] - history[-2][0]["coil_ret"])
    for node, value in started.items():
        kind = kinds[node]
        slope = FIRST_SLOPES[kind]
        # the line's level moves every tap's residual, so a gate keeps the expected slope after a large return step
        coupled = kind == "gate" and return_moved > LONG_RUN_FACTOR * POINT_TOLERANCE["return"]
        if len(history) > 1 and not coupled:
            before, residuals_before = history[-2]
            # a smaller move leaves the secant to the solver's own error
            if abs(value - before[node]) >= POINT_TOLERANCE[kind] / 4:
                slope = (residuals[node] - residuals_before[node]) / (value - before[node])
                if kind == "gate":
                    slope = min(max(slope, GATE_SLOPES[0]), GATE_SLOPES[1])
        if not np.isfinite(slope) or slope >= 0:
            raise RunError(f"{node}: its residual does not fall as its level rises ({slope:.3g} a volt)")
        moved[node] = value - residuals[node] / slope
        settled &= abs(moved[node] - value) <= POINT_TOLERANCE[kind]
    return moved, settled


def zero_schedule(codes_to_run, hertz):
    """Code schedule of a run that goes on to the zero-phase codes: the middle code while the line rings up, then
    each code in turn."""
    first = ZERO_RING_CYCLES / hertz
    return [(1 << (TRIM_BITS - 1), first)] + [(code, first + (index + 1) * ZERO_CODE_CYCLES / hertz)
                                               for index, code in enumerate(codes_to_run)]


def segment_phases(time, columns, schedule, hertz):
    return {code: tank_phase_deg(time, columns[:, 1], columns[:, 0], hertz, end - MEAN_CYCLES / hertz, end)
            for code, end in schedule}


def running_points(env, folder, swing, trim):
    """Starting levels of the coil return, the replica and every receiver's gate from which the line runs steadily
    once it has rung up, and the tank phase at the zero-phase codes that the last run went on to.

    Every run starts from a set of points and measures what charges each slow node over cycles 6 to 8. The first
    starts the coil return and the replica at mid rail and the gates from the operating point. A run whose
    corrections are all small goes on past cycle 8 to the codes next to the zero, and ends the search if its own
    corrections are within tolerance. The current of the coil return's divider, about 2 uA, is left out, which moves
    the return's point by about 3 mV.
    """
    hertz = env["line_hz"]
    stop = POINT_CYCLES / hertz
    _, instances = line_blocks(env)
    kinds = slow_nodes(env, instances)
    points = {"coil_ret": env["vdd"] / 2, "replica": env["vdd"] / 2}
    history, minutes, phase, long_run, seed = [], 0.0, None, False, None
    for index in range(LINE_RUNS):
        name = f"line{index}"
        schedule = zero_schedule(zero_codes(phase, trim), hertz) if long_run else [(trim, stop)]
        text, pairs = line_deck(env, swing, trim, points, schedule, name, seed)
        _, spent = ngspice(folder, name, text)
        minutes += spent
        if seed is not None:
            seed.unlink()
        seed = Path(folder) / f"{name}.raw"
        time, columns = waveform(folder, f"{name}.txt")
        if not index:
            points |= {gate: float(columns[0, 6 + 2 * number]) for number, (gate, _) in enumerate(pairs)}
        if set(points) != set(kinds):
            raise RunError(f"the line run holds the slow nodes {sorted(points)}, not {sorted(kinds)}")
        history.append((dict(points), line_residuals(time, columns, pairs, stop, hertz)))
        phase = tank_phase_deg(time, columns[:, 1], columns[:, 0], hertz, stop - MEAN_CYCLES / hertz, stop)
        moved, settled = next_points(kinds, history)
        with open(Path(folder) / "line_points.txt", "a") as record:
            worst = max((node for node in points if kinds[node] == "gate"), key=lambda node: abs(moved[node] - points[node]))
            record.write(f"{name} " + " ".join(f"{node} {points[node]:.5f} {moved[node]:.5f}"
                                                for node in ("coil_ret", "replica", worst)) + "\n")
        if settled and long_run:
            return points, history[-1][1], segment_phases(time, columns, schedule, hertz), index + 1, minutes, seed
        long_run = all(abs(moved[node] - points[node]) <= LONG_RUN_FACTOR * POINT_TOLERANCE[kinds[node]] for node in points)
        points = moved
    raise RunError(f"the line's slow nodes had not settled after {LINE_RUNS} short runs")


def zero_guess(codes, phases):
    """Code of zero phase extrapolated from the two measured codes nearest it, when all the phases share a sign."""
    codes, phases = np.asarray(codes, float), np.asarray(phases, float)
    if codes.size < 2 or not np.all(np.isfinite(phases)) or not (np.all(phases > 0) or np.all(phases < 0)):
        raise RunError(f"{codes.size} codes and tank phases give no zero to extrapolate to")
    near = np.argsort(np.abs(phases))[:2]
    slope = (phases[near[1]] - phases[near[0]]) / (codes[near[1]] - codes[near[0]])
    if not slope < 0:
        raise RunError("the tank phase does not fall as the code rises over "
                       + ", ".join(f"{code:.0f}: {phase:.2f} deg" for code, phase in zip(codes, phases)))
    guess = float(codes[near[0]] - phases[near[0]] / slope)
    if not 0 <= guess <= 2 ** TRIM_BITS - 1:
        raise RunError(f"the tank phase reaches zero at code {guess:.1f}, outside the bank")
    return guess


def zero_phase_search(env, folder, swing, points, phases, seed=None):
    """Code of zero tank phase, interpolated between the measured codes on either side of the zero.

    A bracket wider than a few codes, or phases that all share a sign with the zero more than half a code beyond a
    measured pair of neighbours, are measured again at the two codes next to the zero that they give, from the same
    points.
    """
    hertz = env["line_hz"]
    measured, minutes = dict(phases), 0.0
    for index in range(ZERO_RUNS):
        values = list(measured.values())
        if all(value > 0 for value in values) or all(value < 0 for value in values):
            guess, pair = zero_guess(list(measured), values), None
            # a zero within half a code of a neighbouring pair needs no bracket
            near = sorted(measured, key=lambda code: abs(measured[code]))[:2]
            if abs(near[0] - near[1]) == 1 and abs(guess - near[0]) <= 0.5:
                return guess, measured, minutes
        else:
            guess, pair = zero_phase_code(list(measured), values)
            if pair[1] - pair[0] <= ZERO_GAP:
                return guess, measured, minutes
        if index == ZERO_RUNS - 1:
            break
        low = min(max(int(np.floor(guess)), 0), 2 ** TRIM_BITS - 2)
        name = f"zero{index}"
        schedule = [(low, ZERO_RING_CYCLES / hertz), (low + 1, (ZERO_RING_CYCLES + ZERO_CODE_CYCLES) / hertz)]
        text, _ = line_deck(env, swing, low, points, schedule, name, seed)
        _, spent = ngspice(folder, name, text)
        minutes += spent
        (Path(folder) / f"{name}.raw").unlink()
        time, columns = waveform(folder, f"{name}.txt")
        measured |= segment_phases(time, columns, schedule, hertz)
    where = f"between codes {pair[0]} and {pair[1]}" if pair else f"near code {guess:.1f} and was not bracketed"
    raise RunError(f"the zero-phase code lies {where}, not within {ZERO_GAP} codes")


def line_run(env, folder, figures):
    """The line's running points at the middle code and its own zero-phase code, from a clock with the ring's
    levels and edges measured in the frequency run."""
    names, values = measure.read_raw(Path(folder) / "frequency.raw")
    outp, _ = ring_outputs(env)
    if f"v({outp})" not in names:
        raise RunError(f"the frequency run saved no v({outp})")
    swing = ring_swing(values[:, 0], values[:, names.index(f"v({outp})")], FREQUENCY_SPAN - FREQUENCY_WINDOW,
                       FREQUENCY_SPAN)
    env = env | {"line_hz": target_hz(figures)}
    trim = 1 << (TRIM_BITS - 1)
    points, residuals, phases, runs, point_minutes, seed = running_points(env, folder, swing, trim)

    # the coil return follows the clock's duty, so the line's clock must keep the whole IP's
    time, columns = waveform(folder, "frequency.txt")
    inside = time >= FREQUENCY_SPAN - FREQUENCY_WINDOW
    ip_duty = measure.duty_pct(time[inside], columns[inside, 0], env["vdd"] / 2)
    time, columns = waveform(folder, f"line{runs - 1}.txt")
    inside = (time >= (POINT_CYCLES / 2) / env["line_hz"]) & (time <= POINT_CYCLES / env["line_hz"])
    line_duty = measure.duty_pct(time[inside], columns[inside, 5], env["vdd"] / 2)
    if abs(line_duty - ip_duty) > DUTY_TOLERANCE:
        raise RunError(f"the line run's clock has a duty of {line_duty:.2f} %, the whole IP's {ip_duty:.2f} %")

    zero, phases, zero_minutes = zero_phase_search(env, folder, swing, points, phases, seed)
    seed.unlink()
    return {"points": points, "residuals": residuals, "runs": runs, "zero_phase_code": zero, "phases": phases,
            "swing": swing, "clock_duty_pct": line_duty, "ip_clock_duty_pct": ip_duty,
            "minutes": point_minutes + zero_minutes}


def trim_decisions():
    """Decision times of the search after its restart, which brings the line up again for one step first."""
    return [TRIM_STEP * (index + 2) for index in range(TRIM_BITS)]


def trim_deck(env, figures, band, ic_lines, end):
    vdd = env["vdd"]
    step = 1 / target_hz(figures) / STEPS_FREQUENCY
    clock = 1 / target_hz(figures)
    decisions = trim_decisions()
    control = [".control", "set num_threads=1", "set wr_singlescale"]
    control += [f"stop when time = {when:.9e}" for when in decisions]
    control.append(f"tran {step:.4e} {end:.9e} 0 {step:.4e}")
    for index, bit in enumerate(reversed(range(TRIM_BITS))):
        votes = []
        for sample in range(TRIM_SAMPLES):
            control.append(f"meas tran sample{bit}_{sample} find v(det_early) at={decisions[index] - (sample + 0.5) * clock:.9e}")
            votes.append(f"(sample{bit}_{sample} gt {vdd / 2:.4f})")
        control += [f"let votes{bit} = {' + '.join(votes)}",
                    f"let early{bit} = votes{bit} gt {TRIM_SAMPLES / 2}",
                    f"echo trim_step bit {bit} votes $&votes{bit} early $&early{bit}",
                    f"if early{bit} = 0", f"  alter vtrim{bit} dc = 0", "end"]
        if bit:
            control.append(f"alter vtrim{bit - 1} dc = {vdd:.4g}")
        control.append("resume")
    control += ["wrdata trim.txt v(xdut.clk) v(fb_clk) v(det_early)", "set filetype=binary", "write trim.raw", "rusage all",
                ".endc"]
    text = ip_deck(env, "trim search under cp_hold", codes(band, 1 << (TRIM_BITS - 1)), held_controls(vdd) + ic_lines,
                   control)
    return text, decisions


def trim_search(env, folder, figures):
    """Binary search of the trim code from the MSB with vctrl held at the ring's 800 MHz point.

    A run of the whole IP at 50 steps a cycle from a warm start measures the clock at the figures' 800 MHz point, and
    the search restarts from its last point with vctrl moved to 800 MHz by the figures' gain. The restart brings the
    line up again, so the search first waits one step at the middle code. The line's slow nodes start from the points
    that the line's own short runs found, since the coil return alone takes 80 to 300 ns to settle. Each step then
    waits 20 ns for the tank and takes the majority of eight detector samples, one a clock cycle. The search ends just
    before a divider edge, so that the lock run can restart there.
    """
    env = prepare(env, folder)
    vdd = env["vdd"]
    folder = Path(folder)
    band = chosen_band(figures)
    target = target_hz(figures)
    cycle = need(figures, "reference", "divide") / target

    guess, vreg, warm, slopes, warm_minutes = warm_start(env, folder, figures, band)
    measured, feedback, frequency_minutes = frequency_run(env, folder, figures, band, warm, vreg)
    gain = ring_gain(figures, band, vreg_at(figures, band, target))
    vctrl = guess + (target - measured) / gain
    if not feedback.size:
        raise RunError("the frequency run gave no divider edge")
    ic_lines, restarted = restart(env, folder / "frequency.raw", vctrl - guess, slopes=slopes)
    line = line_run(env, folder, figures)
    (folder / "frequency.raw").unlink()
    ic_lines += point_lines(line["points"], "xdut.")

    next_edge = feedback[-1] - restarted
    while next_edge - LOCK_START < trim_decisions()[-1] + 2e-9:
        next_edge += cycle
    end = next_edge - LOCK_START
    text, decisions = trim_deck(env, figures, band, ic_lines, end)
    log, trim_minutes = ngspice(folder, "trim", text)

    steps = {int(bit): (int(float(votes)), int(float(early)))
             for bit, votes, early in re.findall(r"(?m)^trim_step bit (\d) votes (\S+) early (\S+)", log)}
    if sorted(steps) != list(range(TRIM_BITS)):
        raise RunError(f"the trim search made the decisions {sorted(steps)}, not one for each bit")
    time, columns = waveform(folder, "trim.txt")
    for index, bit in enumerate(reversed(range(TRIM_BITS))):
        samples = np.interp(decisions[index] - (np.arange(TRIM_SAMPLES) + 0.5) / target, time, columns[:, 2])
        votes = int(np.sum(samples > vdd / 2))
        if votes != steps[bit][0] or (votes > TRIM_SAMPLES / 2) != bool(steps[bit][1]):
            raise RunError(f"bit {bit}: the deck counted {steps[bit][0]} early samples, the waveform {votes}")
    code = sum(1 << bit for bit, (_, early) in steps.items() if early)
    held = clock_hz(time, columns[:, 0], vdd, decisions[0] - TRIM_STEP, end)
    if abs(held / target - 1) > FREQUENCY_TOLERANCE:
        raise RunError(f"the trim search ran at {held / 1e6:.3f} MHz, more than two codes' worth from {target / 1e6:.0f} MHz")
    (folder / "trim_state.txt").write_text(f"{code} {vctrl:.9e} {gain:.9e}\n")
    (folder / "line_points.ic").write_text("\n".join(point_lines(line["points"], "xdut.")) + "\n")
    write_slopes(folder / "vctrl_slopes.txt", slopes)
    return {"trim_code": code, "trim_margin_codes": trim_margin(code),
            "line_zero_phase_code": line["zero_phase_code"], **detector_offset(code, line["zero_phase_code"]),
            "vctrl_800_v": float(vctrl), "trim_clock_mhz": held / 1e6,
            "line_coil_return_v": line["points"]["coil_ret"], "line_replica_v": line["points"]["replica"],
            "line_clock_duty_pct": line["clock_duty_pct"], "line_runs": line["runs"], "line_minutes": line["minutes"],
            "minutes": warm_minutes + frequency_minutes + line["minutes"] + trim_minutes}


def trim_margin(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise RunError(f"trim code {code} lies outside the bank")
    return min(code, 2 ** TRIM_BITS - 1 - code)


def detector_offset(code, zero):
    """Distance of the searched code from the line run's zero-phase code, and the same with its sign, positive for a
    code above the zero."""
    if not (0 <= code < 2 ** TRIM_BITS and np.isfinite(zero) and 0 <= zero <= 2 ** TRIM_BITS - 1):
        raise RunError(f"trim code {code} or zero-phase code {zero} lies outside the bank")
    return {"detector_offset_codes": float(abs(code - zero)), "detector_offset_signed_codes": float(code - zero)}


def lock_deck(env, figures, band, trim, ic_lines, first, end, seed=()):
    vdd = env["vdd"]
    step = 1 / target_hz(figures) / STEPS_LOCK
    if first is None:
        # every node is kept, so that the lock run can start from the short run's operating point
        return ip_deck(env, "short run of the lock deck under cp_hold", codes(band, trim), held_controls(vdd) + ic_lines,
                       [".control", "set num_threads=1", "set wr_singlescale", f"tran {step:.4e} {end:.9e} 0 {step:.4e}",
                        "wrdata short.txt v(xdut.clk) v(fb_clk)", "set filetype=binary", "write short.raw",
                        "rusage all", ".endc"])
    taps = " ".join(f"v(tap{index})" for index in range(TAPS))
    # vctrl and vreg follow the taps, for setting the run beside the model
    vectors = (f"v(ref_clk) v(fb_clk) v(clk_out) v(xdut.clk) i(vsupply) i(vline) i(v.xdut.vpump) i(varray) i(vload) {taps}"
               " v(xdut.vctrl) v(xdut.vreg)")
    stimulus = reference(vdd, first, need(figures, "reference", "frequency_hz"))
    stimulus += [level("cp_preset", 0), release(vdd, "cp_hold", first + HOLD_AFTER_REFERENCE)]
    return ip_deck(env, "lock run", codes(band, trim), stimulus + ic_lines + list(seed),
                   [".control", "set num_threads=1", "set wr_singlescale", f"save {vectors}",
                    f"tran {step:.4e} {end:.9e} 0 {step:.4e}", f"wrdata lock.txt {vectors}", "rusage all", ".endc"])


def lock_run(env, folder, figures, trim):
    """Ten reference cycles of the whole IP at 100 steps a cycle, from its own 800 MHz point, 100 ps from lock.

    The short run and the lock run both restart from the trim search's last point, and the line's slow nodes from the
    running points that the trim search started from. The short run measures the clock at this step under cp_hold
    and finds the divider's first edge. The lock run moves vctrl to 800 MHz by the figures'
    gain and starts the reference 100 ps after that edge. The pfd has held dn since the last divider edge, so the
    first reference edge only clears it, and cp_hold is released 1 ns later with the pfd idle. The divider then leads
    by 100 ps at the next reference edge.
    """
    env = prepare(env, folder)
    vdd = env["vdd"]
    folder = Path(folder)
    band = chosen_band(figures)
    target = target_hz(figures)
    hertz = need(figures, "reference", "frequency_hz")
    raw, state, line = folder / "trim.raw", folder / "trim_state.txt", folder / "line_points.ic"
    slopes_file = folder / "vctrl_slopes.txt"
    if not all(path.is_file() for path in (raw, state, line, slopes_file)):
        raise RunError(f"the lock run restarts from the trim search's last point, and {folder} holds none")
    try:
        code, vctrl_trim, gain = state.read_text().split()
        code, vctrl_trim, gain = int(code), float(vctrl_trim), float(gain)
    except ValueError:
        raise RunError(f"{state} is not a trim code, vctrl and gain") from None
    if code != trim:
        raise RunError(f"the lock run was given trim code {trim}, but the trim search ended at {code}")

    line_ic = line.read_text().splitlines()
    if not line_ic or not all(text.startswith(".ic v(xdut.") for text in line_ic):
        raise RunError(f"{line} holds no .ic lines of the line's running points")
    ic_lines = restart(env, raw)[0] + line_ic
    _, short_minutes = ngspice(folder, "short", lock_deck(env, figures, band, trim, ic_lines, None, SHORT_SPAN))
    time, columns = waveform(folder, "short.txt")
    measured = clock_hz(time, columns[:, 0], vdd, SHORT_SPAN - SHORT_WINDOW, SHORT_SPAN)
    divider = edges_of(time, columns[:, 1], vdd)
    divider = divider[divider > 1e-9]
    if not divider.size:
        raise RunError("the short run gave no divider edge after its first nanosecond")
    vctrl = vctrl_trim + (target - measured) / gain

    first = divider[0] + LOCK_OFFSET
    end = first + LOCK_CYCLES / hertz + LOCK_TAIL
    ic_lines = restart(env, raw, vctrl - vctrl_trim, slopes=read_slopes(slopes_file))[0] + line_ic
    seed = operating_seed(folder / "short.raw", ic_lines)
    _, lock_minutes = ngspice(folder, "lock", lock_deck(env, figures, band, trim, ic_lines, first, end, seed))
    for path in (raw, state, line, slopes_file, folder / "short.raw"):
        path.unlink()
    return lock_figures(folder, figures, vdd, first, first + HOLD_AFTER_REFERENCE) | {
        "vctrl_lock_v": float(vctrl), "short_run_mhz": measured / 1e6, "minutes": short_minutes + lock_minutes}


def lock_figures(folder, figures, vdd, first, released):
    hertz = need(figures, "reference", "frequency_hz")
    divide = need(figures, "reference", "divide")
    period = 1 / hertz
    time, columns = waveform(folder, "lock.txt")
    reference_edges = edges_of(time, columns[:, 0], vdd)
    feedback_edges = edges_of(time, columns[:, 1], vdd)
    clock_edges = edges_of(time, columns[:, 3], vdd)
    reference_edges = reference_edges[reference_edges > first - period / 2]
    if reference_edges.size != LOCK_CYCLES + 1:
        raise RunError(f"the lock run holds {reference_edges.size} reference edges, not {LOCK_CYCLES + 1}")
    feedback_edges = feedback_edges[feedback_edges > first - period / 2]
    errors = measure.paired_errors_ps(reference_edges, feedback_edges)
    count_errors = measure.count_errors(reference_edges, feedback_edges, clock_edges, divide)

    # pump charge from the release of cp_hold to the last reference edge
    charge = measure.net_charge(time, columns[:, 6], released, reference_edges[-1])
    threshold = 0.1 * need(figures, "pump", "up_a") * abs(errors[0]) * 1e-12
    sign = measure.correction_sign(charge, errors[0] * 1e-12, threshold)

    # second half of the run, a whole number of reference cycles
    start = time[-1] - (LOCK_CYCLES // 2) * period
    inside = time >= start
    span = time[-1] - start
    supply = -np.trapezoid(columns[inside, 4], time[inside]) / span
    line = -np.trapezoid(columns[inside, 5], time[inside]) / span
    array = -np.trapezoid(columns[inside, 7], time[inside]) / span
    load = -np.trapezoid(columns[inside, 8], time[inside]) / span
    skew_rising, skew_falling = measure.edge_skews_ps(time, columns[:, 9:9 + TAPS], vdd / 2, start)
    output = edges_of(time, columns[:, 2], vdd)
    output = output[output > start]
    count = (LOCK_CYCLES // 2 - 1) * divide + 1
    if output.size < count:
        raise RunError(f"clk_out has {output.size} edges in the last {LOCK_CYCLES // 2} reference cycles, not {count}")
    return {"lock_run_phase_error_ps": float(np.max(np.abs(errors[-(LOCK_CYCLES // 2):]))),
            "count_errors": int(count_errors), "correction_sign": int(sign),
            "skew_ps": float(max(skew_rising, skew_falling)), "skew_rising_ps": float(skew_rising),
            "skew_falling_ps": float(skew_falling), "power_mw": float(1e3 * vdd * (supply + line + array)),
            "driver_power_mw": float(1e3 * vdd * line), "array_power_mw": float(1e3 * vdd * array),
            "vdd_pin_power_mw": float(1e3 * vdd * supply), "load_power_mw": float(1e3 * vdd * load),
            "spur_dbc": measure.spur_dbc(output[:count], hertz), "output_mhz": 1e-6 / measure.period(output),
            "lock_start_error_ps": float(errors[0]), "lock_pumped_start_error_ps": float(errors[1]),
            "pump_charge_fc": charge * 1e15, "errors_s": 1e-12 * np.asarray(errors, float)}


# line off

def line_off_deck(env):
    """The line's blocks at their operating point with line_en low, the clock held at a level and the trim at its
    reset code, beside two pumps held as from reset, one with its preset driver on, each on a supply of its own."""
    vdd = env["vdd"]
    lines, _ = line_blocks(env)
    title = ("line off: driver, tap array and detector at their operating point with line_en low, and the pump with "
             "its preset driver on and off, to which the whole IP's figure adds the lock run's vdd pin")
    text = heading(env, title, (env["cells"],))
    text += [f"vline vdd_line 0 {vdd}", f"varray vdd_array 0 {vdd}",
             f"vringp ringp 0 {HELD_RING_V}", "vringn ringn 0 0",
             f"rringp ringp outp {RING_OHMS:g}", f"rringn ringn outn {RING_OHMS:g}"]
    text += [level(net, vdd * value) for net, value in codes(0, RESET_CODE, line_en=0).items() if not net.startswith("band")]
    text += lines + next_stages(vdd) + preset_pumps(env)
    printed = [f"i({source})" for source in OFF_SUPPLIES + PRESET_SUPPLIES] + ["v(clk)", "v(preset_vctrl)"]
    printed += [f"v(tap{index})" for index in range(TAPS)]
    control = [".control", "set num_threads=1", "op", "echo line_off_begin", f"print {' '.join(printed)}",
               "echo line_off_end", "rusage all", ".endc"]
    return "\n".join(text + control + [".end", ""])


def preset_pumps(env):
    """Two pumps under cp_hold with the pfd idle, the first with cp_preset high driving vctrl, the second with it low
    on the same vctrl, so that their supplies differ by the preset driver's own current."""
    vdd = env["vdd"]
    ports = subckt_ports(Path(env["netlist"]).read_text(), "charge_pump")
    nets = {"upb": "preset_upb", "dn": "0", "vctrl": "preset_vctrl", "cp_hold": "preset_hold", "vss": "0"}
    if set(ports) != set(nets) | {"cp_preset", "vdd"}:
        raise RunError(f"the charge pump's ports {ports} are not the ones that the line-off run drives")
    lines = [f"vpreset_upb preset_upb 0 {vdd}", f"vpreset_hold preset_hold 0 {vdd}", f"vpreset_high preset_high 0 {vdd}"]
    for name, preset in (("on", "preset_high"), ("off", "0")):
        wired = nets | {"cp_preset": preset, "vdd": f"vdd_preset_{name}"}
        lines += [f"vpreset_{name} vdd_preset_{name} 0 {vdd}",
                  f"xpreset_{name} {' '.join(wired[port] for port in ports)} charge_pump"]
    return lines


def line_off_values(log):
    """Every value that the line-off run printed between its markers, by vector name."""
    found = re.findall(r"(?ms)^line_off_begin\s*\n(.*?)^line_off_end\s*$", log)
    if len(found) != 1:
        raise RunError(f"the line-off run printed {len(found)} operating points, not one")
    values = {}
    for line in found[0].splitlines():
        match = re.fullmatch(r"\s*([iv]\([\w.]+\))\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else np.nan
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise RunError(f"the line-off run printed a line that is not a value: {line.strip()!r}")
        if match[1] in values:
            raise RunError(f"the line-off run printed {match[1]} twice")
        values[match[1]] = value
    return values


def line_off_figures(values, vdd):
    """Power of the driver, of the array with the detector and of the pump's preset driver, and the highest tap, from
    the operating point."""
    needed = ["i(vline)", "i(varray)", "i(vpreset_on)", "i(vpreset_off)", "v(clk)", "v(preset_vctrl)"]
    needed += [f"v(tap{index})" for index in range(TAPS)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise RunError(f"the line-off run printed no {', '.join(missing)}")
    if HELD_CLOCK_SHARE * vdd < values["v(clk)"] < (1 - HELD_CLOCK_SHARE) * vdd:
        raise RunError(f"the clock rests at {values['v(clk)']:.3f} V, not at a logic level")
    if not HELD_CLOCK_SHARE * vdd < values["v(preset_vctrl)"] < (1 - HELD_CLOCK_SHARE) * vdd:
        raise RunError(f"the preset driver holds vctrl at {values['v(preset_vctrl)']:.3f} V, against a rail")
    # a source that delivers current reads negative
    preset = -1e3 * vdd * (values["i(vpreset_on)"] - values["i(vpreset_off)"])
    if not preset > 0:
        raise RunError(f"the pump draws {-preset:.4g} mW less with its preset driver on than off")
    levels = [values[f"v(tap{index})"] for index in range(TAPS)]
    highest = int(np.argmax(levels))
    return {"driver_power_line_off_mw": -1e3 * vdd * values["i(vline)"],
            "array_power_line_off_mw": -1e3 * vdd * values["i(varray)"],
            "preset_driver_power_mw": preset, "preset_vctrl_v": values["v(preset_vctrl)"],
            "tap_off_level_v": levels[highest], "tap_off_highest_tap": highest}


def line_off_power(lock, off):
    """Whole IP with the line off: every block on the vdd pin keeps running as in the lock run, the pump's preset
    driver is on, and the driver, array and detector draw what the operating point gives.

    The lock run's vdd pin also holds the output gate driving clk_out, which is off (gate_en low) from reset to the
    end of acquire, so the figure is slightly above that state's own.
    """
    try:
        return (lock["vdd_pin_power_mw"] + off["preset_driver_power_mw"] + off["driver_power_line_off_mw"]
                + off["array_power_line_off_mw"])
    except KeyError as missing:
        raise RunError(f"the line-off power needs {missing}") from None


def line_off_run(env, folder):
    env = prepare(env, folder)
    log, minutes = ngspice(folder, "line_off", line_off_deck(env))
    return line_off_figures(line_off_values(log), env["vdd"]) | {"minutes": minutes}


# stand-alone use under signoff, before the model bench exists

def environment():
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner", "temp")}
    except KeyError as missing:
        raise RunError(f"{missing} is not set; signoff runs this script") from None
    env["vdd"] = float(env["vdd"])
    return env


def preset_band(figures):
    """The band whose table frequency at the preset lies nearest 800 MHz, as the band search chooses."""
    # the offset is measured at the preset itself, so it already holds the regulator's gain error there
    preset = need(figures, "pump", "preset_v") + need(figures, "regulator", "offset_v")
    found = {}
    for band in range(BANDS):
        axis, table, _ = ring_table(figures, band)
        found[band] = float(np.interp(preset, axis, table))
    return min(found, key=lambda band: abs(found[band] - target_hz(figures)))


def main():
    parser = argparse.ArgumentParser(description="settling run, trim search and lock run at one corner")
    parser.add_argument("--figures", required=True, help="corner figures file, {corner} is replaced by the corner")
    arguments = parser.parse_args()
    env = environment()
    path = Path(arguments.figures.replace("{corner}", env["corner"]))
    try:
        figures = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    if figures.get("corner") != env["corner"]:
        raise RunError(f"{path} holds the figures of {figures.get('corner')}, not of {env['corner']}")
    figures["band"] = preset_band(figures)
    folder = Path(env["dir"])
    print(f"band = {figures['band']}")

    settle = settling_run(env, folder, figures)
    trim = trim_search(env, folder, figures)
    lock = lock_run(env, folder, figures, trim["trim_code"])
    off = line_off_run(env, folder)
    off["power_line_off_mw"] = line_off_power(lock, off)
    for prefix, results in (("settle", settle), ("trim", trim), ("lock", lock), ("line_off", off)):
        for name, value in results.items():
            if np.ndim(value) == 0:
                print(f"{prefix + '_' if name == 'minutes' else ''}{name} = {value:.6g}")
    print(f"minutes = {settle['minutes'] + trim['minutes'] + lock['minutes'] + off['minutes']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError) as error:
        print(f"loop runs failed: {error}", file=sys.stderr)
        sys.exit(1)
