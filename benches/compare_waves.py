"""Comparison of two runs of one testbench, by the rule for a simulator setting that changes run time.

Two runs are equivalent when they read the same bits, every crossing of Q and SAE through half the supply
happens in both, in the same direction, within 10 ps, and every figure that the testbench's post command
prints differs by at most 1%. largest_difference gives the largest voltage difference of the Q vectors,
printed as a figure of the record only: a 5 ps shift of a 10 V/ns edge is already 50 mV.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import patterns  # noqa: E402
from check_reads import WaveformError, load_waves, read_bits, settings  # noqa: E402

# the read waveforms compared: every Q bit
PREFIX = "v(q"
# the rule's limits
CROSSING_LIMIT = 10e-12
FIGURE_LIMIT = 0.01
# a wave must leave this share of the supply around half of it to count as having crossed
HYSTERESIS = 0.1
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def largest_difference(first, second, prefix=PREFIX):
    """Largest absolute difference of the shared vectors, on the union of both time grids."""
    names = sorted(name for name in first if name.startswith(prefix))
    if not names:
        raise WaveformError(f"no vector starting with {prefix} to compare")
    missing = [name for name in names if name not in second]
    if missing:
        raise WaveformError(f"second run lacks {', '.join(missing)}")
    start = max(first["time"][0], second["time"][0])
    stop = min(first["time"][-1], second["time"][-1])
    if stop <= start:
        raise WaveformError("the runs share no time span")
    grid = np.union1d(first["time"], second["time"])
    grid = grid[(grid >= start) & (grid <= stop)]
    worst = (0.0, names[0], start)
    for name in names:
        difference = np.abs(np.interp(grid, first["time"], first[name]) - np.interp(grid, second["time"], second[name]))
        index = int(np.argmax(difference))
        if difference[index] > worst[0]:
            worst = (float(difference[index]), name, float(grid[index]))
    return worst


def crossings(time, wave, level, band):
    """(time, +1 rising or -1 falling) of each crossing of level, counted once the wave is band past it.

    The time is the last crossing of level, by linear interpolation, before the wave got past the band,
    so that ripple inside the band neither adds a crossing nor moves one.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    state = 0
    found = []
    for index in range(len(wave)):
        value = wave[index]
        new = 1 if value > level + band else -1 if value < level - band else state
        if state and new != state:
            back = index
            while back > 0 and (wave[back - 1] > level) == (new > 0):
                back -= 1
            if back == 0:
                raise WaveformError("a crossing before the first sample")
            t0, t1, v0, v1 = time[back - 1], time[back], wave[back - 1], wave[back]
            found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), new))
        state = new
    return found


def crossing_shift(first, second, names):
    """Largest shift of a crossing between the runs, as (seconds, name, time), and the vectors whose
    crossings differ in number or direction."""
    _, supply = settings(first)
    level, band = supply / 2, HYSTERESIS * supply / 2
    worst = (0.0, None, None)
    differing = []
    for name in names:
        if name not in first or name not in second:
            raise WaveformError(f"{name} is missing from a run")
        one = crossings(first["time"], first[name], level, band)
        two = crossings(second["time"], second[name], level, band)
        if [d for _, d in one] != [d for _, d in two]:
            differing.append(f"{name}: {len(one)} crossings against {len(two)}")
            continue
        for (t1, _), (t2, _) in zip(one, two):
            if abs(t1 - t2) > worst[0]:
                worst = (abs(t1 - t2), name, t1)
    return worst, differing


def read_figures(path):
    """Figures that a post command printed as NAME = VALUE."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no post log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise WaveformError(f"{path}: unreadable figure in {line.strip()!r}") from None
    if not figures:
        raise WaveformError(f"{path}: no figure")
    return figures


def figure_changes(first, second):
    """Relative change of each figure, from the first run's value; a figure in one run only fails."""
    if set(first) != set(second):
        raise WaveformError(f"the runs print different figures: {sorted(set(first) ^ set(second))}")
    changes = {}
    for name, value in first.items():
        other = second[name]
        if value == other:
            changes[name] = 0.0
        elif value == 0:
            changes[name] = math.inf
        else:
            changes[name] = abs(other - value) / abs(value)
    return changes


def compare(first_dir, second_dir, ops):
    """The rule's three parts for two run folders of one bench (waves.txt and post.log in each), whose
    stimulus is the list of operations ops."""
    first = load_waves(Path(first_dir) / "waves.txt")
    second = load_waves(Path(second_dir) / "waves.txt")
    names = sorted(name for name in first if name.startswith(PREFIX)) + ["v(xsram.sae)"]
    bits_one, bits_two = read_bits(first, ops), read_bits(second, ops)
    bit_changes = sum(a != b for a, b in zip(bits_one, bits_two)) + abs(len(bits_one) - len(bits_two))
    (shift, name, when), differing = crossing_shift(first, second, names)
    changes = figure_changes(read_figures(Path(first_dir) / "post.log"), read_figures(Path(second_dir) / "post.log"))
    volts = largest_difference(first, second)[0]
    equivalent = (bit_changes == 0 and not differing and shift <= CROSSING_LIMIT
                  and all(change <= FIGURE_LIMIT for change in changes.values()))
    return {"bit_changes": bit_changes, "shift": shift, "shift_name": name, "shift_at": when,
            "differing": differing, "figures": changes, "largest_mv": volts * 1e3, "equivalent": equivalent}


def report(result):
    lines = [f"bits_changed = {result['bit_changes']}"]
    where = f" ({result['shift_name']} at {result['shift_at'] * 1e9:.3f} ns)" if result["shift_name"] else ""
    lines.append(f"largest_crossing_shift_ps = {result['shift'] * 1e12:.2f}{where}")
    for text in result["differing"]:
        lines.append(f"crossings differ: {text}")
    for name, change in sorted(result["figures"].items()):
        lines.append(f"figure {name} changed by {change * 100:.3f}%")
    lines.append(f"largest_q_difference_mv = {result['largest_mv']:.1f} (not part of the rule)")
    lines.append("equivalent" if result["equivalent"] else "not equivalent")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pattern", choices=sorted(patterns.PATTERNS))
    parser.add_argument("first", help="run folder of the default run")
    parser.add_argument("second", help="run folder of the other run")
    args = parser.parse_args(argv)
    try:
        result = compare(args.first, args.second, patterns.PATTERNS[args.pattern]())
    except WaveformError as error:
        print(f"compare_waves: {error}", file=sys.stderr)
        return 2
    print(f"compare_waves: {args.pattern}, {args.first} against {args.second}")
    print("\n".join(report(result)))
    return 0 if result["equivalent"] else 1


if __name__ == "__main__":
    sys.exit(main())
