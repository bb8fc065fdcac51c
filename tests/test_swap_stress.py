import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import swap_stress  # noqa: E402
from benchlib import BenchError  # noqa: E402

VDD = 1.2
STEP = 1e-9


def record(windows):
    """Select waves high over [first, last) clocks, sampled every nanosecond."""
    clocks = swap_stress.CLOCKS
    time = swap_stress.CLK_DELAY + np.arange(0, clocks * swap_stress.PERIOD, STEP)
    data = {"time": time}
    clock = (time - swap_stress.CLK_DELAY) / swap_stress.PERIOD
    for k in range(3):
        wave = np.zeros_like(time)
        for first, last in windows.get(k, []):
            wave[(clock >= first) & (clock < last)] = VDD
        data[f"v(xip.sel{k})"] = wave
    return data


GOOD = {0: [(43, 119), (253, 290)], 1: [(119, 195)], 2: [(195, 227)]}


def test_events_of_a_full_sequence():
    found = swap_stress.events(record(GOOD), VDD)
    assert found["sel0_on"] == [43, 253]
    assert found["sel0_off"] == [119, 290]
    assert found["sel1_on"] == [119]
    assert found["sel2_off"] == [227]


def test_no_abort_fails():
    windows = {**GOOD, 2: [(195, 271)]}
    with pytest.raises(BenchError, match="abort"):
        swap_stress.events(record(windows), VDD)


def test_reset_that_releases_nothing_fails():
    windows = {**GOOD, 0: [(43, 119), (253, 329)]}
    with pytest.raises(BenchError, match="RST_N"):
        swap_stress.events(record(windows), VDD)


def test_no_second_unit_fails():
    windows = {0: [(43, 119), (253, 290)], 2: [(195, 227)]}
    with pytest.raises(BenchError, match="two units"):
        swap_stress.events(record(windows), VDD)


def test_reset_falls_in_phase_two():
    text = swap_stress.reset_pwl()
    times = [float(v) for v in text[4:-1].split()[0::2]]
    assert text[4:-1].split()[1::2] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    low = times[4]
    since_rise = (low - swap_stress.CLK_DELAY) % swap_stress.PERIOD
    assert swap_stress.PERIOD / 2 < since_rise < swap_stress.PERIOD
    assert times[6] - times[4] == pytest.approx(swap_stress.RESET_CLOCKS * swap_stress.PERIOD)


def test_frozen_run_holds_test_low():
    assert swap_stress.test_pwl(True) == "dc 0"
    levels = swap_stress.test_pwl(False)[4:-1].split()[1::2]
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
