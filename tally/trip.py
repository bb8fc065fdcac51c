"""Comparator trip points and the choice of counted units."""

import math

import numpy as np


def crossing(times, values, level, start, falling=False):
    """First time after `start` at which `values` passes `level`, linearly interpolated.

    A rising crossing goes from below the level to at or above it; `falling` reverses
    that. A record that never crosses raises.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be equal-length records of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("record is not finite")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not decrease")
    signed = (level - values) if falling else (values - level)
    after = np.flatnonzero(times >= start)
    if after.size < 2:
        raise ValueError(f"record ends before {start}")
    first = after[0]
    if signed[first] >= 0:
        raise ValueError(f"already past {level} at {start}")
    past = np.flatnonzero(signed[first:] >= 0)
    if not past.size:
        raise ValueError(f"no crossing of {level} after {start}")
    k = first + int(past[0])
    t0, t1, s0, s1 = times[k - 1], times[k], signed[k - 1], signed[k]
    return float(t0 + (t1 - t0) * (-s0) / (s1 - s0))


def decision_edge(trip_edge):
    """The falling edge whose decision the rising edge `trip_edge` reads first."""
    if trip_edge < 1:
        raise ValueError(f"bad trip edge {trip_edge}")
    return trip_edge - 1


def held_errors(ramps, capacitance, spares):
    """Held-pass ratio error of every unit against its side's spare, in percent.

    `ramps` and `capacitance` map unit names to ramp times and node capacitances,
    and `spares` maps a side letter to its spare.
    """
    errors = {}
    for unit, ramp in ramps.items():
        spare = spares.get(unit[0])
        if spare is None:
            raise ValueError(f"unit {unit} has no spare")
        if unit == spare:
            continue
        for value in (ramp, ramps.get(spare), capacitance.get(unit), capacitance.get(spare)):
            if value is None or not math.isfinite(value) or value <= 0:
                raise ValueError(f"missing or bad ramp or capacitance for {unit}")
        wanted = capacitance[unit] / capacitance[spare]
        errors[unit] = 100 * abs(ramp / ramps[spare] - wanted) / wanted
    return errors


def counted_units(order, errors, spares):
    """Units to count: on each side the first in `order`, the worst other by `errors`, and the spare."""
    chosen = []
    for side, spare in spares.items():
        units = [u for u in order if u[0] == side and u != spare]
        if not units:
            raise ValueError(f"side {side} has no units")
        missing = [u for u in units if u not in errors]
        if missing:
            raise ValueError(f"no held-pass error for {missing}")
        first = units[0]
        others = units[1:]
        picks = {first, spare}
        if others:
            picks.add(max(others, key=lambda u: (errors[u], u)))
        chosen += [u for u in order if u in picks]
    return [u for u in order if u in chosen]


def probe_level(levels, plate_at_falls, settled):
    """Plate level at which a clocked comparator first trips on a slow rising ramp.

    `levels[k]` is the output read at rising edge k, which holds the decision of
    falling edge k - 1, and `plate_at_falls[k]` is the plate voltage at falling edge k.
    The output must read 0 from edge `settled` for at least three edges. The level is
    the midpoint between the last falling edge that decided 0 and the first that
    decided 1. Only that first 1 counts, as in the sequencer, because meas_cmp can
    fall back to 0 for a few clocks after its first trip.
    """
    levels = np.asarray(levels)
    plate = np.asarray(plate_at_falls, dtype=float)
    if levels.ndim != 1 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("levels must be a sequence of 0 and 1")
    if plate.ndim != 1 or plate.size < levels.size - 1 or not np.all(np.isfinite(plate)):
        raise ValueError("plate record must be finite and cover every falling edge")
    if not 1 <= settled < levels.size:
        raise ValueError(f"settling edge {settled} outside the record")
    ones = np.flatnonzero(levels[settled:] == 1)
    if not ones.size:
        raise ValueError("the comparator never tripped")
    trip = settled + int(ones[0])
    if trip - settled < 3:
        raise ValueError(f"the comparator tripped at edge {trip}, too soon after edge {settled}")
    return float(0.5 * (plate[trip - 2] + plate[trip - 1])), trip


def ramp_from_record(times, values, level, release, end, fit=2e-6):
    """Ramp time from `release` to `level` as a counted run recorded it.

    Where the record crosses the level before `end`, the crossing is used. Where the
    run moved on at `end` below the level, the ramp is extended at its slope over the
    last `fit` seconds before `end`. A record that falls or stays flat raises.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not release < end <= times[-1]:
        raise ValueError(f"record of {times[-1]} s does not reach {end} from {release}")
    try:
        found = crossing(times, values, level, release)
    except ValueError:
        found = None
    if found is not None and found <= end:
        return found - release
    start = max(release, end - fit)
    span = times[(times >= start) & (times <= end)]
    if span.size < 2:
        span = np.linspace(start, end, 3)
    slope = np.polyfit(span, np.interp(span, times, values), 1)[0]
    now = float(np.interp(end, times, values))
    if not (np.isfinite(slope) and slope > 0) or now >= level:
        raise ValueError(f"ramp below {level} has no rising slope before {end}")
    return end + (level - now) / slope - release
