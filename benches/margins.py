"""Hold and write margins of the bitcell"""

import math
import os
import re
import sys

import numpy as np

HOLD_FILES = ("hold_qb_vs_q.txt", "hold_q_vs_qb.txt")
WRITE_FILE = "write_ramp.txt"
WRITE_COLUMNS = 4
LOG_FILE = "run.log"
ERROR_LINE = re.compile(
    r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)",
    re.IGNORECASE)


class MarginError(Exception):
    pass


def butterfly_snm(x, curve_a, curve_b):
    """Side of the largest square in the smaller lobe of a butterfly.

    curve_a is qb read while q is forced to x; curve_b is q read while qb
    is forced to x. A cell with one lobe or none gets 0 or less."""
    return min(butterfly_lobes(x, curve_a, curve_b))


def butterfly_lobes(x, curve_a, curve_b):
    """Largest square of the lobe holding q low, then of the lobe holding q high."""
    x = np.asarray(x, dtype=float)
    a = np.asarray(curve_a, dtype=float)
    b = np.asarray(curve_b, dtype=float)
    if x.ndim != 1 or x.shape != a.shape or x.shape != b.shape:
        raise MarginError("butterfly curves differ in length: %d, %d, %d" % (x.size, a.size, b.size))
    if x.size < 20:
        raise MarginError("butterfly sweep has only %d points" % x.size)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MarginError("butterfly curves hold a NaN or infinite value")
    if np.any(np.diff(x) <= 0):
        raise MarginError("butterfly sweep is not increasing")

    # rotate both curves by 45 degrees: u across the lobes, v along the diagonal
    root2 = math.sqrt(2.0)
    u_a, v_a = (x - a) / root2, (x + a) / root2
    u_b, v_b = (b - x) / root2, (b + x) / root2

    # sort by u, then compare both on a common grid
    order_a = np.argsort(u_a, kind="stable")
    order_b = np.argsort(u_b, kind="stable")
    low = max(u_a.min(), u_b.min())
    high = min(u_a.max(), u_b.max())
    if not high > low:
        raise MarginError("butterfly curves do not overlap")
    u = np.linspace(low, high, 4 * x.size)
    gap = np.interp(u, u_a[order_a], v_a[order_a]) - np.interp(u, u_b[order_b], v_b[order_b])

    # keep what lies between the outer points where the curves meet
    # The stable points of a real cell sit within a grid step of the sweep ends, so an end where
    # the curves are within 1% of the supply of each other counts as a meeting point.
    closing = list(np.nonzero(gap[:-1] * gap[1:] <= 0)[0])
    tolerance = 0.01 * x[-1]
    if abs(gap[0]) < tolerance:
        closing.insert(0, 0)
    if abs(gap[-1]) < tolerance:
        closing.append(gap.size - 2)
    if not closing or closing[-1] - closing[0] < 2:
        return 0.0, 0.0
    gap = gap[closing[0]:closing[-1] + 2]

    # the diagonal of a square is its side times sqrt(2)
    return gap.max() / root2, -gap.min() / root2


def write_trip(sweep, falling, rising):
    """Bitline voltage at which the cell flips while the bitline is swept down.

    falling is the storage node on the swept side (high at the start);
    rising is the other one. A cell that never flips has a margin of 0."""
    sweep = np.asarray(sweep, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = np.asarray(rising, dtype=float)
    if sweep.ndim != 1 or sweep.shape != falling.shape or sweep.shape != rising.shape:
        raise MarginError("write ramp columns differ in length")
    if sweep.size < 20:
        raise MarginError("write ramp has only %d points" % sweep.size)
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(falling)) and np.all(np.isfinite(rising))):
        raise MarginError("write ramp holds a NaN or infinite value")
    difference = falling - rising
    if difference[0] <= 0:
        raise MarginError("cell does not hold the starting state before the write (%.3f V)" % difference[0])
    crossed = np.nonzero(difference <= 0)[0]
    if crossed.size == 0:
        return 0.0
    k = crossed[0]
    share = difference[k - 1] / (difference[k - 1] - difference[k])
    return float(sweep[k - 1] + share * (sweep[k] - sweep[k - 1]))


def read_columns(path, columns):
    """Read a wrdata file as float columns, failing on anything odd."""
    if not os.path.isfile(path):
        raise MarginError("missing result file %s" % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise MarginError("%s line %d has %d fields, expected %d (truncated?)"
                                  % (path, number, len(fields), columns))
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MarginError("%s line %d is not numeric: %r" % (path, number, line.strip()))
            if not all(math.isfinite(value) for value in values):
                raise MarginError("%s line %d holds a NaN or infinite value" % (path, number))
            rows.append(values)
    if not rows:
        raise MarginError("result file %s is empty" % path)
    return np.array(rows).T


def check_log(folder):
    """Fail on any ngspice error line in the run's log."""
    path = os.path.join(folder, LOG_FILE)
    if not os.path.isfile(path):
        raise MarginError("missing simulator log %s" % path)
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if ERROR_LINE.match(line):
                raise MarginError("ngspice error in %s line %d: %s" % (path, number, line.strip()))


def hold_margin(folder):
    check_log(folder)
    sweep_q, force_q, _, qb = read_columns(os.path.join(folder, HOLD_FILES[0]), 4)
    sweep_qb, force_qb, _, q = read_columns(os.path.join(folder, HOLD_FILES[1]), 4)
    if force_q.size != force_qb.size or not np.allclose(force_q, force_qb, atol=1e-6):
        raise MarginError("the two butterfly sweeps do not share one axis (truncated file?)")
    vdd = force_q[-1]
    if vdd < 0.5:
        raise MarginError("butterfly sweep ends at %.3f V, not at the supply" % vdd)
    return butterfly_snm(force_q, qb, q)


def write_margin(folder):
    """Worse of writing 0 (WBL ramp) and writing 1 (WBLB ramp)."""
    check_log(folder)
    time, wbl, wblb, q, qb = read_wrdata(os.path.join(folder, WRITE_FILE))
    ramp_zero = np.nonzero(time <= time[-1] / 2)[0]
    ramp_one = np.nonzero(time > time[-1] / 2)[0]
    if ramp_zero.size < 20 or ramp_one.size < 20:
        raise MarginError("write ramp file is too short (%d rows)" % time.size)
    margin_zero = write_trip(wbl[ramp_zero], q[ramp_zero], qb[ramp_zero])

    # A cell that could not be written to 0 does not start the second ramp holding 0.
    if margin_zero <= 0:
        return 0.0, margin_zero, float("nan")
    margin_one = write_trip(wblb[ramp_one], qb[ramp_one], q[ramp_one])
    return min(margin_zero, margin_one), margin_zero, margin_one


def read_wrdata(path):
    """Columns of a wrdata file of WRITE_COLUMNS vectors against time."""
    table = read_columns(path, 2 * WRITE_COLUMNS)
    time = table[0]
    for k in range(1, WRITE_COLUMNS):
        if not np.array_equal(table[2 * k], time):
            raise MarginError("%s column %d is not the time axis" % (path, 2 * k + 1))
    if np.any(np.diff(time) <= 0):
        raise MarginError("%s time axis is not increasing" % path)
    return (time,) + tuple(table[2 * k + 1] for k in range(WRITE_COLUMNS))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("hold", "write"):
        sys.stderr.write("usage: margins.py hold|write (reads $SIGNOFF_DIR)\n")
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("margins.py: SIGNOFF_DIR is not set\n")
        return 2
    try:
        if argv[1] == "hold":
            print("snm_mv = %.2f" % (1000.0 * hold_margin(folder)))
        else:
            worse, zero, one = write_margin(folder)
            sys.stderr.write("write 0 trip %.1f mV, write 1 trip %.1f mV\n" % (1000 * zero, 1000 * one))
            print("margin_mv = %.2f" % (1000.0 * worse))
    except MarginError as error:
        sys.stderr.write("margins.py %s: %s\n" % (argv[1], error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
