#!/usr/bin/env python3
# Stock flow for sar_trim
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
CONFIG = FLOW_DIR / "config.mk"
CHECK_TCL = FLOW_DIR / "final_timing.tcl"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
NUM_CORES = 2


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def require_file(path, what):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} missing or empty: {path}")
    return path


def run_logged(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def route_violations(logs, reports):
    # Take the router's last summary line, and its report if that lists more
    text = require_file(logs / "5_2_route.log", "detailed route log").read_text(errors="replace")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"detailed route report missing: {drc_report}")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(errors="replace"), re.MULTILINE))
    drc = max(int(counts[-1]), listed)

    # Take the antenna counts of the check after the router's repair
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not pins or not nets:
        raise FlowError("no antenna counts in the detailed route log")
    return drc, int(nets[-1]), int(pins[-1])


def parse_slack(text):
    slack = {}
    for corner, setup, hold in re.findall(r"^slack (\w+) setup (\S+) hold (\S+)$", text, re.MULTILINE):
        try:
            values = (float(setup), float(hold))
        except ValueError:
            raise FlowError(f"unreadable slack at {corner}: {setup}, {hold}")

        # An unconstrained design reports an infinite slack
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
            raise FlowError(f"no finite slack at {corner}: {setup}, {hold}")
        slack[corner] = values
    if set(slack) != {"slow", "fast"}:
        raise FlowError(f"slack not found at both corners, got {sorted(slack)}")
    return slack


def flow_variable(make, name, env, cwd):
    result = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, env=env, cwd=cwd)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None or not match.group(1).strip():
        raise FlowError(f"the flow does not give {name}")
    return match.group(1).strip()


def main():
    started = time.monotonic()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    require_file(flow_home / "Makefile", "OpenROAD-flow-scripts Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Lay out the work folder
    work = Path(os.environ.get("SIGNOFF_DIR") or PROJECT_DIR / "build" / "flow").resolve()
    work_home = work / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)
    results = work_home / "results" / "sky130hd" / "sar_trim" / "base"
    logs = work_home / "logs" / "sky130hd" / "sar_trim" / "base"
    reports = work_home / "reports" / "sky130hd" / "sar_trim" / "base"
    say(f"working in {work_home}")

    # Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
    env = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=pdk_root, TMPDIR="/tmp")
    make = [
        "make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", f"NUM_CORES={NUM_CORES}",
    ]

    # Run the flow step by step
    for step in STEPS:
        say(f"make {step}")
        step_started = time.monotonic()
        run_logged(make + [step], work / f"flow_{step}.log", env, work_home)
        say(f"{step} done in {time.monotonic() - step_started:.0f} s")

    # Read the router's counts
    drc, antenna_nets, antenna_pins = route_violations(logs, reports)
    say(f"detailed route: {drc} violations, antenna: {antenna_nets} nets and {antenna_pins} pins")

    # Time the final database at both corners
    odb = require_file(results / "6_final.odb", "final database")
    require_file(results / "6_final.gds", "final GDS")
    say("timing 6_final.odb at slow and fast with 5% derate")
    check_log = work / "final_timing.log"
    check_env = dict(env, FINAL_ODB=str(odb), SDC_FILE=str(FLOW_DIR / "sar_trim.sdc"),
                     EXTRACT_DIR=str(work))
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        check_env[name] = flow_variable(make, name, env, work_home)
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(NUM_CORES),
                str(CHECK_TCL)], check_log, check_env, work)
    text = check_log.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(("check_setup", "slack ", "cells ", "Design area")):
            say(line)
    if "check_setup: clean" not in text:
        raise FlowError("check_setup found unconstrained or undelayed paths")
    slack = parse_slack(text)

    # Print the figures
    say(f"run time {time.monotonic() - started:.0f} s on {NUM_CORES} cores")
    print(f"route_violations = {drc + antenna_pins}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        sys.exit(1)
