#!/usr/bin/env python3
"""The first conversion that a late VDDS high starts: the regulator and the logic as kit cells."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lapwing.first_conversion import NAMES, PERIOD, judge  # noqa: E402
from lapwing.run import ngspice  # noqa: E402
from lapwing.waveform import read_wrdata  # noqa: E402

# OVERDRIVES (mV on VDDS above the trip point)
# A StrongARM decides ever later as its overdrive falls, and a pump step can leave VDDS any
# distance above the trip point, so the small one is the hard case.
OVERDRIVES = (0.5, 20.0)
BELOW = 0.02  # V below the trip point ahead of the step, a clear low decision

# TIMES (ns)
# The bench clock rises at 2.5 ns and every 5 ns after. PD is released in the first low half,
# and the hold-off ends at the edge at 122.5 ns. VDDS steps just after the edge at 132.5 ns,
# so the comparison at the next falling edge is the one that allows the start. A run ends
# once the first conversion's DVALID is out, or STOP_AFTER the step without one.
RELEASE = 1.0
STEP = 26 * PERIOD * 1e9 + 2.5 + 0.3
STOP_AFTER = 70.0

# TRIP POINT SEARCH
# The lowest VDDS that the comparison right after a BELOW step reports high, found by
# bisection with the regulator alone and the same history as the cases: a comparison in
# every low half from the release, VDDS BELOW under the level until the step. The divider's
# capacitive share differs a little from its resistive one, so a step is judged against this
# trip point, not against that of a slow ramp.
SEARCH = (1.15, 1.23)
RESOLUTION = 0.05e-3  # V
DECIDED_BY = 5.0  # ns after the step

COMMON = """.include "{header}"
.include "{netlist}"
.include "{root}/benches/sources.inc"

* The IP's own decoupling on the logic rail
XCDD1 vddd 0 cap_cmim w=58u l=58u
XCDD2 vddd 0 cap_cmim w=58u l=58u

* POWER-DOWN
VPD pd_pin 0 pwl(0 {{vddd}} {release}n {{vddd}} {release_end}n 0)
RPD pd_pin pd 50

* VDDS
* The pump's hold capacitor, driven hard so that the step settles within a few hundred ps
VVDDS vdds_source 0 pwl(0 {below:.6f} {step:.1f}n {below:.6f} {step_end:.1f}n {level:.6f})
RVDDS vdds_source vdds 10
CVDDS vdds 0 12p

XREG vddd 0 vdds vref reg_clk pd vdds_high lapwing_regulator
"""

TRIP_DECK = """* lapwing-sar first conversion bench, VDDS stepped to {level:.6f} V
{common}
* REGULATOR CLOCK
* One comparison in every low half, through the logic's own REG_CLK output cell
VREG reg_source 0 pulse(0 {{vddd}} 5n 50p 50p 2.45n 5n)
XBREG reg_clk reg_source vddd 0 sg13g2_buf_2
CFLOP vdds_high 0 8f

.tran 100p {stop:.1f}n
.control
save v(vdds_high) v(vddd)
run
meas tran before max v(vdds_high) from={start:.1f}n to={step:.1f}n
meas tran after max v(vdds_high) from={step:.1f}n to={stop:.1f}n
meas tran rail avg v(vddd) from={start:.1f}n to={stop:.1f}n
echo "high_before = $&before"
echo "high_after = $&after"
echo "rail = $&rail"
rusage time
.endc
.end
"""

CASE_DECK = """* lapwing-sar first conversion bench, {overdrive} mV above the trip point
{common}
.include "{root}/rtl/lapwing_sar_cells.sp"

* LOGIC AS KIT CELLS
* No comparator is here, so DECISION stays low. Each output carries the load of its analog pin.
VDECISION decision 0 0
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cells
CSAMPLE sample 0 10f
CCOMP comp_clk 0 20f
CDP3 dp3 0 10f
CDP2 dp2 0 10f
CDP1 dp1 0 10f
CDP0 dp0 0 10f
CDN3 dn3 0 10f
CDN2 dn2 0 10f
CDN1 dn1 0 10f
CDN0 dn0 0 10f
CPUMPA pump_a 0 10f
CPUMPB pump_b 0 10f
CBOOST boost 0 8f
CPREAMP preamp_on 0 10f
CVALID dvalid 0 10f

* The logic as kit cells stops with "timestep too small" at the whole-channel runs' reltol of
* 1e-3. At 3e-4 both cases at every corner gave the decision and lead of the configuration's
* 1e-4 within 7 ps and the same verdict, in a little over half the time.
.options reltol=3e-4

* DVALID never rises before the step, so its first rise ends the run. 1.0 V lies above half
* of every logic rail and below the lowest one.
.tran 50p {stop:.1f}n
.control
save {signals}
stop when v(dvalid) > 1.0
run
set wr_singlescale
set wr_vecnames
wrdata case.txt {signals}
rusage time
.endc
.end
"""


def common(below, level):
    return COMMON.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                         release=RELEASE, release_end=RELEASE + 0.1, below=below, level=level,
                         step=STEP, step_end=STEP + 0.1)


def figures(text, names, where):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        try:
            values[name] = float(match.group(1)) if match else None
        except ValueError:
            values[name] = None
        if values[name] is None:
            raise SystemExit(f"first conversion bench: no {name} in {where}")
    return values


def decides_high(folder, level):
    """Whether the comparison right after a step from level - BELOW to `level` reports VDDS high.

    A level that is high already ahead of the step lies more than BELOW above the trip point.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trip.sp"
    deck.write_text(TRIP_DECK.format(common=common(level - BELOW, level), level=level,
                                     start=RELEASE + 10 * PERIOD * 1e9, step=STEP, stop=STEP + DECIDED_BY))
    values = figures(ngspice(deck, folder / "trip.log"), ("high_before", "high_after", "rail"), folder)
    half = values["rail"] / 2
    return values["high_before"] > half or values["high_after"] > half


def trip_point(run_dir):
    low, high = SEARCH
    if decides_high(run_dir / "trip_low", low) or not decides_high(run_dir / "trip_high", high):
        raise SystemExit(f"first conversion bench: the trip point is not between {low} and {high} V")
    step = 0
    while high - low > RESOLUTION:
        step += 1
        middle = (low + high) / 2
        if decides_high(run_dir / f"trip_{step}", middle):
            high = middle
        else:
            low = middle
    return high


def case(run_dir, trip, overdrive):
    """One release with VDDS BELOW under the trip point, then a step to `overdrive` mV above it."""
    folder = run_dir / f"overdrive_{overdrive:g}mv"
    folder.mkdir(parents=True, exist_ok=True)
    signals = " ".join(NAMES + ("v(vdds)", "v(pd)", "v(vddd)"))
    deck = folder / "case.sp"
    deck.write_text(CASE_DECK.format(common=common(trip - BELOW, trip + overdrive * 1e-3), root=ROOT,
                                     overdrive=overdrive, stop=STEP + STOP_AFTER, signals=signals))
    ngspice(deck, folder / "case.log")
    result = judge(read_wrdata(folder / "case.txt", NAMES), float(os.environ["SIGNOFF_VDDD"]), after=STEP * 1e-9)
    if result.tries != 1:
        raise SystemExit(f"first conversion bench: {overdrive:g} mV above the trip point was first reported high "
                         f"by comparison {result.tries} after the step, not by the first ({folder})")
    return result


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    trip = trip_point(run_dir)
    print(f"trip_v = {trip:.5f}")

    # One ngspice run for each case, side by side
    with ThreadPoolExecutor(len(OVERDRIVES)) as pool:
        results = list(pool.map(lambda overdrive: case(run_dir, trip, overdrive), OVERDRIVES))

    broken = 0
    for overdrive, result in zip(OVERDRIVES, results):
        name = f"{overdrive:g}".replace(".", "p")
        print(f"decision_{name}mv_ns = {result.decision * 1e9:.3f}")
        print(f"lead_{name}mv_ns = {result.lead * 1e9:.3f}")
        print(f"comparisons_{name}mv = {result.comparisons}")
        for fault in result.faults:
            print(f"# {overdrive:g} mV: {fault}")
        broken += not result.whole
    print(f"broken_conversions = {broken}")


if __name__ == "__main__":
    main()
