import numpy as np
import pytest

from tally.decimate import code_to_level, sinc2, track_error_pct


def test_sinc2_passes_dc_after_start_up():
    out = sinc2(np.full(200, 0.25))
    assert out[0] == pytest.approx(0.25 * 210 / 400)
    assert np.allclose(out[2:], 0.25)


def test_sinc2_kills_tone_at_output_rate():
    n = np.arange(400)
    tone = np.sin(2 * np.pi * n / 20)
    assert np.max(np.abs(sinc2(tone)[2:])) < 1e-12


def test_sinc2_tap_sum_and_step_edge():
    step = np.zeros(100)
    step[50:] = 1.0
    out = sinc2(step)
    # output 2 ends at index 59: ten ones through a triangle of 39 taps
    assert out[2] == pytest.approx(sum(range(1, 11)) / 400)
    assert out[1] == 0.0


def test_code_levels_ends_and_sign():
    assert code_to_level([0, 7, 4]).tolist() == pytest.approx([-1.0, 1.0, 1 / 7])


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        code_to_level([8])
    with pytest.raises(ValueError):
        code_to_level([1.5])


def test_track_error_known_offset():
    n = 260
    codes = np.full(n, 4)
    inputs = np.zeros(n)
    # level 1/7 against zero input is 14.29 % of full scale
    assert track_error_pct(codes, inputs) == pytest.approx(100 / 7)


def test_track_error_sign_and_scale_of_input():
    n = 260
    codes = np.full(n, 4)
    assert track_error_pct(codes, np.full(n, 0.6 / 7)) == pytest.approx(0.0, abs=1e-9)
    assert track_error_pct(codes, np.full(n, -0.6 / 7)) == pytest.approx(200 / 7)


def test_track_error_ideal_quantizer_sine_is_small():
    n = np.arange(256)
    x = 0.3 * np.sin(2 * np.pi * 5 * n / 256)
    # first-order noise shaping around a 3-bit quantizer
    codes, error = [], 0.0
    for value in x / 0.6:
        wanted = value - error
        k = int(np.clip(np.round((wanted * 7 + 7) / 2), 0, 7))
        level = (2 * k - 7) / 7
        error = level - wanted
        codes.append(k)
    assert track_error_pct(codes, x) < 3.0


def test_track_error_rejects_garbled_input():
    with pytest.raises(ValueError):
        track_error_pct([4] * 100, [0.0] * 99)
    with pytest.raises(ValueError):
        track_error_pct([4] * 100, [np.nan] * 100)
    with pytest.raises(ValueError):
        track_error_pct([], [])
