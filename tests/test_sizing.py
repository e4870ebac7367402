"""Bitcell sizing search"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from sizing import evaluate, metrics, nsga2, pick, search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "sizing")


def read_csv(name):
    rows = []
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                rows.append(line.strip().split(","))
    return rows


def parse_points(text):
    return np.array([[float(v) for v in point.split()] for point in text.split(";")])


def metric_cases():
    cases = []
    for fields in read_csv("metrics.csv"):
        if fields[0] == "case":
            cases.append({"name": fields[1], "metric": fields[2], "expected": float(fields[3])})
        else:
            cases[-1][fields[0]] = parse_points(",".join(fields[1:]))
    return cases


# dominance

@pytest.mark.parametrize("fields", read_csv("dominance.csv"), ids=lambda f: f[0])
def test_dominance(fields):
    a = [float(v) for v in fields[1:4]]
    violation_a = float(fields[4])
    b = [float(v) for v in fields[5:8]]
    violation_b = float(fields[8])
    pareto, constrained = int(fields[9]), int(fields[10])
    print("dominance %s" % fields[0])
    assert nsga2.dominates(a, b) == bool(pareto)
    assert nsga2.constrained_dominates(a, violation_a, b, violation_b) == bool(constrained)


@pytest.mark.parametrize("fields", read_csv("dominance.csv"), ids=lambda f: f[0])
def test_dominance_never_both_ways(fields):
    a = [float(v) for v in fields[1:4]]
    b = [float(v) for v in fields[5:8]]
    violation_a, violation_b = float(fields[4]), float(fields[8])
    print("dominance both orders %s" % fields[0])
    forward = nsga2.constrained_dominates(a, violation_a, b, violation_b)
    backward = nsga2.constrained_dominates(b, violation_b, a, violation_a)
    assert not (forward and backward)
    assert not (nsga2.dominates(a, b) and nsga2.dominates(b, a))


# sorting and crowding

@pytest.mark.parametrize("reverse", [False, True])
def test_nondominated_sort_and_crowding(reverse):
    rows = read_csv("sort.csv")
    if reverse:
        rows = rows[::-1]
    points = np.array([[float(r[0]), float(r[1])] for r in rows])
    fronts = nsga2.nondominated_sort(points)
    print("fronts (%s order): %s" % ("reversed" if reverse else "file", fronts))
    for level, front in enumerate(fronts):
        for k in front:
            assert int(rows[k][2]) == level
        crowd = nsga2.crowding_distance(points[front])
        for k, value in zip(front, crowd):
            expected = float(rows[k][3])
            assert (math.isinf(value) and math.isinf(expected)) or value == pytest.approx(expected)
    assert sum(len(f) for f in fronts) == len(rows)


def test_constraint_sort_puts_feasible_first():
    points = np.array([[1.0, 1.0], [5.0, 5.0], [0.5, 0.5]])
    violations = np.array([0.3, 0.0, 0.1])
    fronts = nsga2.nondominated_sort(points, violations)
    print("constrained fronts:", fronts)
    assert fronts == [[1], [2], [0]]
    assert nsga2.select_survivors(points, violations, 2) == [1, 2]


# front metrics

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case", metric_cases(), ids=lambda c: c["name"])
def test_metrics_hand_worked(case, reverse):
    front = case["front"][::-1] if reverse else case["front"]
    previous = case.get("previous")
    if previous is not None and reverse:
        previous = previous[::-1]
    functions = {
        "spacing": lambda: metrics.spacing(front),
        "extent": lambda: metrics.extent(front),
        "extent_ratio": lambda: metrics.extent_ratio(front, previous),
        "dgd": lambda: metrics.dominance_generational_distance(front, previous),
        "gd": lambda: metrics.generational_distance(front, previous),
    }
    value = functions[case["metric"]]()
    print("%s %s: %.7f, expected %.7f" % (case["name"], case["metric"], value, case["expected"]))
    assert value == pytest.approx(case["expected"], abs=1e-6)


def zdt1_front(count, low=0.0, high=1.0):
    f1 = np.linspace(low, high, count)
    return np.column_stack([f1, 1 - np.sqrt(f1)])


@pytest.mark.parametrize("reverse", [False, True])
def test_metrics_zdt1(reverse):
    front = zdt1_front(11)
    order = slice(None, None, -1) if reverse else slice(None)
    front = front[order]
    shifted = front + 0.01
    dgd = metrics.dominance_generational_distance(front, shifted)
    print("ZDT1: DGD to a copy shifted by 0.01: %.6f" % dgd)
    assert dgd == pytest.approx(0.01 * math.sqrt(2) / math.sqrt(11), rel=1e-6)
    assert metrics.dominance_generational_distance(front, front) == 0
    assert metrics.dominance_generational_distance(shifted, front) == 0
    assert metrics.extent(front) == pytest.approx(1.0)
    part = zdt1_front(6, 0.0, 0.25)[order]
    assert metrics.extent_ratio(part, front) == pytest.approx(0.125)
    assert metrics.extent_ratio(front, part) == pytest.approx(8.0)
    assert metrics.generational_distance(front, zdt1_front(100001)) < 1e-5
    assert metrics.generational_distance(shifted, zdt1_front(100001)) > 0.004


def test_zdt1_spacing_of_even_arc_is_zero():
    # points equally spaced in city-block distance along the ZDT1 front (f1 + (1 - f2) = f1 + sqrt(f1))
    targets = np.linspace(0, 2, 9)
    f1 = ((-1 + np.sqrt(1 + 4 * targets)) / 2) ** 2
    front = np.column_stack([f1, 1 - np.sqrt(f1)])
    value = metrics.spacing(front)
    print("ZDT1 evenly spaced: spacing %.2e" % value)
    assert value < 1e-9
    uneven = zdt1_front(9)
    assert metrics.spacing(uneven) > 0.01


def simplex_lattice(step=0.25):
    """Points (i, j, 1 - i - j) * step on the plane x + y + z = 1; no point dominates another."""
    count = int(round(1 / step))
    return np.array([[i * step, j * step, 1 - (i + j) * step]
                     for i in range(count + 1) for j in range(count + 1 - i)])


def stop_generation(fronts, reverse):
    rule = metrics.StopRule()
    for generation, front in enumerate(fronts):
        if rule.update(front[:, ::-1] if reverse else front):
            return generation
    return None


@pytest.mark.parametrize("reverse", [False, True])
def test_stop_rule_fires_on_converging_fronts(reverse):
    # Each generation moves the 15-point lattice by 0.4 * 0.5**g on every axis, and every point dominates
    # only its own predecessor, so DGD = sqrt(3 / 15) * 0.4 * 0.5**g: 0.0112 at g = 4, 0.0056 at g = 5.
    # The window of five settled generations is full at g = 9.
    lattice = simplex_lattice()
    fronts = [lattice + 0.4 * 0.5 ** g for g in range(40)]
    generation = stop_generation(fronts, reverse)
    print("converging fronts stop at generation", generation)
    assert generation == 9


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("motion", ["advancing", "spreading", "reshuffling"])
def test_stop_rule_never_fires_on_moving_fronts(motion, reverse):
    lattice = simplex_lattice()
    rng = np.random.default_rng(7)
    fronts = []
    for g in range(40):
        if motion == "advancing":
            # DGD stays at sqrt(3 / 15) * 0.05 = 0.022
            fronts.append(lattice - 0.05 * g)
        elif motion == "spreading":
            # extent ratio 1.1 ** 3 every generation
            fronts.append(lattice * 1.1 ** g)
        else:
            # points slide within the plane while the corners stay, so only spacing moves
            shifted = lattice.copy()
            if g % 2:
                inner = (lattice.max(axis=1) < 1) & (lattice.min(axis=1) > 0)
                slide = rng.uniform(-0.1, 0.1, size=inner.sum())
                shifted[inner, 0] += slide
                shifted[inner, 1] -= slide
            fronts.append(shifted)
    generation = stop_generation(fronts, reverse)
    print("%s fronts: stop at %s" % (motion, generation))
    assert generation is None


def test_stop_rule_window_restarts_after_a_lone_point():
    lattice = simplex_lattice()
    fronts = [lattice] * 3 + [lattice[:1]] + [lattice] * 6
    rule = metrics.StopRule()
    stops = [rule.update(front) for front in fronts]
    print("stop rule across a lone-point generation:", stops)
    assert stops.index(True) == 9


def test_metrics_reject_tiny_fronts():
    with pytest.raises(ValueError):
        metrics.spacing(np.array([[1.0, 2.0]]))
    with pytest.raises(ValueError):
        metrics.extent_ratio(np.array([[0, 1], [1, 0]]), np.array([[1.0, 1.0]]))


# ngspice results that must never become numbers

def butterfly_columns(count):
    force = np.linspace(0, evaluate.HOLD_SUPPLY, 271)
    curve = evaluate.HOLD_SUPPLY * np.clip((0.675 + 0.05 - force) / 0.1, 0, 1)
    vectors = [force] + [curve] * (2 * count)
    return force, vectors


def write_table(path, time_axis, vectors):
    columns = []
    for vector in vectors:
        columns += [time_axis, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def corner_folder(folder, corner):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "margins", "run_clean.log"), os.path.join(folder, "run.log"))
    for temp in evaluate.HOLD_TEMPS:
        force, vectors = butterfly_columns(1)
        write_table(os.path.join(folder, "hold_%d.txt" % temp), force / evaluate.HOLD_SUPPLY, vectors)
    time_axis = np.linspace(0, 2e-9, 41)
    if corner == evaluate.READ_CORNER:
        write_table(os.path.join(folder, "tran.txt"), time_axis, [np.full(41, -80e-6), np.full(41, -1e-9)])
    if corner == evaluate.ENERGY_CORNER:
        # 3 uA into the sense stage and 0.5 uA into the cell for 2 ns: 6 fC and 1 fC
        write_table(os.path.join(folder, "tran.txt"), time_axis, [np.full(41, 3e-6), np.full(41, 0.5e-6)])


def test_corner_result_reads(tmp_path):
    folder = str(tmp_path / "ss")
    corner_folder(folder, "ss")
    result = evaluate.parse_corner(folder, "ss", 1)
    print("parsed read current %.3f uA, hold lobes %s" % (result["read_ua"][0], result["lobes"][0.0][0]))
    assert result["read_ua"][0] == pytest.approx(80.015)
    assert min(result["lobes"][0.0][0]) > 0.4


def test_energy_corner_reads(tmp_path):
    folder = str(tmp_path / "tt")
    corner_folder(folder, "tt")
    result = evaluate.parse_corner(folder, "tt", 1)
    print("parsed bitline charge %.3f fC, sense stage %.3f fC" % (result["bitline_charge_fc"][0], result["sense_charge_fc"]))
    assert result["bitline_charge_fc"][0] == pytest.approx(1.0)
    assert result["sense_charge_fc"] == pytest.approx(6.0)


def test_energy_corner_rejects_a_reversed_current(tmp_path):
    folder = str(tmp_path / "tt")
    corner_folder(folder, "tt")
    path = os.path.join(folder, "tran.txt")
    table = np.loadtxt(path)
    table[:, 3] *= -1
    np.savetxt(path, table, fmt="%.10e")
    with pytest.raises(evaluate.EvaluationError, match="no charge"):
        evaluate.parse_corner(folder, "tt", 1)


def test_bitline_energy_of_a_word(monkeypatch):
    # 16 columns at 1.8 V of 16 cells at 1 fC, 4 fC of sense stage, 16 um of track at 0.146 fF/um and 1.78 fF below
    monkeypatch.setattr(evaluate.cell_template, "frame", lambda sizes: (2.0, 1.0, None, None))
    energy = search.bitline_energy_pj(search.START, 1.0, 4.0)
    print("bitline energy %.4f pJ" % energy)
    assert energy == pytest.approx(16 * 1.8 * (16 + 4 + (16 * 0.146 + 1.78) * 1.8) / 1000)
    assert search.bitline_energy_pj(search.START, 2.0, 4.0) > energy + 0.4


def garble_error_line(folder):
    with open(os.path.join(folder, "run.log"), "a") as handle:
        handle.write("Error: no such vector xha0.qb\n")


def garble_truncate(folder):
    path = os.path.join(folder, "hold_70.txt")
    lines = open(path).readlines()
    open(path, "w").writelines(lines[:100] + [lines[100][:30]])


def garble_nan(folder):
    path = os.path.join(folder, "tran.txt")
    lines = open(path).readlines()
    fields = lines[-1].split()
    fields[1] = "nan"
    lines[-1] = " ".join(fields) + "\n"
    open(path, "w").writelines(lines)


def garble_missing_measure(folder):
    os.remove(os.path.join(folder, "tran.txt"))


def garble_missing_vector(folder):
    path = os.path.join(folder, "tran.txt")
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :2], fmt="%.10e")


GARBLES = {
    "error_line": (garble_error_line, "ngspice error"),
    "truncated": (garble_truncate, "fields"),
    "nan": (garble_nan, "NaN"),
    "missing_measure": (garble_missing_measure, "missing result file"),
    "missing_vector": (garble_missing_vector, "fields"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_result_raises(garble, tmp_path):
    folder = str(tmp_path / "ss")
    corner_folder(folder, "ss")
    action, message = GARBLES[garble]
    action(folder)
    print("garbled ngspice result: %s" % garble)
    with pytest.raises(evaluate.EvaluationError, match=message):
        evaluate.parse_corner(folder, "ss", 1)


# kit

def test_wrong_kit_fails():
    print("kit nokit")
    with pytest.raises(evaluate.EvaluationError, match="unknown kit 'nokit'"):
        evaluate.load_corners("nokit")
    with pytest.raises(evaluate.EvaluationError, match="unknown kit"):
        evaluate.model_header("nokit", "tt")


def test_corner_mapping_of_the_kit():
    kit, corners = evaluate.load_corners()
    assert corners["snfp"][0] == "fs" and corners["fnsp"][0] == "sf"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    currents = {}
    for process in ("tt", "fs", "sf"):
        folder = os.path.join(ROOT, "build", "tests", "kit_mapping", process)
        os.makedirs(folder, exist_ok=True)
        deck = "\n".join([
            "* one nfet at %s" % process, evaluate.model_header(kit, process),
            "Vd d 0 0.9", "Vg g 0 0.9",
            evaluate.device_line("N1", "n", "d", "g", "0", 1.0, 0.15).replace("VSS", "0"),
            ".control", "set num_threads=1", "op", "wrdata current.txt -i(Vd)", ".endc", ".end", ""])
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        for name in ("current.txt",):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        assert log.returncode == 0, log.stdout[-2000:]
        value = np.loadtxt(os.path.join(folder, "current.txt")).ravel()[-1]
        currents[process] = value
        print("nfet 1/0.15 at 0.9 V, section %s: %.2f uA" % (process, 1e6 * value))
    assert currents["fs"] < currents["tt"] < currents["sf"]


# the committed cell against the committed front

def test_pick_rule_on_hand_made_front():
    rows = pick.read_front(os.path.join(CASES, "front_energy.csv"))
    order = [r["point"] for r in pick.candidates(rows)]
    print("pick order:", order)
    assert order == [2, 0, 1, 3]
    assert [r["point"] for r in pick.candidates(rows[::-1])] == [2, 0, 1, 3]
    leaky = [dict(r, leak_na=r["leak_na"] + 5) for r in rows]
    assert pick.candidates(leaky)[0]["point"] == 0
    # half the energy gap moves point 2 out of the tie, so the lower energy leads
    apart = [dict(r, bitline_pj=0.62) if r["point"] == 2 else r for r in rows]
    assert [r["point"] for r in pick.candidates(apart)][:2] == [0, 2]


def test_pick_rule_needs_the_energy():
    rows = [{k: v for k, v in r.items() if k != "bitline_pj"}
            for r in pick.read_front(os.path.join(CASES, "front_energy.csv"))]
    with pytest.raises(pick.FrontError):
        pick.candidates(rows)


def test_committed_cell_is_the_picked_point():
    rows = pick.read_front()
    point, sizes, passed_over = pick.committed_point()
    order = [r["point"] for r in pick.candidates(rows)]
    print("committed point %d, passed over %s, pick order %s" % (point, passed_over, order))
    assert order[: len(passed_over) + 1] == passed_over + [point]
    row = next(r for r in rows if r["point"] == point)
    assert sizes == pick.sizes_of(row)


def test_template_area_grows_with_width():
    small = dict(search.START)
    wide = dict(search.START, pu=(1.0, 0.15))
    print("template areas: %.3f and %.3f um2" % (evaluate.cell_template.area_um2(small), evaluate.cell_template.area_um2(wide)))
    width = evaluate.cell_template.frame(small)[0]
    assert evaluate.cell_template.area_um2(wide) == pytest.approx(evaluate.cell_template.area_um2(small) + 0.58 * width)
    cell = evaluate.cell_template.cell(small)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x1 - x0) * (y1 - y0) >= evaluate.cell_template.area_um2(small) - 1e-9


# hypervolume

HV_CASES = [
    # staircase (1,3) (2,2) (3,1) under (4,4): slabs of width 1, 2 and 3
    ([[1, 3], [2, 2], [3, 1]], [4, 4], 6.0),
    # a dominated point and one outside the reference add nothing
    ([[1, 3], [2, 2], [3, 1], [3, 3], [5, 0]], [4, 4], 6.0),
    # one box
    ([[0, 0, 0]], [1, 2, 3], 6.0),
    # two boxes of 4 and 2 overlapping in a unit cube
    ([[0, 0, 1], [1, 1, 0]], [2, 2, 2], 5.0),
    # three boxes on the corners of a unit step: 3 x 4 - 3 pairwise overlaps of 2 + 1 common
    ([[1, 0, 0], [0, 1, 0], [0, 0, 1]], [2, 2, 2], 7.0),
]


@pytest.mark.parametrize("case", range(len(HV_CASES)))
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_hypervolume_known_answers(case, order):
    from sizing import hypervolume
    points, reference, expected = HV_CASES[case]
    points = np.array(points, dtype=float)
    reference = np.array(reference, dtype=float)
    if order == "reversed":
        points, reference = points[::-1, ::-1], reference[::-1]
    value = hypervolume.hypervolume(points, reference)
    print("hypervolume case %d (%s): %.4f" % (case, order, value))
    assert value == pytest.approx(expected)


def test_hypervolume_prefers_the_better_front_in_both_orders():
    from sizing import hypervolume
    good = zdt1_front(20)
    worse = good + 0.1
    first, second = hypervolume.compare(good, worse)
    flipped_second, flipped_first = hypervolume.compare(worse, good)
    print("hypervolume: better front %.4f, worse front %.4f" % (first, second))
    assert first > second > 0
    assert (flipped_first, flipped_second) == pytest.approx((first, second))


@pytest.mark.parametrize("garbled", ["nan", "shape"])
def test_hypervolume_rejects_garbled_points(garbled):
    from sizing import hypervolume
    points = np.array([[1.0, 2.0], [2.0, 1.0]])
    reference = np.array([3.0, 3.0])
    if garbled == "nan":
        points[0, 1] = np.nan
    else:
        reference = np.array([3.0, 3.0, 3.0])
    with pytest.raises(hypervolume.HypervolumeError):
        hypervolume.hypervolume(points, reference)


def test_recorded_cells_needs_its_header(tmp_path):
    path = tmp_path / "front.csv"
    path.write_text("# cells simulated: 640\npoint,read_ua\n0,1\n")
    assert search.recorded_cells(str(path)) == 640
    path.write_text("point,read_ua\n0,1\n")
    with pytest.raises(evaluate.EvaluationError):
        search.recorded_cells(str(path))


def test_stop_units_wait_for_a_front_with_a_span():
    print("search: objective scale of degenerate and spread fronts")
    assert search.objective_scale([[-100.0, 1.2, 12.0]]) == (None, None)
    assert search.objective_scale([[-100.0, 1.2, 12.0], [-90.0, 1.2, 11.0]]) == (None, None)
    for order in (1, -1):
        front = [[-100.0, 1.2, 12.0], [-90.0, 1.0, 11.0]][::order]
        span, low = search.objective_scale(front)
        assert span == pytest.approx([10.0, 0.2, 1.0])
        assert low == pytest.approx([-100.0, 1.0, 11.0])
