"""Pick of the bitcell from the front"""

import argparse
import os
import re
import sys


from sizing import evaluate, search

ROOT = evaluate.ROOT
CELL_FILE = os.path.join(ROOT, "cells", "bitcell8t.spice")
LEAK_BUDGET_NA = 2.0 / 1.2
HOLD_GOAL_MV = 120.0
WRITE_GOAL_MV = 140.0
ENERGY_TIE = 0.02

REASONS = {
    "pd": "pull-down",
    "pu": "pull-up",
    "ax": "write access",
    "ra": "read access",
    "rpd": "read pull-down",
}


class FrontError(Exception):
    pass


def read_front(path=search.FRONT_CSV):
    """Rows of the recorded front as dicts of floats, with the point number as int."""
    if not os.path.isfile(path):
        raise FrontError("no front at %s" % path)
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise FrontError("%s holds no points" % path)
    names = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(names):
            raise FrontError("%s: row %r has %d fields, expected %d" % (path, line, len(fields), len(names)))
        row = {name: float(value) for name, value in zip(names, fields)}
        row["point"] = int(row["point"])
        rows.append(row)
    return rows


def sizes_of(row):
    return {pair: (row["%s_w_um" % pair], row["%s_l_um" % pair]) for pair in search.PAIRS}


def candidates(rows):
    """Points in the order they are tried: by read-bitline energy, lowest first.

    Points within ENERGY_TIE of each other's energy are taken in the order of their read current, highest
    first. Only points within the leakage budget (2 nA per bit less 20%) take part; if none is, the
    lowest-leakage point comes first and the rest follow by leakage."""
    eligible = [r for r in rows if r["leak_na"] <= LEAK_BUDGET_NA]
    if not eligible:
        return sorted(rows, key=lambda r: r["leak_na"])
    if any("bitline_pj" not in r for r in eligible):
        raise FrontError("the front gives no read-bitline energy")
    order = []
    remaining = sorted(eligible, key=lambda r: r["bitline_pj"])
    while remaining:
        floor = remaining[0]["bitline_pj"]
        tied = [r for r in remaining if r["bitline_pj"] <= floor * (1 + ENERGY_TIE)]
        tied.sort(key=lambda r: -r["read_ua"])
        order += tied
        remaining = [r for r in remaining if all(r is not other for other in tied)]
    return order


def goals(figures):
    """Hold: lowest mean less four times the highest sigma; write: mean less four sigma."""
    means = [v for (row, _, _), v in figures.items() if row == "hold_snm_mean"]
    sigmas = [v for (row, _, _), v in figures.items() if row == "hold_snm_sigma"]
    if len(means) != 10 or len(sigmas) != 10:
        raise FrontError("hold run holds %d means and %d sigmas, expected 10 each" % (len(means), len(sigmas)))
    hold = min(means) - 4 * max(sigmas)
    write = figures[("write_margin_mean", "snfp", 0.0)] - 4 * figures[("write_margin_sigma", "snfp", 0.0)]
    return hold, write, min(means), max(sigmas)


def cell_text(row, rejected, run_folder, hold, write):
    sizes = sizes_of(row)
    lines = ["* 8T bitcell", "* Sizes from the front in doc/front.csv, point %d (picked by sizing/pick.py)." % row["point"]]
    if rejected:
        lines.append("* Points %s failed the 40-sample hold or write check and were passed over."
                     % ", ".join(str(p) for p in rejected))
    lines.append("* 40-sample check, schematic: hold %.1f mV, write %.1f mV (mean - 4 sigma)." % (hold, write))
    lines += ["", ".subckt bitcell8t WWL RWL WBL WBLB RBL VDD VSS"]
    groups = (("storage pair", ("PD0", "PU0", "PD1", "PU1")), ("write access", ("AX0", "AX1")), ("read stack", ("RA", "RPD")))
    by_name = {entry[0]: entry for entry in evaluate.INSTANCES}
    for label, names in groups:
        lines.append("* %s" % label)
        for name in names:
            _, pair, kind, drain, gate, source = by_name[name]
            width, length = sizes[pair]
            reason = "%s, from the front, point %d" % (REASONS[pair], row["point"])
            drawn = evaluate.drawn_junctions(sizes, name, drain, source)
            lines.append("%s $ %s" % (evaluate.device_line(name, kind, drain, gate, source, width, length, drawn), reason))
        lines.append("")
    lines[-1] = ".ends"
    return "\n".join(lines) + "\n"


def cell_sizes(text, path=CELL_FILE):
    """Width and length of each device pair in the text of a bitcell netlist."""
    sizes = {}
    for name, pair in (("PD0", "pd"), ("PU0", "pu"), ("AX0", "ax"), ("RA", "ra"), ("RPD", "rpd")):
        device = re.search(r"^X%s .* w=([\d.]+) l=([\d.]+)" % name, text, re.MULTILINE)
        if not device:
            raise FrontError("%s has no device %s" % (path, name))
        sizes[pair] = (float(device.group(1)), float(device.group(2)))
    return sizes


def committed_point(path=CELL_FILE):
    """Point number and sizes written in the committed cell, and the points passed over."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"point (\d+) \(picked", text)
    if not match:
        raise FrontError("%s names no point of the front" % path)
    rejected = re.search(r"Points ([\d, ]+) failed", text)
    sizes = cell_sizes(text, path)
    passed_over = [int(p) for p in rejected.group(1).split(",")] if rejected else []
    return int(match.group(1)), sizes, passed_over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.pick")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    rows = read_front()
    rejected = []
    for row in candidates(rows):
        folder = os.path.join(search.BUILD, "pick", "point%d" % row["point"])
        print("checking point %d: %s" % (row["point"], sizes_of(row)), flush=True)
        figures = search.mismatch_run(folder, sizes_of(row), jobs=args.jobs)
        hold, write, lowest_mean, highest_sigma = goals(figures)
        print("point %d: hold %.1f mV (lowest mean %.1f, highest sigma %.1f), write %.1f mV"
              % (row["point"], hold, lowest_mean, highest_sigma, write), flush=True)
        if hold >= HOLD_GOAL_MV and write >= WRITE_GOAL_MV:
            with open(CELL_FILE, "w") as handle:
                handle.write(cell_text(row, rejected, folder, hold, write))
            print("wrote %s from point %d" % (os.path.relpath(CELL_FILE, ROOT), row["point"]))
            return 0
        rejected.append(row["point"])
    print("no point of the front passed the 40-sample check", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
