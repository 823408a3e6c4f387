import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import supply  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
EDGE = 40e-12
RIPPLE = 1e6
START = 0.2e-6
# the clock's edges must span a whole ripple cycle, so a run holds a few periods more
SPAN = START + 1e-6 + 3 * PERIOD


def edges_of(span, modulation=0.0, drift=0.0, period=PERIOD, alternation=0.0, harmonics=()):
    """Rising edges of a clock whose period at time t is period + modulation sin(2 pi 1 MHz t) + drift t / span, with
    each (order, amplitude) of harmonics adding amplitude cos(2 pi order 1 MHz t), lengthened and shortened by
    alternation on alternate cycles."""
    edges = [0.3 * period]
    while edges[-1] < span:
        now = edges[-1]
        sign = 1 if len(edges) % 2 else -1
        overtones = sum(amplitude * math.cos(2 * math.pi * order * RIPPLE * now) for order, amplitude in harmonics)
        edges.append(now + period + modulation * math.sin(2 * math.pi * RIPPLE * now) + drift * now / span
                     + overtones + sign * alternation)
    return np.array(edges[:-1])


def waveform(edges, span, steps=200, period=PERIOD, falls=None):
    """A 0 to VDD clock with linear edges, high for half a period after each rising edge unless its falling edges are
    given, sampled evenly."""
    time = np.arange(int(round(span / (period / steps))) + 1) * (period / steps)
    falls = np.asarray(edges) + period / 2 if falls is None else falls
    x, y = [0.0], [0.0]
    for rise, fall in zip(edges, falls):
        x += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        y += [0.0, VDD, VDD, 0.0]
    return time, np.interp(time, x + [span + period], y + [0.0])


def jitter(span=SPAN, **clock):
    edges = edges_of(span, **clock)
    time, signal = waveform(edges, span, period=clock.get("period", PERIOD))
    return supply.period_jitter(time, signal, VDD / 2, START)


def write_run(path, span=SPAN, modulation=1e-12, drift=0.0, period=PERIOD, ripple=(200e-6, 10e-6, 0.05),
              harmonics=()):
    edges = edges_of(span, modulation, drift, period, harmonics=harmonics)
    time, clock = waveform(edges, span, steps=100, period=period)
    tone = np.sin(2 * math.pi * RIPPLE * time)
    hum = 5e-3 * np.sin(2 * math.pi * 800e6 * time)
    columns = [clock, 1.06 + ripple[0] * tone + hum, 1.06 + ripple[1] * tone, VDD + ripple[2] * tone]
    rows = "".join(f"{t:.12e} " + " ".join(f"{value:.9e}" for value in values) + "\n"
                   for t, *values in zip(time, *columns))
    path.write_text(rows)
    return path


# period jitter

def test_known_modulation_gives_its_peak_to_peak():
    found = jitter(modulation=1.5e-12)
    assert found["period_jitter_pp_ps"] == pytest.approx(3.0, rel=0.01)
    assert found["ripple_tone_pp_ps"] == pytest.approx(3.0, rel=0.01)
    assert found["period_residual_pp_ps"] < 0.05
    assert abs(found["halves_difference_ps"]) < 0.01
    assert found["mean_frequency_mhz"] == pytest.approx(800, rel=1e-4)
    assert found["clock_periods"] == pytest.approx(803, abs=2)


def test_half_the_modulation_gives_half_the_figure():
    assert jitter(modulation=0.75e-12)["period_jitter_pp_ps"] == pytest.approx(1.5, rel=0.01)


def test_inverted_modulation_gives_the_same_figure():
    assert jitter(modulation=-1.5e-12)["period_jitter_pp_ps"] == pytest.approx(3.0, rel=0.01)


def test_a_steady_clock_has_no_jitter():
    found = jitter()
    assert found["period_jitter_pp_ps"] < 1e-3
    assert found["ripple_tone_pp_ps"] < 1e-3


@pytest.mark.parametrize("shift", [0.6e-12, -0.6e-12])
def test_one_displaced_edge_counts_either_way(shift):
    # a late edge gives a long period then a short one, an early edge the reverse, and the falling edges stay put
    edges = edges_of(SPAN)
    falls = edges + PERIOD / 2
    edges[400] += shift
    found = supply.period_jitter(*waveform(edges, SPAN, falls=falls), VDD / 2, START)
    assert found["period_jitter_pp_ps"] == pytest.approx(1.2, rel=0.02)


def test_drift_counts_in_either_direction():
    # the period moves by a third of a picosecond over the window
    change = 0.4 * (SPAN - START) / SPAN
    rising = jitter(drift=0.4e-12)
    falling = jitter(drift=-0.4e-12)
    assert rising["period_jitter_pp_ps"] == pytest.approx(change, rel=0.02)
    assert falling["period_jitter_pp_ps"] == pytest.approx(change, rel=0.02)
    assert rising["halves_difference_ps"] == pytest.approx(change / 2, rel=0.02)
    assert falling["halves_difference_ps"] == pytest.approx(-change / 2, rel=0.02)


def test_harmonics_of_the_ripple_do_not_read_as_drift():
    # in dropout at ss, -40 C and 1.71 V the period carried 13.8 ps of tone and 4.4 ps of second harmonic
    found = jitter(modulation=13.8e-12, harmonics=((2, 4.4e-12), (3, 0.23e-12)))
    assert abs(found["halves_difference_ps"]) < 0.01


@pytest.mark.parametrize("drift", [0.4e-12, -0.4e-12])
def test_drift_under_harmonics_gives_its_halves(drift):
    change = 1e12 * drift * (SPAN - START) / SPAN
    found = jitter(modulation=1.5e-12, drift=drift, harmonics=((2, 0.5e-12), (3, 0.3e-12)))
    assert found["halves_difference_ps"] == pytest.approx(change / 2, abs=0.01)


def test_alternate_periods_count_in_either_order():
    found = jitter(alternation=0.4e-12)
    span = SPAN + PERIOD
    later = supply.period_jitter(*waveform(edges_of(span, alternation=0.4e-12), span), VDD / 2, START + PERIOD)
    assert found["even_odd_difference_ps"] == pytest.approx(0.8, rel=0.01)
    assert later["even_odd_difference_ps"] == pytest.approx(0.8, rel=0.01)
    assert found["period_jitter_pp_ps"] == pytest.approx(0.8, rel=0.01)
    assert found["period_residual_pp_ps"] == pytest.approx(0.8, rel=0.02)
    assert found["ripple_tone_pp_ps"] < 0.01


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="fewer than"):
        jitter(period=20e-9, span=START + 1.05e-6)


def test_a_missing_edge_fails():
    edges = edges_of(SPAN)
    time, signal = waveform(np.delete(edges, 500), SPAN)
    with pytest.raises(MeasureError, match="edge is missing"):
        supply.period_jitter(time, signal, VDD / 2, START)


def test_a_glitch_fails():
    edges = edges_of(SPAN)
    time, signal = waveform(np.insert(edges, 500, edges[499] + 0.4 * PERIOD), SPAN)
    with pytest.raises(MeasureError, match="glitch"):
        supply.period_jitter(time, signal, VDD / 2, START)


def test_a_stopped_clock_fails():
    edges = edges_of(SPAN)
    time, signal = waveform(edges[edges < START + 0.6e-6], SPAN)
    with pytest.raises(MeasureError, match="do not reach"):
        supply.period_jitter(time, signal, VDD / 2, START)


def test_edges_short_of_one_ripple_cycle_fail():
    # the run holds exactly one ripple cycle after settling, but its first and last edges lie inside it
    with pytest.raises(MeasureError, match="less than one ripple cycle"):
        jitter(span=START + 1e-6, modulation=1e-12)


# tone

def test_tone_amplitude_ignores_the_clock_frequency():
    time = np.sort(np.concatenate([np.linspace(0, 1.2e-6, 150001), np.linspace(0.3e-6, 0.31e-6, 777)]))
    signal = 1.06 + 100e-6 * np.cos(2 * math.pi * RIPPLE * time + 0.7) + 5e-3 * np.sin(2 * math.pi * 800.3e6 * time)
    assert supply.tone_amplitude(time, signal, RIPPLE, START) == pytest.approx(100e-6, rel=0.02)


def test_tone_needs_a_whole_cycle():
    time = np.linspace(0, 1.1e-6, 1001)
    with pytest.raises(MeasureError):
        supply.tone_amplitude(time, np.sin(2 * math.pi * RIPPLE * time), RIPPLE, START)


def test_ripple_on_vreg_gives_the_period_it_moves():
    # 2 GHz/V and 400 uV move an 800 MHz period by 1.25 ps either way
    assert supply.vreg_jitter_ps(2e9, 400e-6, 800e6) == pytest.approx(2.5, rel=1e-9)
    assert supply.vreg_jitter_ps(2e9, 200e-6, 800e6) == pytest.approx(1.25, rel=1e-9)


# waveform file

def test_run_file_gives_jitter_and_rejection(tmp_path):
    found = supply.ripple_figures(write_run(tmp_path / "ripple.txt"), VDD, START)
    assert found["period_jitter_pp_ps"] == pytest.approx(2.0, rel=0.02)
    assert found["vreg_ripple_uv"] == pytest.approx(200, rel=0.02)
    assert found["vctrl_ripple_uv"] == pytest.approx(10, rel=0.05)
    assert found["regulator_ripple_uv"] == pytest.approx(190, rel=0.02)
    assert found["vdd_ripple_mv"] == pytest.approx(50, rel=0.01)
    assert found["vreg_rejection_db"] == pytest.approx(20 * math.log10(0.05 / 200e-6), abs=0.2)


def test_an_unsettled_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="had not settled"):
        supply.ripple_figures(write_run(tmp_path / "ripple.txt", drift=1e-12), VDD, START)


def test_a_run_with_harmonics_is_settled(tmp_path):
    run = write_run(tmp_path / "ripple.txt", modulation=3e-12, harmonics=((2, 1e-12), (3, 0.3e-12)))
    assert abs(supply.ripple_figures(run, VDD, START)["halves_difference_ps"]) < 0.01


def test_a_drift_under_harmonics_fails(tmp_path):
    run = write_run(tmp_path / "ripple.txt", modulation=3e-12, drift=0.4e-12, harmonics=((2, 1e-12), (3, 0.3e-12)))
    with pytest.raises(MeasureError, match="had not settled"):
        supply.ripple_figures(run, VDD, START)


@pytest.mark.parametrize("period", [1.2375e-9, 1.2625e-9])
def test_a_clock_off_800_mhz_fails_either_way(tmp_path, period):
    with pytest.raises(MeasureError, match="from 800 MHz"):
        supply.ripple_figures(write_run(tmp_path / "ripple.txt", period=period), VDD, START)


def test_a_clock_off_800_mhz_is_named_before_its_drift(tmp_path):
    run = write_run(tmp_path / "ripple.txt", period=1.2625e-9, drift=1e-12)
    with pytest.raises(MeasureError, match="from 800 MHz"):
        supply.ripple_figures(run, VDD, START)


@pytest.mark.parametrize("amplitude", [0.025, 0.1])
def test_a_wrong_ripple_on_vdd_fails(tmp_path, amplitude):
    with pytest.raises(MeasureError, match="of the ripple, not 50 mV"):
        supply.ripple_figures(write_run(tmp_path / "ripple.txt", ripple=(200e-6, 10e-6, amplitude)), VDD, START)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        supply.ripple_figures(tmp_path / "ripple.txt", VDD, START)


def test_a_garbled_waveform_file_fails():
    with pytest.raises(MeasureError, match="not a row of numbers"):
        supply.ripple_figures(CASES / "supply_garbled.txt", VDD, START)


def test_a_waveform_with_nan_fails():
    with pytest.raises(MeasureError, match="not finite"):
        supply.ripple_figures(CASES / "supply_nan.txt", VDD, START)


def test_a_file_without_every_signal_fails():
    with pytest.raises(MeasureError, match="not clk, vreg, vctrl and vdd"):
        supply.ripple_figures(CASES / "supply_three_columns.txt", VDD, START)


# band search

@pytest.mark.parametrize("table, band", [({3: 790e6, 4: 805e6}, 4), ({3: 805e6, 4: 790e6}, 3),
                                         ({3: 795e6, 4: 805e6}, 3)])
def test_the_band_nearest_800_mhz_is_chosen(table, band):
    assert supply.nearest_band(table, 800e6) == band


def test_no_band_fails():
    with pytest.raises(supply.SupplyError):
        supply.nearest_band({}, 800e6)


# circuit

def test_ripple_starts_at_the_crest_where_the_still_runs_sit():
    still = supply.source(VDD, False)[0].split()
    rippled = supply.source(VDD, True)[0]
    offset, amplitude, hertz, delay, damping, phase = (float(word) for word in rippled[rippled.index("(") + 1:-1].split())
    assert float(still[-1]) == pytest.approx(VDD + 0.05)
    assert offset + amplitude * math.sin(math.radians(phase)) == pytest.approx(VDD + 0.05)
    assert (hertz, delay, damping) == (1e6, 0, 0)


def test_pins_hold_the_pump_and_set_the_band():
    lines = {line.split()[1]: line.split()[2] for line in supply.pins(4)}
    assert lines == {"band0": "0", "band1": "0", "band2": "vdd", "cp_preset": "0", "cp_hold": "vdd",
                     "line_en": "0", "upb": "vdd", "dn": "0"}


TOP = """.subckt ostinato ref_clk fb_clk band0 cp_hold line_en vdd vdd_line vss
xpfd ref_clk fb_clk up upb dn dnb vdd vss pfd
xpump upb dn pump_out cp_hold vdd vss charge_pump
xregulator vctrl vreg vdd vss regulator
xdriver clk line_en line replica vdd_line vss line_driver
xgate clk clk_out vdd vss output_gate
cwvctrl vctrl vss 15f $ pump, filter and regulator input
cwout clk_out vss 5f
vpump pump_out vctrl 0
.ends ostinato
"""


def test_cut_top_keeps_the_named_blocks_and_their_wires(tmp_path):
    (tmp_path / "top.sp").write_text(TOP)
    path, ports = supply.supply_top({"top": str(tmp_path / "top.sp")}, tmp_path,
                                    ("charge_pump", "regulator", "line_driver"))
    text = path.read_text()
    assert ports == ["cp_hold", "line_en", "vdd", "vdd_line", "vss", "upb", "dn"]
    assert "xpump" in text and "xregulator" in text and "xdriver" in text and "vpump pump_out vctrl 0" in text
    assert "cwvctrl" in text
    assert "xpfd" not in text and "xgate" not in text and "cwout" not in text


def test_cut_top_needs_every_block(tmp_path):
    (tmp_path / "top.sp").write_text(TOP)
    with pytest.raises(supply.SupplyError, match="ring"):
        supply.supply_top({"top": str(tmp_path / "top.sp")}, tmp_path, ("regulator", "ring"))


# periodic start

def test_a_geometric_approach_gives_its_limit():
    samples = 0.5112 + 0.0068 * 0.12 ** np.arange(1, 4)
    assert supply.extrapolated(samples) == pytest.approx(0.5112, abs=1e-9)


def test_a_settled_node_keeps_its_last_sample():
    assert supply.extrapolated([0.6474, 0.6474, 0.6474 + 2e-7]) == pytest.approx(0.6474 + 2e-7, abs=1e-12)


def test_a_node_that_swings_back_keeps_its_last_sample():
    assert supply.extrapolated([0.61, 0.612, 0.611]) == pytest.approx(0.611)


@pytest.mark.parametrize("samples", [[0.5, 0.51, 0.516], [0.5, 0.51, 0.52], [0.5, 0.51, 0.523]])
def test_a_node_too_slow_to_extrapolate_fails(samples):
    with pytest.raises(MeasureError, match="too slow"):
        supply.extrapolated(samples)


@pytest.mark.parametrize("samples", [[0.5, 0.51], [0.5, np.nan, 0.51]])
def test_too_few_or_broken_samples_fail(samples):
    with pytest.raises(MeasureError, match="three finite samples"):
        supply.extrapolated(samples)


def regulator_run(stop=3e-6):
    # a filtered node starts 7 mV above its periodic crest and relaxes over 470 ns under a 41 mV tone
    time = np.arange(int(round(stop / 1e-9)) + 1) * 1e-9
    phase = 2 * math.pi * RIPPLE * time
    filtered = 0.4709 + 0.041 * np.cos(phase) + 0.007 * np.exp(-time / 470e-9)
    names = ["time", "v(xregulator.pfilter)", "v(xregulator.pbias)", "v(vreg)", "v(m.xregulator.xm1#body)"]
    return names, np.column_stack([time, filtered, 0.4702 + 0.047 * np.cos(phase), 1.0612 + 0 * time, 1.8 + 0 * time])


def test_periodic_values_are_the_crests_without_the_relaxation():
    found = supply.periodic_values(*regulator_run(), "xregulator.", 1e-6)
    assert set(found) == {"xdut.xregulator.pfilter", "xdut.xregulator.pbias"}
    assert found["xdut.xregulator.pfilter"] == pytest.approx(0.4709 + 0.041, abs=2e-6)
    assert found["xdut.xregulator.pbias"] == pytest.approx(0.4702 + 0.047, abs=1e-9)


def test_a_regulator_run_short_of_three_cycles_fails():
    with pytest.raises(MeasureError, match="short of 3 ripple cycles"):
        supply.periodic_values(*regulator_run(2.5e-6), "xregulator.", 1e-6)


def test_a_regulator_run_without_its_nodes_fails():
    names, values = regulator_run()
    with pytest.raises(MeasureError, match="no node under"):
        supply.periodic_values(names, values, "xpump.", 1e-6)
    with pytest.raises(MeasureError, match="no time axis"):
        supply.periodic_values(names[1:], values[:, 1:], "xregulator.", 1e-6)


TABLE_VREG = np.array([0.9, 1.0, 1.1, 1.2])
TABLE_HZ = 800e6 + 2e9 * (TABLE_VREG - 1.06)


def test_a_regulated_vreg_moves_the_mean_by_its_ripple_alone():
    # the run ends on a crest 100 uV above the mean, which 2 GHz/V puts 0.2 MHz above it
    names, values = regulator_run()
    values[:, 3] += 100e-6 * np.cos(2 * math.pi * RIPPLE * values[:, 0])
    shift, sag = supply.dropout_shift(names, values, TABLE_VREG, TABLE_HZ, 1e-6)
    assert sag == pytest.approx(-100e-6, rel=1e-3)
    assert shift == pytest.approx(-0.2e6 / (800e6 + 2e9 * (1.0613 - 1.06)), rel=1e-3)
    assert abs(shift) < supply.MEAN_TOLERANCE / 5


def test_a_sag_on_the_troughs_moves_the_mean_frequency():
    # 4 mV half-wave sags average 4 / pi mV, which 2 GHz/V turns into 2.546 MHz of 800 MHz
    names, values = regulator_run()
    values[:, 3] = 1.06 - 4e-3 * np.maximum(0, -np.cos(2 * math.pi * RIPPLE * values[:, 0]))
    shift, sag = supply.dropout_shift(names, values, TABLE_VREG, TABLE_HZ, 1e-6)
    assert sag == pytest.approx(-4e-3 / math.pi, rel=1e-3)
    assert shift == pytest.approx(-2e9 * 4e-3 / math.pi / 800e6, rel=1e-3)


def test_a_regulator_run_without_vreg_or_a_cycle_fails():
    names, values = regulator_run()
    with pytest.raises(MeasureError, match="no time axis and vreg"):
        supply.dropout_shift(names[:3], values[:, :3], TABLE_VREG, TABLE_HZ, 1e-6)
    with pytest.raises(MeasureError, match="no whole ripple cycle"):
        supply.dropout_shift(names, values[2500:], TABLE_VREG, TABLE_HZ, 1e-6)


def test_placed_sets_only_the_named_nodes():
    lines = [".ic v(xdut.vreg)=1.061000000e+00 v(xdut.xregulator.pfilter)=5.285808207e-01",
             ".ic v(xdut.xregulator.nref)=6.482929134e-01"]
    moved = supply.placed(lines, {"xdut.xregulator.pfilter": 0.5112})
    assert moved[0] == ".ic v(xdut.vreg)=1.061000000e+00 v(xdut.xregulator.pfilter)=5.112000000e-01"
    assert moved[1] == lines[1]


def test_the_regulator_deck_runs_three_ripple_cycles_on_the_ring_load():
    env = {"header": "header.spice", "netlist": "netlist.spice", "vdd": 1.8,
           "core": {"lines": {"regulator": "xregulator vctrl vreg vdd 0 regulator"},
                    "wires": {"vreg": ["cwvreg vreg 0 30f"], "vctrl": ["cwvctrl vctrl 0 15f"]}}}
    figures = {"ring": {"vreg_v": [0.8, 1.3], "band2_hz": [7e8, 9e8], "band2_current_a": [4e-4, 2.7e-3]}}
    deck = supply.periodic_deck(env, figures, 2, 1.0616).splitlines()
    assert deck[0].startswith("* ")
    assert "xregulator vctrl vreg vdd 0 regulator" in deck and "cwvreg vreg 0 30f" in deck
    assert supply.source(1.8, True)[0] in deck
    assert "vvctrl vctrl 0 1.061600000e+00" in deck
    assert any(line.startswith("bring vreg 0 i = pwl(v(vreg), ") and "1.3, 0.0027" in line for line in deck)
    assert any(line.startswith("tran ") and line.split()[2] == f"{3e-6:.9e}" for line in deck)


def test_the_preset_deck_holds_the_preset_and_the_offset_points_alone():
    env = {"header": "header.spice", "netlist": "netlist.spice", "vdd": 1.8}
    guess = {"xregulator.pbias": 0.47, "xpump.bm_n": 0.87, "xpreset.bm_n": 0.87, "xring.stage1p": 0.0}
    deck = supply.preset_deck(env, [0.8, 1.3], [4e-4, 2.7e-3], guess).splitlines()
    assert "xpreset vdd 0 vc_preset vdd vdd vdd 0 charge_pump" in deck
    assert "vsense_hold vc_preset vc_hold 0" in deck and "xhold vdd 0 vc_hold 0 vdd vdd 0 charge_pump" in deck
    assert not any(line.startswith(("vsweep", "tran")) for line in deck)
    assert deck.count("op") == 1 + len(supply.blocks.OFFSET_STEPS)
    assert "print preset_level" in deck
    nodesets = " ".join(line for line in deck if line.startswith(".nodeset"))
    assert "v(xhold.bm_n)=0.870000" in nodesets and "v(xpreset.bm_n)=0.870000" in nodesets
    assert "xring" not in nodesets


# floating plates

def test_only_plates_charging_below_vss_are_lifted():
    time = np.linspace(0, 4e-9, 401)
    swing = np.sin(2 * math.pi * 800e6 * time)
    names = ["time", "v(xdut.xring.outp_cap2)", "v(xdut.xring.outp_cap0)", "v(xdut.xring.outp)",
             "v(xdut.xbuffer.tail)", "v(xdut.xring.m.x1#body)"]
    values = np.column_stack([time, 0.2 + 0.5 * swing, -0.01 + 0.03 * swing, 0.53 + 0.53 * swing,
                              -0.5 + 0.0 * swing, -1.0 + 0.0 * swing])
    offsets = supply.plate_offsets(names, values, "xdut.xring.", 1.25e-9)
    assert offsets == {"xdut.xring.outp_cap2": pytest.approx(0.3, abs=1e-3)}


def test_a_plate_is_judged_on_the_last_span_alone():
    time = np.linspace(0, 4e-9, 401)
    early = np.where(time < 2e-9, -0.4, 0.1)
    late = np.where(time < 2e-9, 0.1, -0.4)
    names = ["time", "v(xdut.xring.outp_cap1)", "v(xdut.xring.outp_cap2)"]
    offsets = supply.plate_offsets(names, np.column_stack([time, early, late]), "xdut.xring.", 1.25e-9)
    assert offsets == {"xdut.xring.outp_cap2": pytest.approx(0.4)}


def test_a_run_without_time_gives_no_plates():
    with pytest.raises(MeasureError):
        supply.plate_offsets(["v(a)"], np.zeros((5, 1)), "xdut.xring.", 1e-9)


def test_lifted_moves_only_the_named_nodes():
    lines = [".ic v(xdut.vctrl)=1.000000000e+00 v(xdut.xring.outp_cap2)=2.000000000e-01",
             ".ic v(xdut.xring.outp)=5.000000000e-01"]
    moved = supply.lifted(lines, {"xdut.xring.outp_cap2": 0.3})
    assert moved[0] == ".ic v(xdut.vctrl)=1.000000000e+00 v(xdut.xring.outp_cap2)=5.000000000e-01"
    assert moved[1] == lines[1]
