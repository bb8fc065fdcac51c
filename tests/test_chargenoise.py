import math

import numpy as np
import pytest

from tally.chargenoise import count_noise_rms, integrated_rms, ramp_charge_rms, sweeps_needed


def test_white_current_over_a_ramp():
    frequency = np.logspace(0, 10, 4001)
    density = np.full(frequency.size, 1e-15)
    duration = 50e-6
    expected = 1e-15 * math.sqrt(duration / 2)
    assert ramp_charge_rms(frequency, density, duration) == pytest.approx(expected, rel=0.02)
    # four times the duration doubles the charge noise
    assert ramp_charge_rms(frequency, density, 4 * duration) == pytest.approx(2 * expected, rel=0.02)


def test_band_limited_density():
    frequency = np.linspace(1, 1e6, 1001)
    density = np.where(frequency <= 5e5, 2e-9, 0.0)
    assert integrated_rms(frequency, density) == pytest.approx(2e-9 * math.sqrt(5e5), rel=0.01)


def test_one_clock_of_charge_is_one_count():
    # 2 nA for 50 ns is 0.1 fC
    assert count_noise_rms(1e-16, 0.0, 1e-30, 2e-9, 50e-9, -273.15) == pytest.approx(1.0, rel=1e-6)
    # a threshold noise of 1 mV on 1 pF is 1 fC, ten clocks
    assert count_noise_rms(0.0, 1e-3, 1e-12, 2e-9, 50e-9, -273.15) == pytest.approx(10.0, rel=1e-6)


def test_ktc_charge_adds():
    alone = count_noise_rms(0.0, 0.0, 265e-15, 2e-9, 50e-9, 27)
    assert alone == pytest.approx(math.sqrt(1.380649e-23 * 300.15 * 265e-15) / 1e-16, rel=1e-6)


def test_sweeps_for_a_ratio():
    # one count of noise in 1000 is 0.42 % at three sigma for the ratio: two sweeps
    assert sweeps_needed(1.0, 1000, 0.4) == 2
    assert sweeps_needed(0.5, 1000, 0.4) == 1
    assert sweeps_needed(2.0, 1000, 0.4) == 5


@pytest.mark.parametrize("call", [
    lambda: ramp_charge_rms([1, 2], [1e-15], 1e-6),
    lambda: ramp_charge_rms([2, 1], [1e-15, 1e-15], 1e-6),
    lambda: ramp_charge_rms([1, 2], [1e-15, float("nan")], 1e-6),
    lambda: ramp_charge_rms([1, 2], [1e-15, 1e-15], 0),
    lambda: integrated_rms([], []),
    lambda: count_noise_rms(1e-16, 0, 265e-15, 0, 50e-9, 27),
    lambda: sweeps_needed(float("nan"), 1000, 0.4),
    lambda: sweeps_needed(1.0, 0, 0.4),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
