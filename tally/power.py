"""Mean power drawn from the supply and reference pins."""

import numpy as np


def mean_power_mw(time, pins, start, stop):
    """Mean of the summed V x I into the IP between start and stop, in mW.

    `pins` maps a pin name to (voltage, current into the pin) arrays on `time`.
    A reference pin that returns current to its source counts negative.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be increasing with at least two points")
    if not pins:
        raise ValueError("no supply or reference pin given")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("fewer than two points in the power window")
    total = np.zeros(np.count_nonzero(window))
    for name, (voltage, current) in pins.items():
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.shape != time.shape or current.shape != time.shape:
            raise ValueError(f"{name}: waveform length differs from the time axis")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise ValueError(f"{name}: waveform is not finite")
        total += voltage[window] * current[window]
    span = time[window][-1] - time[window][0]
    return 1e3 * float(np.trapezoid(total, time[window]) / span)
