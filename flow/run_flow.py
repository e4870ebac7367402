#!/usr/bin/env python3
"""Controller flow run"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, FLOW_DIR)

import figures  # noqa: E402

ROOT = os.path.dirname(FLOW_DIR)
CORNERS = ("slow", "fast")
DESIGN_PATH = os.path.join("sky130hd", "march_bist", "base")
MOST_CORES = 2

# the flow's own worst slack and the per-corner report must agree to the report's rounding
AGREEMENT_NS = 0.005


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def core_count():
    return min(len(os.sched_getaffinity(0)), MOST_CORES)


def work_folder(out):
    if out:
        return os.path.abspath(os.path.join(ROOT, out))

    # Work under sign-off's own run folder when there is one, so that runs never share a folder.
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    return os.path.join(ROOT, "build", "flow")


def run_make(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise figures.FlowReportError("FLOW_HOME is not set")

    # Set TMPDIR and TERM, because Yosys's abc hangs with a long TMPDIR and an unset or dumb terminal.
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    log_path = os.path.join(work, "flow.log")
    progress(f"running the flow on {cores} cores, log in {os.path.relpath(log_path, ROOT)}")
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-20:]
        for line in tail:
            print(line, file=sys.stderr)
        raise figures.FlowReportError(f"the flow failed with exit code {result.returncode}")


def read_figures(work):
    logs = os.path.join(work, "logs", DESIGN_PATH)
    reports = os.path.join(work, "reports", DESIGN_PATH)
    results = os.path.join(work, "results", DESIGN_PATH)

    # routed layout
    for name in ("6_final.odb", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, name)):
            raise figures.FlowReportError(f"the flow left no {name}")

    # routing and slack
    violations = figures.read_route_violations(os.path.join(logs, "5_2_route.json"))
    slack = figures.read_corner_slack(os.path.join(reports, "6_corner_slack.rpt"), CORNERS)
    setup, setup_corner = figures.worst_slack(slack, "setup")
    hold, hold_corner = figures.worst_slack(slack, "hold")

    # cross-check with the flow's own worst slack
    final_path = os.path.join(logs, "6_report.json")
    final = figures.read_metrics(final_path)
    for kind, value in (("setup", setup), ("hold", hold)):
        flow_value = figures.metric_number(final, f"finish__timing__{kind}__ws", final_path)
        if abs(flow_value - value) > AGREEMENT_NS:
            raise figures.FlowReportError(
                f"worst {kind} slack {value} ns over the corners differs from the flow's {flow_value} ns")

    # design size for the log
    cells = figures.metric_number(final, "finish__design__instance__count__stdcell", final_path)
    area = figures.metric_number(final, "finish__design__instance__area__stdcell", final_path)
    utilisation = figures.metric_number(final, "finish__design__instance__utilization", final_path)
    for corner in CORNERS:
        progress(f"{corner}: setup slack {slack[(corner, 'setup')]:.3f} ns, hold slack {slack[(corner, 'hold')]:.3f} ns")
    progress(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    progress(f"{cells} cells without fill, {area:.0f} um2, utilisation {utilisation:.1%}")
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser(description="Take the controller through the stock sky130hd flow.")
    parser.add_argument("--out", default=None,
                        help="work folder, emptied first (default: SIGNOFF_DIR/flow under sign-off, else build/flow)")
    parser.add_argument("--cores", type=int, default=None,
                        help=f"NUM_CORES (default: the cores this process may use, at most {MOST_CORES})")
    arguments = parser.parse_args()

    work = work_folder(arguments.out)
    cores = arguments.cores or core_count()
    start = time.monotonic()
    try:
        if os.path.isdir(work):
            shutil.rmtree(work)
        os.makedirs(work)
        run_make(work, cores)
        violations, setup, hold = read_figures(work)
    except figures.FlowReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"wall {time.monotonic() - start:.0f} s, CPU {used.ru_utime + used.ru_stime:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
