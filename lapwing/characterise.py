"""Short block runs at one corner that give the real-number model its parameters."""

import re
from pathlib import Path

import numpy as np

from lapwing.codes import crossings, lsb
from lapwing.linearity import SWITCHED, conversion_steps, gain_corrected, running_transitions
from lapwing.run import ngspice
from lapwing.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# The mismatch draw that the model takes at every corner. One seed for all corners, as one
# chip would be measured at each of them.
MISMATCH_SEED = 1
DEVICE_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

INPUT_CM = 0.2  # V, the tone's common mode in every bench
SERVO_RANGE = 0.04  # V, the offset servo's reach; a figure outside it is a failed measure

AHEAD = 50e-12  # read the plates this long before the comparator clock rises
GATE_OFF = 0.05  # the switch gate must be below this share of VDDS by then
SLOPE_SPAN = 1e-9  # s each side of the opening, short against the tone's 85 ns period
VREF_STEP_TIME = 500e-9  # s, from model/sampler_transfer.sp
MIN_SAMPLES = 4  # transfer samples on each side of the set-point step
MIN_VDDS_SPAN = 0.02  # V between the two groups' mean VDDS
MIN_CONVERSIONS = 8  # whole conversions for the DAC steps under signal
MIN_SPAN_ABOVE = 0.05  # V, the largest MSB plate offset that the growth fit must reach


# DECKS AT A CORNER
def mismatch_header(text, seed=MISMATCH_SEED):
    """The corner's header with its device sections swapped for their mismatch sections, at a fixed seed."""
    lines = text.splitlines()
    found = {name: 0 for name in DEVICE_LIBRARIES}
    seeds = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name in found:
            found[Path(fields[1]).name] += 1
            if not fields[2].endswith("_mismatch"):
                lines[index] = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
        elif re.match(r"^\.option\b.*\bseed=\d+", line, re.I):
            lines[index] = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeds += 1
    missing = [name for name, count in found.items() if count != 1]
    if missing or seeds != 1:
        raise ValueError(f"header lacks one section of {', '.join(missing) or 'each library'} "
                         f"or one seed option ({seeds} found)")
    return "\n".join(lines) + "\n"


def corner_deck(source, header, netlist, vdd, vddd):
    """A block deck made runnable at a corner.

    The corner's header and cells go after the title, relative includes are made absolute, and
    the corner's supplies are set again ahead of .end, because the last .param of a name wins
    over the defaults that a deck keeps for runs by hand.
    """
    lines = Path(source).read_text().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{source} is not a deck with a title line and a closing .end")
    body = []
    for line in lines[1:-1]:
        match = re.match(r'^\.include\s+"([^"/$][^"]*)"\s*$', line, re.I)
        body.append(f'.include "{ROOT / match.group(1)}"' if match else line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body,
                      f".param vdd={vdd} vddd={vddd}", ".end", ""])


def figures(text, names):
    """Values printed as 'name = number' in an ngspice log, the last of each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise ValueError(f"the log prints no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{name} is printed as {found[-1]!r}") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{name} is not finite")
    return values


def _run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    return ngspice(folder / f"{name}.sp", folder / f"{name}.log")


# COMPARATOR
def comparator_offset(log_text):
    """Offsets (V) at the MSB and LSB common modes, and those two common modes (V), from the servo deck's log."""
    values = figures(log_text, ["offset_mv", "offset_lsb_mv", "cm_msb_mv", "cm_lsb_mv"])
    msb, lsb = 1e-3 * values["offset_mv"], 1e-3 * values["offset_lsb_mv"]
    if max(abs(msb), abs(lsb)) >= SERVO_RANGE:
        raise ValueError(f"offsets {msb:.4g} and {lsb:.4g} V lie outside the servo's reach")
    cm_msb, cm_lsb = 1e-3 * values["cm_msb_mv"], 1e-3 * values["cm_lsb_mv"]
    if not 0 < cm_lsb < cm_msb:
        raise ValueError(f"common modes {cm_msb:.4g} and {cm_lsb:.4g} V are not an MSB one above an LSB one")
    return msb, lsb, cm_msb, cm_lsb


def comparator_noise(log_text):
    """Input-referred noise estimate (V rms) from the .noise deck's log."""
    value = 1e-3 * figures(log_text, ["noise_in_mv_rms"])["noise_in_mv_rms"]
    if not 0 < value < 0.01:
        raise ValueError(f"input-referred noise of {value:.4g} V is not a plausible estimate")
    return value


# DAC
def dac_residues(wave, vddd, conversions=2):
    """Residue (vtopp - vtopn) at each comparison of each conversion of the DAC deck."""
    time, gate = wave["time"], wave["v(gate)"]
    residue = wave["v(topp)"] - wave["v(topn)"]
    opens = crossings(time, gate, 0.5 * np.max(gate), "fall")
    fires = crossings(time, wave["v(clk)"], 0.5 * vddd, "fall")
    if opens.size != conversions:
        raise ValueError(f"the switches opened {opens.size} times, not {conversions}")
    compared = []
    for start in opens:
        reads = fires[fires > start][:SWITCHED + 1] - AHEAD
        if reads.size < SWITCHED + 1:
            raise ValueError(f"the run ends before the comparisons of the conversion at {start * 1e9:.2f} ns")
        if np.any(np.interp(reads, time, gate) > GATE_OFF * np.max(gate)):
            raise ValueError(f"switch gate still high when the conversion at {start * 1e9:.2f} ns is read")
        compared.append(np.interp(reads, time, residue))
    return compared


def dac_weights(wave, vdd, vddd):
    """Each capacitor's step of its own top plate as a share of VDDA, P and N sides, largest first."""
    steps_p, steps_n = conversion_steps(dac_residues(wave, vddd))
    return steps_p / vdd, steps_n / vdd


# SAMPLER
def transfer_samples(wave, vddd):
    """Input and its slope at each switch opening, held top plates just before the MSB comparison, and VDDS."""
    time, gate, vdds = wave["time"], wave["v(xadc.gate)"], wave["v(vdds)"]
    opens = crossings(time, gate, 0.5 * np.max(gate), "fall")
    fires = crossings(time, wave["v(comp_clk)"], 0.5 * vddd, "rise")
    differential = wave["v(inp)"] - wave["v(inn)"]
    inputs, slopes, held, supply, instants = [], [], [], [], []
    for start in opens:
        later = fires[fires > start]
        if later.size == 0:
            break
        read = later[0] - AHEAD
        if np.interp(read, time, gate) > GATE_OFF * np.interp(read, time, vdds):
            raise ValueError(f"switch gate still high at {read * 1e9:.2f} ns, when the top plates are read")
        inputs.append(np.interp(start, time, differential))
        # The switches kick the pins as they open, so the slope is taken across the kick.
        ahead, behind = np.interp([start - SLOPE_SPAN, start + SLOPE_SPAN], time, differential)
        slopes.append((behind - ahead) / (2 * SLOPE_SPAN))
        held.append(np.interp(read, time, wave["v(xadc.topp)"] - wave["v(xadc.topn)"]))
        supply.append(np.interp(start, time, vdds))
        instants.append(start)
    return np.array(instants), np.array(inputs), np.array(slopes), np.array(held), np.array(supply)


def transfer_fit(inputs, slopes, held, vdds, low_group):
    """Coefficients of held = a0 + a1 x + a2 x^2 + a3 x^3 + (vdds - vdds0)(b0 + b1 x) - lag dx/dt.

    The top plates follow the input through the switches' time constant, so a held sample lags
    its input. The lag is fitted with the rest, so that it does not leak into the other terms,
    and returned apart, because the model has no timing.
    vdds0 is the mean VDDS of the samples in low_group (a boolean mask), the set point at which
    the channel normally runs. Both groups need MIN_SAMPLES samples and MIN_VDDS_SPAN between
    their mean VDDS, or the dependence on VDDS is not measured.
    """
    inputs, slopes, held, vdds = (np.asarray(v, dtype=float) for v in (inputs, slopes, held, vdds))
    low_group = np.asarray(low_group, dtype=bool)
    if not inputs.shape == slopes.shape == held.shape == vdds.shape == low_group.shape or inputs.ndim != 1:
        raise ValueError("inputs, slopes, held samples, VDDS and the group mask must be equal 1-D records")
    if not np.all(np.isfinite(np.concatenate([inputs, slopes, held, vdds]))):
        raise ValueError("a transfer sample is not finite")
    low, high = np.count_nonzero(low_group), np.count_nonzero(~low_group)
    if min(low, high) < MIN_SAMPLES:
        raise ValueError(f"{low} samples at the first set point and {high} at the second, "
                         f"at least {MIN_SAMPLES} each are needed")
    vdds0 = float(vdds[low_group].mean())
    span = float(vdds[~low_group].mean()) - vdds0
    if abs(span) < MIN_VDDS_SPAN:
        raise ValueError(f"the two set points lie {1e3 * span:.1f} mV apart, too close to fit a VDDS term")
    shift = vdds - vdds0
    basis = np.column_stack([np.ones_like(inputs), inputs, inputs ** 2, inputs ** 3, shift, shift * inputs, -slopes])
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0):
        raise ValueError("a term of the transfer is zero in every sample")
    scaled, _, rank, _ = np.linalg.lstsq(basis / scale, held, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the transfer samples do not determine every coefficient")
    coefficients = scaled / scale
    a0, a1, a2, a3, b0, b1, lag = (float(c) for c in coefficients)
    residual = float(np.sqrt(np.mean((held - basis @ coefficients) ** 2)))
    return {"sampler_a0_v": a0, "sampler_a1": a1, "sampler_a2_per_v": a2, "sampler_a3_per_v2": a3,
            "sampler_vdds0_v": vdds0, "sampler_b0": b0, "sampler_b1_per_v": b1}, lag, residual


# DAC STEPS UNDER SIGNAL
def comparison_plates(wave, vddd):
    """Both top plates at the five comparisons of every whole conversion of the transfer run."""
    time, gate = wave["time"], wave["v(xadc.gate)"]
    opens = crossings(time, gate, 0.5 * np.max(gate), "fall")
    fires = crossings(time, wave["v(comp_clk)"], 0.5 * vddd, "rise")
    topp, topn = [], []
    for start in opens:
        reads = fires[fires > start][:SWITCHED + 1] - AHEAD
        if reads.size < SWITCHED + 1:
            break
        topp.append(np.interp(reads, time, wave["v(xadc.topp)"]))
        topn.append(np.interp(reads, time, wave["v(xadc.topn)"]))
    return np.array(topp), np.array(topn)


def step_growth(topp, topn, steps_p, steps_n):
    """Scale and growth of the DAC steps in the running channel, and the steps' rms misfit.

    topp and topn hold both plates at the comparisons of each conversion (one row each). The
    plate that fell more between two comparisons is the one switched, and its step is held
    against the one that the DAC run measured near balance with the comparator in reset:
    step = nominal (scale + growth |r| / 2), with r the residue before the step.
    """
    topp, topn = np.asarray(topp, dtype=float), np.asarray(topn, dtype=float)
    if topp.shape != topn.shape or topp.ndim != 2 or topp.shape[1] != SWITCHED + 1:
        raise ValueError(f"need both plates at {SWITCHED + 1} comparisons of each conversion")
    if topp.shape[0] < MIN_CONVERSIONS:
        raise ValueError(f"{topp.shape[0]} whole conversions, at least {MIN_CONVERSIONS} are needed")
    if not np.all(np.isfinite(np.concatenate([topp, topn]))):
        raise ValueError("a plate voltage is not finite")
    steps = {"P": np.asarray(steps_p, dtype=float), "N": np.asarray(steps_n, dtype=float)}
    above, ratio = [], []
    for plate_p, plate_n in zip(topp, topn):
        residue = plate_p - plate_n
        for bit in range(SWITCHED):
            fall_p, fall_n = plate_p[bit] - plate_p[bit + 1], plate_n[bit] - plate_n[bit + 1]
            side = "P" if fall_p > fall_n else "N"
            above.append(abs(residue[bit]) / 2)
            ratio.append(abs(residue[bit] - residue[bit + 1]) / steps[side][bit])
    above, ratio = np.array(above), np.array(ratio)
    if np.max(np.abs(topp[:, 0] - topn[:, 0])) / 2 < MIN_SPAN_ABOVE:
        raise ValueError(f"no MSB step started more than {1e3 * MIN_SPAN_ABOVE:.0f} mV above the common mode")
    basis = np.column_stack([np.ones_like(above), above])
    (scale, growth), *_ = np.linalg.lstsq(basis, ratio, rcond=None)
    return float(scale), float(growth), float(np.sqrt(np.mean((ratio - basis @ (scale, growth)) ** 2)))


# ALL BLOCKS
def characterise(folder, header, netlist, vdd, vddd, mismatch):
    """Every model parameter at one corner, from the runs below, made in folder.

    With mismatch, the runs take the corner's mismatch sections at MISMATCH_SEED, the model's own
    draw. Without it they take the header as it is, as the transistor benches do.
    Returns the parameters and a few figures of the runs themselves.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if mismatch:
        drawn = folder / "header_mismatch.spice"
        drawn.write_text(mismatch_header(Path(header).read_text()))
        header = drawn

    def deck(source):
        return corner_deck(ROOT / source, header, netlist, vdd, vddd)

    offset_log = _run(folder / "offset", "offset", deck("benches/comparator_offset.sp"))
    offset_msb, offset_lsb, cm_msb, cm_lsb = comparator_offset(offset_log)
    noise = comparator_noise(_run(folder / "noise", "noise", deck("benches/comparator_noise.sp")))

    _run(folder / "dac", "dac", deck("benches/dac.sp"))
    dac_wave = read_wrdata(folder / "dac" / "dac.txt", ["v(topp)", "v(topn)", "v(gate)", "v(clk)"])
    weights_p, weights_n = dac_weights(dac_wave, vdd, vddd)

    _run(folder / "transfer", "transfer", deck("model/sampler_transfer.sp"))
    names = ["v(inp)", "v(inn)", "v(xadc.topp)", "v(xadc.topn)", "v(xadc.gate)", "v(comp_clk)", "v(vdds)"]
    wave = read_wrdata(folder / "transfer" / "transfer.txt", names)
    instants, inputs, slopes, held, supply = transfer_samples(wave, vddd)
    sampler, lag, residual = transfer_fit(inputs, slopes, held, supply, instants < VREF_STEP_TIME)
    np.savetxt(folder / "transfer" / "held.txt", np.column_stack([instants, inputs, slopes, held, supply]),
               header="sampling instant (s), vinp - vinn (V), its slope (V/s), held vtopp - vtopn (V), VDDS (V)")

    # The model takes the DAC run's weights at the scale of the running channel
    topp, topn = comparison_plates(wave, vddd)
    scale, growth, misfit = step_growth(topp, topn, vdd * weights_p, vdd * weights_n)
    weights_p, weights_n = scale * weights_p, scale * weights_n

    # VDDS while converting at the normal set point
    closes = crossings(wave["time"], wave["v(xadc.gate)"], 0.5 * np.max(wave["v(xadc.gate)"]), "rise")
    if closes.size == 0 or closes[0] >= VREF_STEP_TIME:
        raise ValueError("the transfer run never converted before the set-point step")
    converting = (wave["time"] >= closes[0]) & (wave["time"] < VREF_STEP_TIME)

    parameters = {"vdda_v": vdd, "input_cm_v": INPUT_CM, **sampler,
                  "vdds_min_v": float(wave["v(vdds)"][converting].min()),
                  "vdds_max_v": float(wave["v(vdds)"][converting].max())}
    for side, weights in (("p", weights_p), ("n", weights_n)):
        for bit, weight in zip(range(SWITCHED - 1, -1, -1), weights):
            parameters[f"dac_weight_{side}{bit}"] = float(weight)
    parameters["dac_step_growth_per_v"] = growth / scale
    parameters.update({"comparator_offset_msb_v": offset_msb, "comparator_offset_lsb_v": offset_lsb,
                       "comparator_cm_msb_v": cm_msb, "comparator_cm_lsb_v": cm_lsb,
                       "comparator_noise_v": noise})
    return parameters, {"sampler_lag_s": lag, "transfer_residual_v": residual, "transfer_samples": int(inputs.size),
                        "step_scale": scale, "step_misfit": misfit, **running_dac(topp, topn, vdd)}


def running_dac(topp, topn, vdd):
    """The running channel's DAC: its transition errors and the plates' common mode at the LSB comparison."""
    ideal, errors = running_transitions(topp, topn, lsb(vdd))
    corrected, gain = gain_corrected(ideal, errors)
    common = (topp[:, -1] + topn[:, -1]) / 2
    return {"running_transitions": int(np.unique(ideal).size),
            "running_transition_error_lsb": float(np.max(np.abs(errors))),
            "running_inl_lsb": float(np.max(np.abs(corrected))), "running_gain": gain,
            "lsb_cm_min_v": float(common.min()), "lsb_cm_mean_v": float(common.mean()),
            "lsb_cm_max_v": float(common.max())}


def running_dac_lines(runs):
    """The running channel's DAC figures of a characterisation, as a bench prints them."""
    lines = [f"running_transitions = {runs['running_transitions']}",
             f"running_transition_error_lsb = {runs['running_transition_error_lsb']:.4f}",
             f"running_inl_lsb = {runs['running_inl_lsb']:.4f}",
             f"running_gain = {runs['running_gain']:.5f}"]
    return lines + [f"lsb_cm_{name}_v = {runs[f'lsb_cm_{name}_v']:.4f}" for name in ("min", "mean", "max")]
