import numpy as np
import pytest

from tally.power import mean_power_mw


def test_constant_supply_power():
    t = np.linspace(0, 1e-6, 101)
    pins = {"VDD": (np.full(101, 1.2), np.full(101, 2e-3))}
    assert mean_power_mw(t, pins, 0.0, 1e-6) == pytest.approx(2.4)


def test_reference_returning_current_counts_negative():
    t = np.linspace(0, 1e-6, 101)
    pins = {
        "VDD": (np.full(101, 1.2), np.full(101, 1e-3)),
        "VREFN": (np.full(101, 0.3), np.full(101, -1e-3)),
    }
    assert mean_power_mw(t, pins, 0.0, 1e-6) == pytest.approx(0.9)


def test_window_selects_the_later_part():
    t = np.linspace(0, 2e-6, 201)
    current = np.where(t < 1e-6, 1e-3, 3e-3)
    pins = {"VDD": (np.full(201, 1.0), current)}
    assert mean_power_mw(t, pins, 1.0e-6, 2e-6) == pytest.approx(3.0, rel=0.02)
    assert mean_power_mw(t, pins, 0.0, 0.99e-6) == pytest.approx(1.0, rel=0.02)


def test_bad_inputs_fail():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        mean_power_mw(t, {}, 0, 1e-6)
    with pytest.raises(ValueError):
        mean_power_mw(t, {"VDD": (np.ones(10), np.ones(11))}, 0, 1e-6)
    with pytest.raises(ValueError):
        mean_power_mw(t, {"VDD": (np.ones(11), np.ones(11))}, 0, 2e-6)
