#!/usr/bin/env python3
"""Routed layout of the loop logic"""

import os
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from benchlib import Bench  # noqa: E402
from flow_report import ReportError, read_floorplan, read_timing, read_violations  # noqa: E402

RESULTS = os.path.join("results", "asap7", "lanclk_logic", "base")
ROUTE_LOG = os.path.join("logs", "asap7", "lanclk_logic", "base", "5_2_route.log")


def read(path):
    if not os.path.exists(path):
        raise SystemExit(f"flow: {path} missing")
    with open(path) as handle:
        return handle.read()


def run_flow(bench, work, stage):
    with open(os.path.join(bench.folder, "flow.log"), "a") as log:
        result = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work, stage], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"flow: run.sh {stage} failed with status {result.returncode}, see {bench.folder}/flow.log")


def main():
    bench = Bench("flow")
    work = os.path.relpath(os.path.join(bench.folder, "orfs"))
    started = time.time()
    before = os.times().children_user + os.times().children_system

    def used():
        return os.times().children_user + os.times().children_system - before

    # Check the constraints on the floorplan
    # Endpoints without a constraint would go unrepaired through the layout,
    # so the bench stops here with that count and leaves the routed rows unprinted.
    bench.log(f"floorplan into {work}")
    run_flow(bench, work, "floorplan")
    try:
        floorplan = read_floorplan(read(os.path.join(work, "report_floorplan.txt")))
    except ReportError as error:
        raise SystemExit(f"flow: {error}")
    bench.log(f"floorplan: {floorplan['unconstrained']} unconstrained endpoints")
    if floorplan["unconstrained"] > 0:
        bench.log(f"stopped after the floorplan, {(time.time() - started) / 60:.1f} minutes wall, {used() / 60:.2f} CPU minutes")
        print(f"unconstrained_endpoints = {floorplan['unconstrained']}")
        print(f"bench_cpu_minutes = {used() / 60:.2f}")
        return

    # Run the flow on to the routed layout and time it
    bench.log(f"stock flow into {work}")
    run_flow(bench, work, "finish")

    # Read the routed design's reports
    try:
        slow = read_timing(read(os.path.join(work, "report_slow.txt")))
        fast = read_timing(read(os.path.join(work, "report_fast.txt")))
        violations = read_violations(read(os.path.join(work, ROUTE_LOG)))
    except ReportError as error:
        raise SystemExit(f"flow: {error}")
    if slow["corner"] != "slow" or fast["corner"] != "fast":
        raise SystemExit(f"flow: reports name corners {slow['corner']} and {fast['corner']}")
    if not os.path.exists(os.path.join(work, RESULTS, "6_final.gds")):
        raise SystemExit("flow: no routed GDS")
    bench.log(f"slow: setup {slow['setup_ns']:.3f} ns, hold {slow['hold_ns']:.3f} ns")
    bench.log(f"fast: setup {fast['setup_ns']:.3f} ns, hold {fast['hold_ns']:.3f} ns")

    bench.log(f"{(time.time() - started) / 60:.1f} minutes wall, {used() / 60:.2f} CPU minutes")
    print(f"setup_slack_slow_ns = {slow['setup_ns']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold_ns']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup_ns']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold_ns']:.4f}")
    print(f"unconstrained_endpoints = {max(slow['unconstrained'], fast['unconstrained'])}")
    print(f"route_violations = {violations}")
    print(f"logic_area_um2 = {slow['area_um2']:.3f}")
    print(f"logic_cells = {slow['cells']}")
    print(f"bench_cpu_minutes = {used() / 60:.2f}")


if __name__ == "__main__":
    main()
