#!/usr/bin/env python3
"""Whole-channel bench: power-up, a short and a long power-down, then 32 conversions of the 11.72 MHz tone."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lapwing.codes import code_error_lsb, crossings, word  # noqa: E402
from lapwing.run import ngspice  # noqa: E402
from lapwing.waveform import read_wrdata  # noqa: E402

# SEQUENCE (ns)
# The channel powers up from a discharged VDDS and converts. A short power-down leaves VDDS
# charged, a long one is entered from a running conversion and discharges VDDS at the pin.
POWER_UP = 20
SHORT_PD = (520, 620)
LONG_PD = (880, 960)
DISCHARGE = (890, 940)
STOP = 2800
CONVERSIONS = 32
VDDS_WINDOW = (1.12, 1.26)

DECK = """* lapwing-sar converter bench
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lapwing_adc.sp"
.include "{root}/rtl/lapwing_sar_cosim.sp"
.include "{root}/benches/channel_sources.inc"

* POWER-DOWN AND DISCHARGE
VPD pd_pin 0 pwl(0 {{vddd}} {up}n {{vddd}} {up_edge}n 0
+ {short0}n 0 {short0_edge}n {{vddd}} {short1}n {{vddd}} {short1_edge}n 0
+ {long0}n 0 {long0_edge}n {{vddd}} {long1}n {{vddd}} {long1_edge}n 0)
RPD pd_pin pd 50
VDIS discharge 0 pwl(0 0 {dis0}n 0 {dis0_edge}n {{vddd}} {dis1}n {{vddd}} {dis1_edge}n 0)
XMDIS vdds discharge 0 0 sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* LOGIC
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cosim

.tran 100p {stop}n
.control
save v(inp) v(inn) v(xadc.gate) v(vdds) v(pd) v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(inp) v(inn) v(xadc.gate) v(vdds) v(pd) v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage time
.endc
.end
"""


def conversions(time, wave, vddd, after, count):
    """Sampling instants, input and code of the first `count` conversions after `after` (seconds)."""
    gate = wave["v(xadc.gate)"]
    opens = crossings(time, gate, 0.5 * np.max(gate), "fall")
    valid = crossings(time, wave["v(dvalid)"], 0.5 * vddd, "rise")
    opens, valid = opens[opens > after], valid[valid > after]
    differential = np.interp(opens, time, wave["v(inp)"] - wave["v(inn)"])
    codes, inputs = [], []
    for start, stop in zip(opens, opens[1:].tolist() + [np.inf]):
        ready = valid[(valid > start) & (valid < stop)]
        if ready.size != 1:
            break
        read = ready[0] + 2.5e-9
        bits = [np.interp(read, time, wave[f"v(dout{b})"]) > 0.5 * vddd for b in range(4, -1, -1)]
        codes.append(int(word([[bit] for bit in bits])[0]))
        inputs.append(differential[len(codes) - 1])
        if len(codes) == count:
            break
    return np.array(codes), np.array(inputs), opens, valid


def wake_time(time, vdds, valid, release):
    """Release to the later of the first code out and VDDS entering its window for good."""
    outside = (vdds < VDDS_WINDOW[0]) | (vdds > VDDS_WINDOW[1])
    late = np.nonzero(outside & (time > release))[0]
    settled = time[late[-1] + 1] if late.size else release
    return max(valid[0], settled) - release


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    edge = 0.1
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        up=POWER_UP, up_edge=POWER_UP + edge,
        short0=SHORT_PD[0], short0_edge=SHORT_PD[0] + edge, short1=SHORT_PD[1], short1_edge=SHORT_PD[1] + edge,
        long0=LONG_PD[0], long0_edge=LONG_PD[0] + edge, long1=LONG_PD[1], long1_edge=LONG_PD[1] + edge,
        dis0=DISCHARGE[0], dis0_edge=DISCHARGE[0] + edge, dis1=DISCHARGE[1], dis1_edge=DISCHARGE[1] + edge,
        stop=STOP)
    (run_dir / "converter.sp").write_text(deck)
    ngspice(run_dir / "converter.sp", run_dir / "converter.log")

    names = ["v(inp)", "v(inn)", "v(xadc.gate)", "v(vdds)", "v(pd)", "v(dvalid)"] + [f"v(dout{b})" for b in range(5)]
    wave = read_wrdata(run_dir / "converter.txt", names)
    time = wave["time"]

    # SHORT POWER-DOWN, VDDS CHARGED
    short_release = (SHORT_PD[1] + edge / 2) * 1e-9
    codes_short, inputs_short, _, valid_short = conversions(time, wave, vddd, short_release, 2)
    if codes_short.size < 2:
        raise SystemExit("fewer than two conversions after the short power-down")
    wake_short = valid_short[0] - short_release

    # LONG POWER-DOWN, VDDS DISCHARGED
    long_release = (LONG_PD[1] + edge / 2) * 1e-9
    codes, inputs, opens, valid = conversions(time, wave, vddd, long_release, CONVERSIONS)
    if codes.size < CONVERSIONS:
        raise SystemExit(f"only {codes.size} of {CONVERSIONS} conversions after the long power-down")
    wake_long = wake_time(time, wave["v(vdds)"], valid, long_release)

    converting = (time > opens[0] - 15e-9) & (time < valid[CONVERSIONS - 1])
    vdds = wave["v(vdds)"][converting]

    error_short = code_error_lsb(codes_short, inputs_short, vdda)
    error_long = code_error_lsb(codes, inputs, vdda)
    print(f"wake_short_ns = {wake_short * 1e9:.1f}")
    print(f"wake_long_ns = {wake_long * 1e9:.1f}")
    print(f"code_error_short_lsb = {error_short}")
    print(f"code_error_lsb = {max(error_short, error_long)}")
    print(f"wake_ns = {max(wake_short, wake_long) * 1e9:.1f}")
    print(f"vdds_min_v = {vdds.min():.4f}")
    print(f"vdds_max_v = {vdds.max():.4f}")
    np.savetxt(run_dir / "codes.txt", np.column_stack([opens[:CONVERSIONS], inputs, codes]),
               header="sampling instant (s), vinp - vinn (V), code")


if __name__ == "__main__":
    main()
