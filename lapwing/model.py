"""Parameter files of the real-number channel model, and runs of the model on a record of inputs."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "lapwing_adc_model.sv", ROOT / "rtl" / "lapwing_sar.sv")
TOP = "lapwing_adc_model"

PARAMETERS = (
    "vdda_v", "input_cm_v",
    "sampler_a0_v", "sampler_a1", "sampler_a2_per_v", "sampler_a3_per_v2",
    "sampler_vdds0_v", "sampler_b0", "sampler_b1_per_v",
    "vdds_min_v", "vdds_max_v",
    "dac_weight_p3", "dac_weight_p2", "dac_weight_p1", "dac_weight_p0",
    "dac_weight_n3", "dac_weight_n2", "dac_weight_n1", "dac_weight_n0", "dac_step_growth_per_v",
    "comparator_offset_msb_v", "comparator_offset_lsb_v",
    "comparator_cm_msb_v", "comparator_cm_lsb_v", "comparator_noise_v",
)

# Numbers that the model's own reader takes whole, so both readers accept the same files
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _checked(params, where):
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{where}: unknown {', '.join(unknown)}")
    for name in PARAMETERS:
        if not math.isfinite(params[name]):
            raise ValueError(f"{where}: {name} is not finite")
    if params["comparator_cm_msb_v"] == params["comparator_cm_lsb_v"]:
        raise ValueError(f"{where}: the comparator offset needs two distinct common modes")
    return params


def read_parameters(path):
    """Model parameters from a file of "name = value" lines, each name exactly once."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name:
            raise ValueError(f"{path}:{number}: expected \"name = value\"")
        if name not in PARAMETERS:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise ValueError(f"{path}:{number}: {name} given twice")
        if not _NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ValueError(f"{path}:{number}: {name} has no finite number")
        params[name] = float(value)
    return _checked(params, path)


def write_parameters(path, params, header_lines=()):
    """Parameter file with the header lines as comments, in the model's order."""
    params = _checked({name: float(value) for name, value in params.items()}, "parameters")
    lines = [f"# {line}".rstrip() for line in header_lines]
    lines += [f"{name} = {params[name]!r}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def _vvp(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    compiled = workdir / "lapwing_adc_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(compiled), *map(str, SOURCES)],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return compiled


def simulate(params_path, inputs_path, workdir, noise=False, seed=1):
    """Codes of the model for a parameter file and an inputs file, one conversion a line."""
    workdir = Path(workdir)
    compiled = _vvp(workdir)
    codes_path = workdir / "codes.txt"
    codes_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(compiled), f"+params={Path(params_path).resolve()}",
               f"+inputs={Path(inputs_path).resolve()}", f"+codes={codes_path}",
               f"+noise={int(bool(noise))}", f"+seed={int(seed)}"]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "model.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or not codes_path.exists():
        raise RuntimeError(f"model run failed (exit code {result.returncode}):\n{log}")
    codes = np.loadtxt(codes_path, dtype=int, ndmin=1)
    lines = sum(1 for line in Path(inputs_path).read_text().splitlines() if line.split("#", 1)[0].strip())
    if codes.size != lines:
        raise RuntimeError(f"model gave {codes.size} codes for {lines} inputs")
    return codes


def run_model(params, inputs, vdds, workdir, noise=False, seed=1):
    """Codes of the model for differential inputs (V) sampled at pump voltages vdds (V, or one for all)."""
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    vdds = np.broadcast_to(np.asarray(vdds, dtype=float), inputs.shape)
    if inputs.ndim != 1 or inputs.size == 0:
        raise ValueError(f"need a 1-D record of inputs, got shape {inputs.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(vdds))):
        raise ValueError("inputs or vdds hold a non-finite value")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "front_end.params"
    inputs_path = workdir / "inputs.txt"
    write_parameters(params_path, params, ["written by lapwing.model.run_model"])
    inputs_path.write_text("".join(f"{float(x)!r} {float(v)!r}\n" for x, v in zip(inputs, vdds)))
    return simulate(params_path, inputs_path, workdir, noise=noise, seed=seed)
