#!/usr/bin/env python3
"""Bits written wrong with D held for its documented hold"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import input_timing  # noqa: E402
import input_timing_decks as decks  # noqa: E402

MODES = {1: "fast", 0: "low"}
# the run must hold D no longer than the table gives, so that a pass stands for the documented figure
SLACK_NS = 0.001


def wrong_bits(figures, steps):
    """Bits of the testbench's reads that are wrong or between the rails at the end of their cycle."""
    supply = figures["supply_v"]
    count = 0
    for index, expect, _ in decks.checks(steps):
        for bit in range(decks.patterns.BITS):
            level = figures["q_s%d_%d" % (index, bit)]
            value = 1 if level > input_timing.HIGH_FRACTION * supply else 0 if level < input_timing.LOW_FRACTION * supply else None
            count += value != (expect >> bit) & 1
    return count


def report(figures, mode, table_text):
    documented, _ = decks.documented_hold(table_text, MODES[mode])
    held = max(margin for _, margin in input_timing.judge("d_hold", figures).values())
    if held > documented + SLACK_NS:
        raise input_timing.RunError("D was held %.3f ns, longer than the documented %.3f ns" % (held, documented))
    return wrong_bits(figures, decks.STEPS["d_hold"]()), held, documented


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        mode = int(round(float(os.environ["SIGNOFF_MODE"])))
        figures = input_timing.read_figures(str(folder / "run.log"))
        errors, held, documented = report(figures, mode, decks.TABLE.read_text())
    except (KeyError, ValueError, OSError, input_timing.RunError) as error:
        print(f"d_hold: {error}", file=sys.stderr)
        return 1
    print(f"d_hold: D held {held:.3f} ns after CLK, documented {documented:.3f} ns")
    print(f"hold_ns = {held:.4f}")
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
