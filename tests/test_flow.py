import json
import re
import shutil
from pathlib import Path

import pytest

import flow
from daltwin import calibration
from flow import FlowError, corner_slack, read_checks, read_design, read_route, report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLACK = CASES / "flow_slack"


def work_folder(tmp_path):
    # the flow's own layout, filled from the cases
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    shutil.copytree(SLACK, reports)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_design.json", logs / "6_report.json")
    return tmp_path, reports


def figures(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def test_checks_worst_of_each_group():
    groups = read_checks(SLACK / "slack_slow_max.json")
    assert set(groups) == {"fb_clk", "ref_clk", "path delay"}
    assert groups["ref_clk"] == pytest.approx((1.25, "control.divider.busy/Q", "control.divider.fail/D"))
    assert groups["path delay"][0] == pytest.approx(8.382)


def test_checks_keep_the_lower_slack_in_either_order(tmp_path):
    path = tmp_path / "slack.json"
    low = {"path_group": "ref_clk", "startpoint": "a/Q", "endpoint": "b/D", "slack": -0.5e-9}
    high = {"path_group": "ref_clk", "startpoint": "c/Q", "endpoint": "d/D", "slack": 2.0e-9}
    for checks in ([low, high], [high, low]):
        path.write_text(json.dumps({"checks": checks}))
        assert read_checks(path)["ref_clk"] == pytest.approx((-0.5, "a/Q", "b/D"))


def test_slack_by_corner():
    slack = corner_slack(SLACK)
    assert flow.worst(slack["slow"]["setup"])[:2] == pytest.approx((1.25, "ref_clk"))
    assert flow.worst(slack["slow"]["hold"])[0] == pytest.approx(3.5)
    assert flow.worst(slack["fast"]["setup"])[0] == pytest.approx(7.804)
    assert flow.worst(slack["fast"]["hold"])[:2] == pytest.approx((0.1609, "ref_clk"))


def test_report_takes_the_worst_of_setup_and_hold(tmp_path):
    # setup is the lower at slow and hold at fast
    work, _ = work_folder(tmp_path)
    found = figures(report(work))
    assert found["slack_slow_ns"] == pytest.approx(1.25)
    assert found["slack_fast_ns"] == pytest.approx(0.161)
    assert found["setup_slow_ns"] == pytest.approx(1.25)
    assert found["hold_slow_ns"] == pytest.approx(3.5)
    assert found["setup_fast_ns"] == pytest.approx(7.804)
    assert found["hold_fast_ns"] == pytest.approx(0.161)
    assert found["ref_clk_setup_slow_ns"] == pytest.approx(1.25)
    assert found["route_violations"] == 3
    assert (found["cells"], found["flip_flops"], found["area_um2"]) == (2750, 343, pytest.approx(22665.5))


def test_report_without_a_corner_fails(tmp_path):
    work, reports = work_folder(tmp_path)
    (reports / "slack_fast_min.json").unlink()
    with pytest.raises(FlowError):
        report(work)


@pytest.mark.parametrize("text", [
    "",
    "{\"checks\": [",
    "{\"paths\": []}",
    "{\"checks\": []}",
    "{\"checks\": [{\"path_group\": \"ref_clk\", \"startpoint\": \"a\", \"endpoint\": \"b\"}]}",
    "{\"checks\": [{\"path_group\": \"ref_clk\", \"startpoint\": \"a\", \"endpoint\": \"b\", \"slack\": \"INF\"}]}",
    "{\"checks\": [{\"path_group\": \"ref_clk\", \"startpoint\": \"a\", \"endpoint\": \"b\", \"slack\": \"x\"}]}",
])
def test_checks_garbled(tmp_path, text):
    path = tmp_path / "slack.json"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_checks(path)


def test_checks_missing(tmp_path):
    with pytest.raises(FlowError):
        read_checks(tmp_path / "absent.json")


def test_route_violations():
    assert read_route(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": None},
    [0],
])
def test_route_garbled(tmp_path, metrics):
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        read_route(path)


def test_route_unreadable(tmp_path):
    path = tmp_path / "route.json"
    path.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(FlowError):
        read_route(path)
    with pytest.raises(FlowError):
        read_route(tmp_path / "absent.json")


def test_design_figures():
    assert read_design(CASES / "flow_design.json") == (2750, 343, pytest.approx(22665.5))


def test_design_without_area(tmp_path):
    metrics = json.loads((CASES / "flow_design.json").read_text())
    del metrics["finish__design__instance__area__stdcell"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        read_design(path)


def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda tool: f"/usr/bin/{tool}")
    assert flow.main(["--folder", str(tmp_path / "work")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_synthesis_target_is_the_reference_period():
    # the flow's own pattern for synthesis's delay target, which takes the first match
    text = (ROOT / "flow" / "daltwin_logic.sdc").read_text()
    periods = [first or second for first, second in
               re.findall(r"^set\s+clk_period\s+(\S+).*|.*-period\s+(\S+).*", text, re.MULTILINE)]
    assert float(periods[0]) == pytest.approx(1e9 / calibration.F_REF_HZ)
