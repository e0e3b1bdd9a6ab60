#!/usr/bin/env python3
"""cal_sar through the stock ORFS flow: DRC violations and the worst setup and hold slack at the slow and fast corners."""
import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "cal_sar" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "cal_sar" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "cal_sar" / "base"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?)"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(2)


def route_violations():
    report = REPORTS / "5_route_drc.rpt"
    metrics = LOGS / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        fail("the detailed router left no DRC report")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail("no DRC count in the detailed router's metrics")
    listed = len(re.findall(r"(?m)^\s*violation type", report.read_text()))
    if listed != count:
        fail(f"the router's report lists {listed} violations against a count of {count}")
    return count


def klayout_violations():
    log = WORK / "drc.log"
    databases = sorted((WORK / "drc").glob("*_full.lyrdb"))
    if not log.is_file() or len(databases) != 1:
        fail("the kit's DRC left no merged result database")
    text = log.read_text()
    passed = "No DRC violations detected" in text
    if not passed and "Violations were detected" not in text:
        fail("the kit's DRC did not finish")
    items = ElementTree.parse(databases[0]).getroot().find("items")
    count = 0 if items is None else len(items.findall("item"))
    if passed != (count == 0):
        fail(f"the kit's DRC log and its database disagree ({count} items)")
    return count


def corner_slack(corner, liberty):
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(ROOT / "flow" / "constraints.sdc"),
                       FLOW_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / liberty))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "sta.tcl")],
                         capture_output=True, text=True, timeout=600, env=environment)
    (WORK / f"sta_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"timing at the {corner} corner failed\n{run.stderr[-2000:]}")

    check = re.search(r"check_setup begin\n(.*?)check_setup end", run.stdout, re.S)
    if check is None:
        fail(f"no check_setup at the {corner} corner")
    if check.group(1).strip():
        fail(f"check_setup at the {corner} corner:\n{check.group(1)}")
    if re.search(r"(?m)^(Error|\[ERROR)", run.stdout + run.stderr):
        fail(f"errors in the timing run at the {corner} corner")

    setup = re.search(rf"(?m)^worst slack max {NUMBER}$", run.stdout)
    hold = re.search(rf"(?m)^worst slack min {NUMBER}$", run.stdout)
    if setup is None or hold is None:
        fail(f"no worst slack at the {corner} corner")
    return float(setup.group(1)), float(hold.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", action="store_true", help="read build/flow as it stands instead of running the flow")
    arguments = parser.parse_args()
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")

    if not arguments.read:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, timeout=1800)
        if run.returncode != 0:
            fail(f"flow/run.sh exited with {run.returncode}")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS / name).is_file():
            fail(f"the flow left no {name}")

    route = route_violations()
    kit = klayout_violations()
    print(f"detailed router: {route} violations, kit rule deck: {kit} violations")

    slacks = {corner: corner_slack(corner, liberty) for corner, liberty in CORNERS.items()}
    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")

    print(f"drc_violations = {route + kit}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")


if __name__ == "__main__":
    main()
