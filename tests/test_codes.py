import numpy as np
import pytest

from tally.codes import first_full_output, thermometer_codes
from tally.decimate import sinc2


def pins_for(codes, vdd=1.2):
    return np.array([[vdd if k < code else 0.0 for code in codes] for k in range(7)])


def test_first_full_output_window():
    # output k ends at input 20k + 19 and starts 38 inputs earlier
    k = first_full_output(40)
    assert 20 * k + 19 - 38 >= 40
    assert 20 * (k - 1) + 19 - 38 < 40
    assert first_full_output(0) == 1
    assert first_full_output(41) == 3


def test_start_up_output_ignores_early_reads():
    step = np.zeros(120)
    step[:40] = 5.0
    k = first_full_output(40)
    assert sinc2(step)[k] == 0.0
    assert sinc2(step)[k - 1] != 0.0


def test_ramp_reads_pass_and_count():
    codes = np.array([0, 3, 7, 4] * 20)
    bits = pins_for(codes)
    # all seven pins at half supply during the supply ramp
    bits[:, :2] = 0.6
    found, bubbles = thermometer_codes(bits, 1.2)
    assert found[2:].tolist() == codes[2:].tolist()
    assert bubbles == 0


def test_undecided_pin_after_start_fails():
    bits = pins_for([4] * 60)
    bits[3, 45] = 0.6
    with pytest.raises(ValueError, match="d3.*clock 45"):
        thermometer_codes(bits, 1.2)


def test_bubble_counted_after_start_only():
    bits = pins_for([3] * 60)
    bits[5, 10] = 1.2
    assert thermometer_codes(bits, 1.2)[1] == 0
    bits[5, 50] = 1.2
    assert thermometer_codes(bits, 1.2)[1] == 1


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        thermometer_codes(np.zeros((6, 60)), 1.2)
    with pytest.raises(ValueError):
        thermometer_codes(np.full((7, 60), np.nan), 1.2)
    with pytest.raises(ValueError):
        thermometer_codes(pins_for([1] * 30), 1.2)
