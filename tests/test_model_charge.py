import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import charge  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 20e-9
LEAD = 3e-9
VDD = 1.8
PUMP_A = 10e-6


def clock(time, edges):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += VDD * np.clip((time - edge) / 100e-12 + 0.5, 0, 1) * (time < edge + 5e-9)
    return wave


def recovery_run(charges, release=0.0, drop=()):
    """Waveforms of both copies with rectangular pump pulses of the given charges (up copy first) after the
    release, and a release current of the given total in its first 2 ns."""
    _, reference, alone, released = charge.schedule(PERIOD, LEAD)
    time = np.arange(0, reference[-1] + PERIOD, 2e-12)
    columns = []
    for index, (_, sign) in enumerate(charge.COPIES.items()):
        kept = [edge for number, edge in enumerate(reference) if number not in drop]
        feedback = np.concatenate([alone, reference + sign * charge.RECOVERY_ERROR])
        current = np.where((time > released) & (time < released + 2e-9), release / 2e-9, 0.0)
        for edge, amount in zip(reference, charges[index]):
            current += np.where((time > edge) & (time < edge + 1e-9), amount / 1e-9, 0.0)
        columns += [clock(time, kept), clock(time, feedback), current]
    return time, np.array(columns).T, released


def shares(charges, release=0.0, release_table=np.zeros(0), drop=()):
    time, columns, released = recovery_run(charges, release, drop)
    return charge.recovery_shares(time, columns, VDD, PERIOD, released, release_table, lambda error: PUMP_A * error)


def test_shares_are_each_cycle_against_the_model_charge():
    found = shares([(5e-15, 12e-15), (-6e-15, -9e-15)])
    assert found[(0, 1)] == pytest.approx(0.5, rel=0.01)
    assert found[(1, 1)] == pytest.approx(1.2, rel=0.01)
    assert found[(0, -1)] == pytest.approx(0.6, rel=0.01)
    assert found[(1, -1)] == pytest.approx(0.9, rel=0.01)


def test_the_release_charge_is_taken_off_the_first_cycle():
    # 20 fC released over 2 ns, the first 8 of the table's 0.25 ns steps
    table = np.zeros(400)
    table[:8] = 20e-15 / 2e-9
    found = shares([(5e-15, 10e-15), (-5e-15, -10e-15)], release=20e-15, release_table=table)
    assert found[(0, 1)] == pytest.approx(0.5, rel=0.01)
    assert found[(0, -1)] == pytest.approx(0.5, rel=0.01)
    # left in, the release would turn the first down pulse's share negative
    wrong = shares([(5e-15, 10e-15), (-5e-15, -10e-15)], release=20e-15)
    assert wrong[(0, -1)] < 0


def test_release_charges_in_windows():
    table = np.full(4, 1e-6)
    found = charge.release_charges([(0.0, 0.5e-9), (0.5e-9, 10e-9), (-1e-9, 0.0)], 0.0, table)
    assert found == pytest.approx([0.5e-15, 0.5e-15, 0.0])


def test_a_missing_reference_edge_fails():
    with pytest.raises(BenchError):
        shares([(5e-15, 10e-15), (-5e-15, -10e-15)], drop=(1,))


def test_load_is_the_capacitance_of_a_capacitor():
    frequency = np.logspace(6, 7, 11)
    admittance = 2j * np.pi * frequency * 0.25e-12 - 0.05 * 2 * np.pi * frequency * 0.25e-12
    assert charge.load_capacitance(frequency, admittance, 0.5e-12) == pytest.approx(0.25e-12, rel=1e-9)


def rising_load(low, high):
    frequency = np.logspace(6, 7, 11)
    return frequency, 2j * np.pi * frequency * np.linspace(low, high, frequency.size)


def test_a_load_that_rises_a_fifth_beside_c2_is_its_mean():
    # as the regulator's input at a corner of the range: 0.248 to 0.308 pF beside 1 pF, a spread of 4.7 %
    frequency, admittance = rising_load(0.248e-12, 0.308e-12)
    assert charge.load_capacitance(frequency, admittance, 1.0e-12) == pytest.approx(0.278e-12, rel=1e-9)
    assert charge.load_capacitance(frequency[::-1], admittance[::-1], 1.0e-12) == pytest.approx(0.278e-12, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_same_rise_beside_a_small_c2_fails(reverse):
    # 0.06 pF of 0.25 + 0.278 pF is 11 %
    frequency, admittance = rising_load(0.248e-12, 0.308e-12)
    if reverse:
        frequency, admittance = frequency[::-1], admittance[::-1]
    with pytest.raises(BenchError, match="0.248 to 0.308 pF"):
        charge.load_capacitance(frequency, admittance, 0.25e-12)


@pytest.mark.parametrize("beside", [0.0, -1e-12, float("nan")])
def test_a_load_beside_no_capacitance_fails(beside):
    frequency, admittance = rising_load(0.25e-12, 0.25e-12)
    with pytest.raises(BenchError):
        charge.load_capacitance(frequency, admittance, beside)


@pytest.mark.parametrize("case", ["resistor", "spread", "short", "nan"])
def test_a_load_that_is_not_a_capacitor_fails(case):
    frequency = np.logspace(6, 7, 11)
    admittance = 2j * np.pi * frequency * 0.25e-12
    if case == "resistor":
        admittance = admittance + 1e-5
    elif case == "spread":
        admittance = admittance * np.linspace(1, 1.5, frequency.size)
    elif case == "short":
        frequency, admittance = frequency[:3], admittance[:3]
    else:
        admittance[4] = np.nan
    with pytest.raises(BenchError):
        charge.load_capacitance(frequency, admittance, 0.5e-12)
