import numpy as np
import pytest

from lapwing.characterise import (comparator_noise, comparator_offset, corner_deck, dac_weights, figures,
                                  mismatch_header, step_growth, transfer_fit)
from lapwing.linearity import SWITCHED

HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -20
"""


# HEADER
def test_mismatch_header_swaps_every_device_section_and_sets_the_seed():
    text = mismatch_header(HEADER, seed=7)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs_mismatch" in text
    assert ".lib /kit/cornerHBT.lib hbt_wcs_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text  # diodes have no mismatch section
    assert ".option seed=7 method=gear reltol=1e-4" in text
    assert mismatch_header(text, seed=7) == text


@pytest.mark.parametrize("cut", [".lib /kit/cornerCAP.lib cap_wcs\n", ".option seed=1 method=gear reltol=1e-4\n"])
def test_mismatch_header_without_a_section_or_seed_fails(cut):
    with pytest.raises(ValueError):
        mismatch_header(HEADER.replace(cut, ""))


# DECK
def test_corner_deck_sets_supplies_last_and_makes_includes_absolute(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text('block title\n.param vdd=0.9 vddd=1.2\n.include "spice/x.sp"\nR1 a 0 1\n.end\n')
    text = corner_deck(source, "/run/header.spice", "/run/cells.spice", 0.85, 1.08)
    lines = text.splitlines()
    assert lines[0] == "block title"
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert lines[-2:] == [".param vdd=0.85 vddd=1.08", ".end"]
    assert any(line.startswith('.include "/') and line.endswith('spice/x.sp"') for line in lines[3:])


def test_corner_deck_without_end_fails(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("block title\nR1 a 0 1\n")
    with pytest.raises(ValueError):
        corner_deck(source, "h", "n", 0.9, 1.2)


# LOG FIGURES
def test_figures_take_the_last_value_of_each_name():
    values = figures("offset_mv = 1.5\nnoise = 2\noffset_mv = -0.25\n", ["offset_mv", "noise"])
    assert values == {"offset_mv": -0.25, "noise": 2.0}


@pytest.mark.parametrize("text", ["", "offset_mv = \n", "offset_mv = nan\n", "offset_mv = 1.2.3\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        figures(text, ["offset_mv"])


COMMON_MODES = "cm_msb_mv = 200\ncm_lsb_mv = 62.3\n"


def test_offsets_and_common_modes_in_volts_with_their_signs():
    assert comparator_offset("offset_mv = 1.5\noffset_lsb_mv = -2.0\n" + COMMON_MODES) == pytest.approx(
        (1.5e-3, -2.0e-3, 0.2, 0.0623))


def test_offset_outside_the_servo_reach_fails():
    # A failed measure keeps the deck's starting value of 10 V
    with pytest.raises(ValueError):
        comparator_offset("offset_mv = 10000\noffset_lsb_mv = 0.1\n" + COMMON_MODES)


@pytest.mark.parametrize("common_modes", ["cm_msb_mv = 200\n", "cm_msb_mv = 62.3\ncm_lsb_mv = 200\n",
                                          "cm_msb_mv = 200\ncm_lsb_mv = -5\n", "cm_msb_mv = 200\ncm_lsb_mv = x\n"])
def test_missing_swapped_or_garbled_common_mode_fails(common_modes):
    with pytest.raises(ValueError):
        comparator_offset("offset_mv = 1.5\noffset_lsb_mv = -2.0\n" + common_modes)


def test_noise_in_volts_and_implausible_noise_fails():
    assert comparator_noise("noise_in_mv_rms = 0.27\n") == pytest.approx(0.27e-3)
    with pytest.raises(ValueError):
        comparator_noise("noise_in_mv_rms = 0\n")


# DAC
def dac_wave(steps_p, steps_n, vddd=1.2):
    """Two monotonic conversions, of +0.5 mV and -0.5 mV, which switch every capacitor once between them."""
    period = 5e-9
    time = np.arange(0, 80e-9, 10e-12)
    clock = np.where(((time - period / 2) % period) < period / 2, vddd, 0.0)  # rises at 2.5 ns, falls at 5 ns
    gate = np.where((time < 12.5e-9) | ((time >= 37.5e-9) & (time < 52.5e-9)), 1.2, 0.0)
    residue = np.zeros_like(time)
    for start, initial in ((12.5e-9, 0.5e-3), (52.5e-9, -0.5e-3)):
        inside = (time >= start) & (time < start + 25e-9)
        value, level = np.full(time.shape, initial), initial
        for bit, (step_p, step_n) in enumerate(zip(steps_p, steps_n)):
            move = -step_p if level > 0 else step_n
            level += move
            value = value + move * (time >= start + (bit + 1) * period)
        residue = np.where(inside, value, residue)
    return {"time": time, "v(gate)": gate, "v(clk)": clock, "v(topp)": 0.2 + residue / 2,
            "v(topn)": 0.2 - residue / 2}


def test_dac_weights_are_the_steps_over_vdda():
    # Unequal sides in both orders, so a swap of P and N shows
    unit = 0.9 / 57.6
    steps_p = unit * np.array([8.2, 4.0, 2.0, 1.0])
    steps_n = unit * np.array([8.0, 3.9, 2.1, 0.95])
    weights_p, weights_n = dac_weights(dac_wave(steps_p, steps_n), 0.9, 1.2)
    assert weights_p == pytest.approx(steps_p / 0.9, rel=1e-6)
    assert weights_n == pytest.approx(steps_n / 0.9, rel=1e-6)
    assert weights_p.shape == (SWITCHED,)


def test_dac_run_with_one_conversion_fails():
    wave = dac_wave([8.0, 4.0, 2.0, 1.0], [8.0, 4.0, 2.0, 1.0])
    wave["v(gate)"] = np.where(wave["time"] < 12.5e-9, 1.2, 0.0)
    with pytest.raises(ValueError):
        dac_weights(wave, 0.9, 1.2)


# SAMPLER TRANSFER
TRUE = {"sampler_a0_v": 0.4e-3, "sampler_a1": 0.996, "sampler_a2_per_v": 0.01, "sampler_a3_per_v2": -0.05,
        "sampler_b0": 2e-3, "sampler_b1_per_v": 0.03}
LAG = 0.155e-9


def tone(count=16):
    """Samples of the 11.72 MHz tone 40 ns apart, and their slopes."""
    phase = 2 * np.pi * 15 / 32 * np.arange(count) + 0.3
    return 0.236 * np.sin(phase), 0.236 * 2 * np.pi * 11.71875e6 * np.cos(phase)


def transfer(inputs, slopes, vdds, vdds0):
    shift = vdds - vdds0
    return (TRUE["sampler_a0_v"] + TRUE["sampler_a1"] * inputs + TRUE["sampler_a2_per_v"] * inputs ** 2
            + TRUE["sampler_a3_per_v2"] * inputs ** 3 + shift * (TRUE["sampler_b0"] + TRUE["sampler_b1_per_v"] * inputs)
            - LAG * slopes)


def test_transfer_fit_recovers_a_known_transfer_and_its_lag():
    inputs, slopes = tone()
    low = np.arange(16) < 8
    vdds = np.where(low, 1.19, 1.232) + 1e-3 * np.cos(np.arange(16))
    vdds0 = vdds[low].mean()
    found, lag, residual = transfer_fit(inputs, slopes, transfer(inputs, slopes, vdds, vdds0), vdds, low)
    assert found.pop("sampler_vdds0_v") == pytest.approx(vdds0)
    assert found == pytest.approx(TRUE, rel=1e-6, abs=1e-12)
    assert lag == pytest.approx(LAG, rel=1e-6)
    assert residual < 1e-12


def test_transfer_fit_sees_a_gain_of_two_and_a_sign_of_the_lag():
    inputs, slopes = tone(12)
    low = np.arange(12) % 2 == 0
    vdds = np.where(low, 1.19, 1.23)
    found, lag, _ = transfer_fit(inputs, slopes, 2 * inputs + LAG * slopes, vdds, low)
    assert found["sampler_a1"] == pytest.approx(2.0)
    assert found["sampler_b0"] == pytest.approx(0.0, abs=1e-9)
    assert lag == pytest.approx(-LAG)  # a held sample that leads its input


@pytest.mark.parametrize("case", ["one_group", "close_set_points", "unequal", "nan"])
def test_transfer_fit_rejects_bad_records(case):
    inputs, slopes = tone(12)
    low = np.arange(12) < 6
    vdds = np.where(low, 1.19, 1.23)
    held = inputs.copy()
    if case == "one_group":
        low = np.arange(12) < 10
    elif case == "close_set_points":
        vdds = np.where(low, 1.19, 1.195)
    elif case == "unequal":
        held = held[:-1]
    else:
        held[3] = np.nan
    with pytest.raises(ValueError):
        transfer_fit(inputs, slopes, held, vdds, low)


# DAC STEPS UNDER SIGNAL
def plates(helds, steps_p, steps_n, scale, growth):
    """Both plates at the five comparisons of conversions of the held values, by the growth equations."""
    topp, topn = [], []
    for held in helds:
        plate_p, plate_n = [0.2 + held / 2], [0.2 - held / 2]
        for bit in range(4):
            residue = plate_p[-1] - plate_n[-1]
            side_p = residue > 0
            step = (steps_p if side_p else steps_n)[bit] * (scale + growth * abs(residue) / 2)
            plate_p.append(plate_p[-1] - (step if side_p else 0.0))
            plate_n.append(plate_n[-1] - (0.0 if side_p else step))
        topp.append(plate_p)
        topn.append(plate_n)
    return np.array(topp), np.array(topn)


STEPS_P = 0.9 / 57.6 * np.array([8.0, 4.0, 2.0, 1.0])
STEPS_N = 0.9 / 57.6 * np.array([8.1, 3.95, 2.0, 1.02])
HELDS = 0.236 * np.sin(2 * np.pi * 15 / 32 * np.arange(14) + 0.3)


@pytest.mark.parametrize("scale, growth", [(1.0, 0.0), (0.995, 0.2), (1.01, -0.1)])
def test_step_growth_recovers_scale_and_growth(scale, growth):
    topp, topn = plates(HELDS, STEPS_P, STEPS_N, scale, growth)
    found_scale, found_growth, misfit = step_growth(topp, topn, STEPS_P, STEPS_N)
    assert found_scale == pytest.approx(scale, abs=1e-9)
    assert found_growth == pytest.approx(growth, abs=1e-8)
    assert misfit < 1e-9


def test_step_growth_takes_the_side_from_the_plates():
    # With the sides' nominal steps swapped the fit no longer holds
    topp, topn = plates(HELDS, STEPS_P, STEPS_N, 1.0, 0.2)
    _, _, misfit = step_growth(topp, topn, STEPS_N, STEPS_P)
    assert misfit > 1e-3


@pytest.mark.parametrize("case", ["few", "small", "shape", "nan"])
def test_step_growth_rejects_bad_records(case):
    helds = HELDS[:5] if case == "few" else (HELDS / 20 if case == "small" else HELDS)
    topp, topn = plates(helds, STEPS_P, STEPS_N, 1.0, 0.2)
    if case == "shape":
        topp = topp[:, :4]
    if case == "nan":
        topn[2, 3] = np.nan
    with pytest.raises(ValueError):
        step_growth(topp, topn, STEPS_P, STEPS_N)
