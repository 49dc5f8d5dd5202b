import numpy as np
import pytest

from lapwing.first_conversion import judge

VDDD = 1.08
STEP = 0.01e-9


def pulses(time, intervals):
    level = np.zeros_like(time)
    for on, off in intervals:
        level[(time >= on * 1e-9) & (time < off * 1e-9)] = VDDD
    return level


def record(high=131.5, sample=((138.1, 153.1),), comparisons=(155.2, 160.2, 165.2, 170.2, 175.2), valid=178.1,
           stop=190.0):
    """The logic's pins around one start, in ns: CLK rises at 2.5 ns and every 5 ns after, REG_CLK
    rises 0.2 ns after each falling edge and falls at the next rising one, and VDDS_HIGH rises at
    `high` and stays up. A whole conversion tracks from the second edge after VDDS high."""
    time = np.arange(0, stop * 1e-9, STEP)
    clock = pulses(time, [(2.5 + 5 * i, 5.0 + 5 * i) for i in range(int(stop / 5) + 1)])
    regulator = pulses(time, [(5.2 + 5 * i, 7.5 + 5 * i) for i in range(int(stop / 5) + 1)])
    return {"time": time, "v(clk)": clock, "v(reg_clk)": regulator,
            "v(vdds_high)": pulses(time, [(high, stop + 1)]),
            "v(sample)": pulses(time, sample),
            "v(comp_clk)": pulses(time, [(t, t + 2.3) for t in comparisons]),
            "v(dvalid)": pulses(time, [(valid, valid + 5)])}


def test_whole_conversion():
    # Stepped at 127.8 ns, REG_CLK rose at 130.2 ns, VDDS high at 131.5 ns, next rising edge at 132.5 ns
    result = judge(record(), VDDD, after=127.8e-9)
    assert result.whole, result.faults
    assert result.tries == 1
    assert result.decision == pytest.approx(1.3e-9, abs=0.02e-9)
    assert result.lead == pytest.approx(1.0e-9, abs=0.02e-9)
    assert result.start == pytest.approx(6.6e-9, abs=0.02e-9)
    assert result.tracking == pytest.approx(15e-9, abs=0.02e-9)
    assert result.comparisons == 5


def test_next_sample_at_dvalid_edge_is_not_counted():
    # The next conversion's SAMPLE leaves its flop a few ps ahead of DVALID
    wave = record(sample=((138.1, 153.1), (178.09, 193.09)), stop=200.0)
    result = judge(wave, VDDD, after=125e-9)
    assert result.whole, result.faults


def test_start_at_the_first_edge_is_whole_too():
    shifted = record(sample=((133.1, 148.1),), comparisons=(150.2, 155.2, 160.2, 165.2, 170.2), valid=173.1)
    result = judge(shifted, VDDD, after=125e-9)
    assert result.whole, result.faults
    assert result.start == pytest.approx(1.6e-9, abs=0.02e-9)


def test_split_start_without_tracking():
    # The sequence counted on instead of loading k = 7: four comparisons, no SAMPLE, then DVALID
    broken = record(sample=((158.1, 173.1),), comparisons=(135.2, 140.2, 145.2, 150.2), valid=153.1)
    result = judge(broken, VDDD, after=125e-9)
    assert not result.whole
    assert result.comparisons == 4
    assert any("SAMPLE rose 0 times" in fault for fault in result.faults)
    assert any("4 comparisons" in fault for fault in result.faults)


def test_one_comparison_then_dvalid():
    broken = record(sample=((148.1, 163.1),), comparisons=(145.2,), valid=148.1)
    result = judge(broken, VDDD, after=125e-9)
    assert not result.whole
    assert result.comparisons == 1


def test_short_tracking():
    result = judge(record(sample=((138.1, 148.1),)), VDDD, after=125e-9)
    assert not result.whole
    assert result.tracking == pytest.approx(10e-9, abs=0.02e-9)


def test_late_start():
    late = record(sample=((143.1, 158.1),), comparisons=(160.2, 165.2, 170.2, 175.2, 180.2), valid=183.1)
    result = judge(late, VDDD, after=125e-9)
    assert not result.whole
    assert any("after VDDS high" in fault for fault in result.faults)


def test_six_comparisons():
    result = judge(record(comparisons=(150.2, 155.2, 160.2, 165.2, 170.2, 175.2)), VDDD, after=125e-9)
    assert not result.whole
    assert any("comparison before the sampling edge" in fault for fault in result.faults)
    assert result.comparisons == 6


def test_edges_taken_by_their_direction():
    # A falling VDDS_HIGH or REG_CLK edge must not stand in for a rising one
    wave = record()
    wave["v(vdds_high)"] = VDDD - wave["v(vdds_high)"]
    with pytest.raises(ValueError):
        judge(wave, VDDD, after=125e-9)


def test_tries_count_comparisons_from_the_step():
    # Stepped at 121 ns, VDDS high only after the third comparison (125.2, 130.2 and 135.2 ns)
    late = record(high=136.5, sample=((143.1, 158.1),), comparisons=(160.2, 165.2, 170.2, 175.2, 180.2), valid=183.1)
    result = judge(late, VDDD, after=121e-9)
    assert result.tries == 3
    assert result.whole, result.faults
    assert result.decision == pytest.approx(1.3e-9, abs=0.02e-9)


def test_only_rises_after_the_step_count():
    with pytest.raises(ValueError):
        judge(record(), VDDD, after=140e-9)


@pytest.mark.parametrize("name", ["v(clk)", "v(reg_clk)", "v(vdds_high)", "v(sample)", "v(comp_clk)", "v(dvalid)"])
def test_missing_vector_fails(name):
    wave = record()
    del wave[name]
    with pytest.raises(ValueError):
        judge(wave, VDDD)


def test_no_dvalid_fails():
    wave = record()
    wave["v(dvalid)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        judge(wave, VDDD)


def test_no_comparison_ahead_fails():
    wave = record()
    wave["v(reg_clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        judge(wave, VDDD)


@pytest.mark.parametrize("rail", [0.0, -1.2, float("nan")])
def test_bad_rail_fails(rail):
    with pytest.raises(ValueError):
        judge(record(), rail)
