import shutil
from pathlib import Path

import pytest

from echelon import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run_folder(tmp_path, finish=None, route=None, drc=None):
    logs = flow.stage_folder(tmp_path, "logs")
    reports = flow.stage_folder(tmp_path, "reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if finish:
        shutil.copy(CASES / finish, logs / "6_report.json")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    if drc is not None:
        target = reports / "5_route_drc.rpt"
        if drc:
            shutil.copy(CASES / drc, target)
        else:
            target.write_text("")
    return tmp_path


def test_slacks_known_report(tmp_path):
    run = run_folder(tmp_path, finish="finish_met.json")
    assert flow.slacks(run) == (0.866898, 0.123225)


def test_slacks_keep_their_sign(tmp_path):
    run = run_folder(tmp_path, finish="finish_missed.json")
    assert flow.slacks(run) == (-0.305, 0.0412)


@pytest.mark.parametrize("finish", [None, "finish_no_hold.json", "finish_null_setup.json", "finish_truncated.json"])
def test_slacks_missing_or_garbled_report_fails(tmp_path, finish):
    run = run_folder(tmp_path, finish=finish)
    with pytest.raises(flow.FlowError):
        flow.slacks(run)


def test_clean_route_has_no_violation(tmp_path):
    run = run_folder(tmp_path, route="route_none.json", drc="")
    assert flow.route_violations(run) == 0


def test_route_violations_counted(tmp_path):
    run = run_folder(tmp_path, route="route_two.json", drc="drc_two.rpt")
    assert flow.route_violations(run) == 2


@pytest.mark.parametrize("route, drc", [
    ("route_none.json", None),
    (None, ""),
    ("route_two.json", ""),
    ("route_none.json", "drc_two.rpt"),
    ("route_none.json", "drc_garbled.rpt"),
    ("finish_met.json", ""),
])
def test_route_missing_garbled_or_disagreeing_report_fails(tmp_path, route, drc):
    run = run_folder(tmp_path, route=route, drc=drc)
    with pytest.raises(flow.FlowError):
        flow.route_violations(run)


def test_missing_flow_home_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no flow Makefile"):
        flow.run_flow(tmp_path / "run", tmp_path / "nowhere")
