#!/usr/bin/env python3
"""Longer recorded sweeps for the datasheet, written into doc/sweeps.rst and doc/sndr_sweeps.png."""

import argparse
import csv
import datetime
import importlib.util
import subprocess
import sys
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lapwing.characterise import figures  # noqa: E402
from lapwing.model import read_parameters, run_model  # noqa: E402
from lapwing.plots import sndr_sweeps  # noqa: E402
from lapwing.spectrum import sndr_db  # noqa: E402


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL = _bench("model")
CONVERTER = _bench("converter")

CONFIG = "signoff/lapwing.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORES = 8
SAMPLES = 300
BUILD = Path("build/signoff")

# SNDR SWEEPS
# Prime cycle counts in 4,096 samples at 25 MS/s, 1.02 to 12.45 MHz; 1979 is the bench's 12.08 MHz
FREQUENCY_CYCLES = (167, 331, 571, 821, 1229, 1637, 1979, 2039)
LEVELS_DBFS = (-40, -30, -20, -10, -6, -3, -1, -0.5, 0)
SNDR_LIMIT_DB, SNDR_STRETCH_DB = 28.0, 29.5

# FIGURES OF THE SAMPLED BENCHES
# The worst of each figure with a limit: the largest magnitude, the greatest or the least
OFFSET_FIGURES = {"offset_mv": "abs", "offset_lsb_mv": "abs", "offset_cm_shift_mv": "abs", "offset_ripple_uv": None}
REGULATOR_FIGURES = {"trip_v": None, "trip_fall_v": None, "hysteresis_mv": None,
                     "vdds_peak_v": "max", "vdds_trough_v": "min"}
UNITS = {"mv": "mV", "uv": "uV", "v": "V", "ns": "ns", "lsb": "LSB", "db": "dB"}


# STATISTICS
def summary(values):
    """Count, mean, sample sigma, least and greatest of a list of figures."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"need a list of two figures or more, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a figure is not finite")
    return {"count": int(values.size), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "least": float(values.min()), "greatest": float(values.max())}


def worst(values, sense):
    """Index and value of the worst figure: the greatest ("max"), the least ("min") or the largest magnitude ("abs").

    Of equally bad figures the first is taken.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("need a list of one figure or more")
    if not np.all(np.isfinite(values)):
        raise ValueError("a figure is not finite")
    keys = {"max": values, "min": -values, "abs": np.abs(values)}
    if sense not in keys:
        raise ValueError(f"sense must be max, min or abs, got {sense!r}")
    index = int(np.argmax(keys[sense]))
    return index, float(values[index])


# SIGNOFF'S OUTPUT
def sample_figures(folder, corner, names, count):
    """Each name's figure from the run.log of every sample, 1 to count, in sample order."""
    values = {name: [] for name in names}
    failed = []
    for number in range(1, count + 1):
        log = Path(folder) / f"{corner}_sample_{number}" / "run.log"
        try:
            printed = figures(log.read_text(errors="replace"), names)
        except (OSError, ValueError) as error:
            failed.append(f"sample {number}: {error}")
            continue
        for name in names:
            values[name].append(printed[name])
    if failed:
        shown = "; ".join(failed[:5]) + ("; ..." if len(failed) > 5 else "")
        raise ValueError(f"{len(failed)} of {count} samples in {folder} lack a figure ({shown})")
    return {name: np.array(found) for name, found in values.items()}


def read_values(path):
    """Rows of signoff's values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    with path.open(newline="") as table:
        rows = list(csv.DictReader(table))
    for number, row in enumerate(rows, start=2):
        if None in row or any(row.get(key) is None for key in ("row", "where", "value")):
            raise ValueError(f"{path}:{number}: not a row of row, where, value, unit, netlist")
        row["value"] = float(row["value"])
    return rows


def row_value(rows, row, where):
    found = [item["value"] for item in rows if item["row"] == row and item["where"] == where]
    if len(found) != 1:
        raise ValueError(f"values.csv holds {len(found)} values of {row} at {where!r}")
    return found[0]


def read_table(path):
    """Rows of signoff's table.md as dictionaries under its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header, rows = cells[0], cells[2:]
    for number, row in enumerate(rows, start=3):
        if len(row) != len(header):
            raise ValueError(f"{path}: table line {number} has {len(row)} cells under a header of {len(header)}")
    return [dict(zip(header, row)) for row in rows]


def unit(name):
    return UNITS.get(name.rsplit("_", 1)[-1], "")


# SWEEPS
@dataclass
class Sweep:
    bench: str
    corner: str
    cores: int = 1
    samples: int = 0
    result: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def name(self):
        return f"{self.bench} at {self.corner}" + (f", {self.samples} samples" if self.samples else "")

    @property
    def out(self):
        return BUILD / f"lapwing.sweeps.{self.bench}_{self.corner}"

    @property
    def spec(self):
        return self.out / "spec"

    @property
    def run_dir(self):
        return self.spec / self.bench / self.corner


def signoff_sim(sweep):
    """One signoff sim of the sweep's bench into its own folder, so no other run of the bench empties it."""
    command = ["signoff", "sim", CONFIG, sweep.bench, "--corner", sweep.corner, "-j", str(sweep.cores),
               "--out", str(sweep.out)]
    if sweep.samples:
        command += ["--samples", str(sweep.samples)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if (ROOT / sweep.out).is_dir():
        (ROOT / sweep.out / "sweeps.log").write_text(" ".join(command) + "\n" + output)
    # A failed run is written down, and whatever it left is still read.
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-12:])
        sweep.errors.append(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return output


def model_sndr(parameters, cycles, level_dbfs, workdir):
    """SNDR of the model on the bench's record at another frequency or level, noise and VDDS as the bench has them."""
    inputs = MODEL.record(parameters["vdda_v"], cycles=cycles, level_dbfs=level_dbfs)
    vdds = MODEL.supply(parameters, MODEL.SAMPLES)
    codes = run_model(parameters, inputs, vdds, workdir, noise=True, seed=MODEL.SEED)
    return sndr_db(codes.astype(float), cycles)


def sweep_model(sweep):
    signoff_sim(sweep)
    folder = ROOT / sweep.run_dir
    parameters = read_parameters(folder / "model.params")
    values = read_values(ROOT / sweep.spec / "values.csv")
    sweep.result["bench_sndr"] = row_value(values, "sndr", sweep.corner)
    points = [("frequency", cycles, MODEL.LEVEL_DBFS) for cycles in FREQUENCY_CYCLES]
    points += [("amplitude", MODEL.CYCLES, level) for level in LEVELS_DBFS]
    for kind, cycles, level in points:
        key = cycles if kind == "frequency" else level
        try:
            value = model_sndr(parameters, cycles, level, folder / "sweeps" / f"cycles_{cycles}_{level:g}dbfs")
        except (RuntimeError, ValueError) as error:
            value = None
            sweep.errors.append(f"{kind} point {key}: {error}")
        sweep.result.setdefault(kind, {})[key] = value


def sweep_samples(sweep, names):
    signoff_sim(sweep)
    found = sample_figures(ROOT / sweep.spec / sweep.bench, sweep.corner, list(names), sweep.samples)
    rows = {}
    for name, sense in names.items():
        rows[name] = summary(found[name])
        if sense:
            index, value = worst(found[name], sense)
            rows[name].update(worst=value, worst_sample=index + 1)
    sweep.result["figures"] = rows
    sweep.result["values"] = read_values(ROOT / sweep.spec / "values.csv")


def sweep_wake(sweep):
    signoff_sim(sweep)
    printed = (ROOT / sweep.run_dir / "command.log").read_text()
    releases = {}
    for down in CONVERTER.SEQUENCES["wake"]["power_downs"]:
        names = [f"vdds_release_{down.name}_v", f"wake_{down.name}_ns", f"code_error_{down.name}_lsb",
                 f"vdds_min_{down.name}_v", f"vdds_max_{down.name}_v"]
        releases[down.name] = dict(zip(("vdds_release", "wake", "code_error", "vdds_min", "vdds_max"),
                                       figures(printed, names).values()))
    sweep.result["releases"] = releases
    values = read_values(ROOT / sweep.spec / "values.csv")
    sweep.result["wake_ns"] = row_value(values, "wake_release", sweep.corner)


def execute(sweep):
    started = time.monotonic()
    print(f"started {sweep.name} on {sweep.cores} core(s)", flush=True)
    try:
        if sweep.bench == "model":
            sweep_model(sweep)
        elif sweep.bench == "comparator_offset":
            sweep_samples(sweep, OFFSET_FIGURES)
        elif sweep.bench == "regulator":
            sweep_samples(sweep, REGULATOR_FIGURES)
        else:
            sweep_wake(sweep)
        table = ROOT / sweep.spec / "table.md"
        sweep.result["table"] = read_table(table)
    except Exception as error:  # noqa: BLE001 written into the document, never dropped
        detail = "".join(traceback.format_exception_only(type(error), error)).strip()
        sweep.errors.append(detail)
    sweep.seconds = time.monotonic() - started
    state = "failed: " + sweep.errors[0].splitlines()[0] if sweep.errors else "done"
    print(f"{sweep.name} {state} ({sweep.seconds:.0f} s)", flush=True)


def run_all(sweeps, cores):
    """Start the sweeps strictly in order, each as soon as its cores are free; none takes more than all of them."""
    pending, running, free = list(sweeps), {}, cores
    with ThreadPoolExecutor(max_workers=cores) as pool:
        while pending or running:
            while pending and min(pending[0].cores, cores) <= free:
                sweep = pending.pop(0)
                sweep.cores = min(sweep.cores, cores)
                free -= sweep.cores
                running[pool.submit(execute, sweep)] = sweep
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                future.result()
                free += running.pop(future).cores


def plan(samples, cores, benches, corners):
    """The sweeps in starting order.

    The regulator's samples take the longest, so they start beside the three model runs, the
    offset's samples follow the model runs, and the wake runs take the regulator's cores.
    """
    sweeps = [Sweep("model", corner) for corner in corners]
    sweeps += [Sweep("regulator", "tt", max(1, cores * 5 // 8), samples),
               Sweep("comparator_offset", "tt", max(1, cores * 3 // 8), samples)]
    sweeps += [Sweep("wake", corner) for corner in corners]
    return [sweep for sweep in sweeps if sweep.bench in benches and (sweep.corner in corners)]


# DOCUMENT
def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        for number, cell in enumerate(row):
            text = str(cell) if cell not in (None, "") else ""
            lines.append(f"   {'*' if number == 0 else ' '} - {text}".rstrip())
    return lines + [""]


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def failures(sweeps):
    lines = []
    for sweep in sweeps:
        if sweep.errors:
            lines += [f"The {sweep.name} failed, so its figures above are missing or marked failed:", "", "::", ""]
            for error in sweep.errors:
                lines += [f"   {line}" for line in error.splitlines()]
            lines.append("")
    return lines


def model_section(sweeps):
    lines = ["SNDR of the model", "-----------------", "",
             "We ran the model bench at each corner. It characterises the blocks with the corner's mismatch",
             "sections at a fixed seed and writes ``model.params``, from which we ran the real-number model",
             f"on {MODEL.SAMPLES:,} samples, with comparator noise at seed {MODEL.SEED} and VDDS drawn for each sample",
             "as the bench draws it. The input is a coherent tone with a prime cycle count.",
             "Only the bench's own point carries a limit: at least",
             f"{SNDR_LIMIT_DB:g} dB at {MODEL.LEVEL_DBFS} dBFS and 12.08 MHz, with a stretch goal of {SNDR_STRETCH_DB:g} dB.",
             "That point repeats the bench's record exactly, so it must equal the bench's own ``model.sndr_db``,",
             "which is given in the last row of the first table.", ""]
    corners = [sweep.corner for sweep in sweeps]

    def cell(sweep, kind, key):
        if sweep.errors and kind not in sweep.result:
            return "failed"
        return number(sweep.result.get(kind, {}).get(key), 2)

    rows = [[f"{cycles * MODEL.RATE / MODEL.SAMPLES / 1e6:.2f}", cycles]
            + [cell(sweep, "frequency", cycles) for sweep in sweeps] for cycles in FREQUENCY_CYCLES]
    rows.append(["12.08, bench", MODEL.CYCLES] + [number(sweep.result.get("bench_sndr"), 2) for sweep in sweeps])
    lines += [f"SNDR (dB) against input frequency at {MODEL.LEVEL_DBFS} dBFS:", ""]
    lines += list_table(["Frequency (MHz)", "Cycles", *corners], rows)
    rows = [[f"{level:g}"] + [cell(sweep, "amplitude", level) for sweep in sweeps] for level in LEVELS_DBFS]
    lines += [f"SNDR (dB) against input level at 12.08 MHz ({MODEL.CYCLES} cycles):", ""]
    lines += list_table(["Level (dBFS)", *corners], rows)
    lines += [".. image:: sndr_sweeps.png", "   :alt: SNDR of the model against frequency and level at each corner", ""]
    return lines + failures(sweeps)


def samples_section(sweep, title, text):
    lines = [title, "-" * len(title), "", *text, ""]
    figures_found = sweep.result.get("figures", {})
    rows = []
    for name, row in figures_found.items():
        worst_cell = f"{row['worst']:.4g} (sample {row['worst_sample']})" if "worst" in row else ""
        rows.append([f"``{name}``", unit(name), f"{row['mean']:.4g}", f"{row['sigma']:.4g}",
                     f"{row['least']:.4g}", f"{row['greatest']:.4g}", worst_cell])
    if rows:
        lines += list_table(["Figure", "Unit", "Mean", "Sigma", "Least", "Greatest", "Worst"], rows)
    return lines + failures([sweep])


def wake_section(sweeps):
    lines = ["Wake-up", "-------", "",
             "We ran the wake bench at each corner. It releases the channel from power-down three times:",
             "at power-on, after VDDA and then VDDD have ramped up from 0 V with PD held high, after",
             "1 us of power-down with VDDS held charged, and after a power-down in which VDDS is",
             "pulled to about 0.9 V.",
             "The wake-up time runs from the release to the later of the first code and VDDS inside",
             "its window for good. The channel must wake within 1 us, with a stretch goal of 300 ns,",
             "which signoff judges on the converter bench's release from a discharged VDDS.",
             "VDDS must stay between 1.12 and 1.26 V while converting.", ""]
    rows = []
    for sweep in sweeps:
        for release, row in sweep.result.get("releases", {}).items():
            rows.append([sweep.corner, release.replace("_", " "), f"{row['vdds_release']:.4f}", f"{row['wake']:.1f}",
                         f"{row['code_error']:g}", f"{row['vdds_min']:.4f}", f"{row['vdds_max']:.4f}"])
        if "wake_ns" in sweep.result:
            rows.append([sweep.corner, "worst, ``wake.wake_ns``", "", f"{sweep.result['wake_ns']:.1f}", "", "", ""])
        elif sweep.errors:
            rows.append([sweep.corner, "failed", "", "", "", "", ""])
    lines += list_table(["Corner", "Release", "VDDS at release (V)", "Wake-up (ns)", "Code error (LSB)",
                         "VDDS min (V)", "VDDS max (V)"], rows)
    return lines + failures(sweeps)


def rows_section(sweeps):
    lines = ["Rows judged by signoff", "----------------------", "",
             "Each run also printed signoff's own rows, which it judged as in a sign-off run",
             "(from ``spec/table.md`` of each run).", ""]
    rows = []
    for sweep in sweeps:
        for row in sweep.result.get("table", []):
            rows.append([sweep.name, row.get("Row", ""), row.get("Limit", ""), row.get("Worst", ""),
                         row.get("Unit", ""), row.get("Where", ""), row.get("Status", "")])
    if rows:
        lines += list_table(["Run", "Row", "Limit", "Worst", "Unit", "Where", "Status"], rows)
    else:
        lines += ["No run left a table.", ""]
    return lines


def document(sweeps, started, seconds, commits, cores):
    by_bench = {}
    for sweep in sweeps:
        by_bench.setdefault(sweep.bench, []).append(sweep)
    folders = sorted({str(sweep.out) for sweep in sweeps})
    failed = [sweep for sweep in sweeps if sweep.errors]
    lines = ["Sweeps", "======", "",
             "This note is generated by ``make sweeps`` (``benches/sweeps.py``) and holds the longer recorded",
             "sweeps of the channel: the model's SNDR against frequency and level, the comparator offset and",
             "the regulator's trip point over mismatch samples, and the wake-up time at each corner.",
             f"The sweeps ran on {started:%Y-%m-%d} from {started:%H:%M} UTC, on commit ``{commits[0]}``, and took",
             f"{seconds / 60:.0f} minutes with at most {cores} simulations at once."]
    if commits[1] != commits[0]:
        lines += [f"The tree moved to commit ``{commits[1]}`` while they ran."]
    lines += ["Each sweep is one ``signoff sim`` into its own folder, and every figure below was read from these:",
              ""]
    lines += [f"- ``{folder}/spec``" for folder in folders]
    lines.append("")
    if failed:
        lines += [f"{len(failed)} of {len(sweeps)} sweeps failed: {', '.join(sweep.name for sweep in failed)}.",
                  "Their errors are given in their sections.", ""]
    else:
        lines += ["Every sweep ran to the end.", ""]

    if "model" in by_bench:
        lines += model_section(by_bench["model"])
    if "comparator_offset" in by_bench:
        sweep = by_bench["comparator_offset"][0]
        found = [row["value"] for row in sweep.result.get("values", []) if row["row"] == "comparator_offset"]
        sigma = f" Signoff's own sigma row gives {found[0]:.4g} mV for the same samples." if found else ""
        lines += samples_section(sweep, "Comparator offset", [
            f"We ran the comparator offset bench over {sweep.samples} fixed-seed mismatch samples at tt.",
            "``offset_mv`` is the offset at the MSB common mode (0.2 V) and ``offset_lsb_mv`` at the LSB",
            "common mode (0.083 V). The offset sigma must be at most 5 mV." + sigma,
            "The worst is the largest magnitude, with its sign."])
    if "regulator" in by_bench:
        sweep = by_bench["regulator"][0]
        lines += samples_section(sweep, "Regulator trip point", [
            f"We ran the regulator bench over {sweep.samples} fixed-seed mismatch samples at tt. It finds the",
            "trip point on a slow rising and a slow falling VDDS ramp. ``vdds_peak_v`` adds one pump step",
            "(14 mV) to the higher trip point and ``vdds_trough_v`` takes the droop of one conversion",
            "(15 mV) from the lower one. Both must stay inside the VDDS window of 1.12 to 1.26 V, so the",
            "worst peak is the greatest and the worst trough the least."])
    if "wake" in by_bench:
        lines += wake_section(by_bench["wake"])
    lines += rows_section(sweeps)
    return "\n".join(lines).rstrip() + "\n"


def curves(sweeps):
    found = {}
    for sweep in sweeps:
        if sweep.bench != "model":
            continue
        frequency = [(cycles * MODEL.RATE / MODEL.SAMPLES / 1e6, value)
                     for cycles, value in sweep.result.get("frequency", {}).items() if value is not None]
        amplitude = [(level, value) for level, value in sweep.result.get("amplitude", {}).items() if value is not None]
        if frequency or amplitude:
            found[sweep.corner] = {"frequency": frequency, "amplitude": amplitude}
    return found


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the offset and regulator")
    parser.add_argument("--cores", type=int, default=CORES, help="simulations at once, in all")
    parser.add_argument("--benches", default="model,comparator_offset,regulator,wake")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--doc", default="doc/sweeps.rst")
    parser.add_argument("--plot", default="doc/sndr_sweeps.png")
    arguments = parser.parse_args()
    if arguments.samples < 2 or arguments.cores < 1:
        raise SystemExit("need two samples or more and one core or more")

    started = datetime.datetime.now(datetime.timezone.utc)
    first_commit = commit()
    clock = time.monotonic()
    sweeps = plan(arguments.samples, arguments.cores, arguments.benches.split(","), arguments.corners.split(","))
    run_all(sweeps, arguments.cores)
    seconds = time.monotonic() - clock

    # PLOT AND DOCUMENT
    found = curves(sweeps)
    if found:
        try:
            sndr_sweeps(found, ROOT / arguments.plot, SNDR_LIMIT_DB)
        except Exception as error:  # noqa: BLE001 the document is still written
            next(sweep for sweep in sweeps if sweep.bench == "model").errors.append(f"plot: {error}")
    (ROOT / arguments.doc).write_text(document(sweeps, started, seconds, (first_commit, commit()), arguments.cores))
    print(f"{arguments.doc} written after {seconds:.0f} s")

    failed = [sweep for sweep in sweeps if sweep.errors]
    for sweep in failed:
        print(f"FAILED {sweep.name}: {sweep.errors[0].splitlines()[0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
