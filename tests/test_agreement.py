import numpy as np
import pytest

from lapwing.agreement import first_code_errors, sndr_gap_db
from lapwing.codes import ideal_code

VDDA = 0.9
TONE = 0.236 * np.sin(2 * np.pi * 15 / 32 * np.arange(32) + 0.3)


def test_first_code_errors_take_each_release_first_code():
    transistors = [[16, 3, 4], [20, 21]]
    model = [[15, 9, 9], [22, 21]]
    assert first_code_errors(transistors, model) == [1, 2]
    assert first_code_errors(model, transistors) == [1, 2]


@pytest.mark.parametrize("transistors, model", [([[1, 2]], [[1]]), ([[1]], [[1], [2]]), ([[]], [[]]), ([], [])])
def test_first_code_errors_reject_unequal_records(transistors, model):
    with pytest.raises(ValueError):
        first_code_errors(transistors, model)


def test_identical_codes_have_no_gap():
    codes = ideal_code(TONE, VDDA)
    first, second, gap = sndr_gap_db(codes, codes, 15)
    assert first == pytest.approx(second)
    assert gap == 0.0


def test_gap_is_the_same_in_both_orders_and_sees_a_lost_bit():
    codes = ideal_code(TONE, VDDA)
    coarse = 2 * (codes // 2)  # one bit fewer costs about 6 dB
    first, second, gap = sndr_gap_db(codes, coarse, 15)
    assert first > second
    assert gap == pytest.approx(sndr_gap_db(coarse, codes, 15)[2])
    assert 4.0 < gap < 8.0


def test_unequal_records_fail():
    codes = ideal_code(TONE, VDDA)
    with pytest.raises(ValueError):
        sndr_gap_db(codes, codes[:-1], 15)
