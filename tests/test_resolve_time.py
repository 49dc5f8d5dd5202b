import shutil
from pathlib import Path

import pytest

from lapwing.resolve_time import ResolveTimeError, bench_log, main, read_resolve_ns

CASES = Path(__file__).parent / "cases" / "resolve"


def test_known_value():
    assert read_resolve_ns(CASES / "run_known.log") == 1.26827


def test_missing_log_fails():
    with pytest.raises(ResolveTimeError, match="missing"):
        read_resolve_ns(CASES / "run_absent.log")


def test_stopped_run_has_no_figure():
    with pytest.raises(ResolveTimeError, match="0 lines of resolve_ns"):
        read_resolve_ns(CASES / "run_stopped.log")


def test_garbled_figure_fails():
    with pytest.raises(ResolveTimeError, match="unreadable resolve_ns '1.26827e'"):
        read_resolve_ns(CASES / "run_garbled.log")


def test_command_reads_the_slow_corner(tmp_path, capsys):
    log = bench_log(tmp_path)
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "run_known.log", log)
    assert main(["resolve_time.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "1.2683\n"


def test_command_fails_on_another_corner(tmp_path, capsys):
    log = bench_log(tmp_path, "tt")
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "run_known.log", log)
    assert main(["resolve_time.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ss_cold/run.log: missing" in captured.err
