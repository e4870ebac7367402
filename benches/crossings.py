#!/usr/bin/env python3
"""Crossings table"""

import argparse
import os
import re
import sys

CORNERS = ["snfp", "fnsp", "ss_cold_fast", "ss_cold_low", "snfp_cold_low", "ff_hot_low", "fnsp_hot_low",
           "ss_wire_low", "ff_wire_high"]

# cases run with MODE = 0, at the low mode's supply
LOW_MODE = {"ss_cold_low", "snfp_cold_low", "ff_hot_low", "fnsp_hot_low"}

# figure, lower bound, upper bound (None: printed only), and the mode that the bound holds in (None: both).
# The fast tap below 1.62 V is outside the specification, so its figures are only printed there.
CHECKS = {
    "read_sense": [("fire_margin_mv", 150, None), ("long_hold_margin_mv", 150, None),
                   ("rwl_to_trip_ps", None, None), ("sae_to_q0_ps", None, None), ("latch_setup_ps", None, None)],
    "replica": [("fast_spare_pct", 15, None, "fast"), ("low_spare_pct", 15, None),
                ("fast_lead_ps", 0, None, "fast"), ("low_lead_ps", 0, None)],
    "write_driver": [("write0_ps", 0, None), ("write1_ps", 0, None),
                     ("wbl_low_mv", None, 100), ("wblb_low_mv", None, 100)],
    "decoder": [("decode_errors", None, 0), ("unselected_wl_max_v", None, 0.1), ("t_rd_rwl_ns", None, None)],
    "ctrl": [("clkd_margin_ns", 0, None), ("rd_setup_ns", 0, None), ("unselected_wl_max_v", None, 0.1),
             ("sae_width_ns", None, None)],
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path):
    """The last value printed under each name in one ngspice log."""
    if not os.path.isfile(path):
        raise FileNotFoundError("no log at %s" % path)
    figures = {}
    with open(path) as log:
        for line in log:
            if re.search(r"\berror\b", line, re.IGNORECASE) and "=" not in line:
                raise ValueError("%s: %s" % (path, line.strip()))
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def judge(bench, figures, mode="fast"):
    """Rows of (figure, value, bound text, status) for one bench at one corner."""
    rows = []
    for name, low, high, *only in CHECKS[bench]:
        if name not in figures:
            raise KeyError("%s printed no %s" % (bench, name))
        value = figures[name]
        if only and only[0] != mode:
            rows.append((name, value, "%s mode only" % only[0], ""))
            continue
        bound = []
        ok = True
        if low is not None:
            bound.append(">= %g" % low)
            ok = ok and value >= low
        if high is not None:
            bound.append("<= %g" % high)
            ok = ok and value <= high
        status = ("met" if ok else "MISSED") if bound else ""
        rows.append((name, value, " and ".join(bound), status))
    return rows


def table(folder, corners=CORNERS):
    lines = []
    misses = 0
    for corner in corners:
        for bench in CHECKS:
            figures = read_figures(os.path.join(folder, "spec", bench, corner, "run.log"))
            mode = "low" if corner in LOW_MODE else "fast"
            for name, value, bound, status in judge(bench, figures, mode):
                misses += status == "MISSED"
                lines.append((corner, bench, name, "%.4g" % value, bound, status))
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim")
    args = parser.parse_args()
    print("crossings: reading %s" % args.folder)
    lines, misses = table(args.folder)
    widths = [max(len(str(line[i])) for line in lines + [("Case", "Block", "Figure", "Value", "Bound", "Status")])
              for i in range(6)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in
                    zip(("Case", "Block", "Figure", "Value", "Bound", "Status"), widths)))
    print(rule)
    for line in lines:
        print("  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip())
    print(rule)
    print("crossings: %d figures, %d missed" % (len(lines), misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
