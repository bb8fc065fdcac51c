import numpy as np
import pytest

from tally.nodecap import capacitance_from_ac, charge_capacitance, stepped_charge


def test_capacitance_from_admittance():
    c = 265e-15
    f = 1e5
    assert capacitance_from_ac(f, 2 * np.pi * f * c) == pytest.approx(c, rel=1e-9, abs=0)
    assert capacitance_from_ac(f, -2 * np.pi * f * c) == pytest.approx(-c, rel=1e-9, abs=0)


def test_constant_capacitance():
    bias = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert charge_capacitance(bias, [2.5e-13] * 5) == pytest.approx(2.5e-13, rel=1e-9, abs=0)


def test_linear_capacitance_averages_over_the_swing():
    bias = np.linspace(0, 0.4, 5)
    caps = 200e-15 + 100e-15 * bias / 0.4
    assert charge_capacitance(bias, caps) == pytest.approx(250e-15, rel=1e-9, abs=0)


def test_junction_like_capacitance_is_integrated_not_sampled():
    bias = np.linspace(0, 0.4, 9)
    caps = 100e-15 / np.sqrt(1 + bias / 0.7)
    exact = 100e-15 * 2 * 0.7 * (np.sqrt(1 + 0.4 / 0.7) - 1) / 0.4
    assert charge_capacitance(bias, caps) == pytest.approx(exact, rel=1e-4, abs=0)
    assert charge_capacitance(bias, caps) != pytest.approx(caps[0], rel=1e-2, abs=0)
    assert charge_capacitance(bias, caps) != pytest.approx(caps[-1], rel=1e-2, abs=0)


def test_bad_inputs_fail():
    bias = [0.0, 0.2, 0.4]
    with pytest.raises(ValueError):
        charge_capacitance(bias, [1e-13, 1e-13])
    with pytest.raises(ValueError):
        charge_capacitance([0.0, 0.4], [1e-13, 1e-13])
    with pytest.raises(ValueError):
        charge_capacitance([0.0, 0.3, 0.2], [1e-13] * 3)
    with pytest.raises(ValueError):
        charge_capacitance(bias, [1e-13, -1e-13, 1e-13])
    with pytest.raises(ValueError):
        charge_capacitance([0.0, 0.1, 0.2], [1e-13] * 3)
    with pytest.raises(ValueError):
        charge_capacitance(bias, [1e-13, np.nan, 1e-13])
    with pytest.raises(ValueError):
        capacitance_from_ac(0, 1e-9)


def _stepped_record(capacitance, dc, tau=2e-9):
    """A source stepping a node 0 -> 0.2 -> 0.4 V; the node follows with time constant tau."""
    times = np.linspace(0, 600e-9, 60001)
    edges = [100e-9, 140e-9, 340e-9, 380e-9, 580e-9]
    source = np.interp(times, edges, [0.0, 0.2, 0.2, 0.4, 0.4])
    node = np.zeros_like(times)
    step = times[1] - times[0]
    for k in range(1, times.size):
        node[k] = node[k - 1] + (source[k] - node[k - 1]) * step / tau
    current = -capacitance * np.gradient(node, times) + dc(node)
    return times, current, edges


def test_stepped_charge_gives_the_capacitance_under_a_dc_current():
    times, current, edges = _stepped_record(260e-15, lambda v: 2e-9 + 1e-10 * v)
    charge, flats = stepped_charge(times, current, edges, 20e-9)
    assert -charge / 0.4 == pytest.approx(260e-15, rel=2e-4)
    assert flats == pytest.approx([2e-9, 2.02e-9, 2.04e-9], rel=1e-4)
    # a current that would pass for charge if the baseline were dropped
    times, current, edges = _stepped_record(130e-15, lambda v: 2e-9 + 1e-10 * v)
    assert -stepped_charge(times, current, edges, 20e-9)[0] / 0.4 == pytest.approx(130e-15, rel=2e-4)


def test_stepped_charge_rejects_bad_records():
    times, current, edges = _stepped_record(260e-15, lambda v: 2e-9 + 0 * v)
    with pytest.raises(ValueError):
        stepped_charge(times, current, edges[:4], 20e-9)
    with pytest.raises(ValueError):
        stepped_charge(times, current, list(reversed(edges)), 20e-9)
    with pytest.raises(ValueError):
        stepped_charge(times[:100], current[:100], edges, 20e-9)
    broken = current.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        stepped_charge(times, broken, edges, 20e-9)
