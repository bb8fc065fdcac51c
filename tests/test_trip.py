import numpy as np
import pytest

from tally.trip import counted_units, crossing, decision_edge, held_errors, probe_level, ramp_from_record

SPARES = {"p": "ps", "n": "ns"}
ORDER = ["p0", "p1", "p2", "ps", "n0", "n1", "n2", "ns"]


def test_rising_ramp_crossing():
    times = np.linspace(0, 10e-6, 11)
    values = 0.04e6 * times
    assert crossing(times, values, 0.2, 0.0) == pytest.approx(5e-6)
    assert crossing(times, values, 0.25, 1e-6) == pytest.approx(6.25e-6)


def test_falling_crossing_and_wrong_direction():
    times = np.linspace(0, 10, 11)
    values = 1 - 0.1 * times
    assert crossing(times, values, 0.35, 0, falling=True) == pytest.approx(6.5)
    with pytest.raises(ValueError):
        crossing(times, values, 0.35, 0)


def test_crossing_only_after_start():
    times = np.arange(8.0)
    values = np.array([0, 1, 0, 0, 0.5, 1, 1, 1])
    assert crossing(times, values, 0.5, 2.0) == pytest.approx(4.0)
    assert crossing(times, values, 0.5, 0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("times, values, start", [
    ([0, 1, 2], [0, 0.1, 0.2], 0),
    ([0, 1], [0, float("nan")], 0),
    ([0, 1, 2], [0, 1], 0),
    ([0, 1, 2], [0, 0.6, 1], 5),
    ([0, 1, 2], [0.6, 0.7, 0.8], 0),
])
def test_crossing_that_cannot_be_found_fails(times, values, start):
    with pytest.raises(ValueError):
        crossing(times, values, 0.5, start)


def test_decision_edge_is_the_one_before():
    assert decision_edge(120) == 119
    with pytest.raises(ValueError):
        decision_edge(0)


def test_held_errors_against_the_spare():
    ramps = {"p0": 102e-6, "ps": 100e-6, "n0": 98e-6, "ns": 100e-6}
    caps = {"p0": 204e-15, "ps": 200e-15, "n0": 196e-15, "ns": 200e-15}
    errors = held_errors(ramps, caps, {"p": "ps", "n": "ns"})
    assert set(errors) == {"p0", "n0"}
    assert errors["p0"] == pytest.approx(0.0, abs=1e-9)
    caps["n0"] = 200e-15
    assert held_errors(ramps, caps, {"p": "ps", "n": "ns"})["n0"] == pytest.approx(2.0)
    del caps["ns"]
    with pytest.raises(ValueError):
        held_errors(ramps, caps, {"p": "ps", "n": "ns"})


def test_counted_units_take_first_worst_and_spare():
    errors = {"p0": 0.9, "p1": 0.1, "p2": 0.3, "n0": 0.0, "n1": 0.5, "n2": 0.2}
    assert counted_units(ORDER, errors, SPARES) == ["p0", "p2", "ps", "n0", "n1", "ns"]
    errors.update(p1=0.3, p2=0.1, n1=0.2, n2=0.5)
    assert counted_units(ORDER, errors, SPARES) == ["p0", "p1", "ps", "n0", "n2", "ns"]


def test_counted_units_need_every_error():
    with pytest.raises(ValueError):
        counted_units(ORDER, {"p0": 0.1, "p1": 0.2}, SPARES)


def test_probe_level_brackets_the_trip():
    falls = 0.30 + 0.001 * np.arange(100)
    levels = np.zeros(101, dtype=int)
    # decisions at falls 50 and later read 1 from edge 51
    levels[51:] = 1
    level, trip = probe_level(levels, falls, 10)
    assert trip == 51
    assert level == pytest.approx(0.3495)
    levels[:] = 0
    levels[31:] = 1
    assert probe_level(levels, falls, 10)[0] == pytest.approx(0.3295)


def test_probe_level_rejects_a_trip_it_cannot_bracket():
    falls = 0.30 + 0.001 * np.arange(100)
    early = np.zeros(101, dtype=int)
    early[11:] = 1
    with pytest.raises(ValueError):
        probe_level(early, falls, 10)
    with pytest.raises(ValueError):
        probe_level(np.zeros(101, dtype=int), falls, 10)
    chatter = np.zeros(101, dtype=int)
    chatter[40] = 1
    with pytest.raises(ValueError):
        probe_level(chatter, falls[:20], 10)
    garbled = chatter.astype(float)
    garbled[60] = 0.5
    with pytest.raises(ValueError):
        probe_level(garbled, falls, 10)


def test_probe_level_takes_the_first_trip_as_the_sequencer_does():
    falls = 0.30 + 0.001 * np.arange(100)
    # two ones, seven zeros, then ones for good (ss_hot sample 1)
    levels = np.zeros(101, dtype=int)
    levels[[40, 41]] = 1
    levels[49:] = 1
    level, trip = probe_level(levels, falls, 10)
    assert trip == 40
    assert level == pytest.approx(0.3385)


def test_ramp_from_a_record_that_crossed():
    times = np.linspace(0, 100e-6, 1001)
    values = np.clip(8e3 * (times - 10e-6), 0, None)
    assert ramp_from_record(times, values, 0.4, 10e-6, 90e-6) == pytest.approx(50e-6, rel=1e-6)


def test_ramp_from_a_record_cut_short_is_extended_at_its_slope():
    times = np.linspace(0, 100e-6, 1001)
    values = np.where(times < 40e-6, 8e3 * times, 0.0)
    assert ramp_from_record(times, values, 0.4, 0.0, 39e-6) == pytest.approx(50e-6, rel=1e-3)
    assert ramp_from_record(times, values, 0.4, 5e-6, 39e-6) == pytest.approx(45e-6, rel=1e-3)


def test_ramp_from_a_flat_or_short_record_fails():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        ramp_from_record(times, np.full(101, 0.1), 0.4, 0.0, 9e-6)
    with pytest.raises(ValueError):
        ramp_from_record(times, 1e4 * times, 0.4, 0.0, 20e-6)
