"""Clock windows of a gated measurement run."""

import math


def merge_windows(windows):
    """Sorted windows with overlapping or touching ones joined."""
    cleaned = []
    for first, last in windows:
        first, last = int(first), int(last)
        if first < 0 or last <= first:
            raise ValueError(f"bad clock window [{first}, {last})")
        cleaned.append((first, last))
    merged = []
    for first, last in sorted(cleaned):
        if merged and first <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], last))
        else:
            merged.append((first, last))
    return merged


def gated_clock(windows, period, delay, edge, high):
    """PWL points (time, volts) of a clock that runs only inside the windows.

    Rising edge k is at delay + k * period whether it happens or not. A window
    [first, last) starts on rising edge `first` and ends after the falling edge of
    period last - 1, so the clock rests low between windows.
    """
    if not (period > 0 and 0 < edge < period / 4 and delay >= 0 and high > 0):
        raise ValueError("bad clock timing")
    points = [(0.0, 0.0)]
    for first, last in merge_windows(windows):
        for k in range(first, last):
            rise = delay + k * period
            fall = rise + period / 2
            points += [(rise, 0.0), (rise + edge, high), (fall, high), (fall + edge, 0.0)]
    return points


def clocks_run(windows):
    return sum(last - first for first, last in merge_windows(windows))


def trip_edge(crossing, period, delay):
    """First rising edge that reads a comparator decision taken after the crossing.

    The comparator decides on the falling edge half a period after each rising
    edge, and the decision is read on the rising edge that follows.
    """
    if not all(math.isfinite(x) for x in (crossing, period, delay)) or period <= 0:
        raise ValueError("bad crossing time or clock timing")
    fall = math.floor((crossing - delay - period / 2) / period) + 1
    return fall + 1


def aimed_window(release, predicted, shift, fresh, early, late):
    """Clock window [first, last) of a unit whose trip the held pass predicts at edge `predicted`.

    The trip is aimed `shift` edges off the prediction. The window opens `fresh` + `early`
    edges ahead of the aimed trip, so that a trip there still follows `fresh` decisions
    of 0, and closes `late` edges after it. A window that would open at or before the
    release raises.
    """
    values = (release, predicted, shift, fresh, early, late)
    if not all(isinstance(v, (int,)) or float(v).is_integer() for v in values):
        raise ValueError("edges and clock counts must be whole numbers")
    if fresh < 1 or early < 0 or late < 1:
        raise ValueError(f"bad window sizes fresh={fresh} early={early} late={late}")
    aimed = int(predicted) + int(shift)
    first, last = aimed - int(fresh) - int(early), aimed + int(late)
    if first <= release:
        raise ValueError(f"window opening at edge {first} is not after the release at edge {release}")
    return first, last, aimed
