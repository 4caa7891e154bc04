#!/usr/bin/env python3
"""Stock OpenROAD flow for chcfg on ihp-sg13g2, then its slack and violations."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    settings = [f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
                f"CHCFG_ROOT={ROOT}", f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}"]
    log = WORK / "flow.log"

    # place and route
    with log.open("w") as stream:
        result = subprocess.run(["make", "-C", flow_home, *settings, "finish"],
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"make finish exited {result.returncode}, see {log}")

    # timing at both corners on the extracted route
    result = subprocess.run(["make", "-C", flow_home, *settings,
                             f"RUN_SCRIPT={ROOT / 'flow' / 'report.tcl'}", "run"],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (WORK / "report.log").write_text(text)
    if result.returncode != 0:
        fail(f"timing report exited {result.returncode}, see {WORK / 'report.log'}")
    corners = re.findall(r"^slack (\S+) setup (\S+) hold (\S+)$", text, re.M)
    slacks = {f"{check}_{corner}_ns": float(value) for corner, setup, hold in corners
              for check, value in (("setup", setup), ("hold", hold))}
    rules = {name: int(count) for name, count in re.findall(r"^rule (\S+) (\d+)$", text, re.M)}
    if len(slacks) != 4 or len(rules) != 3:
        fail(f"timing report incomplete, see {WORK / 'report.log'}")

    # violations left by the detailed router, from its last iteration
    route_log = next(WORK.glob("logs/ihp-sg13g2/chcfg/*/5_2_route.log"), None)
    if route_log is None:
        fail("no detailed routing log")
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not counts:
        fail(f"no violation count in {route_log}")
    routing = int(counts[-1])

    for name, slack in slacks.items():
        print(f"{name} = {slack:.4f}")
    for name, count in rules.items():
        print(f"{name}_violations = {count}")
    print(f"routing_violations = {routing}")
    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    print(f"violations = {routing + sum(rules.values())}")


if __name__ == "__main__":
    main()
