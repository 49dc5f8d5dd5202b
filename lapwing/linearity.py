"""Transition levels, DNL and INL of the 5-bit channel from the measured steps of its DAC."""

import numpy as np

BITS = 5
SWITCHED = BITS - 1  # capacitors a side, 8, 4, 2 and 1 units
CODES = 2 ** BITS


def _side(steps, name):
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (SWITCHED,):
        raise ValueError(f"{name} side needs {SWITCHED} steps, largest first, got shape {steps.shape}")
    if not np.all(np.isfinite(steps)):
        raise ValueError(f"{name} side holds a non-finite step")
    if np.any(steps <= 0):
        raise ValueError(f"{name} side holds a step that does not pull its top plate down")
    return steps


def conversion_steps(conversions):
    """Steps of each side, largest first, from the residues that the comparator sees in conversions.

    Each conversion gives SWITCHED + 1 readings of vtopp - vtopn, one at each comparison. A positive
    residue switches the next capacitor of the P side, which lowers the residue, and otherwise the one
    of the N side, which raises it. The conversions together must switch every capacitor exactly once.
    """
    steps = {"P": [None] * SWITCHED, "N": [None] * SWITCHED}
    for number, residues in enumerate(conversions):
        residues = np.asarray(residues, dtype=float)
        if residues.shape != (SWITCHED + 1,):
            raise ValueError(f"conversion {number} needs {SWITCHED + 1} residues, got shape {residues.shape}")
        if not np.all(np.isfinite(residues)):
            raise ValueError(f"conversion {number} holds a non-finite residue")
        for bit in range(SWITCHED):
            before, after = residues[bit], residues[bit + 1]
            side, step = ("P", before - after) if before > 0 else ("N", after - before)
            if steps[side][bit] is not None:
                raise ValueError(f"capacitor {bit} of the {side} side is switched twice")
            steps[side][bit] = step
    missing = [f"{side}{bit}" for side, values in steps.items() for bit, value in enumerate(values) if value is None]
    if missing:
        raise ValueError(f"no conversion switched {', '.join(missing)} (capacitors numbered largest first)")
    return _side(steps["P"], "P"), _side(steps["N"], "N")


def convert(differential, steps_p, steps_n):
    """Code of a monotonic-switching conversion of a sampled vtopp - vtopn, with an ideal comparator."""
    residue = float(differential)
    code = 0
    for step_p, step_n in zip(steps_p, steps_n):
        decision = residue > 0
        code = 2 * code + decision
        residue += -step_p if decision else step_n
    return 2 * code + (residue > 0)


def transition_levels(steps_p, steps_n):
    """Inputs at which the code first reaches 1 to 31, in the unit of the steps.

    A step is how far switching one capacitor pulls its own top plate down, in the differential
    input's unit. The code changes only at the comparator's thresholds, so each interval between
    neighbouring thresholds is converted once and the first threshold above which the code reaches
    c is the level of c. A missing code shares its level with the next one.
    """
    steps_p = _side(steps_p, "P")
    steps_n = _side(steps_n, "N")

    # COMPARATOR THRESHOLDS
    level, thresholds = [0.0], [0.0]
    for step_p, step_n in zip(steps_p, steps_n):
        level = [value + move for value in level for move in (step_p, -step_n)]
        thresholds += level
    thresholds = np.unique(thresholds)

    # CODE ABOVE EACH THRESHOLD
    above = np.append(thresholds[1:], thresholds[-1] + np.ptp(thresholds) + 1.0)
    codes = np.array([convert(0.5 * (low + high), steps_p, steps_n) for low, high in zip(thresholds, above)])
    return np.array([thresholds[np.argmax(codes >= code)] for code in range(1, CODES)])


def linearity(levels):
    """DNL of codes 1 to 30 and end-point INL of transitions 1 to 31, in LSB, and the LSB.

    The LSB is the mean code width between the first and last transitions, so the INL of those two
    is zero by definition.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise ValueError(f"need {CODES - 1} transition levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a transition level is not finite")
    if np.any(np.diff(levels) < 0):
        raise ValueError("transition levels fall, which no SAR conversion can give")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise ValueError("the first and last transitions coincide")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl, lsb


def largest(values):
    """Largest magnitude among the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(np.max(np.abs(values)))


def weights(steps_p, steps_n):
    """Steps of both sides in units of their mean unit step (ideally 8, 4, 2, 1), and that unit step."""
    steps_p = _side(steps_p, "P")
    steps_n = _side(steps_n, "N")
    unit = (steps_p.sum() + steps_n.sum()) / (2 * (2 ** SWITCHED - 1))
    return steps_p / unit, steps_n / unit, unit


def running_transitions(topp, topn, lsb):
    """Transition levels that the running channel's conversions reached, and their errors, in LSB.

    topp and topn hold both plates at the SWITCHED + 1 comparisons of each conversion (one row
    each). Comparison i of a conversion decides the input against the sum of the steps before it,
    r0 - ri, with r the residue vtopp - vtopn, and its ideal is the signed sum of the nominal steps
    8, 4, 2 and 1 LSB on the sides that were switched. The plate that fell more between two
    comparisons is the one switched. Returns, for comparisons 1 to SWITCHED of every conversion,
    the ideal level and the error of the reached level, both in LSB. The MSB comparison, at zero
    by construction, is left out.
    """
    topp, topn = np.asarray(topp, dtype=float), np.asarray(topn, dtype=float)
    if topp.shape != topn.shape or topp.ndim != 2 or topp.shape[1] != SWITCHED + 1 or topp.shape[0] == 0:
        raise ValueError(f"need both plates at {SWITCHED + 1} comparisons of at least one conversion")
    if not np.all(np.isfinite(np.concatenate([topp, topn]))):
        raise ValueError("a plate voltage is not finite")
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"the LSB must be positive, got {lsb}")
    nominal = 2.0 ** np.arange(SWITCHED - 1, -1, -1)
    residue = topp - topn
    fall_p, fall_n = -np.diff(topp, axis=1), -np.diff(topn, axis=1)
    if np.any(np.maximum(fall_p, fall_n) <= 0):
        raise ValueError("a step pulled neither top plate down")
    sign = np.where(fall_p > fall_n, 1.0, -1.0)
    ideal = np.cumsum(sign * nominal, axis=1)
    reached = (residue[:, :1] - residue[:, 1:]) / lsb
    return ideal.ravel(), (reached - ideal).ravel()


def gain_corrected(ideal, errors):
    """Errors left once the levels' best gain through zero is taken out, and that gain.

    The levels are differential and the DAC switches no common-mode reference, so a running
    channel's levels scale about zero; the gain is the least-squares fit of reached on ideal.
    """
    ideal, errors = np.asarray(ideal, dtype=float), np.asarray(errors, dtype=float)
    if ideal.shape != errors.shape or ideal.ndim != 1 or not np.any(ideal != 0):
        raise ValueError("need equal records of levels with at least one away from zero")
    if not np.all(np.isfinite(np.concatenate([ideal, errors]))):
        raise ValueError("a level or an error is not finite")
    reached = ideal + errors
    gain = float(np.dot(ideal, reached) / np.dot(ideal, ideal))
    return reached - gain * ideal, gain
