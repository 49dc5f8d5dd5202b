"""Datasheet plots from the benches' run folders: model spectrum, SNDR sweeps, wake-up and VDDS ripple."""

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lapwing.characterise import figures  # noqa: E402
from lapwing.spectrum import sndr_db  # noqa: E402
from lapwing.stretch import VDDS_WINDOW, edges  # noqa: E402
from lapwing.waveform import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE = (8, 5)  # inches at 100 dpi
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def _converter_bench():
    spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(path)


def run_folder(path, files, made_by):
    """The run folder, if it holds every one of files; otherwise a message naming the target that makes it."""
    path = Path(path)
    missing = [name for name in files if not (path / name).is_file()]
    if not path.is_dir() or missing:
        what = "no such folder" if not path.is_dir() else f"no {', '.join(missing)}"
        raise SystemExit(f"{path}: {what}; `{made_by}` makes it")
    return path


def corner_parameter(header_path, name):
    """A .param value from a run folder's header.spice."""
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)", Path(header_path).read_text(), re.M)
    if not found:
        raise ValueError(f"{header_path} sets no {name}")
    return float(found[-1])


# MODEL SPECTRUM
def carrier_bin(power):
    """Bin of the largest power, DC left out."""
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or power.size < 3 or not np.all(np.isfinite(power)):
        raise ValueError("need a 1-D spectrum of finite powers with more than DC in it")
    return 1 + int(np.argmax(power[1:]))


def model_spectrum(run_dir, path, corner="tt"):
    run_dir = Path(run_dir)
    frequency, power = np.loadtxt(run_dir / "spectrum.txt", unpack=True, ndmin=2)
    codes = np.loadtxt(run_dir / "codes.txt", ndmin=2)[:, 1]
    if power.size != codes.size // 2 + 1:
        raise ValueError(f"{run_dir}: {power.size} bins for {codes.size} codes")
    carrier = carrier_bin(power)
    sndr = sndr_db(codes, carrier)
    relative = 10 * np.log10(np.maximum(power[1:], 1e-30) / power[carrier])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e6, relative, lw=0.6, color="tab:blue")
    axes.set_xlim(0, frequency[-1] / 1e6)
    axes.set_ylim(max(relative.min() - 5, -140), 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power of the bin (dBc)")
    axes.set_title(f"Model at {corner}, {codes.size} samples, {frequency[carrier] / 1e6:.2f} MHz: "
                   f"SNDR {sndr:.2f} dB")
    axes.grid(alpha=0.3)
    _save(figure, path)
    return sndr


# SNDR SWEEPS
def sndr_sweeps(curves, path, limit_db=None):
    """curves: {corner: {"frequency": [(MHz, dB)], "amplitude": [(dBFS, dB)]}}, either list may be empty."""
    figure, (by_frequency, by_level) = plt.subplots(1, 2, figsize=SIZE)
    for corner, curve in curves.items():
        colour = CORNER_COLOURS.get(corner)
        for axes, key in ((by_frequency, "frequency"), (by_level, "amplitude")):
            if curve.get(key):
                x, y = zip(*curve[key])
                axes.plot(x, y, "o-", ms=4, color=colour, label=corner)
    if limit_db is not None:
        by_frequency.axhline(limit_db, color="grey", ls=":", label=f"limit {limit_db:g} dB, at 12.08 MHz")
    by_frequency.set_xlabel("Input frequency (MHz), -0.5 dBFS")
    by_level.set_xlabel("Input level (dBFS), 12.08 MHz")
    by_frequency.set_ylabel("SNDR (dB)")
    by_level.set_ylabel("SNDR (dB)")
    by_frequency.set_title("SNDR against frequency (model)")
    by_level.set_title("SNDR against level (model)")
    for axes in (by_frequency, by_level):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    _save(figure, path)


# CONVERTER BENCH
def release_codes(run_dir, release):
    """Sampling instants (s), transistor codes and model codes after one release of the converter bench."""
    run_dir = Path(run_dir)
    instants, codes = [], []
    for line in (run_dir / "codes.txt").read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#") and fields[0] == release:
            instants.append(float(fields[1]))
            codes.append(int(fields[3]))
    transistors, model = [], []
    for line in (run_dir / "model_codes.txt").read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#") and fields[0] == release:
            transistors.append(int(fields[3]))
            model.append(int(fields[4]))
    if not codes or codes != transistors:
        raise ValueError(f"{run_dir}: codes.txt and model_codes.txt disagree on the {release} release")
    return np.array(instants), np.array(codes), np.array(model)


def _converter_run(run_dir):
    bench = _converter_bench()
    downs = bench.SEQUENCES["converter"]["power_downs"]
    vddd = corner_parameter(Path(run_dir) / "header.spice", "vddd")
    wave = read_wrdata(Path(run_dir) / "converter.txt", bench.SIGNALS)
    printed = (Path(run_dir) / "command.log").read_text()
    return bench, downs, vddd, wave, printed


def wake_up(run_dir, path, corner="tt"):
    bench, downs, vddd, wave, printed = _converter_run(run_dir)
    down = downs[-1]
    release = (down.stop + bench.EDGE / 2) * 1e-9
    wake = 1e-9 * figures(printed, [f"wake_{down.name}_ns"])[f"wake_{down.name}_ns"]
    instants, codes, model = release_codes(run_dir, down.name)
    start = down.start * 1e-9 - 40e-9
    stop = min(release + wake + 200e-9, wave["time"][-1])
    shown = (wave["time"] >= start) & (wave["time"] <= stop)
    time_ns = 1e9 * wave["time"][shown]

    # PD as the bench drives it
    pd_time = np.array([start, down.start * 1e-9, (down.start + bench.EDGE) * 1e-9,
                        down.stop * 1e-9, (down.stop + bench.EDGE) * 1e-9, stop])
    pd_level = vddd * np.array([0, 0, 1, 1, 0, 0])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    top.axhspan(*VDDS_WINDOW, color="tab:green", alpha=0.15, label=f"window {VDDS_WINDOW[0]} to {VDDS_WINDOW[1]} V")
    top.plot(time_ns, wave["v(vdds)"][shown], color="tab:blue", label="VDDS")
    top.plot(1e9 * pd_time, pd_level, color="grey", lw=1, label="PD")
    top.axvline(1e9 * (release + wake), color="black", ls="--", lw=0.8,
                label=f"wake-up {1e9 * wake:.1f} ns after release")
    top.set_ylabel("V")
    top.set_ylim(-0.05, 1.4)
    top.legend(fontsize=8, loc="center right")
    top.set_title(f"Release from power-down with VDDS discharged, transistors at {corner}")
    top.grid(alpha=0.3)

    first = (instants >= start) & (instants <= stop)
    bottom.plot(1e9 * instants[first], codes[first], "o", mfc="none", color="tab:blue", label="transistors")
    bottom.plot(1e9 * instants[first], model[first], "x", color="tab:red", label="model")
    bottom.set_ylim(-1, 32)
    bottom.set_yticks([0, 8, 16, 24, 31])
    bottom.set_ylabel("Code")
    bottom.set_xlabel("Time (ns), codes at their sampling instants")
    bottom.legend(fontsize=8, loc="upper left")
    bottom.grid(alpha=0.3)
    bottom.set_xlim(1e9 * start, 1e9 * stop)
    _save(figure, path)


def vdds_ripple(run_dir, path, corner="tt"):
    bench, downs, vddd, wave, printed = _converter_run(run_dir)
    down = downs[-1]
    release = (down.stop + bench.EDGE / 2) * 1e-9
    measured = figures(printed, [f"vdds_min_{down.name}_v", f"vdds_max_{down.name}_v"])
    lowest, highest = measured[f"vdds_min_{down.name}_v"], measured[f"vdds_max_{down.name}_v"]

    # from the first tracking edge after the release to the last code, as the bench measures
    found = edges(wave, vddd)
    closes, valid = found["closes"], found["valid"]
    if not np.any(closes > release) or not np.any(valid > release):
        raise ValueError(f"{run_dir}: no conversion after the {down.name} release")
    start, stop = closes[closes > release][0], valid[-1]
    shown = (wave["time"] >= start) & (wave["time"] <= stop)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * wave["time"][shown], wave["v(vdds)"][shown], lw=0.8, color="tab:blue", label="VDDS")
    for level, name in zip(VDDS_WINDOW, ("window low", "window high")):
        axes.axhline(level, color="tab:green", lw=1.5, label=f"{name} {level} V")
    axes.axhline(lowest, color="black", ls="--", lw=0.8, label=f"measured min {lowest:.4f} V")
    axes.axhline(highest, color="black", ls=":", lw=0.8, label=f"measured max {highest:.4f} V")
    axes.set_ylim(VDDS_WINDOW[0] - 0.01, VDDS_WINDOW[1] + 0.01)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("VDDS (V)")
    axes.set_title(f"VDDS while converting after the {down.name.replace('_', ' ')} release, transistors at {corner}")
    axes.legend(fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 0.12), ncol=2)
    axes.grid(alpha=0.3)
    _save(figure, path)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    spectrum = commands.add_parser("spectrum", help="model spectrum from a model bench run folder")
    spectrum.add_argument("run_dir")
    spectrum.add_argument("output")
    converter = commands.add_parser("converter", help="wake-up and VDDS ripple from a converter bench run folder")
    converter.add_argument("run_dir")
    converter.add_argument("wake_output")
    converter.add_argument("ripple_output")
    arguments = parser.parse_args(argv)

    if arguments.command == "spectrum":
        run_dir = run_folder(arguments.run_dir, ["spectrum.txt", "codes.txt"], "make sndr")
        model_spectrum(run_dir, arguments.output, run_dir.name)
    else:
        run_dir = run_folder(arguments.run_dir, ["converter.txt", "codes.txt", "model_codes.txt", "command.log",
                                                 "header.spice"], "make wake")
        wake_up(run_dir, arguments.wake_output, run_dir.name)
        vdds_ripple(run_dir, arguments.ripple_output, run_dir.name)


if __name__ == "__main__":
    sys.exit(main())
