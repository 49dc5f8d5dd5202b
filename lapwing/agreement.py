"""The model's codes held against the transistors' on the same samples."""

import numpy as np

from lapwing.spectrum import sndr_db


def first_code_errors(transistor_groups, model_groups):
    """Difference in LSB between the first codes of each release, transistors against model."""
    if len(transistor_groups) != len(model_groups) or not transistor_groups:
        raise ValueError(f"{len(transistor_groups)} transistor releases against {len(model_groups)} of the model")
    errors = []
    for transistors, model in zip(transistor_groups, model_groups):
        if len(transistors) == 0 or len(transistors) != len(model):
            raise ValueError(f"a release holds {len(transistors)} transistor codes and {len(model)} model codes")
        errors.append(abs(int(transistors[0]) - int(model[0])))
    return errors


def sndr_gap_db(transistor_codes, model_codes, cycles):
    """SNDR of both coherent records of codes, and the absolute difference between them (dB)."""
    transistors = np.asarray(transistor_codes, dtype=float)
    model = np.asarray(model_codes, dtype=float)
    if transistors.shape != model.shape:
        raise ValueError(f"{transistors.size} transistor codes against {model.size} model codes")
    first, second = sndr_db(transistors, cycles), sndr_db(model, cycles)
    return first, second, abs(first - second)
