#!/usr/bin/env python3
"""Row sequencer through the stock OpenROAD flow, routed and timed at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
STAGE_DIR = Path("ihp-sg13g2") / "sequencer" / "base"

# Slacks beyond this mean the timer found no path at all
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def route_violations(log_text, report_text):
    """Final count of the detailed router, checked against the entries of its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("detailed route log has no violation count (DRT-0199)")
    if report_text is None:
        raise FlowError("detailed route report is missing")
    count = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if entries != count:
        raise FlowError(f"detailed route log counts {count} violations, its report lists {entries}")
    return count


def corner_slacks(log_text, corner):
    """Setup and hold slack in ns that timing.tcl printed for one corner."""
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^timing {corner} {check} (\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} {check} lines for corner {corner}")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"unreadable {check} slack at corner {corner}: {found[0]}")
        if abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"no constrained {check} path at corner {corner} (slack {found[0]})")
        slacks[check] = value
    return slacks


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        return None


def make(work, env, log, *targets, **variables):
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={env['NUM_CORES']}"]
    command += [f"{name}={value}" for name, value in variables.items()]
    command += list(targets)
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed (exit {result.returncode}), see {log}")


def run():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("NUM_CORES", "2")
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under {env['FLOW_HOME']}")

    # Yosys's abc can hang on a long TMPDIR when TERM is unset or dumb
    env["TMPDIR"] = "/tmp"

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # A stale report from an earlier run must never stand for this one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    make(work, env, work / "flow.log", "route")

    stages = work / "logs" / STAGE_DIR
    reports = work / "reports" / STAGE_DIR
    violations = route_violations(read_text(stages / "5_2_route.log") or "",
                                  read_text(reports / "5_route_drc.rpt"))

    slacks = []
    for corner in CORNERS:
        env["TIMING_CORNER"] = corner
        env["TIMING_SDC"] = str(FLOW / "constraint.sdc")
        log = work / f"timing_{corner}.log"
        make(work, env, log, "run", RUN_SCRIPT=FLOW / "timing.tcl", RUN_LOG_NAME_STEM=f"timing_{corner}")
        slacks.append(corner_slacks(read_text(log) or "", corner))

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks):.4f}")


def main():
    try:
        run()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
