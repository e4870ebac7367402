"""Waveform comparison of two runs of one testbench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from check_reads import WaveformError, load_waves  # noqa: E402

# the read waveforms compared: every Q bit
PREFIX = "v(q"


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args()
    print(f"compare_waves: {args.first} against {args.second}")
    volts, name, time = largest_difference(load_waves(args.first), load_waves(args.second))
    print(f"largest_difference_mv = {volts * 1e3:.2f} ({name} at {time * 1e9:.3f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
