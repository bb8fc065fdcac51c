"""Sinc-squared decimation and the tracking error of the modulator output."""

import numpy as np

DECIMATION = 20
FULL_SCALE_V = 0.6
LEVELS = 8


def _as_samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty sequence of samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: samples must be finite")
    return array


def sinc2(samples, decimation=DECIMATION):
    """Two cascaded boxcars of `decimation` taps, one output every `decimation` inputs.

    Output k is the filter at input index decimation * k + decimation - 1, so the
    first two outputs still hold the filter's start-up.
    """
    samples = _as_samples(samples, "sinc2 input")
    if decimation < 1:
        raise ValueError("decimation must be at least 1")
    boxcar = np.ones(decimation) / decimation
    taps = np.convolve(boxcar, boxcar)
    filtered = np.convolve(samples, taps)[: samples.size]
    return filtered[decimation - 1 :: decimation]


def code_to_level(codes):
    """Thermometer count k (0..7) to the output level (2k - 7) / 7 in full scale."""
    codes = _as_samples(codes, "codes")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > LEVELS - 1):
        raise ValueError("codes must be integers from 0 to 7")
    return (2.0 * codes - (LEVELS - 1)) / (LEVELS - 1)


def track_error_pct(codes, input_diff_v, drop=2, decimation=DECIMATION):
    """rms difference of decimated output and input, in % of full scale."""
    levels = code_to_level(codes)
    inputs = _as_samples(input_diff_v, "input") / FULL_SCALE_V
    if levels.size != inputs.size:
        raise ValueError(f"{levels.size} codes against {inputs.size} input samples")
    output = sinc2(levels, decimation)[drop:]
    reference = sinc2(inputs, decimation)[drop:]
    if output.size < 2:
        raise ValueError("too few samples for two decimated outputs after the start-up")
    return 100.0 * float(np.sqrt(np.mean((output - reference) ** 2)))
