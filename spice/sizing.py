#!/usr/bin/env python3
"""Size the sampling switches and their FO4 driver chain, then write SPICE parameters.

The bounds are constraints (3) and (4) of section 3.1 of "The Mixed Signal Optimum
Energy Point: Voltage and Parallelism" (B. P. Ginsburg and A. P. Chandrakasan, DAC 2008).
Usage: sizing.py CONFIG.toml OUTPUT.inc
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

REQUIRED = {
    "conversion": ["bits", "sample_rate_hz", "t_sample_s"],
    "sampler": ["c_sample_f", "length_m", "margin"],
    "corner": ["section", "vdds_v", "vin_v", "temps_c"],
    "driver": ["fanout", "first_wn_m", "pn_ratio", "length_m", "wire_load_f"],
}
TEXT_KEYS = {("corner", "section")}
LIST_KEYS = {("corner", "temps_c")}

TEST_WIDTH = 10e-6


class SizingError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    for table, keys in REQUIRED.items():
        if not isinstance(config.get(table), dict):
            raise SizingError(f"{path}: missing table [{table}]")
        for key in keys:
            if key not in config[table]:
                raise SizingError(f"{path}: missing key {table}.{key}")
            value = config[table][key]
            if (table, key) in TEXT_KEYS:
                if not isinstance(value, str):
                    raise SizingError(f"{path}: {table}.{key} must be a string")
            elif (table, key) in LIST_KEYS:
                if not value or not all(_is_number(item) for item in value):
                    raise SizingError(f"{path}: {table}.{key} must be a list of numbers")
            elif not _is_number(value) or value <= 0:
                raise SizingError(f"{path}: {table}.{key} must be a positive number, got {value!r}")
    return config


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# SAMPLING BOUNDS

def settling_bound(bits, t_sample):
    """Constraint (3): t_sample > 1.9 (b+1) ln2 tau."""
    return t_sample / (1.9 * (bits + 1) * math.log(2))


def bandwidth_bound(bits, sample_rate):
    """Constraint (4): 1/sqrt(1 + (pi f_S tau)^2) > 1 - 2^-(b+1)."""
    gain = 1 - 2.0 ** -(bits + 1)
    return math.sqrt(1 / gain**2 - 1) / (math.pi * sample_rate)


def switch_width(c_sample, tau, conductance_per_m):
    return c_sample / (tau * conductance_per_m)


def driver_chain(c_load, c_first, fanout):
    """Even stage count nearest to FO4, and the fan-out that fills it."""
    ratio = c_load / c_first
    stages = max(2, 2 * round(math.log(ratio, fanout) / 2))
    effort = ratio ** (1 / stages)
    return stages, effort


# KIT MEASUREMENT

DECK = """\
* switch conductance and gate charge per width
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}
.temp {temp}
.option reltol=1e-4

xon drain on source 0 sg13_lv_nmos w={width} l={length} ng=1 as={area} ad={area} ps={perimeter} pd={perimeter}
von on 0 {vdds}
vdrain drain 0 {vdrain}
vsource source 0 {vin}

xramp input gate input 0 sg13_lv_nmos w={width} l={length} ng=1 as={area} ad={area} ps={perimeter} pd={perimeter}
vgate gate 0 pwl(0 0 1n {vdds} 10n {vdds})
vinput input 0 {vin}

.control
set num_threads=1
op
let g = abs(i(vdrain)) / ({vdrain} - {vin})
echo conductance = $&g
tran 10p 3n
meas tran charge integ i(vgate) from=0 to=3n
let c = abs(charge) / {vdds}
echo gate_cap = $&c
quit
.endc
.end
"""

SPICEINIT = """\
set num_threads=1
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
"""


def run_ngspice(deck, workdir):
    """Run one deck in batch mode and return its 'name = value' lines as floats."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set")
    pathlib.Path(workdir, ".spiceinit").write_text(
        SPICEINIT.format(osdi=f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"))
    pathlib.Path(workdir, "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir,
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if result.returncode != 0 or not {"conductance", "gate_cap"} <= values.keys():
        raise SizingError(f"ngspice failed in {workdir}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


def measure_switch(config, runner=run_ngspice):
    """Worst conductance and gate capacitance per metre of width over the corner temperatures."""
    corner = config["corner"]
    length = config["sampler"]["length_m"]
    extension = 0.29e-6
    worst = None
    for temp in corner["temps_c"]:
        deck = DECK.format(
            pdk=os.environ.get("PDK_ROOT", ""), section=corner["section"], temp=temp,
            width=TEST_WIDTH, length=length, area=TEST_WIDTH * extension,
            perimeter=2 * (TEST_WIDTH + extension), vdds=corner["vdds_v"],
            vin=corner["vin_v"], vdrain=corner["vin_v"] + 1e-3)
        with tempfile.TemporaryDirectory(prefix="sizing-") as workdir:
            values = runner(deck, workdir)
        sample = (values["conductance"] / TEST_WIDTH, values["gate_cap"] / TEST_WIDTH, temp)
        if not all(np.isfinite(sample[:2])) or min(sample[:2]) <= 0:
            raise SizingError(f"ngspice gave a non-physical switch at {temp} C: {values}")
        if worst is None or sample[0] < worst[0]:
            worst = sample
    return worst


# SIZING

def size(config, measure=measure_switch):
    conversion, sampler, driver = config["conversion"], config["sampler"], config["driver"]
    conductance, gate_cap, temp = measure(config)

    bound3 = settling_bound(conversion["bits"], conversion["t_sample_s"])
    bound4 = bandwidth_bound(conversion["bits"], conversion["sample_rate_hz"])
    tau = min(bound3, bound4) / sampler["margin"]
    width = switch_width(sampler["c_sample_f"], tau, conductance)

    c_load = 2 * width * gate_cap + driver["wire_load_f"]
    c_first = driver["first_wn_m"] * (1 + driver["pn_ratio"]) * gate_cap
    stages, effort = driver_chain(c_load, c_first, driver["fanout"])
    wn = driver["first_wn_m"] * effort ** np.arange(stages)

    return {
        "bound3": bound3, "bound4": bound4, "tau": tau, "width": width,
        "conductance": conductance, "gate_cap": gate_cap, "temp": temp,
        "stages": stages, "effort": effort, "wn": wn, "wp": wn * driver["pn_ratio"],
        "switch_length": sampler["length_m"], "driver_length": driver["length_m"],
    }


def render(result):
    lines = [
        "* make sizing generated this file from spice/sizing.toml; edit that instead",
        f"* worst switch at {result['temp']:g} C: {result['conductance'] * 1e-6 * 1e6:.1f} uS/um, "
        f"{result['gate_cap'] * 1e-6 * 1e15:.3f} fF/um of gate",
        f"* tau bounds {result['bound3'] * 1e9:.3f} ns (3) and {result['bound4'] * 1e9:.3f} ns (4), "
        f"target {result['tau'] * 1e9:.4f} ns",
        f"* driver of {result['stages']} stages at a fan-out of {result['effort']:.2f}",
        f".param sampler_w={_um(result['width'])} sampler_l={_um(result['switch_length'])}",
        f".param driver_stages={result['stages']} driver_l={_um(result['driver_length'])}",
    ]
    for index, (wn, wp) in enumerate(zip(result["wn"], result["wp"]), start=1):
        lines.append(f".param driver_wn{index}={_um(wn)} driver_wp{index}={_um(wp)}")
    return "\n".join(lines) + "\n"


def _um(metres):
    return f"{round(metres * 1e6, 2):g}u"


def main(argv, measure=measure_switch):
    if len(argv) != 3:
        print("usage: sizing.py CONFIG.toml OUTPUT.inc", file=sys.stderr)
        return 2
    try:
        result = size(load_config(argv[1]), measure)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(argv[2])
    staging = output.with_suffix(".inc.tmp")
    staging.write_text(render(result))
    staging.replace(output)
    print(f"switch {result['width'] * 1e6:.2f} um, tau {result['tau'] * 1e12:.0f} ps, "
          f"{result['stages']} driver stages")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
