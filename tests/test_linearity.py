import numpy as np
import pytest

from lapwing.linearity import (conversion_steps, convert, gain_corrected, largest, linearity, running_transitions,
                               transition_levels, weights)

IDEAL = [8.0, 4.0, 2.0, 1.0]


def test_ideal_array_has_no_error():
    levels = transition_levels(IDEAL, IDEAL)
    assert levels == pytest.approx(np.arange(1, 32) - 16.0)
    dnl, inl, lsb = linearity(levels)
    assert lsb == pytest.approx(1.0)
    assert largest(dnl) == pytest.approx(0.0, abs=1e-12)
    assert largest(inl) == pytest.approx(0.0, abs=1e-12)


def test_one_unit_too_many_in_the_p_side_msb():
    # Every code from 17 up moves one unit higher: T(c) = c - 16 up to c = 16, c - 15 above.
    # LSB = (16 - (-15)) / 30 = 31/30, so code 16 is 2 units wide, DNL = 2 x 30/31 - 1 = 29/31,
    # and every other code has DNL = 30/31 - 1 = -1/31. The end-point INL falls to
    # 15 x 30/31 - 15 = -15/31 at code 16 and jumps to 16 x 30/31 - 15 = +14/31 at code 17.
    levels = transition_levels([9.0, 4.0, 2.0, 1.0], IDEAL)
    dnl, inl, lsb = linearity(levels)
    assert lsb == pytest.approx(31 / 30)
    assert dnl[15] == pytest.approx(29 / 31)  # dnl[i] is code i + 1
    assert np.delete(dnl, 15) == pytest.approx(np.full(29, -1 / 31))
    assert inl[15] == pytest.approx(-15 / 31)  # inl[i] is transition i + 1
    assert inl[16] == pytest.approx(14 / 31)
    assert largest(dnl) == pytest.approx(29 / 31)
    assert largest(inl) == pytest.approx(15 / 31)


def test_the_n_side_unit_mirrors_the_error():
    # The extra unit on the N side lowers codes 1 to 15 instead, so code 15 is wide and INL changes sign
    dnl, inl, _ = linearity(transition_levels(IDEAL, [9.0, 4.0, 2.0, 1.0]))
    assert dnl[14] == pytest.approx(29 / 31)
    assert inl[15] == pytest.approx(15 / 31)
    assert largest(inl) == pytest.approx(15 / 31)


def test_a_unit_missing_from_the_msb_loses_code_16():
    # T(17) = 7 - 4 - 2 - 1 = 0 = T(16), so code 16 is missing, and LSB = (14 - (-15)) / 30 = 29/30
    levels = transition_levels([7.0, 4.0, 2.0, 1.0], IDEAL)
    assert levels[15] == levels[16] == 0.0
    dnl, inl, lsb = linearity(levels)
    assert lsb == pytest.approx(29 / 30)
    assert dnl[15] == pytest.approx(-1.0)
    assert dnl[0] == pytest.approx(30 / 29 - 1)


def test_levels_agree_with_a_fine_scan_of_the_converter():
    # a badly mismatched array with missing and wide codes
    steps_p, steps_n = [9.3, 3.1, 2.6, 0.7], [7.2, 4.9, 1.4, 1.2]
    inputs = np.arange(-20.0, 20.0, 0.001)
    codes = np.array([convert(x, steps_p, steps_n) for x in inputs])
    assert np.all(np.diff(codes) >= 0)
    scanned = [inputs[np.argmax(codes >= code)] for code in range(1, 32)]
    assert transition_levels(steps_p, steps_n) == pytest.approx(scanned, abs=0.0011)


def test_steps_from_the_two_mid_scale_conversions():
    # +0.5 LSB switches P8 then N4, N2, N1; -0.5 LSB switches N8 then P4, P2, P1
    high = [0.5, 0.5 - 8.2, 0.5 - 8.2 + 3.9, 0.5 - 8.2 + 3.9 + 2.1, 0.5 - 8.2 + 3.9 + 2.1 + 1.05]
    low = [-0.5, -0.5 + 7.8, -0.5 + 7.8 - 4.1, -0.5 + 7.8 - 4.1 - 1.9, -0.5 + 7.8 - 4.1 - 1.9 - 0.95]
    steps_p, steps_n = conversion_steps([high, low])
    assert steps_p == pytest.approx([8.2, 4.1, 1.9, 0.95])
    assert steps_n == pytest.approx([7.8, 3.9, 2.1, 1.05])
    steps_p, steps_n = conversion_steps([low, high])
    assert steps_p == pytest.approx([8.2, 4.1, 1.9, 0.95])


def test_weights_are_in_mean_units():
    weights_p, weights_n, unit = weights([16.4, 8.0, 4.0, 2.0], [16.0, 8.0, 4.0, 1.6])
    assert unit == pytest.approx(2.0)
    assert weights_p == pytest.approx([8.2, 4.0, 2.0, 1.0])
    assert weights_n == pytest.approx([8.0, 4.0, 2.0, 0.8])


@pytest.mark.parametrize("values, worst", [
    ([0.2, -0.5, 0.1], 0.5),
    ([0.1, -0.5, 0.2], 0.5),
    ([-0.2, 0.5, -0.1], 0.5),
    ([0.5, -0.2], 0.5),
    ([-0.2, 0.5], 0.5),
])
def test_largest_in_either_order_and_sign(values, worst):
    assert largest(values) == pytest.approx(worst)


def test_largest_dnl_and_inl_in_either_order():
    # the same errors on the other side put the worst code on the other half of the range
    for steps_p, steps_n in ([[8.4, 4.0, 2.0, 1.0], [8.0, 4.0, 1.7, 1.0]], [[8.0, 4.0, 1.7, 1.0], [8.4, 4.0, 2.0, 1.0]]):
        dnl, inl, _ = linearity(transition_levels(steps_p, steps_n))
        assert largest(dnl) == pytest.approx(max(abs(dnl.min()), abs(dnl.max())))
        assert largest(dnl) > 0.3


@pytest.mark.parametrize("steps_p, steps_n", [
    ([8, 4, 2], IDEAL),
    (IDEAL, [8, 4, 2, 1, 1]),
    ([8, 4, 2, np.nan], IDEAL),
    (IDEAL, [8, 4, np.inf, 1]),
    ([8, -4, 2, 1], IDEAL),
    (IDEAL, [8, 4, 0, 1]),
    ([], []),
])
def test_garbled_steps_fail(steps_p, steps_n):
    with pytest.raises(ValueError):
        transition_levels(steps_p, steps_n)
    with pytest.raises(ValueError):
        weights(steps_p, steps_n)


@pytest.mark.parametrize("levels", [
    np.arange(30.0),
    np.arange(32.0),
    np.append(np.arange(30.0), np.nan),
    np.concatenate([np.arange(15.0), [16.0, 15.5], np.arange(17.0, 31.0)]),
    np.zeros(31),
])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        linearity(levels)


@pytest.mark.parametrize("conversions", [
    [[0.5, -7.5, -3.5, -1.5, -0.5]],
    [[0.5, -7.5, -3.5, -1.5, -0.5], [0.5, -7.5, -3.5, -1.5, -0.5]],
    [[0.5, -7.5, -3.5, -1.5], [-0.5, 7.5, 3.5, 1.5, 0.5]],
    [[0.5, -7.5, -3.5, np.nan, -0.5], [-0.5, 7.5, 3.5, 1.5, 0.5]],
    [[0.5, 8.5, 4.5, 2.5, 1.5], [-0.5, -8.5, -4.5, -2.5, -1.5]],
    [],
])
def test_garbled_conversions_fail(conversions):
    with pytest.raises(ValueError):
        conversion_steps(conversions)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        largest([])
    with pytest.raises(ValueError):
        largest([0.1, np.nan])


# RUNNING CHANNEL
def plates(decisions, steps_p, steps_n, start=0.0, cm=0.2):
    """Both plates at each comparison of one conversion with the given decisions (True switches P)."""
    topp, topn = [cm + start / 2], [cm - start / 2]
    for bit, decision in enumerate(decisions):
        topp.append(topp[-1] - (steps_p[bit] if decision else 0.0))
        topn.append(topn[-1] - (0.0 if decision else steps_n[bit]))
    return topp, topn


def test_running_transitions_of_an_ideal_array_are_exact():
    lsb = 0.9 / 57.6
    nominal = [8 * lsb, 4 * lsb, 2 * lsb, 1 * lsb]
    topp, topn = plates([True, False, True, True], nominal, nominal, start=5.3 * lsb)
    ideal, errors = running_transitions([topp], [topn], lsb)
    assert ideal.tolist() == [8, 4, 6, 7]
    assert np.allclose(errors, 0, atol=1e-12)


def test_a_large_p_msb_moves_every_later_level_on_that_path():
    lsb = 0.9 / 57.6
    nominal = [8 * lsb, 4 * lsb, 2 * lsb, 1 * lsb]
    wide = [8.5 * lsb, 4 * lsb, 2 * lsb, 1 * lsb]
    topp, topn = plates([True, False, False, True], wide, nominal, start=2 * lsb)
    ideal, errors = running_transitions([topp], [topn], lsb)
    assert ideal.tolist() == [8, 4, 2, 3]
    assert np.allclose(errors, [0.5, 0.5, 0.5, 0.5])
    # the same error on the N side has the other sign, and a P path never sees it
    topp, topn = plates([False, True, True, False], nominal, wide, start=-2 * lsb)
    ideal, errors = running_transitions([topp], [topn], lsb)
    assert ideal.tolist() == [-8, -4, -2, -3]
    assert np.allclose(errors, [-0.5, -0.5, -0.5, -0.5])


def test_the_lsb_scales_the_errors():
    lsb = 0.9 / 57.6
    nominal = [8 * lsb, 4 * lsb, 2 * lsb, 1 * lsb]
    topp, topn = plates([True, True, False, False], [8.25 * lsb, 4 * lsb, 2 * lsb, 1 * lsb], nominal)
    _, errors = running_transitions([topp], [topn], lsb)
    _, doubled = running_transitions([topp], [topn], lsb / 2)
    assert np.allclose(errors, 0.25)
    assert np.allclose(doubled[0], 2 * errors[0] + 8)


def test_gain_corrected_takes_out_a_pure_gain_only():
    ideal = np.array([8.0, -4.0, 6.0, -7.0, 1.0])
    left, gain = gain_corrected(ideal, 0.02 * ideal)
    assert gain == pytest.approx(1.02)
    assert np.allclose(left, 0, atol=1e-12)
    bent = 0.02 * ideal + np.array([0, 0, 0.3, 0, 0])
    left, _ = gain_corrected(ideal, bent)
    assert np.argmax(np.abs(left)) == 2


@pytest.mark.parametrize("topp, topn, lsb", [
    ([[0.2, 0.1, 0.1, 0.1]], [[0.2, 0.2, 0.1, 0.1]], 0.015),          # four comparisons
    ([[0.2, 0.1, 0.05, 0.03, 0.02]], [[0.2, 0.2, 0.2, 0.2]], 0.015),  # sides differ
    ([[0.2, 0.1, 0.05, 0.03, np.nan]], [[0.2] * 5], 0.015),          # not finite
    ([[0.2, 0.1, 0.1, 0.08, 0.07]], [[0.2, 0.2, 0.2, 0.2, 0.2]], 0.015),  # a step moved no plate
    ([[0.2, 0.1, 0.05, 0.03, 0.02]], [[0.2] * 5], 0.0),              # no LSB
    ([], [], 0.015),
])
def test_garbled_running_plates_fail(topp, topn, lsb):
    with pytest.raises(ValueError):
        running_transitions(topp, topn, lsb)


def test_gain_of_levels_all_at_zero_fails():
    with pytest.raises(ValueError):
        gain_corrected([0.0, 0.0], [0.1, 0.2])
