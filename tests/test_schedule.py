import numpy as np
import pytest

from tally.schedule import aimed_window, clocks_run, gated_clock, merge_windows, trip_edge

PERIOD = 50e-9
DELAY = 1e-9


def test_windows_merge_in_any_order():
    assert merge_windows([(10, 15), (0, 5), (4, 8)]) == [(0, 8), (10, 15)]
    assert merge_windows([(0, 5), (5, 9)]) == [(0, 9)]
    assert clocks_run([(0, 5), (3, 9), (20, 22)]) == 11


def test_clock_keeps_nominal_edge_times():
    points = gated_clock([(2, 4), (10, 11)], PERIOD, DELAY, 150e-12, 1.2)
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v == 1.2 and before == 0.0]
    assert rises == pytest.approx([DELAY + k * PERIOD + 150e-12 for k in (2, 3, 10)], abs=1e-15)
    assert points[-1] == (pytest.approx(DELAY + 10.5 * PERIOD + 150e-12, abs=1e-15), 0.0)
    times = [t for t, _ in points]
    assert times == sorted(times)


def test_clock_rests_low_between_windows():
    points = np.array(gated_clock([(2, 3), (6, 7)], PERIOD, DELAY, 150e-12, 1.2))
    between = np.linspace(DELAY + 2.6 * PERIOD, DELAY + 6 * PERIOD, 200)
    assert np.all(np.interp(between, points[:, 0], points[:, 1]) == 0.0)
    inside = DELAY + 6.25 * PERIOD
    assert np.interp(inside, points[:, 0], points[:, 1]) == 1.2


def test_trip_is_read_on_the_edge_after_the_next_fall():
    # falls at 26 ns + k x 50 ns; a crossing at 100 ns is decided at 126 ns, read at edge 3
    assert trip_edge(100e-9, PERIOD, DELAY) == 3
    assert trip_edge(125e-9, PERIOD, DELAY) == 3
    assert trip_edge(127e-9, PERIOD, DELAY) == 4
    assert trip_edge(53e-6, PERIOD, DELAY) == 1061


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        merge_windows([(5, 5)])
    with pytest.raises(ValueError):
        merge_windows([(-1, 3)])
    with pytest.raises(ValueError):
        gated_clock([(0, 2)], PERIOD, DELAY, 30e-9, 1.2)
    with pytest.raises(ValueError):
        trip_edge(float("nan"), PERIOD, DELAY)


def test_aimed_window_brackets_the_aimed_trip():
    assert aimed_window(100, 1200, -9, 12, 4, 5) == (1175, 1196, 1191)
    assert aimed_window(100, 1200, 9, 12, 4, 5) == (1193, 1214, 1209)
    # a late window and an early one differ by exactly the shift
    late = aimed_window(100, 1200, 21, 12, 10, 32)
    early = aimed_window(100, 1200, -21, 12, 10, 32)
    assert late[0] - early[0] == 42


def test_aimed_window_refuses_to_open_before_the_release():
    with pytest.raises(ValueError):
        aimed_window(1190, 1200, 0, 12, 4, 5)
    with pytest.raises(ValueError):
        aimed_window(100, 1200, 0.5, 12, 4, 5)
    with pytest.raises(ValueError):
        aimed_window(100, 1200, 0, 0, 4, 5)
