"""Count noise of a charge-time measurement, estimated from .noise spectra."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal-length sequences of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return frequency, density


def ramp_charge_rms(frequency, current_density, duration):
    """RMS charge that a noise current adds over a ramp of `duration` seconds.

    `current_density` is the one-sided spectral density in A/rtHz. The ramp integrates
    the current, so each frequency is weighted by |sin(pi f T) / (pi f)|^2, which
    tends to T^2 below 1/T and gives S T / 2 for a white density S^2.
    """
    frequency, density = _spectrum(frequency, current_density)
    if not (math.isfinite(duration) and duration > 0):
        raise ValueError(f"bad ramp duration {duration}")
    weight = (np.sinc(frequency * duration) * duration) ** 2
    # the sinc lobes are averaged above 1/T, where a sparse grid would alias them
    high = frequency * duration > 1
    weight[high] = 1 / (2 * (np.pi * frequency[high]) ** 2)
    return float(math.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def integrated_rms(frequency, density):
    """RMS of a one-sided density (units/rtHz) over the given band."""
    frequency, density = _spectrum(frequency, density)
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


def count_noise_rms(charge_rms, threshold_rms, capacitance, current, period, temperature_c):
    """Count noise in clocks from the ramp charge, the comparator and the node's kT/C.

    The node is released from the discharge switch with kT/C of charge on it, and the
    comparator's input noise moves the crossing. Each is turned into clocks through the
    ramp's charge per clock.
    """
    for name, value in (("capacitance", capacitance), ("current", current), ("period", period)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"bad {name} {value}")
    if not (math.isfinite(charge_rms) and charge_rms >= 0 and math.isfinite(threshold_rms) and threshold_rms >= 0):
        raise ValueError("bad noise figure")
    ktc = math.sqrt(BOLTZMANN * (temperature_c + 273.15) * capacitance)
    per_clock = current * period
    total = math.sqrt(charge_rms ** 2 + (threshold_rms * capacitance) ** 2 + ktc ** 2)
    return total / per_clock


def sweeps_needed(count_rms, count, limit_pct, sigmas=3.0):
    """Averaged sweeps that keep a unit-to-spare ratio within `limit_pct` at `sigmas`.

    Both counts of the ratio are noisy, so one sweep's ratio has sqrt(2) times the
    relative noise of one count.
    """
    if not (math.isfinite(count_rms) and count_rms >= 0 and count > 0 and limit_pct > 0 and sigmas > 0):
        raise ValueError("bad count noise, count or limit")
    relative = sigmas * math.sqrt(2) * count_rms / count
    return max(1, math.ceil((relative / (limit_pct / 100)) ** 2))
