import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
DESIGN = "daltwin_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DELAYS = {"max": "setup", "min": "hold"}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
# a fifth of the reference period, the margin that ref_clk's paths keep at slow
REF_CLK_MARGIN_NS = 4.0
ROUTE_METRIC = "detailedroute__route__drc_errors"
DESIGN_METRICS = ("finish__design__instance__count__stdcell",
                  "finish__design__instance__count__class:sequential_cell",
                  "finish__design__instance__area__stdcell")


class FlowError(Exception):
    pass


def read_checks(path):
    """Worst check of each path group in a json report_checks file: group -> (slack_ns, start, end)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: unreadable report: {error}") from None
    if not isinstance(checks, list) or not checks:
        raise FlowError(f"{path}: no timing checks")
    groups = {}
    for check in checks:
        try:
            group = check["path_group"]
            slack = float(check["slack"]) * 1e9
            start, end = check["startpoint"], check["endpoint"]
        except (KeyError, TypeError, ValueError) as error:
            raise FlowError(f"{path}: a check without {error}") from None
        if not math.isfinite(slack):
            raise FlowError(f"{path}: slack {check['slack']} in group {group}")
        if group not in groups or slack < groups[group][0]:
            groups[group] = (slack, start, end)
    return groups


def worst(groups):
    """(slack_ns, group, start, end) of the lowest slack over every group."""
    group = min(groups, key=lambda name: groups[name][0])
    return (groups[group][0], group, *groups[group][1:])


def corner_slack(reports):
    """Setup and hold of each corner from its slack reports: corner -> {"setup": ..., "hold": ...}."""
    found = {}
    for corner in CORNERS:
        found[corner] = {check: read_checks(Path(reports) / f"slack_{corner}_{delay}.json")
                         for delay, check in DELAYS.items()}
    return found


def read_metrics(path, names):
    """Figures of a flow metrics file: name -> number, every name required."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable metrics: {error}") from None
    found = {}
    for name in names:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: no number for {name}")
        found[name] = value
    return found


def read_route(path):
    """Violations left after detailed routing."""
    count = read_metrics(path, [ROUTE_METRIC])[ROUTE_METRIC]
    if count < 0 or count != int(count):
        raise FlowError(f"{path}: {count} violations")
    return int(count)


def read_design(path):
    """(cells, flip-flops, area in um2) of the finished design, tap cells included, fill excluded."""
    found = read_metrics(path, DESIGN_METRICS)
    cells, flops, area = (found[name] for name in DESIGN_METRICS)
    if cells <= 0 or flops <= 0 or area <= 0:
        raise FlowError(f"{path}: {cells} cells, {flops} flip-flops, {area} um2")
    return int(cells), int(flops), area


def make(work, log, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow")
    # make runs in $FLOW_HOME and needs a whole path. absolute() keeps the path of a linked build
    # folder, where resolve() would write into the folder it links to.
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work.absolute()}", *targets]
    with open(log, "w") as output:
        ran = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise FlowError(f"make {targets[0]} stopped with code {ran.returncode}, see {log}")


def run_flow(work):
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # every run starts from synthesis
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make(work, work / "flow.log", "finish")
    make(work, work / "corner_slack.log", "run", f"RUN_SCRIPT={SLACK_SCRIPT}", "RUN_LOG_NAME_STEM=corner_slack")


def report(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    violations = read_route(logs / "5_2_route.json")
    slack = corner_slack(reports)
    cells, flops, area = read_design(logs / "6_report.json")

    lines = [f"route_violations = {violations}"]
    for corner in CORNERS:
        lines.append(f"slack_{corner}_ns = {min(worst(slack[corner][check])[0] for check in DELAYS.values()):.3f}")
    for corner in CORNERS:
        for check in DELAYS.values():
            value, group, start, end = worst(slack[corner][check])
            lines.append(f"{check}_{corner}_ns = {value:.3f}")
            lines.append(f"  worst {check} at {corner}: group {group}, {start} to {end}")
    if "ref_clk" not in slack["slow"]["setup"]:
        raise FlowError("no ref_clk setup check at slow")
    value, start, end = slack["slow"]["setup"]["ref_clk"]
    lines.append(f"ref_clk_setup_slow_ns = {value:.3f}")
    lines.append(f"  ref_clk's worst setup at slow: {start} to {end}, "
                 f"{'keeps' if value >= REF_CLK_MARGIN_NS else 'short of'} {REF_CLK_MARGIN_NS:g} ns")
    lines += [f"cells = {cells}", f"flip_flops = {flops}", f"area_um2 = {area:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="control logic through the stock OpenROAD flow")
    parser.add_argument("--folder", type=Path, help="work folder (default $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args(argv)
    work = args.folder or Path(os.environ.get("SIGNOFF_DIR") or "build/flow")

    start_wall, start_cpu = time.time(), blocks.cpu_seconds()
    try:
        run_flow(work)
        lines = report(work)
    except FlowError as error:
        print(f"flow bench could not run: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"flow_wall_s = {time.time() - start_wall:.1f}")
    print(f"flow_cpu_s = {blocks.cpu_seconds() - start_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
