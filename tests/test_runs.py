import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402
from runs import RunError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
EDGE = 40e-12


def clock(time, rises, falls, edge=EDGE):
    """A 0 to VDD clock with linear edges centred on the given rising and falling times."""
    points = sorted([(rise - edge / 2, 0.0) for rise in rises] + [(rise + edge / 2, VDD) for rise in rises]
                    + [(fall - edge / 2, VDD) for fall in falls] + [(fall + edge / 2, 0.0) for fall in falls])
    start = 0.0 if not rises or rises[0] < (falls[0] if falls else np.inf) else VDD
    x = [time[0]] + [point[0] for point in points] + [time[-1]]
    y = [start] + [point[1] for point in points] + [points[-1][1]]
    return np.interp(time, x, y)


def train(time, rises, high, edge=EDGE):
    return clock(time, list(rises), [rise + high for rise in rises], edge)


def figures(**changes):
    base = {"reference": {"frequency_hz": 50e6, "divide": 16}, "pump": {"up_a": 10e-6, "preset_v": 1.05},
            "regulator": {"gain": 1.0, "offset_v": 0.0},
            "ring": {"vreg_v": [0.8, 0.9, 1.0, 1.1, 1.2], "stop_v": 0.45}}
    for band in range(8):
        base["ring"][f"band{band}_hz"] = [(600 + 40 * band + 1500 * (vreg - 0.8)) * 1e6 for vreg in base["ring"]["vreg_v"]]
        base["ring"][f"band{band}_current_a"] = [1e-3 * vreg for vreg in base["ring"]["vreg_v"]]
    for section, values in changes.items():
        base[section] = base.get(section, {}) | values
    return base


# figures

def test_missing_figure_names_its_section():
    with pytest.raises(RunError, match=r"\[pump\] up_a"):
        runs.need({"pump": {}}, "pump", "up_a")


def test_vreg_at_inverts_the_table():
    found = figures()
    assert runs.vreg_at(found, 4, 800e6) == pytest.approx(0.8 + (800 - 760) / 1500)
    with pytest.raises(RunError):
        runs.vreg_at(found, 4, 2e9)
    found["ring"]["band2_hz"][2] = 1e6
    with pytest.raises(RunError):
        runs.vreg_at(found, 2, 800e6)


def test_ring_gain_takes_the_regulator_gain():
    assert runs.ring_gain(figures(), 4, 0.95) == pytest.approx(1.5e9)
    assert runs.ring_gain(figures(regulator={"gain": 0.5}), 4, 0.95) == pytest.approx(0.75e9)


def test_preset_band_is_the_nearest_in_either_direction():
    # at vreg 1.05 band b runs at 975 + 40 b MHz, so band 0 is nearest 800 MHz from above
    assert runs.preset_band(figures()) == 0
    assert runs.preset_band(figures(pump={"preset_v": 0.9})) == 1
    assert runs.preset_band(figures(pump={"preset_v": 0.88})) == 2


def test_preset_band_adds_the_offset_measured_at_the_preset():
    # vreg is 0.9 + 0.025 = 0.925 V, where band b runs at 787.5 + 40 b MHz, so band 0 is nearest; the gain of 0.5
    # applied on top would put vreg below the table, where band 5 runs at 800 MHz
    found = figures(pump={"preset_v": 0.9}, regulator={"gain": 0.5, "offset_v": 0.025})
    assert runs.preset_band(found) == 0


def test_ring_table_must_be_consistent():
    found = figures()
    found["ring"]["band3_current_a"] = found["ring"]["band3_current_a"][:-1]
    with pytest.raises(RunError):
        runs.ring_table(found, 3)


# kit cells

def test_merge_fingers_keeps_the_circuit():
    cell = "\n".join([".subckt buf A VGND VNB VPB VPWR X",
                      "X0 VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
                      "X1 X a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
                      "X2 a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
                      "X3 X a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
                      "X4 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
                      ".ends"])
    merged = runs.merge_fingers(cell).splitlines()
    assert merged[0] == ".subckt buf A VGND VNB VPB VPWR X" and merged[-1] == ".ends"
    devices = sorted(line.split(" ", 1)[1] for line in merged[1:-1])
    assert devices == sorted(["VPWR a X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=2",
                              "a A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=1",
                              "X a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u m=1",
                              "X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=1"])


# top level

TOP = """.subckt ostinato ref_clk fb_clk cp_preset cp_hold vdd vss
xpfd ref_clk fb_clk up upb dn dnb vdd vss pfd
xpump upb dn vctrl cp_preset
+ cp_hold vdd vss charge_pump
xfilter vctrl vdd vss loop_filter
xregulator vctrl vreg vdd vss regulator
xring vreg 0 0 0 outp outn vdd vss ring
xbuffer outp outn clk vdd vss cml2cmos
xdivider clk fb_clk vdd vss divider
xdriver clk line vdd vss line_driver
cwvctrl vctrl vss 15f $ pump, filter and regulator input
.ends ostinato
"""


def top_level(tmp_path, top=TOP, pump=".subckt charge_pump upb dn vctrl cp_preset cp_hold vdd vss\n.ends\n"):
    (tmp_path / "top.sp").write_text(top)
    (tmp_path / "cells.spice").write_text(pump)
    env = {"netlist": str(tmp_path / "cells.spice")}
    path, ports = runs.probed_top(env, tmp_path, tmp_path / "top.sp")
    return env | {"top": str(path)}, path.read_text(), ports


def test_probed_top_puts_a_probe_on_the_pump_output(tmp_path):
    env, text, ports = top_level(tmp_path)
    assert ports == ["ref_clk", "fb_clk", "cp_preset", "cp_hold", "vdd", "vss"]
    assert "xpump upb dn pump_out cp_preset cp_hold vdd vss charge_pump" in text
    assert text.index("vpump pump_out vctrl 0") < text.index(".ends ostinato")
    found = runs.core(env)
    assert "xdut.xpump." in found["prefixes"] and "xdut.xdriver." not in found["prefixes"]
    assert {"xdut.vctrl", "xdut.pump_out", "xdut.clk", "fb_clk"} <= found["nets"]
    assert not found["nets"] & {"cp_hold", "xdut.line", "vdd", "xdut.vss", "ref_clk"}
    assert found["lines"]["charge_pump"] == "xpump upb dn vctrl cp_preset cp_hold vdd 0 charge_pump"
    assert runs.wires({"core": found}, "vctrl", "vreg") == ["cwvctrl vctrl 0 15f"]


def test_probed_top_fails_on_a_moved_pump_port(tmp_path):
    with pytest.raises(RunError):
        top_level(tmp_path, pump=".subckt charge_pump upb dn out cp_preset cp_hold vdd vss\n.ends\n")
    with pytest.raises(RunError):
        top_level(tmp_path, pump=".subckt charge_pump vctrl upb dn cp_preset cp_hold vdd vss\n.ends\n")


def test_core_needs_every_loop_block(tmp_path):
    env, _, _ = top_level(tmp_path, top=TOP.replace("xring vreg 0 0 0 outp outn vdd vss ring\n", ""))
    with pytest.raises(RunError):
        runs.core(env)


# restarts

def write_raw(path, names, rows):
    lines = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes())


def test_restart_keeps_the_loop_nodes_and_shifts_the_filter(tmp_path):
    names = ["time", "v(xdut.vctrl)", "v(xdut.pump_out)", "v(xdut.xfilter.zero)", "v(xdut.xring.a)", "v(xdut.xtaps.b)",
             "v(m.xdut.xring.xm1.msky130_fd_pr__nfet_01v8#body)", "v(xdut.vreg)", "i(vsupply)"]
    write_raw(tmp_path / "run.raw", names, [[0.0, 1.0, 1.0, 1.0, 0.5, 0.5, 0.1, 1.0, -1e-3],
                                            [1e-9, 1.06, 1.06, 1.059, 0.7, 0.4, 0.2, 1.058, -2e-3]])
    env = {"core": {"prefixes": ("xdut.xring.", "xdut.xfilter."), "nets": {"xdut.vctrl", "xdut.pump_out", "xdut.vreg"},
                    "instances": {"loop_filter": "xfilter"}}}
    lines, at = runs.restart(env, tmp_path / "run.raw", shift=-0.002)
    text = " ".join(lines)
    assert at == pytest.approx(1e-9)
    assert "v(xdut.vctrl)=1.058" in text and "v(xdut.pump_out)=1.058" in text and "v(xdut.xfilter.zero)=1.057" in text
    assert "v(xdut.xring.a)=7.0" in text and "v(xdut.vreg)=1.058" in text
    assert "xtaps" not in text and "#" not in text and "vsupply" not in text


def test_restart_moves_each_loop_node_by_its_slope(tmp_path):
    names = ["time", "v(xdut.vctrl)", "v(xdut.pump_out)", "v(xdut.xfilter.zero)", "v(xdut.xregulator.drive)",
             "v(xdut.xring.a)", "v(xdut.vreg)"]
    write_raw(tmp_path / "run.raw", names, [[0.0, 1.0, 1.0, 1.0, 0.6, 0.5, 1.0], [1e-9, 1.06, 1.06, 1.059, 0.62, 0.7, 1.058]])
    env = {"core": {"prefixes": ("xdut.xring.", "xdut.xfilter.", "xdut.xregulator."),
                    "nets": {"xdut.vctrl", "xdut.pump_out", "xdut.vreg"}, "instances": {"loop_filter": "xfilter"}}}
    slopes = {"xdut.vctrl": 1.0, "xdut.pump_out": 1.0, "xdut.xfilter.zero": 1.0, "xdut.xregulator.drive": -3.0,
              "xdut.vreg": 0.9}
    text = " ".join(runs.restart(env, tmp_path / "run.raw", shift=-0.002, slopes=slopes)[0])
    assert "v(xdut.vctrl)=1.058" in text and "v(xdut.xfilter.zero)=1.057" in text
    assert "v(xdut.vreg)=1.0562" in text and "v(xdut.xregulator.drive)=6.26" in text and "v(xdut.xring.a)=7.0" in text


def test_slopes_against_vctrl_from_two_points():
    nodes = {"xdut.vctrl": 1.0, "xdut.vreg": 1.05, "xdut.xregulator.drive": 0.6}
    shifted = {"xdut.vctrl": 1.002, "xdut.vreg": 1.0518, "xdut.xregulator.drive": 0.594}
    slopes = runs.vctrl_slopes(nodes, shifted, 0.002)
    assert slopes == pytest.approx({"xdut.vctrl": 1.0, "xdut.vreg": 0.9, "xdut.xregulator.drive": -3.0,
                                    "xdut.pump_out": 1.0})
    with pytest.raises(RunError):
        runs.vctrl_slopes(nodes, shifted | {"xdut.vctrl": 1.004}, 0.002)
    with pytest.raises(RunError):
        runs.vctrl_slopes(nodes, shifted | {"xdut.vreg": 1.046}, 0.002)
    with pytest.raises(RunError):
        runs.vctrl_slopes(nodes, {"xdut.vctrl": 1.002, "xdut.vreg": 1.0518}, 0.002)


def test_slopes_file_round_trip_and_garbled(tmp_path):
    slopes = {"xdut.vctrl": 1.0, "xdut.vreg": 0.93, "xdut.xpump.dump": 0.998}
    runs.write_slopes(tmp_path / "slopes.txt", slopes)
    assert runs.read_slopes(tmp_path / "slopes.txt") == pytest.approx(slopes)
    for text in ("xdut.vctrl 1.0\nxdut.vreg\n", "xdut.vctrl 1.0\nxdut.vreg nan\n", "xdut.vreg 0.9\n",
                 "xdut.vctrl 1.0\nxdut.vctrl 1.0\n", "xdut.vctrl 1.0 2.0\n"):
        (tmp_path / "bad.txt").write_text(text)
        with pytest.raises(RunError):
            runs.read_slopes(tmp_path / "bad.txt")


def test_restart_needs_vctrl(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(xdut.vreg)"], [[0.0, 1.0], [1e-9, 1.0]])
    env = {"core": {"prefixes": (), "nets": {"xdut.vreg", "xdut.vctrl"}, "instances": {"loop_filter": "xfilter"}}}
    with pytest.raises(RunError):
        runs.restart(env, tmp_path / "run.raw")
    with pytest.raises(MeasureError):
        runs.restart(env, tmp_path / "absent.raw")


def test_seed_sets_the_free_nodes_from_the_first_point(tmp_path):
    names = ["time", "v(xdut.vctrl)", "v(xdut.xtaps.rx0_gate)", "v(xfb_logic.a_1017_47#)",
             "v(m.xcore.xf0.msky130_fd_pr__pfet_01v8_hvt#body)", "v(m.xcore.xf0.msky130_fd_pr__pfet_01v8_hvt#dbody)",
             "i(vsupply)"]
    write_raw(tmp_path / "run.raw", names, [[0.0, 1.06, 0.85, 1.51, 0.2, 0.3, -3e-3], [1e-11, 1.07, 0.8, 1.2, 0.1, 0.1, -4e-3]])
    text = " ".join(runs.operating_seed(tmp_path / "run.raw", [".ic v(xdut.vctrl)=1.061 v(xdut.vreg)=1.06"]))
    assert text.startswith(".nodeset ")
    assert "v(xdut.xtaps.rx0_gate)=8.5" in text and "v(xfb_logic.a_1017_47#)=1.51" in text
    assert "vctrl" not in text and "body" not in text and "vsupply" not in text


def test_seed_needs_an_operating_point(tmp_path):
    write_raw(tmp_path / "late.raw", ["time", "v(a)"], [[1e-9, 1.0]])
    write_raw(tmp_path / "bare.raw", ["time", "i(vsupply)"], [[0.0, 1.0]])
    for raw in ("late.raw", "bare.raw"):
        with pytest.raises(RunError):
            runs.operating_seed(tmp_path / raw, [])


# settling figures

def settle_waveform(folder, errors, released=27e-9, first=30e-9):
    reference = first + 20e-9 * np.arange(len(errors))
    feedback = reference + np.asarray(errors)
    time = np.arange(0, reference[-1] + 5e-9, 50e-12)
    table = np.column_stack([time, train(time, reference, 10e-9, 200e-12), train(time, feedback, 10e-9, 200e-12),
                             np.full(time.size, 1.06), np.full(time.size, 1.059)])
    np.savetxt(folder / "settle.txt", table)
    return released


def test_settle_figures_of_a_known_response(tmp_path):
    errors = -1e-9 * 0.8 ** np.arange(110) + 15e-12
    errors[-4] = 18e-12
    released = settle_waveform(tmp_path, errors)
    found = runs.settle_figures(tmp_path, VDD, released, 50e6)
    assert found["phase_error_ps"] == pytest.approx(18.0, abs=0.05)
    assert found["settle_start_error_ps"] == pytest.approx(-985.0, abs=0.05)
    assert found["settle_cycles"] == 110
    assert found["reference_edges_s"].size == 110


def test_settle_figures_fail_unsettled_or_short(tmp_path):
    ringing = 15e-12 + 20e-12 * np.cos(np.pi * np.arange(110))
    settle_waveform(tmp_path, ringing)
    with pytest.raises(RunError):
        runs.settle_figures(tmp_path, VDD, 27e-9, 50e6)
    settle_waveform(tmp_path, np.full(90, 15e-12))
    with pytest.raises(RunError):
        runs.settle_figures(tmp_path, VDD, 27e-9, 50e6)


# lock figures

def lock_waveform(folder, errors, pump_sign=-1, stretch=None, skew=(2.5e-12, -1.5e-12), late_fall=0.0):
    """A lock run with the given phase error at each reference edge, dn pulses as wide as the error on the pump.

    Taps 3 and 11 are moved by the skew on both edges, and tap 3 falls late_fall later still.
    """
    first, period, divide = 3e-9, 20e-9, 16
    reference = first + period * np.arange(len(errors))
    feedback = reference + np.asarray(errors)
    clock_edges = list(feedback[0] - 1.25e-9 * np.arange(3, 0, -1))
    for index in range(len(feedback) - 1):
        count = divide + (1 if index == stretch else 0)
        clock_edges += list(feedback[index] + (feedback[index + 1] - feedback[index]) * np.arange(count) / count)
    clock_edges += list(feedback[-1] + 1.25e-9 * np.arange(2))
    clock_edges = np.array(clock_edges) - 0.1e-9
    time = np.arange(0, reference[-1] + 1.5e-9, 10e-12)
    pump = np.zeros(time.size)
    for ref, back in zip(reference[1:], feedback[1:]):
        pump[(time > min(ref, back)) & (time < max(ref, back))] = pump_sign * 10e-6
    columns = [train(time, reference, 10e-9), train(time, feedback, 10e-9), train(time, clock_edges + 0.1e-9, 0.6e-9),
               train(time, clock_edges, 0.6e-9), np.full(time.size, -5e-3), np.full(time.size, -0.4e-3), pump,
               np.full(time.size, -3e-3), np.full(time.size, -2e-3)]
    delays = np.zeros(16)
    delays[3], delays[11] = skew
    highs = np.full(16, 0.6e-9)
    highs[3] += late_fall
    columns += [train(time, clock_edges + 0.4e-9 + delay, high) for delay, high in zip(delays, highs)]
    np.savetxt(folder / "lock.txt", np.column_stack([time] + columns))
    return first, first + 1e-9


def test_lock_figures_of_a_known_run(tmp_path):
    errors = -200e-12 * 0.8 ** np.arange(11)
    first, released = lock_waveform(tmp_path, errors)
    found = runs.lock_figures(tmp_path, figures(), VDD, first, released)
    assert found["lock_run_phase_error_ps"] == pytest.approx(200 * 0.8 ** 6, abs=0.05)
    assert found["lock_start_error_ps"] == pytest.approx(-200, abs=0.05)
    assert found["count_errors"] == 0
    assert found["correction_sign"] == 1
    assert found["pump_charge_fc"] == pytest.approx(-10e-6 * 200e-12 * sum(0.8 ** np.arange(1, 11)) * 1e15, rel=0.02)
    assert found["skew_ps"] == pytest.approx(4.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(1.8 * 8.4, rel=1e-3)
    assert found["driver_power_mw"] == pytest.approx(1.8 * 0.4, rel=1e-3)
    assert found["array_power_mw"] == pytest.approx(1.8 * 3.0, rel=1e-3)
    assert found["vdd_pin_power_mw"] == pytest.approx(1.8 * 5.0, rel=1e-3)
    assert found["load_power_mw"] == pytest.approx(1.8 * 2.0, rel=1e-3)
    assert found["output_mhz"] == pytest.approx(800, abs=0.5)


def test_lock_figures_see_a_wrong_sign_and_a_long_period(tmp_path):
    errors = -200e-12 * 0.8 ** np.arange(11)
    first, released = lock_waveform(tmp_path, errors, pump_sign=1, stretch=7, skew=(-3e-12, 1e-12))
    found = runs.lock_figures(tmp_path, figures(), VDD, first, released)
    assert found["correction_sign"] == -1
    assert found["count_errors"] == 1
    assert found["skew_ps"] == pytest.approx(4.0, abs=0.05)
    first, released = lock_waveform(tmp_path, errors, pump_sign=0)
    assert runs.lock_figures(tmp_path, figures(), VDD, first, released)["correction_sign"] == 0


def test_lock_figures_take_the_worse_of_the_two_edges(tmp_path):
    errors = -200e-12 * 0.8 ** np.arange(11)
    # tap 3 falls at 2.5 + 5 ps against tap 11 at -1.5 ps
    first, released = lock_waveform(tmp_path, errors, late_fall=5e-12)
    found = runs.lock_figures(tmp_path, figures(), VDD, first, released)
    assert found["skew_rising_ps"] == pytest.approx(4.0, abs=0.05)
    assert found["skew_falling_ps"] == pytest.approx(9.0, abs=0.05)
    assert found["skew_ps"] == pytest.approx(9.0, abs=0.05)
    # tap 3 falls at -0.5 ps, so the falling edges spread 1.5 ps
    first, released = lock_waveform(tmp_path, errors, late_fall=-3e-12)
    found = runs.lock_figures(tmp_path, figures(), VDD, first, released)
    assert found["skew_rising_ps"] == pytest.approx(4.0, abs=0.05)
    assert found["skew_falling_ps"] == pytest.approx(1.5, abs=0.05)
    assert found["skew_ps"] == pytest.approx(4.0, abs=0.05)


def test_lock_figures_need_every_reference_edge(tmp_path):
    first, released = lock_waveform(tmp_path, -200e-12 * 0.8 ** np.arange(10))
    with pytest.raises(RunError):
        runs.lock_figures(tmp_path, figures(), VDD, first, released)


def test_rail_bound_rejects_a_node_far_outside_the_rails():
    names = ["v(vdd)", "v(xregulator.ncas)", "i(vsupply)", "v(vreg)"]
    assert runs.rail_bound(names, [1.8, 1.03, -5.0, 1.06], 1.8)
    assert not runs.rail_bound(names, [1.8, -4430.0, -5.0, 1.06], 1.8)
    assert not runs.rail_bound(names, [1.8, 1.03, 0.0, 2.5], 1.8)
    with pytest.raises(RunError):
        runs.rail_bound(["i(vsupply)"], [0.0], 1.8)


def test_nodesets_keep_the_named_instances_and_drop_false_values():
    guess = {"xregulator.ncas": 1.03, "xregulator.tail": -4430.0, "xpump.pbias": 0.47, "xring.stage1p": 0.9}
    lines = runs.nodesets(guess, ("xregulator", "xpump"))
    assert lines == [".nodeset v(xregulator.ncas)=1.030000 v(xpump.pbias)=0.470000"]
    assert runs.nodesets({}, ("xregulator",)) == []
