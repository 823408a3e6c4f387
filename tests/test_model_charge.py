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


FILTER = (6.1e3, 55e-12, 1.0e-12)
# a filter with a hundredth of the conductance and a twentieth of C2, beside which a small load's departures count
WEAK_FILTER = (610e3, 55e-12, 0.05e-12)


def beside(frequency, parts=FILTER):
    return charge.filter_admittance(frequency, *parts)


def test_filter_admittance_of_its_parts():
    # at 1 MHz: 1 pF is 6.283 uS, and 6.1 kohm in series with 55 pF's 2894 ohm is 1 / (6100 - 2894j)
    expected = 2j * np.pi * 1e6 * 1e-12 + 1 / (6.1e3 - 1j / (2 * np.pi * 1e6 * 55e-12))
    assert charge.filter_admittance(np.array([1e6]), *FILTER)[0] == pytest.approx(expected, rel=1e-12)


def test_load_is_the_capacitance_of_a_capacitor():
    frequency = np.logspace(6, 7, 11)
    admittance = 2j * np.pi * frequency * 0.25e-12 - 0.05 * 2 * np.pi * frequency * 0.25e-12
    assert charge.load_capacitance(frequency, admittance, beside(frequency)) == pytest.approx(0.25e-12, rel=1e-9)


def rising_load(low, high, conductance=(0.0, 0.0)):
    """A capacitance rising from low to high over 1 to 10 MHz with a negative conductance of the given shares of its
    susceptance at the ends, as the regulator's input carries."""
    frequency = np.logspace(6, 7, 11)
    susceptance = 2 * np.pi * frequency * np.linspace(low, high, frequency.size)
    return frequency, 1j * susceptance - np.linspace(*conductance, frequency.size) * susceptance


@pytest.mark.parametrize("reverse", [False, True])
def test_a_load_that_rises_a_fifth_beside_the_filter_is_its_mean(reverse):
    # as at ss, -40 C and 1.71 V: 0.248 to 0.308 pF and a conductance of 0.09 to 0.6 of the susceptance
    frequency, admittance = rising_load(0.248e-12, 0.308e-12, (0.09, 0.6))
    if reverse:
        frequency, admittance = frequency[::-1], admittance[::-1]
    assert charge.load_capacitance(frequency, admittance, beside(frequency)) == pytest.approx(0.278e-12, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_same_load_beside_a_weak_filter_fails(reverse):
    frequency, admittance = rising_load(0.248e-12, 0.308e-12, (0.09, 0.6))
    if reverse:
        frequency, admittance = frequency[::-1], admittance[::-1]
    with pytest.raises(BenchError, match="0.248 to 0.308 pF"):
        charge.load_capacitance(frequency, admittance, beside(frequency, WEAK_FILTER))


def test_a_load_beside_an_unmeasured_filter_fails():
    frequency, admittance = rising_load(0.25e-12, 0.25e-12)
    filter_ = beside(frequency)
    with pytest.raises(BenchError):
        charge.load_capacitance(frequency, admittance, filter_[:-1])
    filter_[3] = np.nan
    with pytest.raises(BenchError):
        charge.load_capacitance(frequency, admittance, filter_)


@pytest.mark.parametrize("case", ["resistor", "spread", "short", "nan", "negative"])
def test_a_load_that_is_not_a_capacitor_fails(case):
    frequency = np.logspace(6, 7, 11)
    admittance = 2j * np.pi * frequency * 0.25e-12
    if case == "resistor":
        admittance = admittance + 1e-5
    elif case == "spread":
        admittance = admittance * np.linspace(1, 1.5, frequency.size)
    elif case == "short":
        frequency, admittance = frequency[:3], admittance[:3]
    elif case == "nan":
        admittance[4] = np.nan
    else:
        admittance = -admittance
    with pytest.raises(BenchError):
        charge.load_capacitance(frequency, admittance, beside(frequency, WEAK_FILTER))
