#!/usr/bin/env python3
"""Input setup, hold and shortest cycle"""

import argparse
import csv
import glob
import math
import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import input_timing_decks as decks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/unit/input_timing.toml"
BENCHES = {"setup": "input_setup", "hold": "input_hold", "cycle": "input_cycle"}
TABLE = "doc/input_timing.csv"
# offset_ps: the input's edge after the clock edge at the sources (the period for the cycle) that gives the
# figure, so that a testbench can put an edge at it
COLUMNS = ["figure", "mode", "pin", "edge", "value_ns", "corner", "vdd", "temp", "source", "offset_ps"]

# Search bracket in ps (setup and hold: input edge after the clock edge at the sources; cycle: period),
# the side of it that passes, and the number of halvings. Each bracket is 2**steps times 20 ps.
SEARCH = {
    "setup": {"fast": (-1600, 960, 7), "low": (-1600, 960, 7)},
    "hold": {"fast": (-960, 1600, 7), "low": (-960, 1600, 7)},
    "cycle": {"fast": (2000, 7120, 8), "low": (4000, 14240, 9)},
}
PASSING = {"setup": "low", "hold": "high", "cycle": "high"}

# Each figure is the last passing run's moved one step further to the passing side. Runs that differ only
# in the history of the other inputs can fall either side of an edge as close as one step, because the
# registers resolve slowly there.
GUARD_PS = 20

# Setup and hold are taken at both ends of each mode, slow (ss, lowest supply, cold) and fast (ff, top
# supply, hot). D is sampled on WCLK, whose lag behind CLK moves D's setup and hold the other way from
# those of A, EN and WE, so either end can set a figure.
ENDS = {"fast": ["ss_cold_fast", "ff_hot_fast"], "low": ["ss_cold_low", "ff_hot_low"]}
CORNERS = {
    "setup": ENDS,
    "hold": ENDS,
    "cycle": {"fast": ["ss_cold_fast"], "low": ["ss_cold_low"]},
}
FIGURES = ["setup", "hold", "cycle"]
MODES = ["fast", "low"]

# summary rows of each figure and mode, each the worst over its pins, edges and conditions
GROUPS = {"a": ["a"], "en/we": ["en", "we"], "d": ["d"], "all": ["a", "en", "we", "d", "clk"]}


# a Q bit reads as a logic level only near a rail
HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")
TROUBLE = re.compile(r"\berror\b|\bfailed\b|\babort", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def read_figures(path):
    """The last value printed under each name in one ngspice log."""
    if not os.path.isfile(path):
        raise FileNotFoundError("no log at %s" % path)
    figures = {}
    with open(path) as log:
        for line in log:
            if TROUBLE.search(line):
                raise RunError("%s: %s" % (path, line.strip()))
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RunError("%s holds no figure" % path)
    return figures


def word_on_q(figures, index, supply):
    """Word read at the end of step index, or None if any bit sits between the rails."""
    word = 0
    for bit in range(decks.patterns.BITS):
        value = figures["q_s%d_%d" % (index, bit)]
        if value > HIGH_FRACTION * supply:
            word |= 1 << bit
        elif value >= LOW_FRACTION * supply:
            return None
    return word


def judge(figure, figures):
    """Pass or fail of each case in one run, and the input's worst margin to its clock edge in ns."""
    steps = decks.STEPS[figure]()
    supply = figures["supply_v"]
    cases = ["cycle"] if figure == "cycle" else [case for case in decks.CASES if any(step.test == case for step in steps)]
    passed = {case: True for case in cases}
    for index, expect, convicts in decks.checks(steps):
        if word_on_q(figures, index, supply) == expect:
            continue
        if not convicts:
            raise RunError("the read at step %d is wrong and belongs to no case" % index)
        for case in convicts:
            passed[case] = False

    # setup: clock edge less input edge; hold: input edge less clock edge
    margins = {}
    if figure != "cycle":
        for index, case, group, _, _ in decks.test_edges(steps, figure):
            clock = figures["clk_s%d" % index]
            for pin in decks.PINS[group]:
                edge = figures["edge_s%d_%s" % (index, pin)]
                margin = (clock - edge if figure == "setup" else edge - clock) * 1e9
                margins[case] = max(margins.get(case, margin), margin)
    else:
        margins["cycle"] = figures["period_ns"]
    return {case: (passed[case], margins[case]) for case in cases}


class Search:
    """Bisection of one case between a passing and a failing end, neither of them simulated."""

    def __init__(self, low, high, passing, steps):
        self.good, self.bad = (low, high) if passing == "low" else (high, low)
        self.steps = steps
        self.done = 0
        self.margin = None
        self.moved_good = False
        self.moved_bad = False

    def next_point(self):
        return round((self.good + self.bad) / 2)

    def record(self, point, passed, margin):
        if passed:
            self.good, self.margin, self.moved_good = point, margin, True
        else:
            self.bad, self.moved_bad = point, True
        self.done += 1

    def finished(self):
        return self.done >= self.steps

    def bracketed(self):
        """True when a passing and a failing point were both simulated."""
        return self.moved_good and self.moved_bad


def worst(rows):
    """Row with the largest value; ties keep the first."""
    best = None
    for row in rows:
        value = row["value_ns"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError("%s %s %s_%s at %s has no figure (%r)" % (
                row.get("figure"), row.get("mode"), row.get("pin"), row.get("edge"), row.get("corner"), value))
        if best is None or value > best["value_ns"]:
            best = row
    if best is None:
        raise ValueError("no rows to pick a worst from")
    return best


def expected_cases(figure):
    return [("clk", "rise")] if figure == "cycle" else [tuple(case.split("_")) for case in decks.CASES]


def summarise(rows, ends=CORNERS):
    """Summary rows of each figure and mode, worst over every corner present, and the problems that leave
    one without a figure. Every pin and edge must have a row at each of the mode's ends in ends."""
    quoted, problems = [], []
    for figure in FIGURES:
        for mode in MODES:
            rows_here = [row for row in rows if row["figure"] == figure and row["mode"] == mode]
            if not rows_here:
                continue
            found = {(row["pin"], row["edge"], row["corner"]) for row in rows_here}
            absent = ["%s_%s at %s" % (pin, edge, corner) for corner in ends[figure][mode]
                      for pin, edge in expected_cases(figure) if (pin, edge, corner) not in found]
            for text in absent:
                problems.append("%s %s %s has no row" % (figure, mode, text))
            for row in rows_here:
                if row["value_ns"] is None:
                    problems.append("%s %s %s_%s at %s has no passing and failing point in its bracket"
                                    % (figure, mode, row["pin"], row["edge"], row["corner"]))

            labels = ["all"] if figure == "cycle" else list(GROUPS)
            for label in labels:
                members = [row for row in rows_here if row["pin"] in GROUPS[label]]
                if not members:
                    continue
                summary = {"pin": label, "edge": "all"}
                if absent:
                    quoted.append(dict(members[0], value_ns=None, corner="incomplete", vdd="", temp="", **summary))
                elif any(row["value_ns"] is None for row in members):
                    quoted.append(dict(members[0], value_ns=None, corner="unbracketed", vdd="", temp="", **summary))
                else:
                    quoted.append(dict(worst(members), **summary))
    return quoted, problems


def corner_table(path=CONFIG):
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    return {corner["name"]: corner for corner in config["corner"]}


def mode_of(corner):
    return "fast" if corner["params"]["mode"] == 1 else "low"


def run_log(folder, bench):
    logs = glob.glob(os.path.join(folder, "spec", bench, "*", "run.log"))
    if len(logs) != 1:
        raise RunError("%s holds %d run logs of %s" % (folder, len(logs), bench))
    return logs[0]


def simulate(figure, corner, points, folder):
    """One run of a deck at one corner with the given parameters; returns its figures."""
    command = ["signoff", "sim", CONFIG, BENCHES[figure], "--corner", corner, "-j", "1", "--out", folder]
    for name, value in points.items():
        command += ["--at", "%s=%s" % (name, value)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, folder + ".out"), "w") as out:
        out.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError("%s exited with %d" % (" ".join(command), result.returncode))
    return read_figures(run_log(os.path.join(ROOT, folder), BENCHES[figure]))


PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def search_corner(figure, corner_name, corners, out):
    mode = mode_of(corners[corner_name])
    low, high, steps = SEARCH[figure][mode]
    cases = ["cycle"] if figure == "cycle" else decks.CASES
    searches = {case: Search(low, high, PASSING[figure], steps) for case in cases}
    for step in range(steps):
        points = {case: searches[case].next_point() for case in cases}
        if figure == "cycle":
            parameters = {"period": "%.3f" % (points["cycle"] / 1000)}
        else:
            parameters = dict(points, tper=decks.SETUP_HOLD_PERIOD)
        folder = os.path.join(out, figure, corner_name, "step%d" % step)
        outcome = judge(figure, simulate(figure, corner_name, parameters, folder))
        for case in cases:
            searches[case].record(points[case], *outcome[case])
        say("%s %s step %d/%d: %s" % (figure, corner_name, step + 1, steps,
                                      " ".join("%s %+d %s" % (case, points[case], "pass" if outcome[case][0] else "FAIL")
                                               for case in cases)))
    return searches


def rows_of(figure, corner_name, corners, searches):
    corner = corners[corner_name]
    rows = []
    for case, search in searches.items():
        pin, edge = ("clk", "rise") if case == "cycle" else case.split("_")
        value, offset = None, None
        if search.bracketed():
            value = search.margin + GUARD_PS / 1000
            offset = search.good + (GUARD_PS if PASSING[figure] == "high" else -GUARD_PS)
        rows.append({"figure": figure, "mode": mode_of(corner), "pin": pin, "edge": edge, "value_ns": value,
                     "corner": corner_name, "vdd": corner["vdd"], "temp": corner["temp"], "source": "extracted",
                     "offset_ps": offset})
    return rows


def kept_rows(path, jobs):
    """Rows of an earlier table for the figures and corners that this run leaves alone."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        if row["edge"] == "all" or (row["figure"], row["corner"]) in jobs:
            continue
        row["value_ns"] = None if row["value_ns"] == "unbracketed" else float(row["value_ns"])
        row["vdd"], row["temp"] = float(row["vdd"]), float(row["temp"])
        row["offset_ps"] = None if row.get("offset_ps") in (None, "") else int(row["offset_ps"])
        rows.append(row)
    return rows


def write_table(rows, path, command, ends=CORNERS):
    """Write each row and the summary rows; returns the problems, each of which leaves a summary without a figure."""
    rows = sorted(rows, key=lambda row: (FIGURES.index(row["figure"]), row["mode"], row["corner"]))
    quoted, problems = summarise(rows, ends)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by benches/input_timing.py (%s); extracted column and replica, "
                     "ctrl and decoder schematic\n" % command)
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            text = dict(row)
            text["value_ns"] = "unbracketed" if row["value_ns"] is None else "%.3f" % row["value_ns"]
            writer.writerow(text)
        for row in quoted:
            text = dict(row)
            text["value_ns"] = row["corner"] if row["value_ns"] is None else "%.3f" % row["value_ns"]
            writer.writerow(text)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figure", action="append", choices=list(BENCHES), help="default: all three")
    parser.add_argument("--corner", action="append", help="default: each figure's own corners")
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("-j", type=int, default=2, help="runs at a time")
    parser.add_argument("--keep", action="store_true", help="keep the table's rows of other figures and corners")
    args = parser.parse_args(argv)

    corners = corner_table()
    jobs = []
    for figure in args.figure or list(BENCHES):
        for corner in args.corner or [name for mode in MODES for name in CORNERS[figure][mode]]:
            if corner not in corners:
                parser.error("no corner %s in %s" % (corner, CONFIG))
            jobs.append((figure, corner))

    # bisect each figure and corner, two runs at a time
    results = {}
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {job: pool.submit(search_corner, job[0], job[1], corners, args.out) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (RunError, OSError, KeyError) as error:
                say("input_timing: %s at %s stopped: %s" % (job[0], job[1], error))
                results[job] = None

    rows = kept_rows(os.path.join(ROOT, args.table), set(jobs)) if args.keep else []
    for (figure, corner), searches in results.items():
        if searches is None:
            mode = mode_of(corners[corner])
            low, high, steps = SEARCH[figure][mode]
            cases = ["cycle"] if figure == "cycle" else decks.CASES
            searches = {case: Search(low, high, PASSING[figure], steps) for case in cases}
        rows += rows_of(figure, corner, corners, searches)
    command = "python3 benches/input_timing.py " + " ".join(argv if argv is not None else sys.argv[1:])
    problems = write_table(rows, os.path.join(ROOT, args.table), command.strip())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = sum(SEARCH[figure][mode_of(corners[corner])][2] for figure, corner in jobs)
    say("input_timing: %d runs, %.0f CPU s, wrote %s" % (runs, usage.ru_utime + usage.ru_stime, args.table))
    for text in problems:
        say("input_timing: %s" % text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
