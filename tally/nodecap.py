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


def stepped_charge(times, current, edges, average):
    """Charge that a stepping source delivers beyond its own DC current, and those DC currents.

    `edges` are the end of the first flat stretch, then for each step the end of its ramp
    and the end of the flat stretch after it. The DC current of a flat stretch is the mean
    over its last `average` seconds; during a ramp it is taken midway between the flats
    on either side.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = [float(e) for e in edges]
    if times.ndim != 1 or times.shape != current.shape or times.size < 3:
        raise ValueError("times and current must be equal-length records")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(current))):
        raise ValueError("current record is not finite")
    if len(edges) < 3 or len(edges) % 2 == 0:
        raise ValueError("edges must be a first flat end and pairs of ramp and flat ends")
    if any(b <= a for a, b in zip(edges, edges[1:])) or not average > 0:
        raise ValueError("edges must increase and the averaging time must be positive")
    if edges[0] - average < times[0] or edges[-1] > times[-1]:
        raise ValueError("the record does not cover the steps")

    def mean_before(t):
        inside = (times >= t - average) & (times <= t)
        if np.count_nonzero(inside) < 2:
            grid = np.linspace(t - average, t, 11)
            return float(np.mean(np.interp(grid, times, current)))
        grid = np.concatenate(([t - average], times[inside], [t]))
        values = np.interp(grid, times, current)
        return float(np.trapezoid(values, grid) / average)

    flats = [mean_before(edges[0])]
    baseline = 0.0
    for k in range(1, len(edges), 2):
        start, ramp_end, flat_end = edges[k - 1], edges[k], edges[k + 1]
        flats.append(mean_before(flat_end))
        baseline += 0.5 * (flats[-2] + flats[-1]) * (ramp_end - start) + flats[-1] * (flat_end - ramp_end)
    inside = (times > edges[0]) & (times < edges[-1])
    grid = np.concatenate(([edges[0]], times[inside], [edges[-1]]))
    total = float(np.trapezoid(np.interp(grid, times, current), grid))
    return total - baseline, flats
