"""Ideal codes, code errors and edge times of the 5-bit channel."""

import numpy as np

BITS = 5
UNITS_PER_SIDE = 57.6  # array, attenuation and parasitic units on each top plate


def lsb(vdda):
    """Differential LSB at an analog supply, since the DAC references are VDDA and VSS."""
    if not np.isfinite(vdda) or vdda <= 0:
        raise ValueError(f"VDDA must be positive, got {vdda}")
    return vdda / UNITS_PER_SIDE


def ideal_code(differential, vdda):
    """Code of an ideal quantiser for the differential input (vinp - vinn)."""
    differential = np.asarray(differential, dtype=float)
    if not np.all(np.isfinite(differential)):
        raise ValueError("input holds a non-finite value")
    code = np.floor(differential / lsb(vdda)) + 2 ** (BITS - 1)
    return np.clip(code, 0, 2 ** BITS - 1).astype(int)


def code_error_lsb(codes, differential, vdda):
    """Largest absolute difference between the codes and the ideal codes of their inputs."""
    codes = np.asarray(codes)
    expected = ideal_code(differential, vdda)
    if codes.size == 0 or codes.shape != expected.shape:
        raise ValueError(f"{codes.size} codes against {expected.size} inputs")
    if np.any((codes < 0) | (codes > 2 ** BITS - 1)):
        raise ValueError("a code lies outside 0 to 31")
    return int(np.max(np.abs(codes.astype(int) - expected)))


def crossings(time, value, level, edge):
    """Times at which `value` crosses `level` going up (edge='rise') or down (edge='fall')."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D records of two points or more")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def word(bits):
    """Codes from bit levels, MSB first, each an array of 0/1."""
    bits = [np.asarray(b, dtype=int) for b in bits]
    code = np.zeros_like(bits[0])
    for bit in bits:
        code = code * 2 + bit
    return code
