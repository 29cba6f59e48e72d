#!/usr/bin/env python3
"""Bench `flow`: gb_ctrl through the kit's stock OpenROAD flow (flow/config.mk, platform sky130hd).

One make call of OpenROAD-flow-scripts, from RTL to a routed and filled layout, timed at its slow and
fast library corners (CORNERS = slow fast) with the 5% derate of flow/constraint.sdc. Reads the
flow's own metrics and prints `setup_slack_ns` and `hold_slack_ns` (worst over the corners, after
routing) and `violations` (detailed-routing DRC errors). A flow that fails, or a metric that is
missing, fails the bench (exit 1). Works in $SIGNOFF_DIR (or build/flow when run by hand).
"""
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def metric(path, key):
    if not os.path.isfile(path):
        raise RuntimeError(f"the flow wrote no {os.path.basename(path)}")
    with open(path) as f:
        data = json.load(f)
    if key not in data:
        raise RuntimeError(f"no metric {key} in {os.path.basename(path)}")
    return float(data[key])


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/flow")
    os.makedirs(work, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    cmd = ["make", "-C", work, "-f", os.path.join(flow_home, "Makefile"),
           f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"GB_ROOT={ROOT}", f"WORK_HOME={work}",
           "NUM_CORES=2"]
    env = dict(os.environ, TMPDIR="/tmp")
    with open(os.path.join(work, "flow.log"), "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    try:
        if rc != 0:
            raise RuntimeError(f"the flow stopped with exit {rc}; see flow.log")
        logs = os.path.join(work, "logs/sky130hd/gb_ctrl/base")
        setup = metric(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
        hold = metric(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
        drc = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    except RuntimeError as e:
        print(f"flow: {e}", file=sys.stderr)
        print(f"flow: {e}")
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {int(drc)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
