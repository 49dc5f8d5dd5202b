#!/usr/bin/env python3
"""Power of the running channel over two whole conversions, with each block's share read at its supply pins."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lapwing.run import ngspice  # noqa: E402

RAILS = ("vdda", "vddd", "vdds")

# The latch's filter resistor is the one device with a terminal on both VDDD and VDDL, so a
# meter there splits the comparator's VDDD current into the latch and the preamplifier.
LATCH_BRANCH = ("vddd", "vddl")

DECK = """* lapwing-sar power bench, each block's supply pins metered
.include "{header}"
.include "{netlist}"
.include "{channel}"
.include "{root}/rtl/lapwing_sar_cells.sp"
.include "{root}/benches/channel_sources.inc"

* The logic as kit cells at transistor level stops with "timestep too small" at the whole-
* channel runs' reltol of 1e-3, so this bench takes the project's 1e-4 back.
.options reltol=1e-4

* POWER-DOWN
VPD pd_pin 0 pwl(0 {{vddd}} 20n {{vddd}} 20.1n 0)
RPD pd_pin pd 50

* LOGIC AS KIT CELLS
VMLOGIC vddd logic_vddd 0
XSAR logic_vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cells

* DVALID COUNTER
* Each 5 ns DVALID pulse adds 5 mV, so the run stops early in the third pulse, once two
* whole conversions lie between the first and the third DVALID.
BCOUNT 0 dvalid_count I={{1u / vddd}} * v(dvalid)
CCOUNT dvalid_count 0 1p
RCOUNT dvalid_count 0 1g
.ic v(dvalid_count)=0

* With the drawn pump, gate shifter, driver and switches extracted together, the operating
* point with PD high found no solution from its default start and the run stopped. VDDS is
* held there only by the start-up diode and leakage, so the search starts it at the diode's
* level.
.nodeset v(vdds)=0.6

* A channel that never converts runs to the end and fails the window's measures.
.tran 100p 700n
.control
save i(VVDDA) i(VVDDD) i(VIBIAS) v(dvalid) v(dvalid_count) v(vdds) v(vdda_pin) v(vddd_pin)
save i(VMLOGIC) {saves}
stop when v(dvalid_count) > 12m
run
let half = v(vddd_pin)[0] / 2
meas tran first_valid when v(dvalid)=$&half rise=1
meas tran third_valid when v(dvalid)=$&half rise=3
meas tran ia avg i(VVDDA) from=$&first_valid to=$&third_valid
meas tran id avg i(VVDDD) from=$&first_valid to=$&third_valid
meas tran ib avg i(VIBIAS) from=$&first_valid to=$&third_valid
meas tran va avg v(vdda_pin) from=$&first_valid to=$&third_valid
meas tran vd avg v(vddd_pin) from=$&first_valid to=$&third_valid
meas tran vs avg v(vdds) from=$&first_valid to=$&third_valid
meas tran vdds_low min v(vdds) from=$&first_valid to=$&third_valid
meas tran i_logic avg i(VMLOGIC) from=$&first_valid to=$&third_valid
{measures}
* bias current counted at VDDA, as the chip's reference would draw it
let power_uw = (-ia * va - id * vd + ib * va) * 1e6
let vdda_uw = -ia * va * 1e6
let vddd_uw = -id * vd * 1e6
let bias_uw = ib * va * 1e6
let bias_ua = ib * 1e6
let window_ns = (third_valid - first_valid) * 1e9
let first_valid_ns = first_valid * 1e9
echo "power_uw = $&power_uw"
echo "bias_ua = $&bias_ua"
echo "vdda_uw = $&vdda_uw"
echo "vddd_uw = $&vddd_uw"
echo "bias_uw = $&bias_uw"
echo "window_ns = $&window_ns"
echo "first_valid_ns = $&first_valid_ns"
echo "vdds_low_v = $&vdds_low"
echo "rail_vdda_v = $&va"
echo "rail_vddd_v = $&vd"
echo "rail_vdds_v = $&vs"
let i_logic_ua = i_logic * 1e6
echo "current_logic_vddd_ua = $&i_logic_ua"
{echoes}
rusage time
.endc
.end
"""


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Indices of the first and last body line of one subcircuit."""
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name),
                 None)
    if start is None:
        raise SystemExit(f"power bench: no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise SystemExit(f"power bench: subcircuit {name} has no .ends")
    return start + 1, end


def metered_channel(text):
    """lapwing_adc with every block's rail pins through a 0 V meter of its own.

    Returns the subcircuit's text and the meters as (meter, block instance, rail).
    """
    lines = logical_lines(text)
    first, last = subcircuit(lines, "lapwing_adc")
    meters = []
    body = []
    for line in lines[first:last]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            body.append(line)
            continue
        instance = fields[0].lower()
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        for index, net in enumerate(nets):
            rail = net.lower()
            if rail in RAILS:
                meter = f"vm_{instance}_{rail}"
                pin = f"{instance}_{rail}"
                body.append(f"{meter} {net} {pin} 0")
                fields[1 + index] = pin
                meters.append((meter, instance, rail))
        body.append(" ".join(fields))
    if not meters:
        raise SystemExit("power bench: no block of lapwing_adc is on a rail")
    return "\n".join(lines[:first] + body + lines[last:]) + "\n", meters


def metered_latch(text):
    """The netlist with the comparator's latch supply branch through a meter of its own."""
    lines = logical_lines(text)
    first, last = subcircuit(lines, "lapwing_comparator")
    found = []
    for index in range(first, last):
        fields = lines[index].split()
        nets = {field.lower() for field in fields[1:] if "=" not in field}
        if fields and set(LATCH_BRANCH) <= nets:
            found.append(index)
    if len(found) != 1:
        raise SystemExit(f"power bench: expected one device from VDDD to VDDL in lapwing_comparator, found {len(found)}")
    fields = lines[found[0]].split()
    fields = [("vddd_latch" if field.lower() == "vddd" else field) for field in fields]
    lines[found[0]] = "vm_latch vddd vddd_latch 0\n" + " ".join(fields)
    return "\n".join(lines) + "\n"


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    channel, meters = metered_channel((ROOT / "spice" / "lapwing_adc.sp").read_text())
    (run_dir / "lapwing_adc_metered.sp").write_text(channel)
    (run_dir / "cells_metered.spice").write_text(metered_latch(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    names = [(f"xadc.{meter}", f"i_{instance}_{rail}", instance, rail) for meter, instance, rail in meters]
    names.append(("xadc.xcmp.vm_latch", "i_latch", "xlatch", "vddd"))
    saves = " ".join(f"v.{path}#branch" for path, *_ in names)
    measures = "\n".join(f"meas tran {vector} avg i(v.{path}) from=$&first_valid to=$&third_valid"
                         for path, vector, *_ in names)
    echoes = "\n".join(f'let {vector}_ua = {vector} * 1e6\necho "current_{instance[1:]}_{rail}_ua = $&{vector}_ua"'
                       for _, vector, instance, rail in names)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=run_dir / "cells_metered.spice",
                       channel=run_dir / "lapwing_adc_metered.sp", root=ROOT,
                       saves=saves, measures=measures, echoes=echoes)
    (run_dir / "power.sp").write_text(deck)
    text = ngspice(run_dir / "power.sp", run_dir / "power.log")

    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    try:
        figures = {key: float(value) for key, value in values.items()}
    except ValueError as error:
        raise SystemExit(f"power bench: unreadable figure in {run_dir / 'power.log'}: {error}") from None
    needed = ["power_uw", "bias_ua", "vdda_uw", "vddd_uw", "bias_uw", "window_ns", "first_valid_ns", "vdds_low_v",
              "rail_vdda_v", "rail_vddd_v", "rail_vdds_v", "current_logic_vddd_ua"]
    needed += [f"current_{instance[1:]}_{rail}_ua" for _, _, instance, rail in names]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise SystemExit(f"power bench: no {', '.join(missing)} in {run_dir / 'power.log'}")
    for key in ["power_uw", "bias_ua", "vdda_uw", "vddd_uw", "bias_uw", "window_ns", "first_valid_ns", "vdds_low_v"]:
        print(f"{key} = {figures[key]}")
    for line in breakdown(figures):
        print(line)


def breakdown(figures):
    """Each block's power (uW) at its rails, and the VDDS loads that the pump carries (uA).

    The bias, printed with the totals, counts towards what is left over as other_uw.
    """
    va, vd = figures["rail_vdda_v"], figures["rail_vddd_v"]

    def current(instance, rail):
        key = f"current_{instance}_{rail}_ua"
        if key not in figures:
            raise SystemExit(f"power bench: no {key}")
        return figures[key]

    latch = current("latch", "vddd")
    parts = {
        "preamp": (current("cmp", "vddd") - latch) * vd,
        "latch": latch * vd + current("cmp", "vdda") * va,
        "shifter_dec": current("dec", "vdda") * va + current("dec", "vddd") * vd,
        "regulator": current("reg", "vddd") * vd,
        "logic": figures["current_logic_vddd_ua"] * vd,
        "pump": current("pump", "vdda") * va,
        "dac": current("dac", "vdda") * va,
        "shifter_up": current("shift", "vddd") * vd,
        "bias": figures["bias_uw"],
    }
    lines = [f"{name}_uw = {value:.2f}" for name, value in parts.items() if name != "bias"]
    lines.append(f"other_uw = {figures['power_uw'] - sum(parts.values()):.2f}")
    for name, instance in (("regulator", "reg"), ("shifter_up", "shift"), ("driver", "drv")):
        lines.append(f"vdds_load_{name}_ua = {current(instance, 'vdds'):.3f}")
    return lines


if __name__ == "__main__":
    main()
