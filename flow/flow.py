#!/usr/bin/env python3
"""The calibration logic through the kit's stock OpenROAD flow, timed at slow and fast corners."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNER_STA = os.path.join(ROOT, "flow", "corner_sta.tcl")
DESIGN = "vref_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise FlowError(f"{what}: {found[0]} is not a number")
    return value


def corner_liberty(text):
    """Each corner's Liberty files, as the stock flow's `make print-SLOW_LIB_FILES` prints them."""
    liberty = {}
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        found = re.findall(rf"^{name}: *(.*)$", text, re.M)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow's configuration gives no single {name}")
        liberty[corner] = found[0].split()
    return liberty


def corner_slacks(text):
    """Setup and hold slack (ns) from one corner's OpenSTA log of flow/corner_sta.tcl."""
    dangling = set(re.findall(r"^dangling output (\S+)$", text, re.M))
    for kind in ("unannotated", "partially unannotated"):
        count = one_number(text, rf"^Found (\d+) {kind} drivers\.", f"{kind} drivers")
        listed = re.search(rf"^Found \d+ {kind} drivers\.\n((?: \S+\n)*)", text, re.M)
        pins = set(listed[1].split()) if listed else set()
        if len(pins) != count:
            raise FlowError(f"{int(count)} {kind} drivers, {len(pins)} listed")
        if pins - dangling:
            raise FlowError(f"{len(pins - dangling)} {kind} drivers on nets: the parasitics are not all read")
    setup = one_number(text, rf"^worst slack max ({NUMBER})\s*$", "worst setup slack")
    hold = one_number(text, rf"^worst slack min ({NUMBER})\s*$", "worst hold slack")
    return setup, hold


def worst_slacks(per_corner):
    """The least setup and hold slack over the corners, each with the corner it comes from."""
    missing = [c for c in CORNERS if c not in per_corner]
    if missing:
        raise FlowError(f"no timing at corner {', '.join(missing)}")
    setup = min((per_corner[c][0], c) for c in CORNERS)
    hold = min((per_corner[c][1], c) for c in CORNERS)
    return setup, hold


def route_violations(metrics_text, drc_report_text):
    """DRC errors left by the detailed router plus nets that break the antenna rule after it.

    The count in the metrics must agree with the entries of the router's last DRC report.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as e:
        raise FlowError(f"route metrics: {e}") from e
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: no count {key}")
        counts[key] = value
    drc = counts["detailedroute__route__drc_errors"]
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.M))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics count {drc}")
    return drc, counts["detailedroute__antenna__violating__nets"]


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"{path}: {e}") from e


def run(command, log, cwd, env=None):
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out,
                                    stderr=subprocess.STDOUT)
    except OSError as e:
        raise FlowError(f"{command[0]}: {e}") from e
    if result.returncode != 0:
        tail = read(log).splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n"
                        + "\n".join(tail))


def flow(run_dir, jobs):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # a fresh work folder, so that no result of an earlier run is taken up
    work = os.path.join(os.path.abspath(run_dir), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={jobs}", f"PDK_ROOT={pdk_root}"]
    libs_log = os.path.join(run_dir, "liberty.log")
    run(make + ["-s"] + [f"print-{c.upper()}_LIB_FILES" for c in CORNERS], libs_log, cwd=work)
    liberty = corner_liberty(read(libs_log))
    run(make + ["finish"], os.path.join(run_dir, "make.log"), cwd=work)

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    per_corner = {}
    for corner in CORNERS:
        files = {"NETLIST": os.path.join(results, "6_final.v"),
                 "SDC": os.path.join(results, "6_final.sdc"),
                 "SPEF": os.path.join(results, "6_final.spef")}
        for name, path in [("LIBERTY", p) for p in liberty[corner]] + list(files.items()):
            if not os.path.isfile(path):
                raise FlowError(f"{name} {path} is missing")
        env = dict(os.environ, LIBERTY=" ".join(liberty[corner]), **files)
        log = os.path.join(run_dir, f"sta_{corner}.log")
        run(["sta", "-no_init", "-exit", CORNER_STA], log, cwd=work, env=env)
        per_corner[corner] = corner_slacks(read(log))

    drc, antenna = route_violations(read(os.path.join(logs, "5_2_route.json")),
                                    read(os.path.join(reports, "5_route_drc.rpt")))
    return per_corner, drc, antenna


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow.py")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if not args.run_dir:
        parser.error("give a run folder or set SIGNOFF_DIR")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    os.makedirs(args.run_dir, exist_ok=True)

    try:
        per_corner, drc, antenna = flow(args.run_dir, args.jobs)
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(per_corner)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
