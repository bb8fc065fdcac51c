"""Reading the thermometer code pins of a whole-circuit run."""

import math

import numpy as np

from tally.decimate import DECIMATION

# power-up ramp and decimator start-up, in clocks
START_CLOCKS = 40


def first_full_output(start, decimation=DECIMATION):
    """Index of the first sinc-squared output whose whole window lies at or after `start`."""
    if start < 0:
        raise ValueError("start clock must not be negative")
    # output k covers inputs decimation * k - (decimation - 1) to decimation * k + decimation - 1
    return math.ceil((start + decimation - 1) / decimation)


def thermometer_codes(bits, vdd, start=START_CLOCKS):
    """Count of high pins at each read, with a level check from clock `start` on.

    `bits` holds one row per code pin and one column per clock. Reads before
    `start` fall in the power-up and the decimator's start-up, so a pin between
    the logic levels there is no fault; the codes returned for them are never
    used by an output from first_full_output(start).
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != 7:
        raise ValueError(f"expected 7 code pins by clocks, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise ValueError("code pin readings must be finite")
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if bits.shape[1] <= start:
        raise ValueError(f"{bits.shape[1]} clocks read, none after the start-up of {start}")
    late = bits[:, start:]
    undecided = (late > 0.2 * vdd) & (late < 0.8 * vdd)
    if np.any(undecided):
        pin, clock = np.argwhere(undecided)[0]
        raise ValueError(f"code pin d{pin} sits between the logic levels at clock {clock + start}")
    high = bits > 0.5 * vdd
    bubbles = int(np.sum(high[1:, start:] & ~high[:-1, start:]))
    return np.sum(high, axis=0), bubbles
