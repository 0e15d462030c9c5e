import shutil
from pathlib import Path

import pytest

from ducvga_meas import MeasError, flow

CASES = Path(__file__).parent / "cases" / "flow"


def work_folder(root, report="6_report.json", route="5_2_route.log", log="6_report.log", sdc="6_final.sdc"):
    logs = root / "logs" / "ihp-sg13g2" / "code_decoder" / "base"
    results = root / "results" / "ihp-sg13g2" / "code_decoder" / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for name, folder, target in ((report, logs, "6_report.json"), (route, logs, "5_2_route.log"),
                                 (log, logs, "6_report.log"), (sdc, results, "6_final.sdc")):
        if name:
            shutil.copy(CASES / name, folder / target)
    return root


def run(root, capsys):
    code = flow.main([str(root)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, figures, captured.err


# SLACK

def test_slacks_are_read():
    assert flow.slacks(CASES / "6_report.json") == [("setup_slack_ns", 155.429), ("hold_slack_ns", 364.732)]


def test_negative_slack_keeps_its_sign():
    assert flow.slacks(CASES / "6_report_negative_setup.json") == [("setup_slack_ns", -0.213), ("hold_slack_ns", 0.0415)]


@pytest.mark.parametrize("name, message", [
    ("6_report_no_hold.json", "no finish__timing__hold__ws"),
    ("6_report_text_slack.json", "not a finite number"),
    ("6_report_truncated.json", "not JSON"),
    ("6_report_missing.json", "cannot read"),
])
def test_bad_reports_fail(name, message):
    with pytest.raises(MeasError, match=message):
        flow.slacks(CASES / name)


# ROUTING

def test_last_router_count_is_taken():
    assert flow.route_violations(CASES / "5_2_route.log") == 0
    assert flow.route_violations(CASES / "5_2_route_last_worse.log") == 3


@pytest.mark.parametrize("name, message", [
    ("5_2_route_no_count.log", "no 'Number of violations' line"),
    ("5_2_route_garbled.log", "line 2 not understood"),
])
def test_bad_route_logs_fail(name, message):
    with pytest.raises(MeasError, match=message):
        flow.route_violations(CASES / name)


# CORNERS AND DERATE

def test_both_corners_and_derates_pass():
    flow.corners_read(CASES / "6_report.log")
    flow.derates_kept(CASES / "6_final.sdc")


def test_missing_fast_corner_fails():
    with pytest.raises(MeasError, match="corner fast"):
        flow.corners_read(CASES / "6_report_slow_only.log")


@pytest.mark.parametrize("name, message", [
    ("6_final_no_early.sdc", "no early derate"),
    ("6_final_weak_late.sdc", "late derate is 1.02"),
])
def test_bad_derates_fail(name, message):
    with pytest.raises(MeasError, match=message):
        flow.derates_kept(CASES / name)


# WHOLE READ

def test_figures_are_printed(tmp_path, capsys):
    code, figures, _ = run(work_folder(tmp_path), capsys)
    assert code == 0
    assert figures == {"setup_slack_ns": "155.429", "hold_slack_ns": "364.732", "route_violations": "0"}


def test_missing_route_log_prints_nothing(tmp_path, capsys):
    code, figures, err = run(work_folder(tmp_path, route=None), capsys)
    assert code != 0
    assert figures == {}
    assert "5_2_route.log" in err
