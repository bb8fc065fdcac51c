import numpy as np
import pytest

from tally.counts import COUNT_LIMIT, count_after, count_in_window, edge_levels, window_miss


def test_levels_from_samples():
    samples = [0.01, 0.05, 1.18, 1.2, 0.0]
    assert list(edge_levels(samples, 1.2)) == [0, 0, 1, 1, 0]


def test_count_is_zero_edges_before_the_first_one():
    levels = np.array([1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1])
    # released after edge 2: edges 3..7 see 0, edge 8 sees the trip
    assert count_after(levels, 2) == 5


def test_release_edge_itself_is_not_counted():
    levels = np.array([0, 0, 0, 1])
    assert count_after(levels, 0) == 2
    assert count_after(levels, 1) == 1


def test_two_units_in_one_record():
    levels = np.zeros(60, dtype=int)
    levels[15:20] = 1
    levels[50:] = 1
    assert count_after(levels, 4, 20) == 10
    assert count_after(levels, 20, 60) == 29


def test_inverted_output_reads_wrong():
    levels = np.array([0] * 10 + [1] * 5)
    assert count_after(levels, 0) == 9
    assert count_after(1 - levels, 0) == 0


def test_saturates_at_the_limit():
    levels = np.zeros(COUNT_LIMIT + 10, dtype=int)
    assert count_after(levels, 0) == COUNT_LIMIT
    levels[COUNT_LIMIT + 5] = 1
    assert count_after(levels, 0) == COUNT_LIMIT


def test_unfinished_count_fails():
    with pytest.raises(ValueError, match="no trip"):
        count_after(np.zeros(100, dtype=int), 3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        edge_levels([0.0, 0.6, 1.2], 1.2)
    with pytest.raises(ValueError):
        edge_levels([], 1.2)
    with pytest.raises(ValueError):
        edge_levels([0.0, np.nan], 1.2)
    with pytest.raises(ValueError):
        count_after([0, 2, 1], 0)
    with pytest.raises(ValueError):
        count_after([0, 0, 1], 5)


def test_count_inside_a_clock_window():
    levels = np.zeros(200, dtype=int)
    levels[150:] = 1
    # released after edge 20: edges 21..149 see 0
    assert count_in_window(levels, 20, 140, 155) == 129
    assert count_in_window(levels, 20, 140, 155) == count_after(levels, 20)


def test_trip_too_early_in_the_window_fails():
    levels = np.zeros(200, dtype=int)
    levels[150:] = 1
    with pytest.raises(ValueError, match="within 3 edges"):
        count_in_window(levels, 20, 147, 160)
    with pytest.raises(ValueError, match="within 2 edges"):
        count_in_window(levels, 20, 148, 160, lead=2)
    assert count_in_window(levels, 20, 146, 160) == 129


def test_trip_after_the_window_fails():
    levels = np.zeros(200, dtype=int)
    levels[150:] = 1
    with pytest.raises(ValueError, match="no trip"):
        count_in_window(levels, 20, 130, 149)
    assert count_in_window(levels, 20, 130, 150) == 129


def test_window_outside_the_record_fails():
    with pytest.raises(ValueError):
        count_in_window(np.zeros(50, dtype=int), 20, 40, 60)
    with pytest.raises(ValueError):
        count_in_window(np.zeros(50, dtype=int), 30, 20, 40)


def test_window_miss_tells_late_from_early():
    levels = np.zeros(60, dtype=int)
    assert window_miss(levels, 10, 40, 12) == 1
    levels[12:] = 1
    assert window_miss(levels, 10, 40, 12) == -1
    levels[:] = 0
    levels[30:] = 1
    assert window_miss(levels, 10, 40, 12) == 0
    with pytest.raises(ValueError):
        window_miss(levels, 40, 70, 12)
    garbled = levels.astype(float)
    garbled[20] = 0.5
    with pytest.raises(ValueError):
        window_miss(garbled, 10, 40, 12)
