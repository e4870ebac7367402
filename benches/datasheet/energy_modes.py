#!/usr/bin/env python3
"""Energy per cycle in both modes, leakage per bit, and the idle cycle split by supply and by net"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/datasheet"))

import energy_decks  # noqa: E402
import energy_split  # noqa: E402
import net_energy  # noqa: E402
from energy_split import NUMBER, SplitError  # noqa: E402

CONFIG = "benches/unit/energy.toml"
ENERGY_CORNERS = ("tt_fast", "tt_low", "ss_fast", "ff_fast")
LEAK_CORNERS = ("tt_fast", "tt_low")
SPLIT_CORNERS = ("tt_fast", "tt_low")
NET_CORNERS = ("tt_fast",)
MACRO = "sram16x16"
BITS = 256
IDLE = "idle_charge"
RATED_CYCLE_NS = {1: 5.0, 0: 10.0}

# The idle cycle's supply split takes the macro's blocks and ctrl's parts inside ctrl. The write drivers
# stay with their columns, because the extracted column's devices carry no block names.
PARTS = {net: part for net, part in energy_split.BLOCKS.items() if net != "vdd_write"} | energy_split.CTRL_PARTS
PART_NAMES = ({"vdd": "16 columns"}
              | {net: name for net, (_, _, name) in PARTS.items()}
              | {"vdd_ctrl": "rest of ctrl"})
BLOCK_OF = {"vdd": "column", "vdd_ctrl": "ctrl", "vdd_decoder": "decoder", "vdd_replica": "replica"} | {
    net: "ctrl" for net in energy_split.CTRL_PARTS}

# the printed figure and the one that this script takes from the charge must agree this closely
AGREE = 1e-3
# the supply split's total and the energy testbench's idle figure, run separately
SPLIT_AGREE = 0.01
# net groups under this energy per cycle join their block's rest
NET_FLOOR_PJ = 0.001

FIGURES = ["figure", "mode", "corner", "process", "vdd", "temp", "value", "unit", "cpu_s"]
IDLE_FIELDS = ["split", "mode", "corner", "block", "part", "nets", "energy_pj", "share"]


class EnergyError(SplitError):
    pass


def say(text):
    print(f"energy_modes: {text}", file=sys.stderr, flush=True)


def corners(config=CONFIG):
    """Process, supply, temperature and mode of each corner of the configuration."""
    table = {}
    for corner in tomllib.loads((ROOT / config).read_text())["corner"]:
        mode = corner.get("params", {}).get("mode")
        if mode not in (0, 1):
            raise EnergyError(f"corner {corner['name']} sets no mode of 0 or 1")
        table[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                 "temp": float(corner["temp"]), "mode": mode}
    return table


def mode_name(mode):
    return "fast" if mode else "low"


def measure(log, name):
    return energy_split.read_measures(log, name, {})["vdd"]


def energies(log, vdd):
    """Energy per cycle (pJ) of the measured write, read and idle cycles, from the supply's charge."""
    figures = {}
    for name, (_, count) in energy_decks.MEASURED.items():
        charge = measure(log, f"{name}_charge")
        energy = -charge * vdd / count * 1e12
        if not energy > 0:
            raise EnergyError(f"the supply took {charge:g} C over the {name} cycles instead of delivering charge")
        printed = measure(log, f"{name}_energy_pj")
        if abs(printed - energy) > AGREE * energy:
            raise EnergyError(f"{name}_energy_pj reads {printed:g} against {energy:g} pJ from the charge at {vdd:g} V")
        figures[name] = energy
    return figures


def leakage(log):
    """Leakage per bit (nA) from the idle current of the leak testbench."""
    current = measure(log, "idle_current")
    per_bit = -current / BITS * 1e9
    if not per_bit > 0:
        raise EnergyError(f"the supply took {current:g} A with the clock stopped instead of delivering it")
    printed = measure(log, "leak_per_bit_na")
    if abs(printed - per_bit) > AGREE * per_bit:
        raise EnergyError(f"leak_per_bit_na reads {printed:g} against {per_bit:g} nA from the current")
    return per_bit


def window(log, name):
    """The from= and to= times of an integral measure in an ngspice log."""
    match = re.search(rf"^{name}\s*=\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})", log,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise EnergyError(f"the log gives no {name} with its from= and to= times")
    start, stop = float(match[2]), float(match[3])
    if not stop > start:
        raise EnergyError(f"{name} runs from {start:g} to {stop:g} s")
    return start, stop


def split_energies(log, vdd, count):
    """Energy per cycle (pJ) of each supply of the split idle run, keyed by net ('vdd' for the rest)."""
    values = energy_split.read_measures(log, IDLE, PARTS)
    split = {net: -value * vdd / count * 1e12 for net, value in values.items()}
    if sum(split.values()) <= 0:
        raise EnergyError("the split supplies delivered no charge over the idle cycles")
    return split


def timed(command, cwd, log):
    """Run a command with its output in log; its exit code and the CPU seconds of it and its children."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(out, bench, corner):
    folder = out / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    say(f"{bench} at {corner}")
    code, cpu = timed(command, ROOT, out / f"{bench}_{corner}.log")
    runs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if code != 0 or len(runs) != 1:
        raise EnergyError(f"{bench} at {corner}: signoff sim exited {code} with {len(runs)} runs, "
                          f"see {out / f'{bench}_{corner}.log'}")
    say(f"{bench} at {corner} done, {cpu:.0f} CPU s")
    return runs[0].parent, cpu


def split_idle(run, out):
    """Rerun an energy run with a supply for each part and read each part's idle energy."""
    deck = (run / "run.sp").read_text()
    cells = (run / "cells.spice").read_text()
    vdd = energy_split.supply(deck)
    in_cells = {net: part for net, part in PARTS.items() if energy_split.defines(cells, part[0])}
    in_deck = {net: part for net, part in PARTS.items() if net not in in_cells}
    if in_cells:
        cells = energy_split.split_netlist(cells, in_cells)
    if in_deck:
        deck = energy_split.split_netlist(deck, in_deck)

    # write the split deck beside its cells and run it
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(cells)
    (out / "split.sp").write_text(energy_split.split_deck(energy_split.add_globals(deck, PARTS), IDLE, PARTS))
    (out / ".spiceinit").write_text(energy_split.spice_init())
    say(f"supply split of {run.name}")
    code, cpu = timed(["ngspice", "-b", "split.sp"], out, out / "split.log")
    if code != 0:
        raise EnergyError(f"ngspice exited {code} on the split deck, see {out / 'split.log'}")
    say(f"supply split of {run.name} done, {cpu:.0f} CPU s")
    return split_energies((out / "split.log").read_text(), vdd, energy_decks.MEASURED["idle"][1]), cpu


def idle_nets(run, out):
    """Rerun an energy run with its nets saved over the idle cycles, and split their energy by net group."""
    run, deck, log = net_energy.open_run(run)
    vdd = energy_split.supply(deck)
    start, stop = window(log, IDLE)
    count = energy_decks.MEASURED["idle"][1]
    flat = net_energy.flatten(net_energy.parse(deck, run), MACRO)
    nets, column, columns = net_energy.select(flat, "column")
    say(f"net split of {run.name}: {len(nets)} nets, column {column} of {columns}")

    # measure the transistors at the run's models and temperature
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(energy_split.spice_init())
    geometries = sorted({net_energy.geometry(device) for net in nets
                         for device in [item for item, _ in net.terminals] + net.gates})
    (out / "devices.sp").write_text(net_energy.device_deck(net_energy.deck_header(deck, run), geometries, vdd))
    code, devices_cpu = timed(["ngspice", "-b", "devices.sp"], out, out / "devices.log")
    if code != 0:
        raise EnergyError(f"ngspice exited {code} on the transistor deck, see {out / 'devices.log'}")
    table = net_energy.device_capacitances((out / "devices.log").read_text(), geometries, vdd)

    # rerun with the nets saved
    shutil.copy(run / "cells.spice", out / "cells.spice")
    (out / "net_energy.sp").write_text(net_energy.rerun_deck(deck, [net.name for net in nets], start, stop,
                                                             net_energy.RAW))
    code, cpu = timed(["ngspice", "-b", "net_energy.sp"], out, out / "net_energy.log")
    if code != 0:
        raise EnergyError(f"ngspice exited {code} on the net rerun, see {out / 'net_energy.log'}")
    rerun_log = (out / "net_energy.log").read_text()
    start, stop = window(rerun_log, IDLE)
    measured = -measure(rerun_log, IDLE) * vdd / count * 1e12

    # split by net group, energies per cycle
    waves = net_energy.read_raw(out / net_energy.RAW)
    results = net_energy.split(nets, waves, table, vdd, start, stop, net_energy.BAND * vdd)
    groups = [(line.block, line.group, line.nets, line.energy / count * 1e12)
              for line in net_energy.group_lines(results)]
    say(f"net split of {run.name} done, {devices_cpu + cpu:.0f} CPU s")
    return groups, measured, devices_cpu + cpu


def net_rows(groups, measured, mode, corner):
    """CSV rows of the net split: groups at or above the floor, each block's rest, and the unassigned rest."""
    rows = []
    rest = {}
    for block, group, nets, energy in groups:
        if energy >= NET_FLOOR_PJ:
            rows.append([block, group, nets, energy])
        else:
            count, total = rest.get(block, (0, 0.0))
            rest[block] = (count + nets, total + energy)
    for block, (count, total) in sorted(rest.items()):
        rows.append([block, f"rest, each under {NET_FLOOR_PJ:g} pJ", count, total])
    assigned = sum(energy for *_, energy in groups)
    rows.append(["", "unassigned (measured less assigned)", "", measured - assigned])
    rows.append(["", "measured in the rerun", "", measured])
    return [{"split": "net", "mode": mode, "corner": corner, "block": block, "part": part, "nets": nets,
             "energy_pj": f"{energy:.4f}", "share": f"{energy / measured:.3f}"}
            for block, part, nets, energy in rows]


def supply_rows(split, tested, mode, corner):
    total = sum(split.values())
    if abs(total - tested) > SPLIT_AGREE * tested:
        raise EnergyError(f"the supply split at {corner} totals {total:.4f} pJ against {tested:.4f} pJ "
                          "from the energy testbench")
    rows = [{"split": "supply", "mode": mode, "corner": corner, "block": BLOCK_OF[net], "part": PART_NAMES[net],
             "nets": "", "energy_pj": f"{value:.4f}", "share": f"{value / total:.3f}"}
            for net, value in sorted(split.items(), key=lambda item: -item[1])]
    rows.append({"split": "supply", "mode": mode, "corner": corner, "block": "", "part": "total",
                 "nets": "", "energy_pj": f"{total:.4f}", "share": "1.000"})
    return rows


def write_csv(path, fields, rows, command, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by benches/datasheet/energy_modes.py ({command}); {source}\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def figure_row(figure, corner, point, value, unit, cpu):
    return {"figure": figure, "mode": mode_name(point["mode"]), "corner": corner, "process": point["process"],
            "vdd": f"{point['vdd']:g}", "temp": f"{point['temp']:g}", "value": f"{value:.4f}", "unit": unit,
            "cpu_s": f"{cpu:.0f}" if cpu is not None else ""}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet/energy")
    parser.add_argument("--csv", default="doc/energy.csv")
    parser.add_argument("--idle-csv", default="doc/energy_idle.csv")
    parser.add_argument("-j", type=int, default=2, help="runs at a time")
    args = parser.parse_args(argv)
    command = "python3 benches/datasheet/energy_modes.py " + " ".join(argv if argv is not None else sys.argv[1:])
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    points = corners()

    # energy and leakage testbenches
    jobs = [("energy_modes", corner) for corner in ENERGY_CORNERS] + [("leak", corner) for corner in LEAK_CORNERS]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: run_bench(out, *job), jobs)))

    rows = []
    idle = {}
    for (bench, corner), (run, cpu) in runs.items():
        point = points[corner]
        deck = (run / "run.sp").read_text()
        vdd = energy_split.supply(deck)
        if abs(vdd - point["vdd"]) > 1e-9:
            raise EnergyError(f"{run} ran at {vdd:g} V, its corner {corner} is at {point['vdd']:g} V")
        log = (run / "run.log").read_text()
        if bench == "energy_modes":
            figures = energies(log, vdd)
            idle[corner] = figures["idle"]
            for name, value in figures.items():
                rows.append(figure_row(f"{name}_energy", corner, point, value, "pJ", cpu))
        else:
            per_bit = leakage(log)
            rows.append(figure_row("leakage_per_bit", corner, point, per_bit, "nA", cpu))
            # the share of an idle cycle that leakage takes, with the clock stopped and every cell at 0
            cycle = RATED_CYCLE_NS[point["mode"]] * 1e-9
            rows.append(figure_row("idle_leakage_energy", corner, point, per_bit * 1e-9 * BITS * vdd * cycle * 1e12,
                                   "pJ", None))
    for row in rows:
        say(f"{row['figure']} at {row['corner']}: {row['value']} {row['unit']}")

    # idle cycle split by supply and by net
    splits = [("supply", corner) for corner in SPLIT_CORNERS] + [("net", corner) for corner in NET_CORNERS]

    def run_split(job):
        kind, corner = job
        run = runs["energy_modes", corner][0]
        if kind == "supply":
            return split_idle(run, out / f"split_{corner}")
        return idle_nets(run, out / f"nets_{corner}")

    with ThreadPoolExecutor(max_workers=args.j) as pool:
        done = dict(zip(splits, pool.map(run_split, splits)))
    idle_rows = []
    for (kind, corner), result in done.items():
        mode = mode_name(points[corner]["mode"])
        if kind == "supply":
            split, cpu = result
            idle_rows += supply_rows(split, idle[corner], mode, corner)
        else:
            groups, measured, cpu = result
            idle_rows += net_rows(groups, measured, mode, corner)
        say(f"{kind} split at {corner}: {cpu:.0f} CPU s")

    # tables
    source = "whole macro, extracted column and replica, ctrl and decoder schematics"
    write_csv(ROOT / args.csv, FIGURES, rows, command, source)
    write_csv(ROOT / args.idle_csv, IDLE_FIELDS, idle_rows, command, source + "; idle cycles, energy per cycle")
    say(f"wrote {args.csv} and {args.idle_csv}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, OSError, KeyError) as error:
        say(f"error: {error}")
        sys.exit(1)
