"""Judging the channel between one power-down release and the next power-down."""

from dataclasses import dataclass

import numpy as np

from lapwing.codes import crossings, word

VDDS_WINDOW = (1.12, 1.26)
READ_AFTER = 2.5e-9  # DOUT is read half a clock period after DVALID rises


@dataclass
class Stretch:
    release: float  # s
    vdds_at_release: float  # V
    sampled: np.ndarray  # sampling instants (s)
    inputs: np.ndarray  # vinp - vinn at those instants (V)
    codes: np.ndarray
    wake: float  # s, release to the later of the first code and VDDS in its window for good
    vdds_min: float  # V, from the first tracking edge to the last code
    vdds_max: float


def edges(wave, vddd):
    """Switch gate openings and closings, and DVALID rising edges, of a whole record."""
    time, gate = wave["time"], wave["v(xadc.gate)"]
    level = 0.5 * np.max(gate)
    return {"opens": crossings(time, gate, level, "fall"),
            "closes": crossings(time, gate, level, "rise"),
            "valid": crossings(time, wave["v(dvalid)"], 0.5 * vddd, "rise")}


def stretch(wave, found, release, end, vddd, count, window=VDDS_WINDOW):
    """Conversions, wake-up time and VDDS range after the release at `release` up to `end` (s).

    Every sampling instant is paired with the one DVALID edge before the next one; a
    conversion cut short by power-down ends the list. Fewer than `count` conversions, no
    tracking edge ahead of the first one, or VDDS outside its window at the last code are
    errors, not figures.
    """
    if not release < end:
        raise ValueError(f"release at {release} s is not before the end at {end} s")
    time, vdds = wave["time"], wave["v(vdds)"]
    inside = lambda t: t[(t > release) & (t < end)]  # noqa: E731
    opens, valid, closes = inside(found["opens"]), inside(found["valid"]), inside(found["closes"])

    codes, inputs, sampled = [], [], []
    for start, stop in zip(opens, opens[1:].tolist() + [end]):
        ready = valid[(valid > start) & (valid < stop)]
        if ready.size != 1:
            break
        read = ready[0] + READ_AFTER
        bits = [np.interp(read, time, wave[f"v(dout{b})"]) > 0.5 * vddd for b in range(4, -1, -1)]
        codes.append(int(word(bits)))
        inputs.append(float(np.interp(start, time, wave["v(inp)"] - wave["v(inn)"])))
        sampled.append(start)
    if len(codes) < count:
        raise ValueError(f"{len(codes)} of {count} conversions between {release * 1e9:.1f} ns "
                         f"and {end * 1e9:.1f} ns")
    if closes.size == 0 or closes[0] > sampled[0]:
        raise ValueError(f"no tracking edge ahead of the conversion sampled at {sampled[0] * 1e9:.1f} ns")

    last = valid[valid > sampled[-1]][0]
    converting = (time >= closes[0]) & (time <= last)
    after = (time > release) & (time <= last)
    outside = np.nonzero(after & ((vdds < window[0]) | (vdds > window[1])))[0]
    if outside.size and outside[-1] == np.nonzero(after)[0][-1]:
        raise ValueError(f"VDDS is outside its window at the last code, {last * 1e9:.1f} ns")
    settled = time[outside[-1] + 1] if outside.size else release
    return Stretch(release, float(np.interp(release, time, vdds)), np.array(sampled),
                   np.array(inputs), np.array(codes), max(valid[0], settled) - release,
                   float(vdds[converting].min()), float(vdds[converting].max()))
