#!/usr/bin/env python3
"""klavo_ctrl through the stock ORFS flow, then its slack at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "klavo_ctrl.sdc"
STA_SCRIPT = FLOW / "sta.tcl"

DESIGN = "klavo_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "klavo"
CORNERS = ("slow", "fast")
NUM_CORES = 2
DRC_METRIC = "detailedroute__route__drc_errors"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# parsers

def parse_lib_files(text, corner):
    """Liberty paths from the output of ORFS's 'make print-CORNER_LIB_FILES'."""
    name = f"{corner.upper()}_LIB_FILES"
    for line in text.splitlines():
        if line.startswith(name + ":"):
            files = line.split(":", 1)[1].split()
            if not files:
                raise FlowError(f"{name} is empty")
            return files
    raise FlowError(f"{name} not found in the flow's variables")


def parse_drc_errors(text):
    """Violations left by the detailed router, from the route step's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"route metrics have no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{DRC_METRIC} is {count!r}, not a count")
    return count


def parse_slacks(text):
    """Worst setup and hold slack in ns from an STA log's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"worst slack (max|min) (\S+)\s*$", line.strip())
        if not match:
            continue
        side, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        if side in found:
            raise FlowError(f"two 'worst slack {side}' lines")
        found[side] = float(value)
    for side, check in (("max", "setup"), ("min", "hold")):
        if side not in found:
            raise FlowError(f"no {check} slack ('worst slack {side}') in the STA log")
    return {"setup": found["max"], "hold": found["min"]}


def worst_slacks(per_corner):
    """The smallest setup and hold slack over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return {check: min(slacks[check] for slacks in per_corner.values()) for check in ("setup", "hold")}


# running the tools

def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}:\n" + "\n".join(tail))


def work_home():
    run_folder = os.environ.get("SIGNOFF_DIR")
    return Path(run_folder) / "orfs" if run_folder else ROOT / "build" / "flow"


def make_command(flow_home, work, *targets):
    return ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", *targets]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    work = work_home()
    folders = {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "objects", "reports", "results")}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # A parent make's flags would leak its job server and options into ORFS.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    # flow
    start_wall = time.monotonic()
    start_cpu = os.times()
    run(make_command(flow_home, work), work / "flow.log", work, env)
    end_cpu = os.times()
    wall = time.monotonic() - start_wall
    cpu = (end_cpu.children_user - start_cpu.children_user) + (end_cpu.children_system - start_cpu.children_system)
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU, in {work}")

    route_metrics = folders["logs"] / "5_2_route.json"
    if not route_metrics.is_file():
        raise FlowError(f"{route_metrics} is missing")
    violations = parse_drc_errors(route_metrics.read_text())

    results = folders["results"]
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")

    # sign-off timing, one corner loaded at a time
    per_corner = {}
    for corner in CORNERS:
        listing = work / f"lib_files_{corner}.log"
        run(make_command(flow_home, work, f"print-{corner.upper()}_LIB_FILES"), listing, work, env)
        libraries = parse_lib_files(listing.read_text(), corner)
        sta_env = dict(env, KLAVO_LIBERTY=" ".join(libraries), KLAVO_ODB=str(results / "6_final.odb"),
                       KLAVO_SPEF=str(results / "6_final.spef"), KLAVO_SDC=str(SDC))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(STA_SCRIPT)], log, work, sta_env)
        per_corner[corner] = parse_slacks(log.read_text())
        print(f"{corner}: setup {per_corner[corner]['setup']:.4f} ns, hold {per_corner[corner]['hold']:.4f} ns")

    worst = worst_slacks(per_corner)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
