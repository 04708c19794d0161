"""Sequencer flow figures."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def sta_log(corner, setup, hold):
    return f"Startpoint: pd (input port)\nslack {corner} setup {setup}\nslack {corner} hold {hold}\n"


def test_drc_report_entries_are_counted():
    report = (CASES / "route_drc.rpt").read_text()
    assert flow_figures.count_drc(report) == 2


def test_last_route_summaries_are_taken():
    report = (CASES / "route_drc.rpt").read_text()
    assert flow_figures.route_violations(report, ROUTE_LOG) == (2, 0)


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("", ROUTE_LOG)


def test_route_log_without_summary_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_slacks_keep_their_sign_and_size():
    assert flow_figures.read_slacks(sta_log("slow", "999.409", "-0.250"), "slow") == (999.409, -0.25)


def test_worst_slack_is_the_least_in_either_order():
    assert flow_figures.worst([0.585, 0.104]) == 0.104
    assert flow_figures.worst([0.104, 0.585]) == 0.104
    assert flow_figures.worst([-0.2, 0.3]) == -0.2


@pytest.mark.parametrize("log", [
    "",
    sta_log("fast", "1.0", "0.1"),
    sta_log("slow", "1.0", "nan"),
    sta_log("slow", "1.0", "fast"),
    sta_log("slow", "1e+30", "0.1"),
    sta_log("slow", "1.0", "0.1") + "slack slow hold 0.2\n",
])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_slacks(log, "slow")


def test_main_prints_worst_figures(tmp_path, capsys):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text(ROUTE_LOG.replace("= 2.", "= 0."))
    (tmp_path / "slow.log").write_text(sta_log("slow", "999.409", "0.585"))
    (tmp_path / "fast.log").write_text(sta_log("fast", "999.805", "0.104"))
    code = flow_figures.main([
        "--drc", str(tmp_path / "drc.rpt"), "--route-log", str(tmp_path / "route.log"),
        "--sta", str(tmp_path / "slow.log"), str(tmp_path / "fast.log"),
    ])
    output = capsys.readouterr().out
    assert code == 0
    assert "violations = 0" in output
    assert "setup_slack_ns = 999.409" in output
    assert "hold_slack_ns = 0.104" in output


def test_main_without_a_report_fails_without_figures(tmp_path, capsys):
    (tmp_path / "slow.log").write_text(sta_log("slow", "1.0", "0.1"))
    (tmp_path / "fast.log").write_text(sta_log("fast", "1.0", "0.1"))
    code = flow_figures.main([
        "--drc", str(tmp_path / "missing.rpt"), "--route-log", str(tmp_path / "missing.log"),
        "--sta", str(tmp_path / "slow.log"), str(tmp_path / "fast.log"),
    ])
    assert code != 0
    assert "slack_ns =" not in capsys.readouterr().out
