import numpy as np
import pytest

from lapwing.spectrum import alias_bin, sndr_db, thd_dbc

COUNT, CYCLES = 32, 15


def tone(harmonic_amplitudes, count=COUNT, cycles=CYCLES, offset=0.0):
    n = np.arange(count)
    signal = np.full(count, offset)
    for harmonic, amplitude in harmonic_amplitudes.items():
        signal += amplitude * np.sin(2 * np.pi * harmonic * cycles * n / count + 0.3 * harmonic)
    return signal


def test_aliased_harmonics_of_fifteen_cycles_in_thirty_two():
    # 2 x 15 = 30 folds to 2, 3 x 15 = 45 to 13, 4 x 15 = 60 to 4
    assert [alias_bin(h, CYCLES, COUNT) for h in (2, 3, 4)] == [2, 13, 4]


def test_thd_of_known_harmonics():
    # -40 dBc second and -60 dBc third: 10 log10(1e-4 + 1e-6) = -39.957 dB
    record = tone({1: 0.2, 2: 0.002, 3: 0.0002}, offset=0.05)
    assert thd_dbc(record, CYCLES) == pytest.approx(-39.957, abs=0.01)


def test_thd_sees_a_factor_of_two():
    record = tone({1: 0.2, 2: 0.004})
    assert thd_dbc(record, CYCLES) == pytest.approx(-33.98, abs=0.01)


def test_sndr_of_a_known_spur():
    # a spur 40 dB down in a non-harmonic bin, and a DC offset that must not count
    n = np.arange(COUNT)
    record = 0.25 * np.sin(2 * np.pi * CYCLES * n / COUNT) + 0.0025 * np.cos(2 * np.pi * 5 * n / COUNT) + 0.1
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_sndr_of_a_long_record():
    n = np.arange(4096)
    record = np.sin(2 * np.pi * 1979 * n / 4096) + 0.1 * np.sin(2 * np.pi * 7 * n / 4096)
    assert sndr_db(record, 1979) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("record, cycles", [
    ([], CYCLES),
    (np.full(COUNT, np.nan), CYCLES),
    (np.ones(COUNT), 16),
    (np.ones(COUNT), 2.5),
    (np.ones((4, 8)), 3),
])
def test_garbled_records_fail(record, cycles):
    with pytest.raises(ValueError):
        thd_dbc(record, cycles)
    with pytest.raises(ValueError):
        sndr_db(record, cycles)
