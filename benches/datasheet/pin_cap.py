"""Input pin capacitance of the macro"""

import argparse
import math
import os
import re
import sys
from collections import namedtuple

import numpy as np

PINS = ("clk", "en", "we", "mode", "a0", "d0")
BUS_OF = {"a0": "A[3:0]", "d0": "D[15:0]"}
RESULT_FILE = "pin_cap.txt"
LOG_FILE = "run.log"
DECK_FILE = "run.sp"
CELLS_FILE = "cells.spice"
ENABLED = "EN and WE high"
IDLE = "idle"

# A window opens this long before an edge's 50% point and closes as long before the next edge.
LEAD = 0.25e-9
SHORTEST_WINDOW = 2e-9

# The charge of a window's last 0.5 ns must stay under 2% of the edge's, or the pin has not settled.
TAIL = 0.5e-9
TAIL_SHARE = 0.02

ERROR_LINE = re.compile(
    r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)",
    re.IGNORECASE)
CONDITION_LINE = re.compile(r"^\*\s*run at\s+(.+)$", re.IGNORECASE)
EXTRACTED_LINE = re.compile(r"^\*\s*(\w+), extracted by\s+(\w+)", re.IGNORECASE)

Edge = namedtuple("Edge", "pin direction state time capacitance")


class PinCapError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    if not os.path.isfile(path):
        raise PinCapError("missing result file %s" % path)
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if len(lines) < 2:
        raise PinCapError("result file %s holds no data" % path)
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise PinCapError("%s does not start with a header of vector names" % path)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise PinCapError("%s line %d has %d fields, expected %d (truncated?)"
                              % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PinCapError("%s line %d is not numeric: %r" % (path, number, line.strip()))
        if not all(math.isfinite(value) for value in values):
            raise PinCapError("%s line %d holds a NaN or infinite value" % (path, number))
        rows.append(values)
    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) <= 0):
        raise PinCapError("%s time axis is not increasing" % path)
    return dict(zip(names, columns))


def column(table, name):
    if name not in table:
        raise PinCapError("result has no vector %s" % name)
    return table[name]


def check_log(folder):
    path = os.path.join(folder, LOG_FILE)
    if not os.path.isfile(path):
        raise PinCapError("missing simulator log %s" % path)
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if ERROR_LINE.match(line):
                raise PinCapError("ngspice error in %s line %d: %s" % (path, number, line.strip()))


def find_edges(time, voltage, vdd):
    """50% crossings of a pin as (time, +1 rising or -1 falling)."""
    if not (abs(voltage[0]) < 0.05 * vdd or abs(voltage[0] - vdd) < 0.05 * vdd):
        raise PinCapError("pin starts at %.3f V, not at a rail" % voltage[0])
    above = voltage > vdd / 2
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (vdd / 2 - voltage[k]) / (voltage[k + 1] - voltage[k])
        edges.append((time[k] + share * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return edges


def delivered_charge(time, current, start, stop):
    """Charge that a source delivers into its pin from start to stop.

    ngspice counts a source's branch current into its positive terminal, so a source
    that pushes charge into the pin carries a negative current."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return -float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def level(table, pin, at, vdd):
    return np.interp(at, table["time"], column(table, "v(%s)" % pin)) > vdd / 2


def measure(table, pins=PINS):
    """Capacitance of every edge of the given pins, each from its own window."""
    time = table["time"]
    supply = column(table, "v(vdd)")
    vdd = float(np.median(supply))
    if vdd < 0.5 or np.ptp(supply) > 1e-3:
        raise PinCapError("supply is not a steady level (%.3f to %.3f V)" % (supply.min(), supply.max()))

    # collect every pin's edges in time order
    for pin in pins:
        column(table, "v(%s)" % pin)
        column(table, "v%s#branch" % pin)
    edges = []
    for pin in pins:
        for at, direction in find_edges(time, column(table, "v(%s)" % pin), vdd):
            edges.append((at, pin, direction))
    if not edges:
        raise PinCapError("no pin switches in the result")
    edges.sort()

    results = []
    for index, (at, pin, direction) in enumerate(edges):
        start = at - LEAD
        stop = edges[index + 1][0] - LEAD if index + 1 < len(edges) else time[-1]
        if start < time[0]:
            raise PinCapError("%s edge at %.3f ns starts before the saved data" % (pin, at * 1e9))
        if stop - start < SHORTEST_WINDOW:
            raise PinCapError("%s edge at %.3f ns is followed by another within %.2f ns"
                              % (pin, at * 1e9, (stop - start) * 1e9))

        # The capacitance is charge over VDD, so the pin must go from one rail to the other.
        voltage = column(table, "v(%s)" % pin)
        before, after = np.interp([start, stop], time, voltage)
        if abs(before - (0 if direction > 0 else vdd)) > 0.02 * vdd or \
                abs(after - (vdd if direction > 0 else 0)) > 0.02 * vdd:
            raise PinCapError("%s edge at %.3f ns goes from %.3f V to %.3f V, not rail to rail"
                              % (pin, at * 1e9, before, after))

        # integrate the edge and its settling, then check the tail
        current = column(table, "v%s#branch" % pin)
        charge = delivered_charge(time, current, start, stop)
        tail = delivered_charge(time, current, stop - TAIL, stop)
        if charge * direction <= 0:
            raise PinCapError("%s %s edge at %.3f ns moved %.3g C the wrong way"
                              % (pin, "rising" if direction > 0 else "falling", at * 1e9, charge))
        if abs(tail) > TAIL_SHARE * abs(charge):
            raise PinCapError("%s edge at %.3f ns has not settled: %.3g C of %.3g C in its last %.1f ns"
                              % (pin, at * 1e9, tail, charge, TAIL * 1e9))

        # The enabled state means EN and WE high, each other than the switching pin.
        others = [name for name in ("en", "we") if name != pin]
        enabled = all(level(table, name, at, vdd) for name in others)
        results.append(Edge(pin, "rise" if direction > 0 else "fall", ENABLED if enabled else IDLE,
                            at, abs(charge) / vdd))
    return results


def pin_table(edges, pins=PINS):
    """One row a pin: the largest capacitance of its edges and each edge kind's own."""
    rows = []
    for pin in pins:
        own = [edge for edge in edges if edge.pin == pin]
        for direction in ("rise", "fall"):
            if not any(edge.direction == direction for edge in own):
                raise PinCapError("pin %s has no %s edge" % (pin, direction))
        if pin == "clk" and {edge.state for edge in own} != {IDLE, ENABLED}:
            raise PinCapError("CLK must switch both idle and with %s" % ENABLED)
        worst = max(own, key=lambda edge: edge.capacitance)
        kinds = {}
        for edge in own:
            key = (edge.direction, edge.state)
            kinds[key] = max(kinds.get(key, 0.0), edge.capacitance)
        rows.append({"pin": pin, "capacitance": worst.capacitance,
                     "edge": "%s (%s)" % (worst.direction, worst.state), "kinds": kinds})
    return rows


def run_condition(folder):
    path = os.path.join(folder, DECK_FILE)
    if not os.path.isfile(path):
        raise PinCapError("missing deck %s" % path)
    with open(path) as handle:
        match = CONDITION_LINE.match(handle.readline().strip())
    if not match:
        raise PinCapError("%s does not begin with the run's condition" % path)
    return match.group(1)


def netlist_source(folder):
    """Which blocks the run took from their layout, as read from the cells that signoff wrote."""
    path = os.path.join(folder, CELLS_FILE)
    if not os.path.isfile(path):
        raise PinCapError("missing cell netlist %s" % path)
    with open(path) as handle:
        extracted = sorted({match.group(1) for match in map(EXTRACTED_LINE.match, handle) if match})
    if not extracted:
        return "schematic"
    return "extracted (%s from layout, the rest schematic with estimated wire loads)" % " and ".join(extracted)


def folder_edges(folder):
    check_log(folder)
    return measure(read_table(os.path.join(folder, RESULT_FILE)))


def write_csv(path, rows, folder):
    kinds = [("rise", IDLE), ("fall", IDLE), ("rise", ENABLED), ("fall", ENABLED)]
    with open(path, "w") as handle:
        handle.write("# Generated by benches/datasheet/pin_cap.py from %s (%s); source: %s\n"
                     % (os.path.relpath(folder), run_condition(folder), netlist_source(folder)))
        handle.write("pin,measured_on,c_in_ff,largest_edge,rise_idle_ff,fall_idle_ff,"
                     "rise_enabled_ff,fall_enabled_ff\n")
        for row in rows:
            cells = ["%.2f" % (row["kinds"][kind] * 1e15) if kind in row["kinds"] else "" for kind in kinds]
            handle.write("%s,%s,%.2f,%s,%s\n" % (
                BUS_OF.get(row["pin"], row["pin"].upper()), row["pin"].upper(),
                row["capacitance"] * 1e15, row["edge"], ",".join(cells)))


def main(argv):
    parser = argparse.ArgumentParser(description="input pin capacitance from a pin_cap run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--csv", help="write the datasheet table here")
    options = parser.parse_args(argv[1:])
    if not options.folder:
        parser.error("no run folder and SIGNOFF_DIR is not set")
    try:
        edges = folder_edges(options.folder)
        rows = pin_table(edges)
        for edge in edges:
            sys.stderr.write("pin_cap: %s %s at %.2f ns, %s: %.2f fF\n"
                             % (edge.pin, edge.direction, edge.time * 1e9, edge.state, edge.capacitance * 1e15))
        for row in rows:
            print("c_%s_ff = %.3f" % (row["pin"], row["capacitance"] * 1e15))
        if options.csv:
            write_csv(options.csv, rows, options.folder)
            sys.stderr.write("pin_cap: wrote %s\n" % options.csv)
    except PinCapError as error:
        sys.stderr.write("pin_cap.py: %s\n" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
