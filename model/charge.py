"""What the settling run's loop has beside the model's measured blocks: the pump's charge in the first reference
cycles after cp_preset and cp_hold are released, and the regulator's input on vctrl."""

import dataclasses

import numpy as np

import pll
from blocks import REGULATOR, RELEASE_STEP, load_table, nodeset, supply
from spice import BenchError, deck, measure

EDGE = 200e-12
FEEDBACK_HIGH = 8e-9
MAX_STEP = 0.1e-9
TRTOL = 0.3
# the settling run's 1 ns start, once with each sign, held for the cycles measured
RECOVERY_ERROR = 1e-9
RECOVERY_CYCLES = 2
COPIES = {"up": 1, "down": -1}
# Above about 10 MHz the regulator's own loop lifts its input capacitance, and from a few MHz it gives the input a
# negative conductance of a third to a half of its susceptance. The capacitance is read below 10 MHz and the
# conductance is left out.
LOAD_SPAN = (1e6, 10e6)
LOAD_SHARE = 0.1
# wire on vctrl between pump, filter and regulator, as the top level carries it
VCTRL_WIRE = "cwvctrl input 0 15f"


def schedule(period, lead):
    """Reference edges after the first, the feedback edges before it, and the release.

    As in the settling run, the feedback runs alone for three edges before the first reference edge, which clears
    the pfd under hold, and cp_preset and cp_hold are released lead before the next reference edge.
    """
    first = 2.5 * period
    reference = first + period * np.arange(1, RECOVERY_CYCLES + 1)
    alone = first - 1e-9 - period * np.arange(2, -1, -1)
    return first, reference, alone, reference[0] - lead


def feedback_pwl(vdd, edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + FEEDBACK_HIGH, vdd),
                   (rise + 2 * EDGE + FEEDBACK_HIGH, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def recovery_deck(env, period, lead, vreg_points, current, guess):
    """Two copies of pfd, pump, filter and regulator with the ring's load, each held at the preset and released lead
    before two reference edges whose feedback edges come 1 ns late in one copy and 1 ns early in the other."""
    vdd = env["vdd"]
    first, reference, alone, released = schedule(period, lead)
    control_edge = f"pwl(0 {vdd} {released:.9e} {vdd} {released + EDGE:.9e} 0)"
    circuit = supply(env) + [f"vcp_preset cp_preset 0 {control_edge}", f"vcp_hold cp_hold 0 {control_edge}",
                             f"vreference reference_source 0 pulse(0 {vdd} {first - EDGE / 2:.9e} {EDGE:.3e} "
                             f"{EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})"]
    for copy, sign in COPIES.items():
        edges = np.concatenate([alone, reference + sign * RECOVERY_ERROR])
        circuit += [
            f"rreference_{copy} reference_source ref_{copy} 50", f"cwref_{copy} ref_{copy} 0 5f",
            f"vfeedback_{copy} feedback_source_{copy} 0 {feedback_pwl(vdd, edges)}",
            f"rfeedback_{copy} feedback_source_{copy} fb_{copy} 50", f"cwfb_{copy} fb_{copy} 0 15f",
            f"xpfd_{copy} ref_{copy} fb_{copy} up_{copy} upb_{copy} dn_{copy} dnb_{copy} vdd 0 pfd",
            f"xpump_{copy} upb_{copy} dn_{copy} pump_{copy} cp_preset cp_hold vdd 0 charge_pump",
            f"vprobe_{copy} pump_{copy} vctrl_{copy} 0", f"cwvctrl_{copy} vctrl_{copy} 0 15f",
            f"xfilter_{copy} vctrl_{copy} vdd 0 loop_filter",
            f"xregulator_{copy} vctrl_{copy} vreg_{copy} vdd 0 regulator",
            f"bload_{copy} vreg_{copy} 0 i = {load_table(vreg_points, current) % f'vreg_{copy}'}",
            f"cwvreg_{copy} vreg_{copy} 0 30f"]
    circuit += nodeset(guess, xregulator=tuple(f"xregulator_{copy}" for copy in COPIES),
                       xpreset=tuple(f"xpump_{copy}" for copy in COPIES))
    # the charge a cycle must be right to a few aC, as in the settling run
    circuit.append(f".option trtol={TRTOL}")
    vectors = " ".join(f"v(ref_{copy}) v(fb_{copy}) i(vprobe_{copy})" for copy in COPIES)
    end = reference[-1] + period / 2 + 1e-9
    control = [f"tran {MAX_STEP:.3e} {end:.9e} 0 {MAX_STEP:.3e}", f"wrdata recovery.txt {vectors}"]
    return deck(env, "pump charge in the first cycles after the release", circuit, control), released


def release_charges(windows, released, release_current):
    """Charge of the measured release current (steps of RELEASE_STEP from the release) inside each window."""
    edges = released + RELEASE_STEP * np.arange(len(release_current) + 1)
    charges = []
    for low, high in windows:
        overlap = np.clip(np.minimum(edges[1:], high) - np.maximum(edges[:-1], low), 0, None)
        charges.append(float(np.sum(overlap * release_current)))
    return np.array(charges)


def recovery_shares(time, columns, vdd, period, released, release_current, cycle_charge):
    """Each copy's charge in a reference period around each edge after the release, less the release's own, as a
    share of cycle_charge at the edge's measured error, by (cycle, sign)."""
    shares = {}
    for index, (copy, sign) in enumerate(COPIES.items()):
        reference = measure.crossings(time, columns[:, 3 * index], vdd / 2)
        feedback = measure.crossings(time, columns[:, 3 * index + 1], vdd / 2)
        reference = reference[reference > released]
        if reference.size != RECOVERY_CYCLES or feedback.size < 1:
            raise BenchError(f"the {copy} copy of the recovery run has {reference.size} reference edges after the "
                             f"release, not {RECOVERY_CYCLES}, or no feedback edge")
        windows = [(edge - period / 2, edge + period / 2) for edge in reference]
        charges = [measure.net_charge(time, columns[:, 3 * index + 2], low, high) for low, high in windows]
        charges = np.array(charges) - release_charges(windows, released, release_current)
        for cycle, edge in enumerate(reference):
            error = feedback[np.argmin(np.abs(feedback - edge))] - edge
            if abs(error - sign * RECOVERY_ERROR) > 50e-12:
                raise BenchError(f"the {copy} copy's error at edge {cycle} is {error * 1e12:.0f} ps, "
                                 f"not {sign * RECOVERY_ERROR * 1e12:.0f} ps")
            shares[(cycle, sign)] = float(charges[cycle] / cycle_charge(error))
    return shares


def measured_recovery(run, model, lead, vreg_points, current, guess, release_current):
    """The pump's Recovery at the corner after a release lead before the first reference edge."""
    period = 1 / model.reference_hz
    text, released = recovery_deck(run.env, period, lead, vreg_points, current, guess)
    run("recovery", text)
    time, columns = run.table("recovery.txt")
    shares = recovery_shares(time, columns, run.env["vdd"], period, released, release_current, model.cycle_charge)
    try:
        return pll.Recovery(lead, shares)
    except pll.LoopError as error:
        raise BenchError(f"recovery run: {error}") from None


def load_deck(env, vctrl, vreg_points, current, guess):
    """The regulator's input at vctrl with the ring's load on vreg and the wire on vctrl, driven by an ac source."""
    circuit = supply(env) + nodeset(guess, xregulator=REGULATOR) + [
        f"vinput input 0 dc {vctrl:.5f} ac 1", VCTRL_WIRE, "xregulator input vreg vdd 0 regulator",
        f"bload vreg 0 i = {load_table(vreg_points, current) % 'vreg'}", "cwvreg vreg 0 30f"]
    control = [f"ac dec 10 {LOAD_SPAN[0]:.3e} {LOAD_SPAN[1]:.3e}", "let load_real = real(-i(vinput))",
               "let load_imag = imag(-i(vinput))", "wrdata load.txt load_real load_imag"]
    return deck(env, "regulator input on vctrl", circuit, control)


def load_capacitance(frequency, admittance, beside):
    """Capacitance of an admittance that the model takes as a capacitor beside the loop filter: the mean of Im(Y)/w
    over the span. What that leaves out, the capacitance's spread about its mean and the conductance, must stay under
    a tenth of the admittance on vctrl (the filter's, given at the same frequencies, and the mean capacitance's) at
    every frequency.

    At ss, -40 C and 1.71 V the regulator's input rises from 0.248 to 0.311 pF over the span and carries a negative
    conductance of 0.6 of its susceptance at 10 MHz, about 7 % of the filter's admittance there, which moves the
    loop's bandwidth and margin by well under 1 %."""
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    beside = np.asarray(beside, complex)
    if frequency.size < 4 or frequency.shape != admittance.shape or beside.shape != frequency.shape \
            or not np.all(np.isfinite(admittance)) or not np.all(np.isfinite(beside)):
        raise BenchError("the vctrl load needs four or more finite points, and the filter's admittance at each")
    omega = 2 * np.pi * frequency
    capacitance = admittance.imag / omega
    mean = float(np.mean(capacitance))
    left_out = np.abs(admittance - 1j * omega * mean) / np.abs(beside + 1j * omega * mean)
    if mean <= 0 or np.max(left_out) > LOAD_SHARE:
        raise BenchError(f"the vctrl load is not a capacitor beside the filter from {frequency[0] / 1e6:g} to "
                         f"{frequency[-1] / 1e6:g} MHz ({capacitance.min() * 1e12:.3f} to "
                         f"{capacitance.max() * 1e12:.3f} pF, up to {100 * np.max(left_out):.1f} % of the admittance "
                         "on vctrl left out)")
    return mean


def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    s = 2j * np.pi * np.asarray(frequency, float)
    return s * c2_f + 1 / (r_ohm + 1 / (s * c1_f))


def settling_model(run, model, sections, lead, guess):
    """The model with the pump's recovery after the release measured at the corner, and its figures."""
    band = sections["model"]["band"]
    vreg_points = np.asarray(sections["ring"]["vreg_v"], float)
    current = np.asarray(sections["ring"][f"band{band}_current_a"], float)
    recovery = measured_recovery(run, model, lead, vreg_points, current, guess,
                                 np.asarray(sections["model"]["release_current_a"], float))
    printed = {f"recovery_{cycle}_{'up' if sign > 0 else 'down'}": share for (cycle, sign), share in recovery.shares.items()}
    return dataclasses.replace(model, recovery=recovery), printed
