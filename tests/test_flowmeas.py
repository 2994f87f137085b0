"""flow/flowmeas.py on small flow reports with known answers, worst corner in both orders, and bad reports."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flowmeas  # noqa: E402


def flow_run(folder, drc="drc_none.rpt", route="route_none.log", slack="slack_slow_worse.rpt"):
    """A run folder laid out as the stock flow leaves it, from the named case files (None: left out)."""
    reports, logs = folder / "reports" / flowmeas.STAGE, folder / "logs" / flowmeas.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.log"),
                         (slack, reports / "6_corner_slack.rpt")):
        if case:
            shutil.copy(CASES / case, target)
    return folder


def run_meas(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flowmeas.py"), str(folder)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.split("\n") if " = " in line}


def test_drc_report_counts():
    assert flowmeas.drc_violations(CASES / "drc_none.rpt") == 0
    assert flowmeas.drc_violations(CASES / "drc_three.rpt") == 3


def test_route_violations_add_the_antenna_nets():
    assert flowmeas.route_violations(CASES / "drc_none.rpt", CASES / "route_none.log") == 0
    # Three DRC violations and one net left by the last antenna check (not the two before repair).
    assert flowmeas.route_violations(CASES / "drc_three.rpt", CASES / "route_three.log") == 4


def test_drc_report_must_agree_with_the_router():
    with pytest.raises(flowmeas.MeasureError, match="lists 0 violations, but the router's log ends with 3"):
        flowmeas.route_violations(CASES / "drc_none.rpt", CASES / "route_three.log")


def test_drc_report_rejects_unknown_lines(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text((CASES / "drc_three.rpt").read_text() + "total 3\n")
    with pytest.raises(flowmeas.MeasureError, match="not a line of a DRC report"):
        flowmeas.drc_violations(report)
    report.write_text("violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(flowmeas.MeasureError, match="lacks its srcs or bbox"):
        flowmeas.drc_violations(report)


def test_route_log_without_the_final_counts_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flowmeas.MeasureError, match="DRT-0199"):
        flowmeas.route_violations(CASES / "drc_none.rpt", log)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flowmeas.MeasureError, match="ANT-0002"):
        flowmeas.route_violations(CASES / "drc_none.rpt", log)


def test_slack_slow_worse_end_to_end(tmp_path):
    done = run_meas(flow_run(tmp_path, slack="slack_slow_worse.rpt"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(-0.0421)
    assert found["hold_slack_ns"] == pytest.approx(0.0873)
    assert found["setup_slack_fast_ns"] == pytest.approx(9.4847)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.1226)


def test_slack_fast_worse_end_to_end(tmp_path):
    done = run_meas(flow_run(tmp_path, slack="slack_fast_worse.rpt"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["setup_slack_ns"] == pytest.approx(7.3012)
    assert found["hold_slack_ns"] == pytest.approx(-0.0154)
    assert found["setup_slack_slow_ns"] == pytest.approx(8.6694)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2966)


def test_violations_end_to_end(tmp_path):
    done = run_meas(flow_run(tmp_path, drc="drc_three.rpt", route="route_three.log"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["violations"] == 4


@pytest.mark.parametrize("left_out", ["drc", "route", "slack"])
def test_missing_report_fails(tmp_path, left_out):
    done = run_meas(flow_run(tmp_path, **{left_out: None}))
    assert done.returncode == 1
    assert "missing" in done.stderr
    assert done.stdout == ""


def test_missing_corner_fails(tmp_path):
    done = run_meas(flow_run(tmp_path, slack="slack_no_fast.rpt"))
    assert done.returncode == 1
    assert "no fast setup, fast hold slack" in done.stderr
    assert done.stdout == ""


def test_garbled_slack_fails(tmp_path):
    done = run_meas(flow_run(tmp_path, slack="slack_garbled.rpt"))
    assert done.returncode == 1
    assert "6_corner_slack.rpt:3: not a line" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("line, message", [
    ("fast hold 1000000015047466219876688855040.0000", "no path was timed"),
    ("slow hold 0.1000", "given twice"),
    ("typical setup 5.0000", "not a line"),
    ("fast hold", "not a line"),
])
def test_bad_slack_lines_fail(tmp_path, line, message):
    report = tmp_path / "slack.rpt"
    lines = (CASES / "slack_fast_worse.rpt").read_text().splitlines()
    report.write_text("\n".join([entry for entry in lines if not entry.startswith("fast hold")] + [line]) + "\n")
    with pytest.raises(flowmeas.MeasureError, match=message):
        flowmeas.corner_slack(report)
