"""Report parsing of the controller's flow rows"""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_flow_rows

CASES = ROOT / "tests/cases/ctrl_flow"


def case(name):
    return (CASES / name).read_text()


def work_tree(folder, route_drc="route_drc_six.rpt", route_metrics="route_metrics_six.json"):
    """A flow work folder built from the cases, laid out as ctrl_flow.sh leaves it."""
    reports = folder / "reports" / ctrl_flow_rows.ORFS_PATH
    logs = folder / "logs" / ctrl_flow_rows.ORFS_PATH
    for path in [reports, logs, folder / "sta", folder / "drc", folder / "density"]:
        path.mkdir(parents=True, exist_ok=True)
    copies = {
        "sta_slow.rpt": folder / "sta/slow.rpt",
        "sta_fast.rpt": folder / "sta/fast.rpt",
        "routing.rpt": folder / "sta/routing.rpt",
        route_drc: reports / "5_route_drc.rpt",
        route_metrics: logs / "5_2_route.json",
        "final_metrics.json": logs / "6_report.json",
        "run_drc_tail.log": folder / "drc/run_drc.log",
        "drc_three_markers.lyrdb": folder / "drc/6_final_ldo_ctrl_full.lyrdb",
        "density.log": folder / "density/run_drc.log",
    }
    for source, target in copies.items():
        shutil.copy(CASES / source, target)
    return folder


def test_sta_report_of_known_slack():
    print("ctrl_flow: slack of the slow and fast corner reports")
    assert ctrl_flow_rows.sta_slacks(case("sta_slow.rpt")) == (198.1711, 0.2899)
    assert ctrl_flow_rows.sta_slacks(case("sta_fast.rpt")) == (199.2550, 0.1225)


@pytest.mark.parametrize("name, message", [
    ("sta_garbled.rpt", "cannot read"),
    ("sta_unconstrained.rpt", "missing set_output_delay"),
])
def test_sta_report_that_must_fail(name, message):
    with pytest.raises(ctrl_flow_rows.FlowReportError, match=message):
        ctrl_flow_rows.sta_slacks(case(name))


def test_sta_report_without_slack_section_fails():
    text = case("sta_slow.rpt").split("== worst slack")[0]
    with pytest.raises(ctrl_flow_rows.FlowReportError, match="no 'worst slack' section"):
        ctrl_flow_rows.sta_slacks(text)


def test_unannotated_net_fails():
    text = case("sta_slow.rpt").replace("Found 3 unannotated drivers.\n",
                                        "Found 4 unannotated drivers.\n _093_/Y\n")
    with pytest.raises(ctrl_flow_rows.FlowReportError, match="no parasitics on _093_/Y"):
        ctrl_flow_rows.sta_slacks(text)


def test_route_drc_counts():
    assert ctrl_flow_rows.route_drc_count(case("route_drc_six.rpt")) == 6
    assert ctrl_flow_rows.route_drc_count("") == 0
    with pytest.raises(ctrl_flow_rows.FlowReportError, match="cut short"):
        ctrl_flow_rows.route_drc_count(case("route_drc_cut.rpt"))


def test_klayout_markers_by_rule():
    total, rules = ctrl_flow_rows.klayout_markers(CASES / "drc_three_markers.lyrdb")
    assert total == 3 and rules == {"M1.b": 1, "V1.a": 2}
    with pytest.raises(ctrl_flow_rows.FlowReportError, match="not a report database"):
        ctrl_flow_rows.klayout_markers(CASES / "route_drc_six.rpt")


def test_rows_of_a_whole_run(tmp_path, capsys):
    work = work_tree(tmp_path)
    assert ctrl_flow_rows.main(["--work", str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slow_ns = 198.1711",
        "hold_slow_ns = 0.2899",
        "setup_fast_ns = 199.2550",
        "hold_fast_ns = 0.1225",
        "violations = 9",
    ]


@pytest.mark.parametrize("broken", ["sta/fast.rpt", "drc/run_drc.log", "density/run_drc.log",
                                    f"logs/{ctrl_flow_rows.ORFS_PATH}/6_report.json"])
def test_missing_report_prints_no_rows(tmp_path, capsys, broken):
    work = work_tree(tmp_path)
    (work / broken).unlink()
    assert ctrl_flow_rows.main(["--work", str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_unfinished_drc_run_fails(tmp_path, capsys):
    work = work_tree(tmp_path)
    (work / "drc/run_drc.log").write_text(case("run_drc_tail.log").split("Total DRC Run time")[0])
    assert ctrl_flow_rows.main(["--work", str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_route_report_against_router_metric(tmp_path, capsys):
    work = work_tree(tmp_path)
    metrics_path = work / "logs" / ctrl_flow_rows.ORFS_PATH / "5_2_route.json"
    metrics = json.loads(metrics_path.read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    metrics_path.write_text(json.dumps(metrics))
    assert ctrl_flow_rows.main(["--work", str(work)]) == 1
    assert capsys.readouterr().out == ""
