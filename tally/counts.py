"""Unit counts from the measurement comparator's latched output."""

import numpy as np

COUNT_LIMIT = 2047


def edge_levels(samples, vdd):
    """Logic levels of the comparator output sampled at successive rising clock edges.

    A sample between 20% and 80% of VDD is neither level and raises, because the
    sequencer would read it as an unknown.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("no comparator samples")
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"bad supply {vdd}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("comparator samples are not finite")
    high = samples > 0.8 * vdd
    low = samples < 0.2 * vdd
    unknown = np.flatnonzero(~(high | low))
    if unknown.size:
        k = int(unknown[0])
        raise ValueError(f"comparator output {samples[k]:.3f} V at edge {k} is neither level")
    return high.astype(int)


def count_after(levels, release, stop=None, limit=COUNT_LIMIT):
    """Rising edges after the release edge at which the output is still 0.

    `levels[k]` is the output seen at edge k and the discharge switch opens just after
    edge `release`. The first edge that sees a 1 ends the count, which saturates at
    `limit`. A count that neither trips nor saturates before edge `stop` (or the end of
    the record) raises, because its value is unknown.
    """
    levels = np.asarray(levels)
    if levels.ndim != 1 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("levels must be a sequence of 0 and 1")
    end = levels.size if stop is None else min(int(stop), levels.size)
    if not 0 <= release < end:
        raise ValueError(f"release edge {release} outside the record of {end} edges")
    window = levels[release + 1:end]
    ones = np.flatnonzero(window == 1)
    if ones.size and ones[0] < limit:
        return int(ones[0])
    if window.size >= limit:
        return limit
    raise ValueError(f"no trip within the {window.size} edges after edge {release}")


def count_in_window(levels, release, first, last, lead=3, limit=COUNT_LIMIT):
    """Count of a unit whose trip must fall inside the clock window [first, last).

    With the clock held between windows, the sample at edge k is a fresh decision
    only for first < k <= last. The trip must come after at least `lead` fresh
    samples of 0, otherwise the window opened too late and the count is unknown.
    """
    levels = np.asarray(levels)
    if levels.ndim != 1 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("levels must be a sequence of 0 and 1")
    if not 0 <= release < first < last < levels.size:
        raise ValueError(f"release {release} and window [{first}, {last}) do not fit {levels.size} edges")
    fresh = levels[first + 1:last + 1]
    ones = np.flatnonzero(fresh == 1)
    if not ones.size:
        raise ValueError(f"no trip inside the clock window [{first}, {last}) after release {release}")
    if ones[0] < lead:
        raise ValueError(f"trip at edge {first + 1 + ones[0]} is within {lead} edges of the window start {first}")
    trip = first + 1 + int(ones[0])
    return min(trip - release - 1, limit)


def window_miss(levels, first, last, lead):
    """Which way a trip missed the clock window [first, last): +1 after it, -1 too early, 0 no miss.

    A window with no fresh 1 missed a later trip, and one whose first 1 comes within
    `lead` fresh samples of its start opened too late for an earlier one.
    """
    levels = np.asarray(levels)
    if levels.ndim != 1 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("levels must be a sequence of 0 and 1")
    if not 0 <= first < last < levels.size:
        raise ValueError(f"window [{first}, {last}) does not fit {levels.size} edges")
    ones = np.flatnonzero(levels[first + 1:last + 1] == 1)
    if not ones.size:
        return 1
    return -1 if ones[0] < lead else 0
