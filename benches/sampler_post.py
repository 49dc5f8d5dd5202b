#!/usr/bin/env python3
"""THD of the held top-plate voltage, read just before the comparator fires on the MSB."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lapwing.codes import crossings  # noqa: E402
from lapwing.spectrum import thd_dbc  # noqa: E402
from lapwing.waveform import read_wrdata  # noqa: E402

SAMPLES, CYCLES = 32, 15
AHEAD = 50e-12        # read this long before the comparator clock rises
GATE_OFF = 0.05       # the switch gate must be below this share of VDDS by then


def held_samples(wave, vddd):
    time = wave["time"]
    gate = wave["v(xadc.gate)"]
    opens = crossings(time, gate, 0.5 * np.max(gate), "fall")
    fires = crossings(time, wave["v(comp_clk)"], 0.5 * vddd, "rise")
    samples = []
    for start in opens:
        later = fires[fires > start]
        if later.size == 0:
            break
        read = later[0] - AHEAD
        if np.interp(read, time, gate) > GATE_OFF * np.interp(read, time, wave["v(vdds)"]):
            raise SystemExit(f"switch gate still high at {read * 1e9:.2f} ns, when the top plates are read")
        samples.append(np.interp(read, time, wave["v(xadc.topp)"] - wave["v(xadc.topn)"]))
        if len(samples) == SAMPLES:
            return np.array(samples)
    raise SystemExit(f"only {len(samples)} of {SAMPLES} samples were held")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    wave = read_wrdata(run_dir / "sampler.txt", ["v(xadc.topp)", "v(xadc.topn)", "v(xadc.gate)", "v(comp_clk)", "v(vdds)"])
    samples = held_samples(wave, vddd)
    np.savetxt(run_dir / "held.txt", samples, header="held vtopp - vtopn (V)")
    print(f"thd_dbc = {thd_dbc(samples, CYCLES):.2f}")


if __name__ == "__main__":
    main()
