import shutil
from pathlib import Path

import pytest

from lapwing.flow_report import (FlowReportError, decision_arrival, main, named_paths,
                                 route_violations, run_paths, worst_slacks)

CASES = Path(__file__).parent / "cases" / "flow"


def test_known_answer_from_the_stock_sections():
    # Unconstrained section skipped, worst slack line outside report_checks ignored
    assert worst_slacks(CASES / "finish_known.rpt") == (0.04, 0.0809)


def test_negative_slack_is_read_as_negative():
    setup, hold = worst_slacks(CASES / "finish_violated.rpt")
    assert setup == -0.0536
    assert hold == 0.2933


@pytest.mark.parametrize("name", ["finish_fast_first.rpt", "finish_slow_first.rpt"])
def test_each_check_is_taken_at_its_own_corner(name):
    # Fast setup (0.0100) and slow hold (0.0150) are smaller, and must be passed over
    assert worst_slacks(CASES / name) == (0.04, 0.0809)


def test_missing_report_fails():
    with pytest.raises(FlowReportError, match="missing"):
        worst_slacks(CASES / "finish_absent.rpt")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="unreadable slack"):
        worst_slacks(CASES / "finish_garbled.rpt")


def test_missing_hold_corner_fails():
    with pytest.raises(FlowReportError, match="no min path at the fast corner"):
        worst_slacks(CASES / "finish_slow_only.rpt")


def test_unreadable_section_fails(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text((CASES / "finish_known.rpt").read_text()
                      + "\n" + "=" * 74 + "\nfinish report_checks -path_delay max -corner slow\n"
                      + "-" * 74 + "\nwns max 0.0000\n")
    with pytest.raises(FlowReportError, match="outside a timing path"):
        worst_slacks(report)


def test_path_type_must_match_its_section(tmp_path):
    text = (CASES / "finish_known.rpt").read_text()
    swapped = text.replace("report_checks -path_delay min\n", "report_checks -path_delay max\n", 1)
    report = tmp_path / "6_finish.rpt"
    report.write_text(swapped)
    with pytest.raises(FlowReportError, match="min path under"):
        worst_slacks(report)


def test_route_violations_counted_and_checked():
    assert route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.json") == 0
    assert route_violations(CASES / "drc_two.rpt", CASES / "route_two.json") == 2


def test_route_report_and_metrics_must_agree():
    with pytest.raises(FlowReportError, match="lists 2 violations"):
        route_violations(CASES / "drc_two.rpt", CASES / "route_clean.json")


def test_route_failures():
    with pytest.raises(FlowReportError, match="missing"):
        route_violations(CASES / "drc_absent.rpt", CASES / "route_clean.json")
    with pytest.raises(FlowReportError, match="unreadable line"):
        route_violations(CASES / "drc_garbled.rpt", CASES / "route_two.json")
    with pytest.raises(FlowReportError, match="no integer"):
        route_violations(CASES / "drc_clean.rpt", CASES / "route_unfinished.json")


def test_named_paths():
    assert named_paths(CASES / "named_paths.rpt") == [
        ("decision to DP, setup, slow", 0.8198, "DP[2]$_DFF_PN0_", 2),
        ("DP clear to DOUT, hold, fast", 0.3697, "DOUT[2]$_DFF_PN0_", 1),
    ]


def test_decision_arrival():
    assert decision_arrival(CASES / "named_paths.rpt") == 1.79


def test_decision_arrival_must_be_in_the_report():
    with pytest.raises(FlowReportError, match="0 input external delays"):
        decision_arrival(CASES / "named_paths_no_arrival.rpt")


def flow_folder(root, finish):
    files = run_paths(root)
    for key, source in (("finish", finish), ("named", "named_paths.rpt"),
                        ("drc", "drc_clean.rpt"), ("route_metrics", "route_clean.json")):
        files[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, files[key])
    return files


def test_command_ends_with_the_three_figures(tmp_path, capsys):
    flow_folder(tmp_path, "finish_fast_first.rpt")
    assert main(["flow_report.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4:] == ["decision_arrival_ns = 1.7900", "setup_slack_ns = 0.0400",
                          "hold_slack_ns = 0.0809", "route_violations = 0"]


def test_command_fails_without_a_figure(tmp_path, capsys):
    files = flow_folder(tmp_path, "finish_fast_first.rpt")
    files["drc"].unlink()
    assert main(["flow_report.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "route_violations" not in captured.out
    assert "5_route_drc.rpt: missing" in captured.err
