#!/usr/bin/env python3
"""Whole-channel benches: power-on, power-downs of several kinds, and conversions of the 11.72 MHz tone."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lapwing.agreement import first_code_errors, sndr_gap_db  # noqa: E402
from lapwing.characterise import characterise, running_dac_lines  # noqa: E402
from lapwing.codes import code_error_lsb  # noqa: E402
from lapwing.model import run_model, write_parameters  # noqa: E402
from lapwing.run import ngspice  # noqa: E402
from lapwing.stretch import edges, stretch  # noqa: E402
from lapwing.waveform import read_wrdata  # noqa: E402

EDGE = 0.1  # ns, PD and switch edges
CYCLES = 15  # of the 11.72 MHz tone in 32 conversions
SIGNALS = (["v(inp)", "v(inn)", "v(xadc.gate)", "v(vdds)", "v(dvalid)"] + [f"v(dout{b})" for b in range(4, -1, -1)]
           + ["v(vdda)", "v(vddd)", "v(pd)", "v(sample)", "v(pump_a)", "v(pump_b)"])


@dataclass(frozen=True)
class PowerDown:
    name: str  # names the release that ends it
    start: float  # ns
    stop: float  # ns
    discharge: tuple = ()  # (switch, on, off) in ns: the bench switch that pulls VDDS down meanwhile
    vdds_range: tuple = (0.0, 2.0)  # VDDS that the case needs at its release (V)
    ramps: tuple = ()  # rails that rise from 0 V ahead of this release, in their order


# POWER-ON RAMPS (ns)
# Each rail rises in 20 ns, the second 10 ns after the first is up, and PD is released 5 ns
# after the second. The blocks' own nodes settle in a few ns and follow such a ramp much as
# they would a slow one, while VDDS, on 12 pF behind the start-up diode, lags and is released
# further below its diode level, which is the harder start for the pump. Each order then costs
# 40 ns of simulated time over a run that starts with the supplies up. The release must find
# VDDS below 0.55 V, under the diode's level with the supplies up from t = 0 (0.60 V at
# ss_cold), so the ramp has left it behind.
RAMP = 20
RAMP_GAP = 10
RAMP_LEAD = 5


# SEQUENCES (ns)
# Every run starts with both rails at 0 V and PD following VDDD, as the chip's power-on reset
# holds it, because the logic has no reset of its own. The converter bench ramps VDDD first
# and the wake bench VDDA first. The converter bench then enters a long power-down from a
# running conversion and holds VDDS at 0 V through a switch on its pin until the release,
# because the start-up diode would otherwise lift it back towards VDDA - Vth at once. The
# wake bench holds a charged VDDS through 1 us of power-down, then pulls VDDS down to about
# 0.9 V before the last release.
SEQUENCES = {
    "converter": dict(
        power_downs=[PowerDown("ramp_vddd_first", 0, 60, vdds_range=(0.0, 0.55), ramps=("vddd", "vdda")),
                     PowerDown("discharged", 680, 760, ("full", 690, 760), (0.0, 0.1))],
        conversions=32, stop=2420, model=True),
    "wake": dict(
        power_downs=[PowerDown("ramp_vdda_first", 0, 60, vdds_range=(0.0, 0.55), ramps=("vdda", "vddd")),
                     PowerDown("charged", 600, 1600, vdds_range=(1.12, 1.26)),
                     PowerDown("part_way", 1900, 2100, ("part", 1910, 2050), (0.85, 0.95))],
        conversions=3, stop=2490, model=False),
}

DECK = """* lapwing-sar {bench} bench
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lapwing_adc.sp"
.include "{root}/rtl/lapwing_sar_cosim.sp"
.include "{root}/benches/channel_sources.inc"
{ramps}
* POWER-DOWN
VPD pd_pin 0 pwl({pd})
RPD pd_pin pd 50

* VDDS DISCHARGE
* The full switch empties VDDS in a few ns. The part-way one is a PMOS to a 0.9 V bench level,
* so VDDS settles near 0.9 V at every corner (about 30 ns time constant). Its gate rests at
* VDDD, which keeps it off while VDDS stays below VDDD + |Vtp|, and its well sits at 1.4 V,
* so neither junction conducts whatever VDDS does.
VFULL full 0 pwl({full})
XMFULL vdds full 0 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
VLEVEL part_level 0 0.9
VWELL part_well 0 1.4
VPART part 0 pwl({part})
XMPART part_level part vdds part_well sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOGIC
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cosim

.tran 100p {stop}n
.control
save {signals}
run
set wr_singlescale
set wr_vecnames
wrdata {bench}.txt {signals}
rusage time
.endc
.end
"""


def pulses(intervals, level, idle="0", head=()):
    """PWL points, in ns, of a signal at `level` inside each (on, off) interval and `idle` outside.

    `head` replaces the first point with points of its own, such as a ramp up to `level`.
    """
    points = list(head) or [(0.0, level if intervals and intervals[0][0] <= 0 else idle)]
    for on, off in intervals:
        if on > 0:
            points += [(on, idle), (on + EDGE, level)]
        points += [(off, level), (off + EDGE, idle)]
    return " ".join(f"{time:g}n {value}" for time, value in points)


def ramp_starts(down):
    """Start of each rail's ramp (ns), and the PD points that follow VDDD up to its level."""
    if down.ramps and sorted(down.ramps) != ["vdda", "vddd"]:
        raise SystemExit(f"{down.name}: both rails ramp, in some order, or neither does")
    starts = {rail: RAMP_LEAD + index * (RAMP + RAMP_GAP) for index, rail in enumerate(down.ramps)}
    if starts and max(starts.values()) + RAMP > down.stop:
        raise SystemExit(f"{down.name}: the supplies are still ramping at the release, {down.stop} ns")
    head = [(0.0, "0"), (starts["vddd"], "0"), (starts["vddd"] + RAMP, "{vddd}")] if starts else ()
    return starts, head


def deck(bench, sequence):
    downs = sequence["power_downs"]
    switch = {name: [(d.discharge[1], d.discharge[2]) for d in downs if d.discharge and d.discharge[0] == name]
              for name in ("full", "part")}
    starts, head = ramp_starts(downs[0])
    ramps = ""
    if starts:
        ramps = (f"\n* POWER-ON RAMPS\n.param supply_from = 0 supply_ramp = {RAMP}n "
                 f"vdda_ramp_start = {starts['vdda']}n vddd_ramp_start = {starts['vddd']}n\n")
    return DECK.format(
        bench=bench, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        ramps=ramps, pd=pulses([(d.start, d.stop) for d in downs], "{vddd}", head=head),
        full=pulses(switch["full"], "{vddd}"), part=pulses(switch["part"], "0", "{vddd}"),
        stop=sequence["stop"], signals=" ".join(SIGNALS))


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "converter"
    if bench not in SEQUENCES:
        raise SystemExit(f"unknown sequence {bench!r}; choose one of {', '.join(SEQUENCES)}")
    sequence = SEQUENCES[bench]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])

    # The model's block runs need nothing from the transistor run, so they go beside it and
    # the bench takes the time of the longer of the two, not of both.
    (run_dir / f"{bench}.sp").write_text(deck(bench, sequence))
    with ThreadPoolExecutor(1) as pool:
        blocks = None
        if sequence["model"]:
            blocks = pool.submit(characterise, run_dir / "blocks", os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], vdda, vddd, mismatch=False)
        ngspice(run_dir / f"{bench}.sp", run_dir / f"{bench}.log")
        characterised = blocks.result() if blocks else None
    wave = read_wrdata(run_dir / f"{bench}.txt", SIGNALS)
    found = edges(wave, vddd)

    # EVERY RELEASE
    downs = sequence["power_downs"]
    ends = [d.start * 1e-9 for d in downs[1:]] + [wave["time"][-1]]
    stretches = []
    for index, (down, end) in enumerate(zip(downs, ends)):
        count = sequence["conversions"] if index == len(downs) - 1 else 2
        try:
            stretches.append(stretch(wave, found, (down.stop + EDGE / 2) * 1e-9, end, vddd, count))
        except ValueError as error:
            raise SystemExit(f"{bench} bench, {down.name} release: {error}") from None

    rows, errors = [], []
    for item, down in zip(stretches, downs):
        low, high = down.vdds_range
        if not low <= item.vdds_at_release <= high:
            raise SystemExit(f"{bench} bench, {down.name} release: VDDS is {item.vdds_at_release:.3f} V, "
                             f"outside the {low} to {high} V that this case needs")
        error = code_error_lsb(item.codes, item.inputs, vdda)
        errors.append(error)
        print(f"vdds_release_{down.name}_v = {item.vdds_at_release:.4f}")
        print(f"wake_{down.name}_ns = {item.wake * 1e9:.1f}")
        print(f"code_error_{down.name}_lsb = {error}")
        print(f"vdds_min_{down.name}_v = {item.vdds_min:.4f}")
        print(f"vdds_max_{down.name}_v = {item.vdds_max:.4f}")
        rows += [(down.name, t, x, c) for t, x, c in zip(item.sampled, item.inputs, item.codes)]

    # WORST OF ALL
    print(f"code_error_lsb = {max(errors)}")
    print(f"wake_ns = {max(s.wake for s in stretches) * 1e9:.1f}")
    print(f"vdds_min_v = {min(s.vdds_min for s in stretches):.4f}")
    print(f"vdds_max_v = {max(s.vdds_max for s in stretches):.4f}")
    with open(run_dir / "codes.txt", "w") as table:
        table.write("# release, sampling instant (s), vinp - vinn (V), code\n")
        for name, instant, differential, code in rows:
            table.write(f"{name} {instant:.6e} {differential:.6f} {code}\n")

    if characterised:
        against_model(run_dir, wave, stretches, downs, *characterised)


def against_model(run_dir, wave, stretches, downs, parameters, runs):
    """The model at this corner, characterised as the transistors above ran, on their very samples.

    The blocks run without mismatch, as the transistor run does, and the model runs without noise,
    because the transistors in a transient make none.
    """
    print(*running_dac_lines(runs), sep="\n")
    write_parameters(run_dir / "model.params", parameters,
                     [f"Model parameters at {os.environ.get('SIGNOFF_CORNER', '')} without mismatch, "
                      f"from the block runs in {run_dir / 'blocks'}"])
    inputs = np.concatenate([item.inputs for item in stretches])
    supplies = np.concatenate([np.interp(item.sampled, wave["time"], wave["v(vdds)"]) for item in stretches])
    codes = run_model(parameters, inputs, supplies, run_dir / "model", noise=False)
    model_codes = np.split(codes, np.cumsum([item.codes.size for item in stretches])[:-1])

    # FIRST CODE AFTER EACH RELEASE
    first = first_code_errors([item.codes for item in stretches], model_codes)
    for down, error in zip(downs, first):
        print(f"wake_code_error_{down.name}_lsb = {error}")
    print(f"wake_code_error_lsb = {max(first)}")

    # SNDR OF THE 32 CONVERSIONS OF THE TONE
    count = SEQUENCES["converter"]["conversions"]
    transistors, model, gap = sndr_gap_db(stretches[-1].codes[:count], model_codes[-1][:count], CYCLES)
    print(f"transistor_sndr_db = {transistors:.3f}")
    print(f"model_sndr_db = {model:.3f}")
    print(f"model_gap_db = {gap:.3f}")
    with open(run_dir / "model_codes.txt", "w") as table:
        table.write("# release, vinp - vinn (V), VDDS (V), transistor code, model code\n")
        for down, item, model_row in zip(downs, stretches, model_codes):
            for differential, vdds, code, expected in zip(item.inputs, np.interp(item.sampled, wave["time"],
                                                          wave["v(vdds)"]), item.codes, model_row):
                table.write(f"{down.name} {differential:.6f} {vdds:.4f} {code} {expected}\n")


if __name__ == "__main__":
    main()
