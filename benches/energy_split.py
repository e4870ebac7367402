"""Supply split of the energy and leakage testbenches by block"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sram16x16.toml"

# block supply net: (subcircuit, instance)
BLOCKS = {
    "vdd_ctrl": ("sram16x16", "xctrl"),
    "vdd_decoder": ("sram16x16", "xdec"),
    "vdd_replica": ("sram16x16", "xrep"),
}

# the column types its write driver out flat, as devices named xwrite_*
WRITE_NET = "vdd_write"
WRITE_PREFIX = "xwrite_"
SUPPLIES = [*BLOCKS, WRITE_NET]
NAMES = {"vdd": "columns without write drivers", "vdd_ctrl": "ctrl", "vdd_decoder": "decoder",
         "vdd_replica": "replica", "vdd_write": "16 write drivers"}

# measure on the macro supply, and how each testbench turns it into its figure
KINDS = {
    "energy": ("read_charge", "pJ", lambda value, vdd: -value * vdd * 1e12),
    "leak": ("idle_current", "nA per bit", lambda value, vdd: -value / 256 * 1e9),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SplitError(Exception):
    pass


def source_name(net):
    return "V" + net.upper()


def element_lines(lines):
    """(index, tokens, enclosing subcircuit) of every element line of a netlist."""
    subckt = None
    for k, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            subckt = tokens[1].lower()
        elif head == ".ends":
            subckt = None
        else:
            yield k, tokens, subckt


def split_netlist(text):
    """Move each block's VDD pin onto its own global supply net."""
    lines = text.splitlines()
    found = {net: 0 for net in BLOCKS}
    for k, tokens, subckt in element_lines(lines):
        for net, (parent, instance) in BLOCKS.items():
            if subckt == parent and tokens[0].lower() == instance:
                if len(tokens) < 4 or tokens[-3].upper() != "VDD":
                    raise SplitError(f"{instance} in {parent} has no VDD pin before its last port: {lines[k]}")
                tokens[-3] = net
                lines[k] = " ".join(tokens)
                found[net] += 1
    for net, count in found.items():
        if count != 1:
            parent, instance = BLOCKS[net]
            raise SplitError(f"found {instance} in {parent} {count} times, expected once")
    # the first line of a deck is its title, so the global nets follow it
    return "\n".join(lines[:1] + [".global " + " ".join(SUPPLIES)] + lines[1:]) + "\n"


def split_writers(text):
    """Move the VDD terminals of the column's write-driver devices onto their own supply net."""
    lines = text.splitlines()
    moved = 0
    for k, tokens, subckt in element_lines(lines):
        if subckt == "column" and tokens[0].lower().startswith(WRITE_PREFIX):
            if len(tokens) < 6:
                raise SplitError(f"write-driver device with fewer than four terminals: {lines[k]}")
            tokens[1:5] = [WRITE_NET if net.upper() == "VDD" else net for net in tokens[1:5]]
            lines[k] = " ".join(tokens)
            moved += 1
    if not moved:
        raise SplitError("no write-driver device (xwrite_*) in the column; split a run of the schematic (--schematic)")
    return "\n".join(lines) + "\n"


def split_deck(text, measure):
    """Add a source for every block supply and repeat the supply measure on each."""
    out = []
    source_seen = measure_seen = False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:3] and [t.lower() for t in tokens[:3]] == ["vdd", "vdd", "0"]:
            source_seen = True
            out.append(line)
            out += [f"{source_name(net)} {net} 0 {' '.join(tokens[3:])}" for net in SUPPLIES]
            continue
        if tokens[:1] and tokens[0].lower() == ".save":
            out.append(line + " " + " ".join(f"{source_name(net).lower()}#branch" for net in SUPPLIES))
            continue
        match = re.match(rf"\.meas\s+tran\s+{measure}\s+(\w+)\s+i\(vdd\)(.*)$", line.strip(), re.IGNORECASE)
        if match:
            measure_seen = True
            out.append(line)
            out += [f".meas tran {measure}_{net} {match[1]} i({source_name(net)}){match[2]}" for net in SUPPLIES]
            continue
        out.append(line)
    if not source_seen:
        raise SplitError("the deck has no source 'VDD vdd 0'")
    if not measure_seen:
        raise SplitError(f"the deck has no measure {measure} on i(VDD)")
    return "\n".join(out) + "\n"


def supply(text):
    match = re.search(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SplitError("the deck sets no .param vdd")
    return float(match[1])


def read_measures(log, measure):
    """Each block's measure from an ngspice log; a missing or unreadable one is an error."""
    values = {}
    for net in ["vdd", *SUPPLIES]:
        name = measure if net == "vdd" else f"{measure}_{net}"
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise SplitError(f"measure {name} is missing from the log")
        if not re.fullmatch(NUMBER, match[1]):
            raise SplitError(f"measure {name} reads '{match[1]}', not a number")
        values[net] = float(match[1])
    return values


def figures(values, vdd, kind):
    _, _, convert = KINDS[kind]
    return {net: convert(value, vdd) for net, value in values.items()}


def table(split, unit):
    total = sum(split.values())
    rows = [f"{'Block':32s}{unit:>12s}{'share':>8s}"]
    for net in ["vdd", "vdd_write", "vdd_ctrl", "vdd_decoder", "vdd_replica"]:
        rows.append(f"{NAMES[net]:32s}{split[net]:12.3f}{split[net] / total:8.1%}")
    rows.append(f"{'macro':32s}{total:12.3f}")
    return "\n".join(rows)


def spice_init():
    config = tomllib.loads(CONFIG.read_text())
    return "\n".join(config["spice"]["init"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("run", type=Path, help="run.sp of a signoff sim run of the energy or leak testbench")
    parser.add_argument("out", type=Path, help="folder for the split deck and its log")
    args = parser.parse_args()
    measure, unit, _ = KINDS[args.kind]

    # write the split deck beside a copy of the cells
    deck = args.run.read_text()
    cells = (args.run.parent / "cells.spice").read_text()
    for parent in {parent for parent, _ in BLOCKS.values()}:
        if re.search(rf"^\.subckt\s+{parent}\s", cells, re.IGNORECASE | re.MULTILINE):
            raise SplitError(f"cells.spice defines {parent}, which would hide the split copy in the deck")
    vdd = supply(deck)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "cells.spice").write_text(split_writers(cells))
    (args.out / "split.sp").write_text(split_deck(split_netlist(deck), measure))
    (args.out / ".spiceinit").write_text(spice_init())
    print(f"energy_split: wrote {args.out / 'split.sp'}, running ngspice", flush=True)

    # run it and read the measures
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=args.out, capture_output=True, text=True)
    (args.out / "split.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SplitError(f"ngspice exited with {result.returncode}, see {args.out / 'split.log'}")
    split = figures(read_measures(result.stdout, measure), vdd, args.kind)
    print(table(split, unit))


if __name__ == "__main__":
    try:
        main()
    except (SplitError, OSError) as error:
        sys.exit(f"energy_split: {error}")
