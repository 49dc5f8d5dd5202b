from pathlib import Path

import numpy as np
import pytest

from lapwing.codes import ideal_code, lsb
from lapwing.linearity import convert
from lapwing.model import read_parameters, run_model, simulate, write_parameters

CASES = Path(__file__).parent / "cases" / "model"
VDDA = 0.9
LSB = lsb(VDDA)
VDDS = 1.19

# Centres of quarter-LSB cells, an eighth of an LSB from every threshold of an integer-unit DAC
GRID = (np.arange(-20.0, 20.0, 0.25) + 0.125) * LSB


def ideal(**changes):
    params = {
        "vdda_v": VDDA, "input_cm_v": 0.2,
        "sampler_a0_v": 0.0, "sampler_a1": 1.0, "sampler_a2_per_v": 0.0, "sampler_a3_per_v2": 0.0,
        "sampler_vdds0_v": VDDS, "sampler_b0": 0.0, "sampler_b1_per_v": 0.0,
        "vdds_min_v": 1.12, "vdds_max_v": 1.26, "dac_step_growth_per_v": 0.0,
        "comparator_offset_msb_v": 0.0, "comparator_offset_lsb_v": 0.0,
        "comparator_cm_msb_v": 0.2, "comparator_cm_lsb_v": 0.083, "comparator_noise_v": 0.0,
    }
    for j in range(4):
        params[f"dac_weight_p{j}"] = params[f"dac_weight_n{j}"] = 2 ** j / 57.6
    params.update(changes)
    return params


# IDEAL CHANNEL
def test_ideal_channel_gives_ideal_codes(tmp_path):
    codes = run_model(ideal(), GRID, VDDS, tmp_path)
    assert list(codes) == list(ideal_code(GRID, VDDA))
    assert codes.min() == 0 and codes.max() == 31


def test_sampler_supply_term_is_zero_at_its_reference(tmp_path):
    # b0 = 0.5 V/V moves the held sample by 0.5 x 2 LSB = 1 LSB at vdds0 + 2 LSB
    params = ideal(sampler_b0=0.5)
    x = (np.arange(-10.0, 10.0) + 0.5) * LSB
    assert list(run_model(params, x, VDDS, tmp_path)) == list(ideal_code(x, VDDA))
    assert list(run_model(params, x, VDDS + 2 * LSB, tmp_path)) == list(ideal_code(x + LSB, VDDA))


# COMPARATOR OFFSET
# The offset is the residue at which the comparator flips, so a positive one raises every threshold.
def test_positive_offset_moves_a_code_down(tmp_path):
    offset = 0.5 * LSB
    x = (np.arange(-15.0, 16.0) + 0.2) * LSB
    codes = run_model(ideal(comparator_offset_msb_v=offset, comparator_offset_lsb_v=offset), x, VDDS, tmp_path)
    assert list(codes) == list(ideal_code(x, VDDA) - 1)


def test_negative_offset_moves_a_code_up(tmp_path):
    offset = -0.5 * LSB
    x = (np.arange(-15.0, 16.0) - 0.2) * LSB
    codes = run_model(ideal(comparator_offset_msb_v=offset, comparator_offset_lsb_v=offset), x, VDDS, tmp_path)
    assert list(codes) == list(ideal_code(x, VDDA) + 1)


def test_offset_follows_the_common_mode(tmp_path):
    # An offset at the LSB's common mode alone leaves the MSB threshold at 0 and moves the +1 LSB one
    params = ideal(comparator_offset_lsb_v=0.5 * LSB)
    x = np.array([-0.1, 0.1, 0.9, 1.2, 1.6]) * LSB
    assert list(run_model(params, x, VDDS, tmp_path)) == [15, 16, 16, 16, 17]


# DAC
def test_wide_p_side_msb_matches_the_python_sar(tmp_path):
    weights_p = np.array([9.0, 4.0, 2.0, 1.0]) / 57.6
    weights_n = np.array([8.0, 4.0, 2.0, 1.0]) / 57.6
    codes = run_model(ideal(dac_weight_p3=9 / 57.6), GRID, VDDS, tmp_path)
    expected = [convert(x, VDDA * weights_p, VDDA * weights_n) for x in GRID]
    assert list(codes) == expected
    assert list(codes) != list(ideal_code(GRID, VDDA))


def test_full_scale_follows_vdda(tmp_path):
    vdda = 1.2
    x = (np.arange(-20.0, 20.0, 0.25) + 0.125) * lsb(vdda)
    assert list(run_model(ideal(vdda_v=vdda), x, VDDS, tmp_path)) == list(ideal_code(x, vdda))


# SAMPLER GAIN
def test_gain_of_two_halves_every_transition(tmp_path):
    transitions = (np.arange(1, 32) - 16.0) * LSB
    below, above = (transitions - 0.1 * LSB) / 2, (transitions + 0.1 * LSB) / 2
    codes = run_model(ideal(sampler_a1=2.0), np.concatenate([below, above]), VDDS, tmp_path)
    assert list(codes[:31]) == list(range(0, 31))
    assert list(codes[31:]) == list(range(1, 32))


def test_cubic_term(tmp_path):
    # a3 = -4 per V^2 takes 0.2 V down by 32 mV, about 2 LSB
    x = np.array([0.26, -0.26, 0.2, -0.2])
    codes = run_model(ideal(sampler_a3_per_v2=-4.0), x, VDDS, tmp_path)
    assert list(codes) == list(ideal_code(x - 4.0 * x ** 3, VDDA))
    assert list(codes) != list(ideal_code(x, VDDA))


# NOISE
def test_noise_is_repeatable_with_its_seed(tmp_path):
    params = ideal(comparator_noise_v=0.3 * LSB)
    x = np.full(200, 0.05 * LSB)
    first = run_model(params, x, VDDS, tmp_path / "first", noise=True, seed=5)
    again = run_model(params, x, VDDS, tmp_path / "again", noise=True, seed=5)
    other = run_model(params, x, VDDS, tmp_path / "other", noise=True, seed=6)
    assert list(first) == list(again)
    assert list(first) != list(other)
    assert set(first) == {15, 16}
    assert list(run_model(params, x, VDDS, tmp_path / "quiet", noise=False)) == [16] * 200


# FILES
def test_parameter_file_round_trip(tmp_path):
    params = read_parameters(CASES / "front_end_tt.params")
    write_parameters(tmp_path / "copy.params", params, ["copy"])
    assert read_parameters(tmp_path / "copy.params") == params


@pytest.mark.parametrize("case, name", [
    ("missing.params", "comparator_noise_v"),
    ("unknown.params", "comparator_gain"),
    ("garbled.params", "sampler_a1"),
    ("twice.params", "dac_weight_p0"),
])
def test_bad_parameter_files_fail(tmp_path, case, name):
    with pytest.raises(ValueError, match=name):
        read_parameters(CASES / case)
    with pytest.raises(RuntimeError, match=f"FATAL.*{name}"):
        simulate(CASES / case, CASES / "inputs.txt", tmp_path)


def test_tt_parameters_run(tmp_path):
    codes = simulate(CASES / "front_end_tt.params", CASES / "inputs.txt", tmp_path)
    assert list(codes) == [0, 15, 16, 31]


def test_missing_inputs_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open the inputs file"):
        simulate(CASES / "front_end_tt.params", tmp_path / "none.txt", tmp_path)


def test_garbled_input_line_fails(tmp_path):
    with pytest.raises(RuntimeError, match="garbled.txt:2"):
        simulate(CASES / "front_end_tt.params", CASES / "garbled.txt", tmp_path)


# STEP GROWTH
def grown(held, growth):
    """Code of the step-growth equations, each step scaled by 1 + growth |residue| / 2 before it."""
    residue, code = held, 0
    for weight in np.array([8.0, 4.0, 2.0, 1.0]) / 57.6:
        decision = residue > 0
        code = 2 * code + decision
        step = VDDA * weight * (1 + growth * abs(residue) / 2)
        residue += -step if decision else step
    return 2 * code + (residue > 0)


def test_step_growth_moves_the_outer_codes_only(tmp_path):
    # 0.3 per volt grows the MSB step by 3.6 % at full scale, so codes near full scale move
    # down in magnitude while those near mid-scale keep their places
    codes = run_model(ideal(dac_step_growth_per_v=0.3), GRID, VDDS, tmp_path)
    expected = [grown(x, 0.3) for x in GRID]
    assert list(codes) == expected
    plain = [grown(x, 0.0) for x in GRID]
    assert expected != plain
    near_middle = np.abs(GRID) < 4 * LSB
    assert np.array_equal(np.array(expected)[near_middle], np.array(plain)[near_middle])
    outer = np.abs(GRID) > 14 * LSB
    assert np.all(np.abs(np.array(expected)[outer] - 15.5) <= np.abs(np.array(plain)[outer] - 15.5))
