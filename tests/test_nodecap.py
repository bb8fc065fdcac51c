import numpy as np
import pytest

from tally.nodecap import capacitance_from_ac, charge_capacitance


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
