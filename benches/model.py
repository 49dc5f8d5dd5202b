#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, then convert 4,096 samples of 12.08 MHz with the model."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lapwing.characterise import characterise, running_dac_lines  # noqa: E402
from lapwing.codes import UNITS_PER_SIDE  # noqa: E402
from lapwing.model import run_model, write_parameters  # noqa: E402
from lapwing.spectrum import power_bins, sndr_db  # noqa: E402

SAMPLES, CYCLES = 4096, 1979  # 12.08 MHz at 25 MS/s
RATE = 25e6
LEVEL_DBFS = -0.5
SEED = 1


def record(vdda, samples=SAMPLES, cycles=CYCLES, level_dbfs=LEVEL_DBFS, phase=0.3):
    """Differential input at each sampling instant, at level_dbfs of the corner's full scale."""
    full_scale = vdda * 16 / UNITS_PER_SIDE  # differential peak, 0.25 V at 0.9 V
    amplitude = full_scale * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def supply(parameters, samples, seed=SEED):
    """VDDS at each sampling instant, spread evenly over the range that the transistors showed."""
    generator = np.random.default_rng(seed)
    return generator.uniform(parameters["vdds_min_v"], parameters["vdds_max_v"], samples)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # CHARACTERISATION
    parameters, runs = characterise(run_dir / "blocks", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                    vdda, vddd, mismatch=True)
    write_parameters(run_dir / "model.params", parameters,
                     [f"Model parameters at {corner}, from the block runs in {run_dir / 'blocks'}",
                      "with the corner's mismatch sections at a fixed seed. comparator_noise_v is an estimate",
                      "from .noise of the preamplifier; ngspice has no periodic noise analysis."])
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"comparator_noise_estimate_mv = {1e3 * parameters['comparator_noise_v']:.4f}")
    print(f"sampler_lag_ns = {1e9 * runs['sampler_lag_s']:.4f}")
    print(f"transfer_residual_mv = {1e3 * runs['transfer_residual_v']:.4f}")
    print(f"dac_step_scale = {runs['step_scale']:.5f}")
    print(f"dac_step_misfit_pct = {100 * runs['step_misfit']:.3f}")
    print(*running_dac_lines(runs), sep="\n")

    # RECORD
    inputs = record(vdda)
    codes = run_model(parameters, inputs, supply(parameters, SAMPLES), run_dir / "record", noise=True, seed=SEED)
    np.savetxt(run_dir / "codes.txt", np.column_stack([inputs, codes]), fmt=["%.6e", "%d"],
               header="vinp - vinn at the sampling instant (V), code")
    power = power_bins(codes - codes.mean())
    np.savetxt(run_dir / "spectrum.txt", np.column_stack([np.arange(power.size) * RATE / SAMPLES, power]),
               header="frequency (Hz), power of the codes (LSB^2)")
    print(f"sndr_db = {sndr_db(codes, CYCLES):.3f}")


if __name__ == "__main__":
    main()
