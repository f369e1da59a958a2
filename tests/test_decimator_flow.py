"""Decimator flow report tests"""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import decimator_flow as flow  # noqa: E402

RULE = "=" * 74 + "\n"
DASHES = "-" * 74 + "\n"

FINAL_REPORT = (
    "\n" + RULE + "finish report_worst_slack\n" + DASHES + "worst slack max 12.34\n\n"
    + RULE + "finish report_clock_skew\n" + DASHES + "Clock clk\n--------------\n   1.04 setup skew\n\n"
    + RULE + "finish report_checks -path_delay min\n" + DASHES
    + "Startpoint: a\nCorner: fast\n-----------------------------------\n"
    + "                                  0.23   data required time\n"
    + "                                  0.26   slack (MET)\n\n"
    + RULE + "finish report_checks -path_delay max\n" + DASHES
    + "Corner: slow\n                                 12.34   slack (MET)\n"
)

DRC_REPORT = (
    "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    "violation type: Min spacing\n    srcs: net3\n    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n"
)


def write_run(work, drc_report=DRC_REPORT, final_report=FINAL_REPORT, hold_metric=0.3, antenna_nets=1):
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc_report)
    (reports / "6_finish.rpt").write_text(final_report)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": 2,
        "detailedroute__antenna__violating__nets": antenna_nets,
    }))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__drv__max_slew": 3,
        "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0,
        "finish__timing__setup__ws": 12.5,
        "finish__timing__hold__ws": hold_metric,
    }))


def test_figures_from_reports(tmp_path):
    write_run(tmp_path)
    violations, setup, hold = flow.read_figures(tmp_path)
    assert violations == 2 + 1 + 3
    assert setup == pytest.approx(12.34)
    assert hold == pytest.approx(0.26)


def test_worse_metric_is_taken(tmp_path):
    write_run(tmp_path, hold_metric=-0.05)
    assert flow.read_figures(tmp_path)[2] == pytest.approx(-0.05)


def test_empty_drc_report_counts_none(tmp_path):
    write_run(tmp_path, drc_report="", antenna_nets=0)
    violations, _, _ = flow.read_figures(tmp_path)
    assert violations == 2 + 3


@pytest.mark.parametrize("name", ["reports/{}/5_route_drc.rpt", "reports/{}/6_finish.rpt",
                                  "logs/{}/5_2_route.json", "logs/{}/6_report.json"])
def test_missing_report_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name.format(flow.DESIGN)).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_figures(tmp_path)


def test_report_without_hold_section_fails(tmp_path):
    write_run(tmp_path, final_report=FINAL_REPORT.replace("-path_delay min", "-path_delay typ"))
    with pytest.raises(flow.FlowError, match="no section"):
        flow.read_figures(tmp_path)


def test_garbled_slack_fails(tmp_path):
    write_run(tmp_path, final_report=FINAL_REPORT.replace("worst slack max 12.34", "worst slack max n/a"))
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow.DESIGN / "6_report.json").write_text("{ not json")
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_figures(tmp_path)
