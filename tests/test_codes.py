import numpy as np
import pytest

from lapwing.codes import code_error_lsb, crossings, ideal_code, lsb, word


def test_lsb_at_nominal_supply():
    # 0.9 V / 57.6 = 15.625 mV, so 32 codes span 0.5 V differential
    assert lsb(0.9) == pytest.approx(0.015625)
    assert 32 * lsb(0.9) == pytest.approx(0.5)


def test_ideal_code_sign_and_clamp():
    # +0.1 V is 6.4 LSB above mid-scale, -0.1 V is 6.4 below
    assert ideal_code(0.1, 0.9) == 22
    assert ideal_code(-0.1, 0.9) == 9
    assert ideal_code(0.0, 0.9) == 16
    assert ideal_code(-1.0, 0.9) == 0
    assert ideal_code(1.0, 0.9) == 31


def test_full_scale_follows_the_supply():
    # 0.1 V is 6.0 LSB at 0.96 V (16.667 mV) but 6.4 LSB at 0.9 V
    assert ideal_code(0.1, 0.96) == 22
    assert ideal_code(0.099, 0.96) == 21


def test_code_error_picks_the_worst_in_either_order():
    inputs = np.array([0.0, 0.1, -0.1])
    ideal = ideal_code(inputs, 0.9)
    codes = ideal + np.array([0, 2, -3])
    assert code_error_lsb(codes, inputs, 0.9) == 3
    assert code_error_lsb(codes[::-1], inputs[::-1], 0.9) == 3
    codes = ideal + np.array([0, -3, 2])
    assert code_error_lsb(codes, inputs, 0.9) == 3


def test_code_error_rejects_bad_input():
    with pytest.raises(ValueError):
        code_error_lsb([16, 16], [0.0], 0.9)
    with pytest.raises(ValueError):
        code_error_lsb([40], [0.0], 0.9)
    with pytest.raises(ValueError):
        code_error_lsb([16], [float("nan")], 0.9)
    with pytest.raises(ValueError):
        code_error_lsb([16], [0.0], 0.0)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    value = np.where(time < 2, time, 4 - time)
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.5])
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, "up")
    with pytest.raises(ValueError):
        crossings(time[:1], value[:1], 0.5, "rise")


def test_word_is_msb_first():
    assert word([[1], [0], [0], [0], [0]])[0] == 16
    assert word([[0], [0], [0], [0], [1]])[0] == 1
