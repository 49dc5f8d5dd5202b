import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("power", Path(__file__).resolve().parents[1] / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

CHANNEL = """* a channel
.subckt lapwing_adc VDDA VDDD VSS VDDS INP
+ PD
XCAP VDDA VSS cap_cmim w=1u l=1u
XPUMP VDDA VSS VDDS PD lapwing_pump
XCMP VDDA VDDD VSS INP PD lapwing_comparator
XSW VSS INP lapwing_sampler
.ends lapwing_adc
"""

COMPARATOR = """.subckt lapwing_comparator VDDA VDDD VSS IN PD
XRFP VDDD VDDP VSS rppd w=2u l=7u
XRFL VDDD VDDL VSS rppd w=2u l=2.4u
XMN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lapwing_comparator
"""


def figures(**changes):
    values = {"rail_vdda_v": 0.9, "rail_vddd_v": 1.2, "power_uw": 200.0, "bias_uw": 9.0,
              "current_logic_vddd_ua": 100.0, "current_latch_vddd_ua": 10.0,
              "current_cmp_vddd_ua": 90.0, "current_cmp_vdda_ua": 2.0, "current_dec_vdda_ua": 0.0,
              "current_dec_vddd_ua": 1.0, "current_reg_vddd_ua": 5.0, "current_pump_vdda_ua": 20.0,
              "current_dac_vdda_ua": 4.0, "current_shift_vddd_ua": 0.5, "current_reg_vdds_ua": 2.0,
              "current_shift_vdds_ua": 0.6, "current_drv_vdds_ua": 0.8}
    values.update(changes)
    return values


def parse(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_meters_every_rail_pin_of_every_block():
    text, meters = power.metered_channel(CHANNEL)
    assert ("vm_xpump_vdda", "xpump", "vdda") in meters
    assert ("vm_xpump_vdds", "xpump", "vdds") in meters
    assert ("vm_xcmp_vddd", "xcmp", "vddd") in meters
    assert not any(instance == "xsw" for _, instance, _ in meters)
    assert "vm_xcmp_vddd VDDD xcmp_vddd 0" in text
    assert "XCMP xcmp_vdda xcmp_vddd VSS INP PD lapwing_comparator" in text
    assert ".subckt lapwing_adc VDDA VDDD VSS VDDS INP PD" in text


def test_channel_without_subcircuit_fails():
    with pytest.raises(SystemExit):
        power.metered_channel(CHANNEL.replace("lapwing_adc", "other"))


def test_latch_branch_is_metered_alone():
    text = power.metered_latch(COMPARATOR)
    assert "vm_latch vddd vddd_latch 0" in text
    assert "XRFL vddd_latch VDDL VSS rppd" in text
    assert "XRFP VDDD VDDP VSS rppd" in text


@pytest.mark.parametrize("text", [COMPARATOR.replace("XRFL VDDD VDDL", "XRFL VDDX VDDL"),
                                  COMPARATOR.replace("XMN OUT IN VSS", "XMN VDDL VDDD VSS")])
def test_latch_branch_must_be_one_device(text):
    with pytest.raises(SystemExit):
        power.metered_latch(text)


def test_breakdown_of_known_currents():
    parts = parse(power.breakdown(figures()))
    assert parts["preamp_uw"] == pytest.approx(80.0 * 1.2)
    assert parts["latch_uw"] == pytest.approx(10.0 * 1.2 + 2.0 * 0.9)
    assert parts["logic_uw"] == pytest.approx(120.0)
    assert parts["pump_uw"] == pytest.approx(18.0)
    assert "bias_uw" not in parts
    assert parts["vdds_load_driver_ua"] == pytest.approx(0.8)
    named = sum(value for key, value in parts.items() if key.endswith("_uw") and key != "other_uw")
    assert parts["other_uw"] == pytest.approx(200.0 - 9.0 - named)


def test_breakdown_rails_not_swapped():
    # the pump sits on VDDA and the regulator on VDDD, so unequal rails move each its own way
    low_vdda = parse(power.breakdown(figures(rail_vdda_v=0.45)))
    assert low_vdda["pump_uw"] == pytest.approx(9.0)
    assert low_vdda["regulator_uw"] == pytest.approx(6.0)


def test_breakdown_missing_current_fails():
    values = figures()
    del values["current_latch_vddd_ua"]
    with pytest.raises(SystemExit):
        power.breakdown(values)
