"""NSGA-II search of the bitcell sizes"""

import argparse
import csv
import os
import subprocess
import sys
import time

import numpy as np

from sizing import evaluate, metrics, nsga2

ROOT = evaluate.ROOT
BUILD = os.path.join(ROOT, "build", "sizing")
FRONT_CSV = os.path.join(ROOT, "doc", "front.csv")
FRONT_PNG = os.path.join(ROOT, "doc", "front.png")

# variables on a 0.01 um grid: W 0.42 to 1.50 um, L 0.15 to 0.30 um for each pair
PAIRS = ("pd", "pu", "ax", "ra", "rpd")
LOW = np.array([42, 15] * len(PAIRS))
HIGH = np.array([150, 30] * len(PAIRS))
START = {"pd": (0.60, 0.15), "pu": (0.42, 0.15), "ax": (0.60, 0.15), "ra": (0.84, 0.15), "rpd": (0.84, 0.15)}

POPULATION = 32
GENERATIONS = 40
SEED = 20240611
HOLD_LIMIT = 0.120 + 0.020
WRITE_LIMIT = 0.140 + 0.020
SIGMAS = 5.0

# read bitlines of a word: 16 columns of 16 cells, the sense stage and the met3 track, full swing at tt 1.8 V
# The track's capacitance per um of column is the extracted array's (met3 over 16 cells with their 8 RBL contacts),
# and its run below the array to the sense stage is the extracted column's remainder.
ROWS = COLUMNS = 16
TRACK_FF_PER_UM = 0.146
SENSE_TRACK_FF = 1.78
# The cells and the sense stage may load a bitline with 9.5 fF, the read-energy budget's 14.5 fF less its 5 fF of
# wire. The wire is the layout's, so it enters the recorded energy but not the bound.
CELLS_AND_SENSE_BUDGET_FF = 9.5
STEP = 0.010
STORAGE_DEVICES = ("PD0", "PD1", "PU0", "PU1", "AX0", "AX1")


def sizes_of(genes):
    genes = np.asarray(genes)
    return {pair: (genes[2 * k] / 100.0, genes[2 * k + 1] / 100.0) for k, pair in enumerate(PAIRS)}


def genes_of(sizes):
    return np.array([int(round(100 * value)) for pair in PAIRS for value in sizes[pair]])


def signoff_config(folder, schematic):
    path = os.path.join(folder, "start.toml")
    with open(path, "w") as handle:
        handle.write('include = "signoff/sram16x16.limits.toml"\n')
        handle.write('name = "sizing-%s"\n' % os.path.basename(folder))
        handle.write('[library]\ncells = ["bitcell8t"]\nschematic = "%s"\n' % os.path.relpath(schematic, ROOT))
        for bench in ("hold", "write"):
            handle.write('[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\npost = "python3 benches/margins.py %s"\n'
                         % (bench, bench, bench))
    return path


def write_cell_file(path, sizes, title="8T bitcell"):
    with open(path, "w") as handle:
        handle.write("* %s\n\n" % title)
        handle.write(evaluate.cell_subckt("bitcell8t", sizes) + "\n")


def mismatch_run(folder, sizes, samples=40, jobs=2, reuse=False):
    """40-sample hold and write rows of one cell through signoff sim; mean and sigma per condition."""
    if reuse:
        print("reusing the 40-sample runs in", os.path.relpath(folder, ROOT), flush=True)
        figures = {}
        for bench in ("hold", "write"):
            figures.update(read_values(os.path.join(folder, bench, "spec", "values.csv"), samples))
        return figures
    os.makedirs(folder, exist_ok=True)
    schematic = os.path.join(folder, "bitcell8t.spice")
    write_cell_file(schematic, sizes)
    config = signoff_config(folder, schematic)
    figures = {}
    for bench in ("hold", "write"):
        out = os.path.join(folder, bench)
        command = ["signoff", "sim", os.path.relpath(config, ROOT), bench, "--samples", str(samples),
                   "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
        print("running", " ".join(command), flush=True)
        with open(os.path.join(folder, bench + ".log"), "w") as log:
            code = subprocess.call(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        if code != 0:
            raise evaluate.EvaluationError("signoff sim %s failed (exit %d), see %s.log" % (bench, code, bench))
        figures.update(read_values(os.path.join(out, "spec", "values.csv"), samples))
    return figures


def read_values(path, samples):
    """(row, corner, temp) -> value in mV from signoff's values.csv."""
    if not os.path.isfile(path):
        raise evaluate.EvaluationError("signoff left no %s" % path)
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            where = row["where"]
            if "of %d samples" % samples not in where:
                raise evaluate.EvaluationError("%s: unexpected sample count in %r" % (path, where))
            fields = where.split(",")[0].split()
            corner = fields[0]
            temp = float(fields[1].split("=")[1])
            values[(row["row"], corner, temp)] = float(row["value"])
    if not values:
        raise evaluate.EvaluationError("%s holds no rows" % path)
    return values


def sensitivities(folder, jobs):
    """Margin change per volt of threshold shift of each storage device, at every condition."""
    cells = [(START, {})] + [(START, {device: STEP}) for device in STORAGE_DEVICES]
    figures = evaluate.evaluate_cells(cells, folder, jobs=jobs, title="start point sensitivities")
    hold = {}
    for condition, lobes in figures["lobes"].items():
        hold[condition] = {device: (lobes[1 + k, 0] - lobes[0, 0]) / STEP for k, device in enumerate(STORAGE_DEVICES)}
    write = {device: (figures["write"][1 + k] - figures["write"][0]) / STEP for k, device in enumerate(STORAGE_DEVICES)}
    return hold, write


def constraint_margins(sizes, figures, k, model):
    """Nominal less five scaled sigma, less the limit, for every hold condition and for write."""
    margins_out = {}
    for condition, lobes in figures["lobes"].items():
        nominal = min(lobes[k])
        ratio = evaluate.pelgrom_weight(sizes, model["hold_sens"][condition]) / model["hold_weight"][condition]
        sigma = model["hold_sigma"][condition] * ratio
        margins_out[condition] = nominal - SIGMAS * sigma - HOLD_LIMIT
    ratio = evaluate.pelgrom_weight(sizes, model["write_sens"]) / model["write_weight"]
    sigma = model["write_sigma"] * ratio
    margins_out["write"] = figures["write"][k] - SIGMAS * sigma - WRITE_LIMIT
    return margins_out


def load_energy_pj(cell_charge_fc, sense_charge_fc):
    """Energy of recharging the cells and sense stages on every read bitline of a word, without the wire."""
    return COLUMNS * evaluate.ENERGY_SUPPLY * (ROWS * cell_charge_fc + sense_charge_fc) / 1000


def load_budget_pj():
    return COLUMNS * evaluate.ENERGY_SUPPLY ** 2 * CELLS_AND_SENSE_BUDGET_FF / 1000


def bitline_energy_pj(sizes, cell_charge_fc, sense_charge_fc):
    """Energy of recharging every read bitline of a word from 0 V, from the measured charges."""
    height = evaluate.cell_template.frame(sizes)[1]
    wire_fc = (ROWS * height * TRACK_FF_PER_UM + SENSE_TRACK_FF) * evaluate.ENERGY_SUPPLY
    return load_energy_pj(cell_charge_fc, sense_charge_fc) + COLUMNS * evaluate.ENERGY_SUPPLY * wire_fc / 1000


def objective_scale(objectives):
    """Span and low end of each objective over a front, or None while any objective has no span yet.

    The stop rule's metrics are taken in these units for the whole search, so a front of one point, or one
    whose points share a value, must not set them."""
    objectives = np.asarray(objectives, dtype=float)
    span = objectives.max(axis=0) - objectives.min(axis=0)
    if len(objectives) < 2 or np.any(span <= 1e-9 * np.maximum(np.abs(objectives).max(axis=0), 1e-12)):
        return None, None
    return span, objectives.min(axis=0)


def evaluate_population(genes, folder, model, jobs):
    sizes = [sizes_of(g) for g in genes]
    figures = evaluate.evaluate_cells([(s, {}) for s in sizes], folder, jobs=jobs)
    records = []
    for k, s in enumerate(sizes):
        slack = constraint_margins(s, figures, k, model)
        energy = bitline_energy_pj(s, figures["bitline_charge_fc"][k], figures["sense_charge_fc"])
        slack["energy"] = load_budget_pj() - load_energy_pj(figures["bitline_charge_fc"][k], figures["sense_charge_fc"])
        hold_slack = min(value for key, value in slack.items() if key not in ("write", "energy"))
        violation = sum(max(0.0, -value) for value in slack.values())
        records.append({
            "genes": genes[k], "read_ua": figures["read_ua"][k], "leak_na": figures["leak_na"][k],
            "area_um2": evaluate.cell_template.area_um2(s), "hold_slack_mv": 1000 * hold_slack,
            "write_slack_mv": 1000 * slack["write"], "violation": violation,
            "hold_nominal_mv": 1000 * min(min(lobes[k]) for lobes in figures["lobes"].values()),
            "write_nominal_mv": 1000 * figures["write"][k], "bitline_pj": energy,
        })
    return records


def objectives_of(records):
    return np.array([[-r["read_ua"], r["leak_na"], r["area_um2"]] for r in records])


def feasible_front(records):
    feasible = [r for r in records if r["violation"] <= 0]
    if not feasible:
        return []
    objectives = objectives_of(feasible)
    first = nsga2.nondominated_sort(objectives)[0]
    unique = {}
    for k in first:
        unique.setdefault(tuple(feasible[k]["genes"]), feasible[k])
    return list(unique.values())


def write_front(front, command, generations, reason, start_folder):
    os.makedirs(os.path.dirname(FRONT_CSV), exist_ok=True)
    front = sorted(front, key=lambda r: r["area_um2"])
    with open(FRONT_CSV, "w") as handle:
        handle.write("# Generated by sizing/search.py; do not edit.\n")
        handle.write("# command: %s\n" % command)
        handle.write("# seed: %d, population: %d, generations run: %d of at most %d\n"
                     % (SEED, POPULATION, generations, GENERATIONS))
        handle.write("# stop: %s\n" % reason)
        handle.write("# cells simulated: %d\n" % (POPULATION * generations))
        handle.write("# start point sigma: 40-sample signoff sim runs in %s\n" % os.path.relpath(start_folder, ROOT))
        handle.write("# objectives: read_ua at ss 1.35 V 0 C (max), leak_na per bit at ff 1.45 V 70 C (min), "
                     "area_um2 from layout/cell_template.py (min); nominal schematic figures\n")
        handle.write("# constraints: hold and write nominal - 5 scaled sigma above their limits plus 20 mV, "
                     "the cells and sense stages on a word's read bitlines at most %.3f pJ at tt 1.8 V (%.1f fF a bitline); "
                     "bitline_pj adds the extracted track\n" % (load_budget_pj(), CELLS_AND_SENSE_BUDGET_FF))
        names = ["point"] + ["%s_%s_um" % (pair, part) for pair in PAIRS for part in ("w", "l")]
        names += ["read_ua", "leak_na", "area_um2", "hold_nominal_mv", "hold_slack_mv", "write_nominal_mv", "write_slack_mv",
                  "bitline_pj"]
        handle.write(",".join(names) + "\n")
        for point, r in enumerate(front):
            values = ["%d" % point] + ["%.2f" % (g / 100.0) for g in r["genes"]]
            values += ["%.3f" % r["read_ua"], "%.4f" % r["leak_na"], "%.4f" % r["area_um2"],
                       "%.1f" % r["hold_nominal_mv"], "%.1f" % r["hold_slack_mv"],
                       "%.1f" % r["write_nominal_mv"], "%.1f" % r["write_slack_mv"], "%.3f" % r["bitline_pj"]]
            handle.write(",".join(values) + "\n")


def recorded_cells(path=FRONT_CSV):
    """Number of cells that the recorded search simulated, from its header."""
    if not os.path.isfile(path):
        raise evaluate.EvaluationError("no front at %s" % path)
    with open(path) as handle:
        for line in handle:
            if line.startswith("# cells simulated:"):
                return int(line.split(":")[1])
    raise evaluate.EvaluationError("%s does not say how many cells the search simulated" % path)


def plot_front(front, generations):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    points = axes.scatter([r["area_um2"] for r in front], [r["read_ua"] for r in front],
                          c=[r["leak_na"] for r in front], cmap="viridis", s=22)
    figure.colorbar(points, label="leakage per bit, ff 1.45 V 70 C (nA)")
    axes.set_xlabel("cell area from the template (um$^2$)")
    axes.set_ylabel("read current, ss 1.35 V 0 C (uA)")
    axes.set_title("bitcell front, schematic, %d generations" % generations, fontsize=9)
    figure.tight_layout()
    figure.savefig(FRONT_PNG)
    plt.close(figure)


def constraint_model(jobs, reuse_start=False):
    """Start point's sigma and threshold sensitivities, which scale every candidate's sigma."""

    # measure the start point: 40 mismatch samples, then threshold sensitivities
    start = mismatch_run(os.path.join(BUILD, "start"), START, jobs=jobs, reuse=reuse_start)
    hold_sens, write_sens = sensitivities(os.path.join(BUILD, "sensitivity"), jobs)
    model = {"hold_sens": hold_sens, "write_sens": write_sens,
             "hold_sigma": {c: start[("hold_snm_sigma", c[0], c[1])] / 1000 for c in hold_sens},
             "write_sigma": start[("write_margin_sigma", "snfp", 0.0)] / 1000,
             "hold_weight": {c: evaluate.pelgrom_weight(START, hold_sens[c]) for c in hold_sens},
             "write_weight": evaluate.pelgrom_weight(START, write_sens)}
    print("start sigma: hold %s mV, write %.1f mV" % (
        ", ".join("%.1f" % (1000 * v) for v in model["hold_sigma"].values()), 1000 * model["write_sigma"]), flush=True)
    print("write sensitivities: %s" % ", ".join("%s %.3f" % item for item in write_sens.items()), flush=True)
    return model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.search")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--kit", default=None)
    parser.add_argument("--reuse-start", action="store_true",
                        help="read the start point's 40-sample runs from build/sizing/start instead of running them")
    args = parser.parse_args(argv)
    command = "python3 -m sizing.search" + ("".join(" " + a for a in argv) if argv else "")
    began = time.time()
    evaluate.load_corners(args.kit)

    start_folder = os.path.join(BUILD, "start")
    model = constraint_model(args.jobs, args.reuse_start)

    # draw the first population around the start point
    rng = np.random.default_rng(SEED)
    genes = [genes_of(START)] + [rng.integers(LOW, HIGH + 1) for _ in range(POPULATION - 1)]
    population = evaluate_population(np.array(genes), os.path.join(BUILD, "generation", "0"), model, args.jobs)
    rule = metrics.StopRule()
    scale = None
    reason = "generation limit"
    generation = 0
    while True:
        front = feasible_front(population)
        if front and scale is None:
            scale, offset = objective_scale(objectives_of(front))
        stopped = False
        if front and scale is not None:
            stopped = rule.update((objectives_of(front) - offset) / scale)
        record = rule.history[-1] if rule.history else {}
        print("generation %d: %d feasible, front %d, %s, %.0f s" % (
            generation, sum(r["violation"] <= 0 for r in population), len(front),
            ", ".join("%s %.4g" % (k, v) for k, v in record.items() if k != "points"), time.time() - began), flush=True)
        if stopped:
            reason = ("front settled over generations %d to %d: spacing spread within %.2f, extent ratio within %.2f "
                      "of 1, DGD below %.3f" % (generation - rule.window + 1, generation, rule.spacing_spread,
                                                 rule.extent_tolerance, rule.dgd_limit))
            break
        if generation + 1 >= args.generations:
            reason = "generation limit (%d generations)" % args.generations
            break
        generation += 1

        # breed, evaluate and keep the best of parents and children
        objectives = objectives_of(population)
        violations = np.array([r["violation"] for r in population])
        rank, crowd = nsga2.rank_and_crowd(objectives, violations)
        children = nsga2.offspring(rng, np.array([r["genes"] for r in population]), rank, crowd, LOW, HIGH)
        offspring = evaluate_population(children, os.path.join(BUILD, "generation", str(generation)), model, args.jobs)
        merged = population + offspring
        keep = nsga2.select_survivors(objectives_of(merged), np.array([r["violation"] for r in merged]), POPULATION)
        population = [merged[k] for k in keep]

    front = feasible_front(population)
    if not front:
        raise evaluate.EvaluationError("the search ended with no feasible point")
    write_front(front, command, generation + 1, reason, start_folder)
    plot_front(front, generation + 1)
    print("front of %d points in %s; %s; %.0f s" % (len(front), os.path.relpath(FRONT_CSV, ROOT), reason, time.time() - began))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
