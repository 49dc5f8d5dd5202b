"""Coherent spectra of a sampled tone: THD and SNDR."""

import numpy as np


def _checked(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError(f"need a 1-D record of at least 8 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite sample")
    if int(cycles) != cycles or not 0 < cycles < samples.size / 2:
        raise ValueError(f"cycles must be an integer between 1 and N/2, got {cycles}")
    if np.gcd(int(cycles), samples.size) != 1:
        raise ValueError(f"{cycles} cycles in {samples.size} samples is not coherent with unique bins")
    return samples, int(cycles)


def power_bins(samples):
    """One-sided power of each bin, in squared amplitude units (a sine of amplitude A gives A^2/2)."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    spectrum = np.fft.rfft(samples) / count
    power = 2.0 * np.abs(spectrum) ** 2
    power[0] /= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    return power


def alias_bin(harmonic, cycles, count):
    """Bin onto which harmonic number `harmonic` of a tone in bin `cycles` folds."""
    folded = (harmonic * cycles) % count
    return min(folded, count - folded)


def thd_dbc(samples, cycles, harmonics=range(2, 8)):
    """Total harmonic distortion relative to the carrier, from a coherent record without a window."""
    samples, cycles = _checked(samples, cycles)
    power = power_bins(samples)
    carrier = power[cycles]
    if carrier <= 0:
        raise ValueError("the record has no carrier in its bin")
    bins = {alias_bin(h, cycles, samples.size) for h in harmonics}
    bins.discard(0)
    bins.discard(cycles)
    distortion = sum(power[b] for b in bins)
    return 10.0 * np.log10(max(distortion, 1e-30) / carrier)


def sndr_db(samples, cycles):
    """Signal to noise and distortion ratio, DC excluded, from a coherent record without a window."""
    samples, cycles = _checked(samples, cycles)
    power = power_bins(samples)
    carrier = power[cycles]
    rest = power[1:].sum() - carrier
    if carrier <= 0:
        raise ValueError("the record has no carrier in its bin")
    return 10.0 * np.log10(carrier / max(rest, 1e-30))
