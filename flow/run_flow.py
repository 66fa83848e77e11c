#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py: the controller through the kit's stock OpenROAD flow; prints the flow rows' figures
# ------------------------------------------------------------------------------
"""Runs $FLOW_HOME's Makefile on flow/config.mk (rtl/norva_ctrl.sv, sky130hd, the kit's slow and fast Liberty,
flow/constraint.sdc with its 5 % derate) to the finished, routed block, then prints from the flow's own reports:

    flow.setup_slack_ns    worst setup slack over both corners (6_report.json, finish__timing__setup__ws)
    flow.hold_slack_ns     worst hold slack over both corners (6_report.json, finish__timing__hold__ws)
    flow.route_violations  DRC violations left by the detailed router (5_2_route.json) plus the antenna net and
                           pin violations of its last check (5_2_route.log)

Works in $SIGNOFF_DIR, or build/flow outside signoff. A failed flow, or a report or key that is missing or
unparsed, exits non-zero: no figure is printed for it.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
FLOW_HOME = os.environ.get("FLOW_HOME", "")
SUB = "sky130hd/norva_ctrl/base"


def fail(what):
    print(f"flow: {what}")
    sys.exit(1)


def metric(path, key):
    if not path.exists():
        fail(f"no report {path}")
    data = json.loads(path.read_text())
    if key not in data or not isinstance(data[key], (int, float)):
        fail(f"{path.name} has no number under {key}")
    return data[key]


def main():
    if not FLOW_HOME or not (Path(FLOW_HOME) / "Makefile").exists():
        fail("FLOW_HOME does not hold the stock flow's Makefile")
    WORK.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"FLOW_ROOT={ROOT}",
           f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"]
    with open(WORK / "flow_make.log", "w") as log:
        code = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = (WORK / "flow_make.log").read_text()[-3000:]
        print(tail)
        fail(f"the flow stopped (make exit {code}); its log is {WORK / 'flow_make.log'}")
    logs = WORK / "logs" / SUB
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        fail(f"no log {route_log}")
    text = route_log.read_text()
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        fail("the router's log has no antenna check")
    antenna = int(nets[-1]) + int(pins[-1])
    print(f"flow: slow corner ss 100 C 1.60 V, fast corner ff -40 C 1.95 V, 5 % derate; router DRC {drc}, "
          f"antenna {antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(drc) + antenna}")


if __name__ == "__main__":
    main()
