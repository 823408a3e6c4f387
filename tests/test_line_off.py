import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402
from runs import RunError  # noqa: E402

VDD = 1.8
LOG = (CASES / "line_off_preset.log").read_text()
# a log of the line's blocks alone, without the two pumps' supplies
WITHOUT_PUMPS = (CASES / "line_off.log").read_text()


def figures_of(log):
    return runs.line_off_figures(runs.line_off_values(log), VDD)


# operating point

def test_line_off_figures_of_a_known_log():
    found = figures_of(LOG)
    assert found["driver_power_line_off_mw"] == pytest.approx(1.8 * 0.036, rel=1e-6)
    assert found["array_power_line_off_mw"] == pytest.approx(1.8 * 0.020, rel=1e-6)
    assert found["tap_off_level_v"] == pytest.approx(4.2e-3)
    assert found["tap_off_highest_tap"] == 6
    # 140 uA with the preset driver on against 29 uA off
    assert found["preset_driver_power_mw"] == pytest.approx(1.8 * 0.111, rel=1e-6)
    assert found["preset_vctrl_v"] == pytest.approx(1.051)


def test_preset_driver_that_draws_less_than_the_held_pump_fails():
    swapped = LOG.replace("i(vpreset_on) = -1.400000000e-04", "i(vpreset_on) = -2.900000000e-05").replace(
        "i(vpreset_off) = -2.900000000e-05", "i(vpreset_off) = -1.400000000e-04")
    with pytest.raises(RunError, match="less with its preset driver on"):
        figures_of(swapped)


@pytest.mark.parametrize("level", ["1.0000000000e-02", "1.7500000000e+00"])
def test_a_preset_vctrl_at_a_rail_fails(level):
    with pytest.raises(RunError, match="against a rail"):
        figures_of(LOG.replace("v(preset_vctrl) = 1.0510000000e+00", f"v(preset_vctrl) = {level}"))


def test_a_log_without_the_pumps_fails():
    with pytest.raises(RunError, match="i\\(vpreset_on\\), i\\(vpreset_off\\)"):
        figures_of(WITHOUT_PUMPS)


def test_highest_tap_in_either_order():
    swapped = LOG.replace("v(tap6) = 4.2000000000e-03", "v(tap6) = 2.5000000000e-03").replace(
        "v(tap12) = 2.5000000000e-03", "v(tap12) = 4.2000000000e-03")
    found = figures_of(swapped)
    assert found["tap_off_level_v"] == pytest.approx(4.2e-3) and found["tap_off_highest_tap"] == 12


def test_a_current_drawn_back_into_a_supply_reads_negative():
    found = figures_of(LOG.replace("i(varray) = -2.000000000e-05", "i(varray) = 2.000000000e-05"))
    assert found["array_power_line_off_mw"] == pytest.approx(-1.8 * 0.020, rel=1e-6)


def test_line_off_power_adds_the_lock_run_vdd_pin():
    off = figures_of(LOG)
    lock = {"vdd_pin_power_mw": 10.0, "power_mw": 16.0, "load_power_mw": 3.0}
    assert runs.line_off_power(lock, off) == pytest.approx(10.0 + 1.8 * 0.056 + 1.8 * 0.111, rel=1e-6)
    with pytest.raises(RunError, match="preset_driver_power_mw"):
        runs.line_off_power(lock, {name: value for name, value in off.items() if name != "preset_driver_power_mw"})
    with pytest.raises(RunError, match="vdd_pin_power_mw"):
        runs.line_off_power({"power_mw": 16.0}, off)


@pytest.mark.parametrize("missing", ["v(tap9) = 1.0000000000e-04\n", "i(vline) = -3.600000000e-05\n",
                                     "i(varray) = -2.000000000e-05\n", "v(clk) = 1.7999900000e+00\n",
                                     "i(vpreset_off) = -2.900000000e-05\n", "v(preset_vctrl) = 1.0510000000e+00\n"])
def test_a_missing_value_fails(missing):
    assert missing in LOG
    with pytest.raises(RunError, match="printed no"):
        figures_of(LOG.replace(missing, ""))


@pytest.mark.parametrize("line", ["v(tap3) = nan", "v(tap3) = 1.0e-04 V", "v(tap3) 1.0e-04", "Error: no such vector tap3"])
def test_an_unparsed_line_fails(line):
    with pytest.raises(RunError, match="not a value"):
        runs.line_off_values(LOG.replace("v(tap3) = 1.0000000000e-04", line))


def test_a_repeated_or_absent_operating_point_fails():
    with pytest.raises(RunError, match="twice"):
        runs.line_off_values(LOG.replace("v(tap3) = 1.0000000000e-04", "v(tap2) = 1.0000000000e-04"))
    with pytest.raises(RunError, match="0 operating points"):
        runs.line_off_values(LOG.replace("line_off_end", ""))
    with pytest.raises(RunError, match="2 operating points"):
        runs.line_off_values(LOG + LOG)


def test_a_clock_between_the_rails_fails():
    with pytest.raises(RunError, match="logic level"):
        figures_of(LOG.replace("v(clk) = 1.7999900000e+00", "v(clk) = 9.000000e-01"))
    assert figures_of(LOG.replace("v(clk) = 1.7999900000e+00", "v(clk) = 1.000000e-03"))["tap_off_highest_tap"] == 6


# decks

PUMP = ".subckt charge_pump upb dn vctrl cp_preset cp_hold vdd vss\n.ends\n"


def line_env(tmp_path, pump=PUMP):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "line_cells.spice").read_text() + pump)
    return {"vdd": VDD, "top": CASES / "line_top.sp", "netlist": netlist,
            "header": tmp_path / "header.spice", "cells": tmp_path / "cells.spice",
            "core": {"wires": {"clk": ["cwclk clk 0 25f"]}}}


def test_line_off_deck_holds_the_line_off_at_the_reset_code(tmp_path):
    lines = runs.line_off_deck(line_env(tmp_path)).splitlines()
    assert lines[0].startswith("* line off:")
    assert "vline_en line_en 0 0" in lines and "vtrim4 trim4 0 1.8" in lines
    assert all(f"vtrim{bit} trim{bit} 0 0" in lines for bit in range(4))
    assert "vline vdd_line 0 1.8" in lines and "varray vdd_array 0 1.8" in lines
    assert "xdriver clk line_en drive replica vdd_line 0 line_driver" in lines and "cwclk clk 0 25f" in lines
    assert not any(line.startswith(("vband", "xpfd", "xring")) for line in lines)
    printed = next(line for line in lines if line.startswith("print "))
    assert all(f"v(tap{index})" in printed.split() for index in range(16))
    assert {"i(vsupply)", "i(vline)", "i(varray)", "i(vload)", "i(vpreset_on)", "i(vpreset_off)",
            "v(preset_vctrl)"} <= set(printed.split())
    assert lines.index("op") < lines.index("echo line_off_begin") < lines.index(printed) < lines.index("echo line_off_end")


def test_line_off_deck_holds_two_pumps_with_the_preset_on_and_off(tmp_path):
    lines = runs.line_off_deck(line_env(tmp_path)).splitlines()
    assert "xpreset_on preset_upb 0 preset_vctrl preset_high preset_hold vdd_preset_on 0 charge_pump" in lines
    assert "xpreset_off preset_upb 0 preset_vctrl 0 preset_hold vdd_preset_off 0 charge_pump" in lines
    assert {"vpreset_on vdd_preset_on 0 1.8", "vpreset_off vdd_preset_off 0 1.8", "vpreset_upb preset_upb 0 1.8",
            "vpreset_hold preset_hold 0 1.8", "vpreset_high preset_high 0 1.8"} <= set(lines)
    # the ports are placed by name
    moved = runs.line_off_deck(line_env(tmp_path, ".subckt charge_pump vdd vss upb dn vctrl cp_preset cp_hold\n.ends\n"))
    assert "xpreset_on vdd_preset_on 0 preset_upb 0 preset_vctrl preset_high preset_hold charge_pump" in moved.splitlines()


def test_line_off_deck_fails_on_a_pump_with_other_ports(tmp_path):
    with pytest.raises(RunError, match="ports"):
        runs.line_off_deck(line_env(tmp_path, ".subckt charge_pump upb dn vctrl cp_preset vdd vss\n.ends\n"))


def test_next_stages_draw_from_their_own_supply():
    lines = runs.next_stages(VDD)
    assert lines[0] == "vload vdd_load 0 1.8"
    loads = [line.split() for line in lines if line.startswith("x")]
    assert len(loads) == 18
    assert all(words[-4:-2] == ["vdd_load", "vdd_load"] and "vdd" not in words for words in loads)
