"""Judging the first conversion that a regulator's VDDS high starts, from the logic's pins."""

from dataclasses import dataclass

import numpy as np

from lapwing.codes import crossings

PERIOD = 5e-9  # s
TRACKING = 3  # periods of SAMPLE high ahead of the sampling edge
COMPARISONS = 5
TOLERANCE = 1e-9  # s, on the SAMPLE pulse's length
START_EDGES = 2  # rising edges from VDDS high to the start: the synchroniser's, then the start's

NAMES = ("v(clk)", "v(reg_clk)", "v(vdds_high)", "v(sample)", "v(comp_clk)", "v(dvalid)")


@dataclass
class FirstConversion:
    tries: int  # REG_CLK pulses from `after` to VDDS high, 1 where the first reported it
    decision: float  # s, REG_CLK rise to VDDS_HIGH rise
    lead: float  # s, VDDS_HIGH rise to the next rising CLK edge
    start: float  # s, VDDS_HIGH rise to SAMPLE rise, nan where SAMPLE never rose
    tracking: float  # s, SAMPLE high, nan where it never rose
    comparisons: int  # COMP_CLK pulses up to the first DVALID
    faults: list  # what is wrong with the conversion, empty where it is whole

    @property
    def whole(self):
        return not self.faults


def judge(wave, vddd, after=0.0):
    """The first conversion after the first VDDS_HIGH rise past `after` (s).

    It runs from that rise to half a period ahead of the first DVALID rise that follows, because
    the next conversion's SAMPLE rises at DVALID's own edge. It is whole when SAMPLE rises
    once, within two clock edges of VDDS high, stays high for three periods and falls before the
    first of exactly five comparator clocks. A record without a VDDS_HIGH rise, a REG_CLK pulse
    ahead of it or a DVALID rise after it is an error, not a figure.
    """
    missing = [name for name in ("time",) + NAMES if name not in wave]
    if missing:
        raise ValueError(f"the record lacks {', '.join(missing)}")
    if not np.isfinite(vddd) or vddd <= 0:
        raise ValueError(f"the logic rail must be positive, got {vddd}")
    time = wave["time"]
    half = 0.5 * vddd
    rises = {name: crossings(time, wave[name], half, "rise") for name in NAMES}

    high = rises["v(vdds_high)"][rises["v(vdds_high)"] > after]
    if high.size == 0:
        raise ValueError(f"VDDS_HIGH never rises after {after * 1e9:.1f} ns")
    high = high[0]
    compared = rises["v(reg_clk)"][(rises["v(reg_clk)"] > after) & (rises["v(reg_clk)"] < high)]
    if compared.size == 0:
        raise ValueError(f"no REG_CLK pulse from {after * 1e9:.1f} ns to the VDDS_HIGH rise at {high * 1e9:.2f} ns")
    edges = rises["v(clk)"][rises["v(clk)"] > high]
    if edges.size == 0:
        raise ValueError(f"no CLK edge after the VDDS_HIGH rise at {high * 1e9:.2f} ns")
    valid = rises["v(dvalid)"][rises["v(dvalid)"] > high]
    if valid.size == 0:
        raise ValueError(f"no DVALID after the VDDS_HIGH rise at {high * 1e9:.2f} ns")
    end = valid[0] - PERIOD / 2

    inside = lambda t: t[(t > high) & (t < end)]  # noqa: E731
    sample_rises = inside(rises["v(sample)"])
    sample_falls = inside(crossings(time, wave["v(sample)"], half, "fall"))
    clocks = inside(rises["v(comp_clk)"])
    faults = []
    start = tracking = float("nan")
    if sample_rises.size != 1:
        faults.append(f"SAMPLE rose {sample_rises.size} times")
    else:
        start = sample_rises[0] - high
        later = sample_falls[sample_falls > sample_rises[0]]
        if later.size == 0:
            faults.append("SAMPLE never fell")
        else:
            tracking = later[0] - sample_rises[0]
            if abs(tracking - TRACKING * PERIOD) > TOLERANCE:
                faults.append(f"SAMPLE high for {tracking * 1e9:.2f} ns")
            if np.any(clocks < later[0]):
                faults.append("a comparison before the sampling edge")
        if edges.size < START_EDGES or sample_rises[0] > edges[START_EDGES - 1] + PERIOD / 2:
            faults.append(f"SAMPLE rose {start * 1e9:.2f} ns after VDDS high")
    if clocks.size != COMPARISONS:
        faults.append(f"{clocks.size} comparisons")
    return FirstConversion(int(compared.size), high - compared[-1], edges[0] - high, start, tracking,
                           int(clocks.size), faults)
