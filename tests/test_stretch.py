import numpy as np
import pytest

from lapwing.stretch import edges, stretch

VDDD = 1.2
STEP = 0.05e-9


def record(codes, first_track=340e-9, vdds_settle=300e-9, dip=None, stop=None):
    """A channel released at 100 ns: VDDS ramps from 0.6 V into its window at `vdds_settle`,
    then each conversion tracks for 15 ns from `first_track`, opens the switch, and puts its code
    on DOUT with DVALID 25 ns after the opening."""
    stop = stop or first_track + 40e-9 * len(codes) + 10e-9
    time = np.arange(0, stop, STEP)
    ramp = np.clip((time - 100e-9) / (vdds_settle - 100e-9), 0, 1)
    vdds = 0.6 + (1.19 - 0.6) * ramp
    vdds[time > vdds_settle] = 1.19
    if dip:
        vdds[(time > dip[0]) & (time < dip[1])] = dip[2]
    gate = np.zeros_like(time)
    dvalid = np.zeros_like(time)
    bits = np.zeros((5, time.size))
    for index, code in enumerate(codes):
        track = first_track + 40e-9 * index
        opening = track + 15e-9
        gate[(time >= track) & (time < opening)] = vdds[(time >= track) & (time < opening)]
        dvalid[(time >= opening + 25e-9) & (time < opening + 30e-9)] = VDDD
        for bit in range(5):
            if code >> bit & 1:
                bits[bit][(time >= opening + 25e-9) & (time < opening + 65e-9)] = VDDD
    inp = 0.2 + 0.1 * np.sin(2 * np.pi * 11.71875e6 * time)
    wave = {"time": time, "v(vdds)": vdds, "v(xadc.gate)": gate, "v(dvalid)": dvalid,
            "v(inp)": inp, "v(inn)": 0.4 - inp}
    wave.update({f"v(dout{bit})": bits[bit] for bit in range(5)})
    return wave


def judge(wave, count=2, end=None):
    return stretch(wave, edges(wave, VDDD), 100e-9, end or wave["time"][-1], VDDD, count)


def test_codes_inputs_and_instants():
    # DOUT4 alone is 16, DOUT0 alone is 1: a reversed bit order would swap them
    wave = record([16, 1, 21])
    result = judge(wave)
    assert list(result.codes) == [16, 1, 21]
    # the switch opens 15 ns after it closes; a rising edge in its place would be 15 ns early
    assert result.sampled == pytest.approx([355e-9, 395e-9, 435e-9], abs=0.1e-9)
    expected = 0.2 * np.sin(2 * np.pi * 11.71875e6 * result.sampled)
    assert result.inputs == pytest.approx(expected, abs=2e-3)


def test_wake_is_the_first_code_when_vdds_is_earlier():
    # VDDS crosses 1.12 V at 100 + 200 x 0.52 / 0.59 = 276.3 ns; the first code is out at 380 ns
    result = judge(record([3, 4], vdds_settle=300e-9))
    assert result.wake == pytest.approx(280e-9, abs=0.1e-9)


def test_wake_is_vdds_when_it_is_later():
    # VDDS reaches 1.12 V only at 100 + 500 x 0.52 / 0.59 = 540.7 ns, after the first code (380 ns)
    result = judge(record([3, 4, 5, 6, 7, 8], vdds_settle=600e-9))
    assert result.wake == pytest.approx(440.7e-9, abs=0.2e-9)


def test_vdds_range_starts_at_the_first_tracking_edge():
    # a dip to 1.0 V before the first tracking edge is not converting time; one after it is
    early = judge(record([3, 4], dip=(320e-9, 330e-9, 1.0)))
    assert early.vdds_min == pytest.approx(1.19)
    late = judge(record([3, 4], dip=(360e-9, 362e-9, 1.0)))
    assert late.vdds_min == pytest.approx(1.0)
    high = judge(record([3, 4], dip=(360e-9, 362e-9, 1.3)))
    assert high.vdds_max == pytest.approx(1.3)


def test_too_few_conversions_fail():
    with pytest.raises(ValueError, match="1 of 2 conversions"):
        judge(record([3]))


def test_a_conversion_cut_by_power_down_is_not_counted():
    # the stretch ends 10 ns after the third opening, before its DVALID
    result = judge(record([3, 4, 5]), end=445e-9)
    assert list(result.codes) == [3, 4]


def test_vdds_outside_its_window_at_the_last_code_fails():
    with pytest.raises(ValueError, match="outside its window"):
        judge(record([3, 4], dip=(380e-9, 500e-9, 1.0)))


def test_release_after_end_fails():
    wave = record([3, 4])
    with pytest.raises(ValueError, match="not before"):
        stretch(wave, edges(wave, VDDD), 500e-9, 400e-9, VDDD, 1)


def test_missing_signal_fails():
    wave = record([3, 4])
    del wave["v(dout2)"]
    with pytest.raises(KeyError):
        judge(wave)
