import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lapwing.plots import carrier_bin

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sweeps", ROOT / "benches" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)


def write_samples(folder, logs, corner="tt"):
    for number, text in enumerate(logs, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


# STATISTICS
def test_summary_of_a_known_list():
    # sample sigma of 1, 2, 3, 4 is sqrt(5/3)
    found = sweeps.summary([3.0, 1.0, 4.0, 2.0])
    assert found["count"] == 4
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(1.2909944)
    assert (found["least"], found["greatest"]) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_summary_refuses_too_few_or_bad_figures(values):
    with pytest.raises(ValueError):
        sweeps.summary(values)


@pytest.mark.parametrize("values, sense, expected", [
    ([1.19, 1.21], "max", (1, 1.21)),
    ([1.21, 1.19], "max", (0, 1.21)),
    ([1.16, 1.17], "min", (0, 1.16)),
    ([1.17, 1.16], "min", (1, 1.16)),
    ([2.0, -3.0, 1.0], "abs", (1, -3.0)),
    ([-1.0, 3.0, 2.0], "abs", (1, 3.0)),
    ([-3.0, 2.0], "abs", (0, -3.0)),
])
def test_worst_in_either_order(values, sense, expected):
    assert sweeps.worst(values, sense) == expected


def test_worst_takes_the_first_of_equals():
    assert sweeps.worst([-2.0, 2.0], "abs") == (0, -2.0)


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, float("inf")], "max"), ([1.0], "largest")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(ValueError):
        sweeps.worst(values, sense)


# SAMPLE LOGS
def test_figures_of_every_sample_in_order(tmp_path):
    folder = write_samples(tmp_path, [
        "os_msb              =  1.0e-03 from=  9.6e-08 to=  1.1e-07\noffset_mv = 1.0\nNote: done\n",
        "offset_mv = -2.5\n",
        "offset_mv = 0.25\n",
    ])
    found = sweeps.sample_figures(folder, "tt", ["offset_mv"], 3)
    assert found["offset_mv"].tolist() == [1.0, -2.5, 0.25]


def test_a_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path, ["offset_mv = 1.0\n", "offset_mv = 2.0\n"])
    with pytest.raises(ValueError, match="1 of 3 samples"):
        sweeps.sample_figures(folder, "tt", ["offset_mv"], 3)


@pytest.mark.parametrize("text", ["offset_mv = abc\n", "offset_mv = nan\n", "offset_lsb_mv = 1.0\n", ""])
def test_a_garbled_sample_fails(tmp_path, text):
    folder = write_samples(tmp_path, ["offset_mv = 1.0\n", text])
    with pytest.raises(ValueError, match="sample 2"):
        sweeps.sample_figures(folder, "tt", ["offset_mv"], 2)


# SIGNOFF'S TABLES
def test_values_of_a_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nsndr,tt,31.02,dB,schematic\n'
                    'comparator_offset,"tt, sigma of 300 samples",2.01,mV,schematic\n')
    rows = sweeps.read_values(path)
    assert sweeps.row_value(rows, "sndr", "tt") == 31.02
    assert sweeps.row_value(rows, "comparator_offset", "tt, sigma of 300 samples") == 2.01
    with pytest.raises(ValueError):
        sweeps.row_value(rows, "sndr", "ff_hot")


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nsndr,tt,high,dB,schematic\n",
                                  "row,where,value,unit,netlist\nsndr,tt\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweeps.read_values(path)


def test_table_rows_and_a_garbled_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| SNDR (model) | at least 28 | met |\n")
    assert sweeps.read_table(path) == [{"Row": "SNDR (model)", "Limit": "at least 28", "Status": "met"}]
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| SNDR (model) | met |\n")
    with pytest.raises(ValueError):
        sweeps.read_table(path)
    path.write_text("no table here\n")
    with pytest.raises(ValueError):
        sweeps.read_table(path)


# CARRIER OF A SPECTRUM
@pytest.mark.parametrize("power, expected", [([0.0, 1.0, 5.0, 2.0], 2), ([0.0, 5.0, 1.0, 2.0], 1),
                                              ([9.0, 1.0, 0.5, 3.0], 3)])
def test_carrier_is_the_largest_bin_but_dc(power, expected):
    assert carrier_bin(np.array(power)) == expected


@pytest.mark.parametrize("power", [[1.0, 2.0], [0.0, float("nan"), 1.0]])
def test_carrier_of_a_bad_spectrum_fails(power):
    with pytest.raises(ValueError):
        carrier_bin(np.array(power))
