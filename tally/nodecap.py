"""Charge-node capacitance from small-signal admittance at several bias points."""

import numpy as np


def capacitance_from_ac(frequency, current_imag, amplitude=1.0):
    """Capacitance of a node driven by an ac source, from the imaginary part of the current into it."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"bad frequency {frequency}")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"bad ac amplitude {amplitude}")
    if not np.isfinite(current_imag):
        raise ValueError("ac current is not finite")
    return float(current_imag) / (2 * np.pi * frequency * amplitude)


def charge_capacitance(bias, capacitance, start=0.0, stop=0.4):
    """Charge that takes the node from `start` to `stop`, divided by the swing.

    The small-signal capacitance is given at bias points that must span the swing;
    the charge is their Simpson integral on the given (unevenly spaced) points.
    """
    bias = np.asarray(bias, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if bias.ndim != 1 or bias.shape != capacitance.shape:
        raise ValueError("bias and capacitance must be equal-length sequences")
    if bias.size < 3:
        raise ValueError("at least three bias points are needed")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(capacitance))):
        raise ValueError("bias points or capacitances are not finite")
    if np.any(np.diff(bias) <= 0):
        raise ValueError("bias points must increase")
    if np.any(capacitance <= 0):
        raise ValueError("a node capacitance is not positive")
    if stop <= start:
        raise ValueError("empty swing")
    if abs(bias[0] - start) > 1e-9 or abs(bias[-1] - stop) > 1e-9:
        raise ValueError(f"bias points {bias[0]}..{bias[-1]} do not span {start}..{stop}")
    from scipy.integrate import simpson

    return float(simpson(capacitance, x=bias) / (stop - start))
