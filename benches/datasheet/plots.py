"""Datasheet plots of the hold and write margins"""

import argparse
import glob
import math
import os
import re
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import margins  # noqa: E402
import pin_cap  # noqa: E402

LIMITS_FILE = os.path.join(ROOT, "signoff", "sram16x16.limits.toml")
RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)(_sample_(?P<sample>\d+))?$")
MARGIN_LINE = re.compile(r"^margin_mv = (\S+)$")

# Figures of about 6 x 4 in at 100 dpi keep each PNG well under 100 kB.
SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    pass


def run_condition(folder):
    """Corner, supply and temperature of a run, from its folder's name."""
    match = RUN_NAME.match(os.path.basename(os.path.normpath(folder)))
    if not match:
        raise PlotError("run folder %s is not named CORNER_temp_T_vdd_V" % folder)
    return "%s %g V %g C" % (match["corner"], float(match["vdd"]), float(match["temp"]))


def netlist_source(folder):
    try:
        return pin_cap.netlist_source(folder)
    except pin_cap.PinCapError as error:
        raise PlotError(str(error))


def snm_squares(x, curve_a, curve_b):
    """Largest square of each lobe as (q, qb, side) of its lower left corner.

    The sides are those of margins.butterfly_lobes; this finds where the squares sit."""
    sides = margins.butterfly_lobes(x, curve_a, curve_b)
    root2 = math.sqrt(2.0)
    u_a, v_a = (x - curve_a) / root2, (x + curve_a) / root2
    u_b, v_b = (curve_b - x) / root2, (curve_b + x) / root2
    order_a = np.argsort(u_a, kind="stable")
    order_b = np.argsort(u_b, kind="stable")
    u = np.linspace(max(u_a.min(), u_b.min()), min(u_a.max(), u_b.max()), 4 * x.size)
    on_a = np.interp(u, u_a[order_a], v_a[order_a])
    on_b = np.interp(u, u_b[order_b], v_b[order_b])
    gap = on_a - on_b

    # Each square's diagonal runs along v from one curve to the other, at the widest point of its lobe.
    squares = []
    for side, k in zip(sides, (np.argmax(gap), np.argmin(gap))):
        if abs(abs(gap[k]) / root2 - side) > 1e-4 * x[-1]:
            raise PlotError("lobe's widest point (%.1f mV) is not the measured side (%.1f mV)"
                            % (1000 * abs(gap[k]) / root2, 1000 * side))
        low = min(on_a[k], on_b[k])
        squares.append(((u[k] + low) / root2, (low - u[k]) / root2, side))
    return squares


def read_butterfly(folder):
    try:
        margins.check_log(folder)
        _, force_q, _, qb = margins.read_columns(os.path.join(folder, margins.HOLD_FILES[0]), 4)
        _, force_qb, _, q = margins.read_columns(os.path.join(folder, margins.HOLD_FILES[1]), 4)
    except margins.MarginError as error:
        raise PlotError(str(error))
    if force_q.size != force_qb.size or not np.allclose(force_q, force_qb, atol=1e-6):
        raise PlotError("the two butterfly sweeps do not share one axis")
    return force_q, qb, q


def read_write_margins(bench_folder, samples):
    """Write margin of each sample, in mV, as its post script printed it."""
    runs = {}
    for folder in glob.glob(os.path.join(bench_folder, "*_sample_*")):
        match = RUN_NAME.match(os.path.basename(folder))
        if not match or not match["sample"]:
            raise PlotError("unexpected run folder %s" % folder)
        runs[int(match["sample"])] = folder
    if sorted(runs) != list(range(1, samples + 1)):
        raise PlotError("%s holds samples %s, expected 1 to %d" % (bench_folder, sorted(runs), samples))

    values = []
    for sample in sorted(runs):
        path = os.path.join(runs[sample], "post.log")
        if not os.path.isfile(path):
            raise PlotError("missing %s" % path)
        with open(path) as handle:
            found = [MARGIN_LINE.match(line.strip()) for line in handle]
        found = [match for match in found if match]
        if len(found) != 1:
            raise PlotError("%s prints margin_mv %d times" % (path, len(found)))
        try:
            value = float(found[0].group(1))
        except ValueError:
            raise PlotError("%s margin_mv is not a number: %r" % (path, found[0].group(1)))
        if not math.isfinite(value):
            raise PlotError("%s margin_mv is %r" % (path, value))
        values.append(value)
    return np.array(values), runs[1]


def statistics(values):
    """Mean, sample sigma and mean less four sigma, as the goals take them."""
    if len(values) < 2:
        raise PlotError("%d samples give no sigma" % len(values))
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 4 * sigma


def write_row(path=LIMITS_FILE):
    """Sample count of the write margin's rows and the goal's limit."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    samples = [row["samples"] for row in limits.get("spec", []) if row.get("name") == "write_margin_mean"]
    goal = [row["min"] for row in limits.get("goal", []) if row.get("figure") == "write_margin_4sigma_mv"]
    if len(samples) != 1 or len(goal) != 1:
        raise PlotError("%s lacks the write_margin_mean row or the write_margin_4sigma_mv goal" % path)
    return samples[0], goal[0]


def plot_butterfly(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    x, qb, q = read_butterfly(folder)
    squares = snm_squares(x, qb, q)
    smaller = min(range(2), key=lambda k: squares[k][2])
    title = "Hold butterfly of bitcell8t, %s, %s" % (run_condition(folder), netlist_source(folder))

    # draw both transfer curves and each lobe's square, the smaller one solid
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(x, qb, color="tab:blue", label="QB with Q forced")
    axes.plot(q, x, color="tab:orange", label="Q with QB forced")
    for k, (corner_q, corner_qb, side) in enumerate(squares):
        label = "SNM %.1f mV" % (1000 * side) if k == smaller else "other lobe %.1f mV" % (1000 * side)
        axes.add_patch(Rectangle((corner_q, corner_qb), side, side, fill=k == smaller, alpha=0.3 if k == smaller else 1,
                                 edgecolor="tab:red", facecolor="tab:red", linestyle="-" if k == smaller else "--",
                                 label=label))
    axes.set_xlim(0, x[-1])
    axes.set_ylim(0, x[-1])
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.02, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return squares[smaller][2]


def plot_write(path, bench_folder, limits_file=LIMITS_FILE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples, limit = write_row(limits_file)
    values, first = read_write_margins(bench_folder, samples)
    mean, sigma, low = statistics(values)
    title = "Write margin, %d samples, %s, %s" % (samples, run_condition(first), netlist_source(first))

    # histogram with the mean, one sigma each side, mean - 4 sigma and the limit
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.hist(values, bins=12, color="tab:blue", alpha=0.7, edgecolor="white", label="%d samples" % samples)
    axes.axvline(mean, color="black", label="mean %.1f mV" % mean)
    axes.axvspan(mean - sigma, mean + sigma, color="gray", alpha=0.2, label="sigma %.1f mV" % sigma)
    axes.axvline(low, color="tab:orange", linestyle="--", label="mean - 4 sigma %.1f mV" % low)
    axes.axvline(limit, color="tab:red", linestyle=":", linewidth=2, label="limit %g mV" % limit)
    axes.set_xlim(min(limit, low) - 40, max(values) + 40)
    axes.set_xlabel("write margin (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return mean, sigma, low, limit


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from the hold and write runs")
    parser.add_argument("--hold", required=True, help="run folder of the nominal hold bench")
    parser.add_argument("--write", required=True, help="bench folder of the write bench's samples")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    options = parser.parse_args(argv[1:])
    try:
        snm = plot_butterfly(os.path.join(options.out, "butterfly.png"), options.hold)
        print("plots: butterfly.png, SNM %.1f mV from %s" % (1000 * snm, options.hold))
        mean, sigma, low, limit = plot_write(os.path.join(options.out, "write_margin.png"), options.write)
        print("plots: write_margin.png, mean %.1f mV, sigma %.1f mV, mean - 4 sigma %.1f mV, limit %g mV, from %s"
              % (mean, sigma, low, limit, options.write))
    except PlotError as error:
        sys.stderr.write("plots.py: %s\n" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
