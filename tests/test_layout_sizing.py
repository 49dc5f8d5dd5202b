import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import common  # noqa: E402

CASE = os.path.join(HERE, "cases", "sizing_params.inc")


def test_reads_widths_and_lengths_in_um():
    assert common.sizing("sampler_w", CASE) == pytest.approx(6.16)
    assert common.sizing("driver_l", CASE) == pytest.approx(0.15)
    assert common.sizing("driver_wp1", CASE) == pytest.approx(2 * common.sizing("driver_wn1", CASE))


def test_comment_is_not_a_parameter():
    assert common.sizing("driver_wn1", CASE) == pytest.approx(0.3)


def test_unitless_or_missing_parameter_fails():
    with pytest.raises(KeyError):
        common.sizing("driver_stages", CASE)
    with pytest.raises(KeyError):
        common.sizing("sampler_x", CASE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        common.sizing("sampler_w", str(tmp_path / "none.inc"))


def test_project_sizing_has_the_switch_width():
    assert common.sizing("sampler_w") > 0
