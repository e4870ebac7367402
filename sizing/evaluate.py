"""Population evaluation in ngspice"""

import math
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import cell_template  # noqa: E402
import margins  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "sram16x16.limits.toml")
KITS = {"sky130": "sky130A"}
DEVICES = cell_template.DEVICES
HOLD_SUPPLY = 1.35
HOLD_TEMPS = (0.0, 70.0)
READ_CORNER, READ_SUPPLY, READ_TEMP = "ss", 1.35, 0.0
LEAK_CORNER, LEAK_SUPPLY, LEAK_TEMP = "ff", 1.45, 70.0
WRITE_CORNER, WRITE_SUPPLY, WRITE_TEMP = "snfp", 1.35, 0.0
ENERGY_CORNER, ENERGY_SUPPLY, ENERGY_TEMP = "tt", 1.8, 27.0
ENERGY_RAMP_NS = 1.0
SENSE_STAGE = os.path.join(ROOT, "cells", "read_sense.spice")
UNSELECTED_CELLS = 15
HOLD_STEP = 0.005
WRITE_RAMP_NS = 100.0

# device instances of the cell: name, pair, kind, drain, gate, source
INSTANCES = (
    ("PD0", "pd", "n", "Q", "QB", "VSS"),
    ("PU0", "pu", "p", "Q", "QB", "VDD"),
    ("PD1", "pd", "n", "QB", "Q", "VSS"),
    ("PU1", "pu", "p", "QB", "Q", "VDD"),
    ("AX0", "ax", "n", "WBL", "WWL", "Q"),
    ("AX1", "ax", "n", "WBLB", "WWL", "QB"),
    ("RA", "ra", "n", "RBL", "RWL", "RN"),
    ("RPD", "rpd", "n", "RN", "QB", "VSS"),
)
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


class EvaluationError(Exception):
    pass


def load_corners(kit=None, limits=LIMITS):
    """Corner name to (model section, res, cap), checked against the kit."""
    with open(limits, "rb") as handle:
        config = tomllib.load(handle)
    kit = kit or config.get("kit")
    if kit not in KITS:
        raise EvaluationError("unknown kit '%s': the search knows %s" % (kit, ", ".join(sorted(KITS))))
    corners = {}
    for corner in config.get("corner", []):
        corners[corner["name"]] = (corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
    for needed in ("tt", "ss", "ff", "snfp", "fnsp"):
        if needed not in corners:
            raise EvaluationError("corner %s is missing from %s" % (needed, limits))
    return kit, corners


def model_header(kit, process, res="typ", cap="typ", mismatch=False):
    """Model includes of one kit section, in the continuous form signoff also loads."""
    if kit not in KITS:
        raise EvaluationError("unknown kit '%s'" % kit)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise EvaluationError("PDK_ROOT is not set")
    base = os.path.join(pdk, KITS[kit], "libs.tech", "combined")
    if not os.path.isdir(base):
        raise EvaluationError("kit models not found under %s" % base)
    rescap = {"typ": "nom", "high": "high", "low": "low"}
    lines = [
        ".param MC_MM_SWITCH=%d" % (1 if mismatch else 0),
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    files = [
        "continuous/parameters_fet_%s.spice" % process,
        "continuous/parameters_res_%s.spice" % rescap[res],
        "continuous/parameters_cap_%s.spice" % rescap[cap],
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "corners/%s.spice" % process,
    ]
    for name in files:
        path = os.path.join(base, name)
        if not os.path.isfile(path):
            raise EvaluationError("kit model file missing: %s" % path)
        lines.append(".include %s" % path)
    return "\n".join(lines) + "\n"


def junction(width):
    """Drain or source area and perimeter of a lone single-finger device."""
    return 0.29 * width, 2 * (width + 0.29)


def device_line(name, kind, drain, gate, source, width, length, junctions=None):
    """One MOSFET; junctions gives the drawn (area, perimeter) of its drain and source."""
    body = "VSS" if kind == "n" else "VDD"
    (drain_area, drain_perimeter), (source_area, source_perimeter) = junctions or (junction(width), junction(width))
    return "X%s %s %s %s %s %s w=%.2f l=%.2f ad=%.4f as=%.4f pd=%.3f ps=%.3f" % (
        name, drain, gate, source, body, MODELS[kind], width, length, drain_area, source_area,
        drain_perimeter, source_perimeter)


def drawn_junctions(sizes, instance, drain, source):
    """The drain and source junctions of a cell device as the template draws them."""
    shares = cell_template.junctions(sizes)
    return shares[(instance, drain)], shares[(instance, source)]


def cell_subckt(name, sizes, offsets=None):
    """One sized cell; offsets (V) raise a device's threshold through a gate source."""
    offsets = offsets or {}
    lines = [".subckt %s WWL RWL WBL WBLB RBL VDD VSS" % name]
    for instance, pair, kind, drain, gate, source in INSTANCES:
        width, length = sizes[pair]
        shift = offsets.get(instance, 0.0)
        if shift:
            node = "G_%s" % instance
            sign = -1.0 if kind == "n" else 1.0
            lines.append("V%s %s %s %.6f" % (node, node, gate, sign * shift))
            gate = node
        lines.append(device_line(instance, kind, drain, gate, source, width, length,
                                 drawn_junctions(sizes, instance, drain, source)))
    lines.append(".ends")
    return "\n".join(lines)


def corner_deck(title, header, cells, corner):
    """One deck of a corner holding every cell's hold, read, leakage or write fixture."""
    read = corner == READ_CORNER
    leak = corner == LEAK_CORNER
    write = corner == WRITE_CORNER
    energy = corner == ENERGY_CORNER
    lines = ["* %s" % title, header]
    lines += [cell_subckt("cell%d" % k, sizes, offsets) for k, (sizes, offsets) in enumerate(cells)]
    lines += [
        "Vhold vh 0 %.3f" % HOLD_SUPPLY,
        "Vsweep sweep 0 0",
        "Eforce force 0 sweep 0 %.3f" % HOLD_SUPPLY,
    ]
    saves = ["v(force)"]
    hold_vectors = ["v(force)"]
    ic = []
    for k in range(len(cells)):
        # butterfly halves on two copies of the same nominal cell
        lines.append("xha%d 0 0 vh vh vh vh 0 cell%d" % (k, k))
        lines.append("xhb%d 0 0 vh vh vh vh 0 cell%d" % (k, k))
        lines.append("Rha%d force xha%d.q 1m" % (k, k))
        lines.append("Rhb%d force xhb%d.qb 1m" % (k, k))
        hold_vectors += ["v(xha%d.qb)" % k, "v(xhb%d.q)" % k]
    tran_vectors = []
    if read:
        lines.append("Vread vr 0 %.3f" % READ_SUPPLY)
        for k in range(len(cells)):
            lines.append("xrs%d 0 vr vr vr rbs%d vr 0 cell%d" % (k, k, k))
            lines.append("xru%d 0 0 vr vr rbu%d vr 0 cell%d" % (k, k, k))
            lines.append("Vrbs%d rbs%d 0 %.3f" % (k, k, READ_SUPPLY))
            lines.append("Vrbu%d rbu%d 0 %.3f" % (k, k, READ_SUPPLY))
            ic += ["v(xrs%d.q)=0 v(xrs%d.qb)=%.3f" % (k, k, READ_SUPPLY),
                   "v(xru%d.q)=0 v(xru%d.qb)=%.3f" % (k, k, READ_SUPPLY)]
            tran_vectors += ["i(Vrbs%d)" % k, "i(Vrbu%d)" % k]
        tran = (READ_TEMP, "tran 0.05n 2n")
    if leak:
        lines.append("Vleaksupply vl 0 %.3f" % LEAK_SUPPLY)
        for k in range(len(cells)):
            # every idle-high pin of the cell draws from one source, so its current is the cell's leakage
            lines.append("Vlk%d vl lk%d 0" % (k, k))
            lines.append("xlk%d 0 0 lk%d lk%d lk%d lk%d 0 cell%d" % (k, k, k, k, k, k))
            ic.append("v(xlk%d.q)=0 v(xlk%d.qb)=%.3f" % (k, k, LEAK_SUPPLY))
            tran_vectors.append("i(Vlk%d)" % k)
        tran = (LEAK_TEMP, "tran 0.5n 20n")
    if write:
        ramp_end = 2.0 + WRITE_RAMP_NS
        lines.append("Vwrite vw 0 %.3f" % WRITE_SUPPLY)
        lines.append("Vramp ramp 0 pwl(0 1 2n 1 %.1fn 0)" % ramp_end)
        lines.append("Ewbl wbl 0 ramp 0 %.3f" % WRITE_SUPPLY)
        tran_vectors.append("v(wbl)")
        for k in range(len(cells)):
            lines.append("xw%d vw 0 wbl vw vw vw 0 cell%d" % (k, k))
            ic.append("v(xw%d.q)=%.3f v(xw%d.qb)=0" % (k, WRITE_SUPPLY, k))
            tran_vectors += ["v(xw%d.q)" % k, "v(xw%d.qb)" % k]
        tran = (WRITE_TEMP, "tran 0.1n %.1fn 0 0.25n" % (ramp_end + 1.0))
    if energy:
        # charge a read bitline from 0 to VDD through one unselected cell storing 0, and the sense stage once
        lines.append(".include %s" % SENSE_STAGE)
        lines.append("Venergy ve 0 %.3f" % ENERGY_SUPPLY)
        lines.append("Vbitline rbq 0 pwl(0 0 %.1fn %.3f)" % (ENERGY_RAMP_NS, ENERGY_SUPPLY))
        lines.append("Vsense rbq rbsense 0")
        lines.append("xsense rbsense ve 0 sense_q ve 0 read_sense")
        tran_vectors.append("i(Vsense)")
        for k in range(len(cells)):
            lines.append("Vq%d rbq rbq%d 0" % (k, k))
            lines.append("xq%d 0 0 ve ve rbq%d ve 0 cell%d" % (k, k, k))
            ic.append("v(xq%d.q)=0 v(xq%d.qb)=%.3f" % (k, k, ENERGY_SUPPLY))
            tran_vectors.append("i(Vq%d)" % k)
        tran = (ENERGY_TEMP, "tran 0.01n %.1fn" % (2 * ENERGY_RAMP_NS))
    if ic:
        lines += [".ic " + entry for entry in ic]
    lines += [".control", "set num_threads=1", "save %s" % " ".join(hold_vectors + tran_vectors)]
    if tran_vectors:
        lines += ["option temp=%.1f" % tran[0], tran[1], "wrdata tran.txt %s" % " ".join(tran_vectors)]
    for temp in HOLD_TEMPS:
        lines += ["option temp=%.1f" % temp, "dc Vsweep 0 1 %.4f" % HOLD_STEP,
                  "wrdata hold_%d.txt %s" % (temp, " ".join(hold_vectors))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_decks(decks, jobs=2):
    """Run (folder, deck text) pairs, at most jobs ngspice at once."""
    pending = list(decks)
    running = []
    failures = []
    while pending or running:
        while pending and len(running) < jobs:
            folder, text = pending.pop(0)
            os.makedirs(folder, exist_ok=True)
            for name in os.listdir(folder):
                if name.endswith(".txt") or name == "run.log":
                    os.remove(os.path.join(folder, name))
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(text)
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((folder, process, log))
        folder, process, log = running.pop(0)
        code = process.wait()
        log.close()
        if code != 0:
            failures.append("%s (exit %d)" % (folder, code))
    if failures:
        raise EvaluationError("ngspice failed in " + ", ".join(failures))


def read_table(path, vectors):
    try:
        table = margins.read_columns(path, 2 * vectors)
    except margins.MarginError as error:
        raise EvaluationError(str(error))
    return table[0], table[1::2]


def parse_corner(folder, corner, count):
    """Figures of one corner run: hold lobes per temperature, and read, leakage or write."""
    try:
        margins.check_log(folder)
    except margins.MarginError as error:
        raise EvaluationError(str(error))
    result = {"lobes": {}}
    for temp in HOLD_TEMPS:
        _, columns = read_table(os.path.join(folder, "hold_%d.txt" % temp), 1 + 2 * count)
        force = columns[0]
        if abs(force[-1] - HOLD_SUPPLY) > 1e-3:
            raise EvaluationError("%s: hold sweep ends at %.4f V" % (folder, force[-1]))
        lobes = []
        for k in range(count):
            try:
                lobes.append(margins.butterfly_lobes(force, columns[1 + 2 * k], columns[2 + 2 * k]))
            except margins.MarginError as error:
                raise EvaluationError("%s cell %d: %s" % (folder, k, error))
        result["lobes"][temp] = np.array(lobes)
    if corner == READ_CORNER:
        _, columns = read_table(os.path.join(folder, "tran.txt"), 2 * count)
        selected = -columns[0::2, -1]
        unselected = -columns[1::2, -1]
        result["read_ua"] = 1e6 * (selected + UNSELECTED_CELLS * unselected)
    if corner == LEAK_CORNER:
        _, columns = read_table(os.path.join(folder, "tran.txt"), count)
        result["leak_na"] = 1e9 * columns[:, -1]
    if corner == WRITE_CORNER:
        _, columns = read_table(os.path.join(folder, "tran.txt"), 1 + 2 * count)
        trips = []
        for k in range(count):
            try:
                trips.append(margins.write_trip(columns[0], columns[1 + 2 * k], columns[2 + 2 * k]))
            except margins.MarginError as error:
                raise EvaluationError("%s cell %d: %s" % (folder, k, error))
        result["write"] = np.array(trips)
    if corner == ENERGY_CORNER:
        time, columns = read_table(os.path.join(folder, "tran.txt"), 1 + count)
        charge = np.trapezoid(columns, time, axis=1)
        if np.any(charge <= 0):
            raise EvaluationError("%s: a bitline took no charge from its ramp" % folder)
        result["sense_charge_fc"] = 1e15 * charge[0]
        result["bitline_charge_fc"] = 1e15 * charge[1:]
    return result


def evaluate_cells(cells, folder, kit=None, jobs=2, title="sizing"):
    """Nominal figures of a list of (sizes, offsets) at every corner, one run a corner."""
    kit, corners = load_corners(kit)
    decks = []
    for name, (process, res, cap) in corners.items():
        header = model_header(kit, process, res, cap)
        decks.append((os.path.join(folder, name), corner_deck("%s at %s" % (title, name), header, cells, name)))
    run_decks(decks, jobs)
    results = {name: parse_corner(os.path.join(folder, name), name, len(cells)) for name in corners}
    count = len(cells)
    figures = {
        "read_ua": results[READ_CORNER]["read_ua"],
        "leak_na": results[LEAK_CORNER]["leak_na"],
        "write": results[WRITE_CORNER]["write"],
        "bitline_charge_fc": results[ENERGY_CORNER]["bitline_charge_fc"],
        "sense_charge_fc": results[ENERGY_CORNER]["sense_charge_fc"],
        "lobes": {(name, temp): results[name]["lobes"][temp] for name in corners for temp in HOLD_TEMPS},
    }
    for key in ("read_ua", "leak_na", "write", "bitline_charge_fc"):
        if figures[key].shape != (count,) or not np.all(np.isfinite(figures[key])):
            raise EvaluationError("%s is missing or not finite" % key)
    return figures


def pelgrom_weight(sizes, sensitivity):
    """Relative sigma of a margin: each device's sensitivity over sqrt(W L)."""
    total = 0.0
    for instance, pair, _, _, _, _ in INSTANCES:
        width, length = sizes[pair]
        total += (sensitivity.get(instance, 0.0)) ** 2 / (width * length)
    return math.sqrt(total)
