#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
DESIGN = "sky130hd/pemwake_logic/base"

# the flow's own corners, judged here one at a time
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: no count {key}")
        total += value
    return total


def worst_slacks(text):
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing report: no single worst {side} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing report: worst {side} slack '{found[0]}'") from None
        # an unconstrained design reports a huge or infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"timing report: worst {side} slack {found[0]}, nothing is timed")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def worst_over_corners(reports):
    if not reports:
        raise FlowError("no corner was timed")
    setup = min(worst_slacks(text)[0] for text in reports.values())
    hold = min(worst_slacks(text)[1] for text in reports.values())
    return setup, hold


def run_flow(work, cores, timeout):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"PEMWAKE_ROOT={ROOT}", f"NUM_CORES={cores}", "finish"]
    log = work / "make.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise FlowError(f"the flow failed, see {log}")


def run_timing(work, corner, liberty):
    results = work / "results" / DESIGN
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"))
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not Path(environment[name]).exists():
            raise FlowError(f"{environment[name]} is missing")
    log = work / f"timing_{corner}.log"
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                            env=environment, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[ERROR", result.stdout, re.M):
        raise FlowError(f"timing at {corner} failed, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=1800)
    args = parser.parse_args()

    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    # every run starts from an empty folder, so no stale result is read
    work = args.work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()
    run_flow(work, args.cores, args.timeout)

    violations = route_violations((work / "logs" / DESIGN / "5_2_route.json").read_text())
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    reports = {corner: run_timing(work, corner, liberty / name) for corner, name in CORNERS.items()}
    setup, hold = worst_over_corners(reports)

    print(f"flow: {time.monotonic() - start:.0f} s, results in {work}", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
