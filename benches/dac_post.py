#!/usr/bin/env python3
"""DNL and INL of the DAC array from the residues of two conversions, read where the comparator would fire."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lapwing.codes import crossings  # noqa: E402
from lapwing.linearity import SWITCHED, conversion_steps, largest, linearity, transition_levels, weights  # noqa: E402
from lapwing.waveform import read_wrdata  # noqa: E402

CONVERSIONS = 2
AHEAD = 50e-12      # read this long before the comparator clock would rise
GATE_OFF = 0.05     # the switch gate must be below this share of its high level by then
NAMES = ["v(topp)", "v(topn)", "v(gate)", "v(clk)"]


def residues(wave, vddd):
    """Residue at each comparison of each conversion, and again at the end of its period."""
    time = wave["time"]
    gate = wave["v(gate)"]
    residue = wave["v(topp)"] - wave["v(topn)"]
    opens = crossings(time, gate, 0.5 * np.max(gate), "fall")
    fires = crossings(time, wave["v(clk)"], 0.5 * vddd, "fall")
    ends = crossings(time, wave["v(clk)"], 0.5 * vddd, "rise")
    if opens.size != CONVERSIONS:
        raise SystemExit(f"the switches opened {opens.size} times, not {CONVERSIONS}")
    compared, settled = [], []
    for start in opens:
        reads = fires[fires > start][:SWITCHED + 1] - AHEAD
        if reads.size < SWITCHED + 1:
            raise SystemExit(f"the run ends before the comparisons of the conversion at {start * 1e9:.2f} ns")
        later = [ends[ends > read] for read in reads]
        if any(edge.size == 0 for edge in later):
            raise SystemExit(f"the run ends before the last period of the conversion at {start * 1e9:.2f} ns")
        if np.any(np.interp(reads, time, gate) > GATE_OFF * np.max(gate)):
            raise SystemExit(f"switch gate still high when the conversion at {start * 1e9:.2f} ns is read")
        compared.append(np.interp(reads, time, residue))
        settled.append(np.interp([edge[0] - AHEAD for edge in later], time, residue))
    return compared, settled


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    wave = read_wrdata(run_dir / "dac.txt", NAMES)
    compared, settled = residues(wave, vddd)

    steps_p, steps_n = conversion_steps(compared)
    levels = transition_levels(steps_p, steps_n)
    dnl, inl, lsb = linearity(levels)
    weights_p, weights_n, unit = weights(steps_p, steps_n)
    drift = largest(np.concatenate(settled) - np.concatenate(compared)) / lsb

    table = np.column_stack([np.arange(1, 32), 1e3 * levels, np.append(dnl, np.nan), inl])
    np.savetxt(run_dir / "linearity.txt", table, fmt=["%d", "%.4f", "%.4f", "%.4f"],
               header="code, transition level (mV, vtopp - vtopn), DNL of the code (LSB), end-point INL (LSB)")

    print(f"dnl_lsb = {largest(dnl):.4f}")
    print(f"inl_lsb = {largest(inl):.4f}")
    print(f"unit_step_mv = {1e3 * unit:.4f}")
    for side, values in (("p", weights_p), ("n", weights_n)):
        for bit, value in zip(range(SWITCHED - 1, -1, -1), values):
            print(f"weight_{side}{bit} = {value:.5f}")
    print(f"settle_lsb = {drift:.4f}")


if __name__ == "__main__":
    main()
