import sys
from pathlib import Path

import pytest

from ducvga_meas import MeasError, logic

CASES = Path(__file__).parent / "cases" / "logic"


def parse(name, bench):
    return logic.parse((CASES / name).read_text(), bench)


# RESULT LINES

def test_clean_function_log_counts_zero():
    assert parse("function_clean.log", logic.FUNCTION) == 0


def test_mismatches_are_counted():
    assert parse("function_two_mismatches.log", logic.FUNCTION) == 2


def test_unknown_outputs_are_counted():
    assert parse("reset_two_unknown.log", logic.RESET) == 2


def test_reset_bench_line_is_not_read_as_function_result():
    with pytest.raises(MeasError, match="not understood"):
        parse("reset_two_unknown.log", logic.FUNCTION)


@pytest.mark.parametrize("name, message", [
    ("function_stopped_early.log", "72 checks, expected 136"),
    ("function_garbled.log", "not understood"),
    ("function_miscounted.log", "failures=0 but 1 lines"),
    ("function_two_results.log", "2 result lines"),
    ("function_stray_line.log", "line 1 not understood"),
])
def test_bad_function_logs_fail(name, message):
    with pytest.raises(MeasError, match=message):
        parse(name, logic.FUNCTION)


def test_missing_result_fails():
    with pytest.raises(MeasError, match="0 result lines"):
        parse("reset_no_result.log", logic.RESET)


def test_empty_log_fails():
    with pytest.raises(MeasError, match="0 result lines"):
        logic.parse("", logic.FUNCTION)


# RUNS

def test_failing_command_raises(tmp_path):
    with pytest.raises(MeasError, match="exited 3"):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "run.log")


def test_missing_kit_fails_before_printing(tmp_path, capsys):
    code = logic.main(["--kit", str(tmp_path / "nokit"), "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert "missing" in captured.err
