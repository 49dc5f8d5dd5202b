import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sizing", ROOT / "spice" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

CONFIG = """\
[conversion]
bits = 5
sample_rate_hz = 25e6
t_sample_s = 14.5e-9

[sampler]
c_sample_f = 150e-15
length_m = 0.13e-6
margin = 10.0

[corner]
section = "mos_ss"
vdds_v = 1.12
vin_v = 0.325
temps_c = [-20.0, 85.0]

[driver]
fanout = 4.0
first_wn_m = 0.3e-6
pn_ratio = 2.0
length_m = 0.13e-6
wire_load_f = 5e-15
"""


def fake_measure(config):
    return 500.0, 1.5e-9, -20.0     # 500 uS/um, 1.5 fF/um


def write(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


# HAND-WORKED CASE

def test_bounds_by_hand():
    # (3) 14.5 ns / (1.9 * 6 * 0.693147) = 14.5 ns / 7.90188 = 1.8350 ns
    assert sizing.settling_bound(5, 14.5e-9) == pytest.approx(1.8350e-9, rel=1e-3)
    # (4) sqrt(1 / 0.984375^2 - 1) / (pi * 25 MHz) = 0.178880 / 78.540e6 = 2.2776 ns
    assert sizing.bandwidth_bound(5, 25e6) == pytest.approx(2.2776e-9, rel=1e-3)


def test_switch_and_driver_by_hand(tmp_path):
    result = sizing.size(sizing.load_config(write(tmp_path, CONFIG)), fake_measure)

    # tau = 1.8350 ns / 10; W = 150 fF / (0.18350 ns * 500 S/m) = 1.6349 um
    assert result["tau"] == pytest.approx(0.18350e-9, rel=1e-3)
    assert result["width"] == pytest.approx(1.6349e-6, rel=1e-3)

    # load 2 * 1.6349 um * 1.5 fF/um + 5 fF = 9.905 fF; first stage 0.9 um * 1.5 fF/um = 1.35 fF
    # ratio 7.337 is 1.44 FO4 stages, so two stages at sqrt(7.337) = 2.709
    assert result["stages"] == 2
    assert result["effort"] == pytest.approx(2.709, rel=1e-3)
    assert result["wn"][1] == pytest.approx(0.8126e-6, rel=1e-3)
    assert result["wp"][1] == pytest.approx(1.6252e-6, rel=1e-3)


def test_stage_count_stays_even():
    assert sizing.driver_chain(256.0, 1.0, 4.0) == (4, pytest.approx(4.0))
    assert sizing.driver_chain(4096.0, 1.0, 4.0) == (6, pytest.approx(4.0))
    # 4^3 = 64 sits between 2 and 4 stages and rounds to 4
    assert sizing.driver_chain(80.0, 1.0, 4.0)[0] == 4


def test_written_parameters(tmp_path):
    output = tmp_path / "out.inc"
    assert sizing.main(["sizing.py", str(write(tmp_path, CONFIG)), str(output)], fake_measure) == 0
    text = output.read_text()
    assert text.splitlines()[0].startswith("* make sizing generated")
    assert ".param sampler_w=1.63u sampler_l=0.13u" in text
    assert ".param driver_wn2=0.81u driver_wp2=1.63u" in text


def test_worst_temperature_is_the_lower_conductance():
    config = sizing.tomllib.loads(CONFIG)
    for order in ([-20.0, 85.0], [85.0, -20.0]):
        config["corner"]["temps_c"] = order
        table = {"-20.0": 400e-6, "85.0": 450e-6}

        def runner(deck, workdir):
            temp = deck.split(".temp ")[1].split()[0]
            return {"conductance": table[temp], "gate_cap": 1.5e-14}

        conductance, gate_cap, temp = sizing.measure_switch(config, runner)
        assert temp == -20.0
        assert conductance == pytest.approx(400e-6 / sizing.TEST_WIDTH)


# BAD INPUT

def run_main(tmp_path, text, capsys):
    path = tmp_path / "sizing.toml" if text is None else write(tmp_path, text)
    code = sizing.main(["sizing.py", str(path), str(tmp_path / "out.inc")], fake_measure)
    return code, capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    code, error = run_main(tmp_path, None, capsys)
    assert code == 1 and "no such file" in error
    assert not (tmp_path / "out.inc").exists()


def test_missing_key(tmp_path, capsys):
    code, error = run_main(tmp_path, CONFIG.replace("margin = 10.0\n", ""), capsys)
    assert code == 1 and "missing key sampler.margin" in error


def test_non_numeric_value(tmp_path, capsys):
    code, error = run_main(tmp_path, CONFIG.replace("bits = 5", 'bits = "five"'), capsys)
    assert code == 1 and "conversion.bits must be a positive number" in error


def test_negative_value(tmp_path, capsys):
    code, error = run_main(tmp_path, CONFIG.replace("margin = 10.0", "margin = -10.0"), capsys)
    assert code == 1 and "sampler.margin" in error


def test_garbled_toml(tmp_path, capsys):
    code, error = run_main(tmp_path, CONFIG.replace("[driver]", "[driver"), capsys)
    assert code == 1 and "not valid TOML" in error


def test_ngspice_without_figures(tmp_path):
    config = sizing.tomllib.loads(CONFIG)
    with pytest.raises(sizing.SizingError, match="non-physical"):
        sizing.measure_switch(config, lambda deck, workdir: {"conductance": math.nan, "gate_cap": 1e-14})
