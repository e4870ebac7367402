"""Supply split of the energy and leakage testbenches by block"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sram16x16.toml"

# supply net of each part: (subcircuit, instances, name); a name ending in * stands for the devices that the
# column types out flat from a block (xwrite_blp1 and so on), whose VDD terminals move one by one
BLOCKS = {
    "vdd_write": ("column", ("xwrite_*",), "16 write drivers"),
    "vdd_ctrl": ("sram16x16", ("xctrl",), "ctrl"),
    "vdd_decoder": ("sram16x16", ("xdec",), "decoder"),
    "vdd_replica": ("sram16x16", ("xrep",), "replica"),
}
CTRL_PARTS = {
    "vdd_clock": ("ctrl", ("xck1", "xck2"), "clock buffer and register clocks"),
    "vdd_read": ("ctrl", ("xread",), "RD register, RD, PRE_B and SAE"),
    "vdd_dummy": ("ctrl", ("xrt", "xti", "xlt", "xlb", "xdi", "xdp", "xdm1", "xdm2", "xdm3"),
                  "dummy register and predecode, CLKD"),
    "vdd_registers": ("ctrl", ("xra0", "xra1", "xra2", "xra3", "xren", "xrwe"), "input registers"),
    "vdd_gate": ("ctrl", ("xwg1", "xwgi", "xwgl", "xwg2", "xwg3"), "write clock gate"),
}
SPLITS = {
    "blocks": (BLOCKS, "columns without write drivers"),
    "ctrl": (CTRL_PARTS, "rest of the macro"),
}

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


def split_netlist(text, parts=BLOCKS):
    """Move the VDD pin of each part's instances onto the part's own supply net."""
    lines = text.splitlines()
    found = {(net, instance): 0 for net, (_, instances, _) in parts.items() for instance in instances}
    subckt = None
    for k, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            subckt = tokens[1].lower()
            continue
        if head == ".ends":
            subckt = None
            continue
        for net, (parent, instances, _) in parts.items():
            if subckt != parent:
                continue
            for instance in instances:
                if instance.endswith("*") and head.startswith(instance[:-1]):
                    if len(tokens) < 6:
                        raise SplitError(f"{head} in {parent} has fewer than four terminals: {line}")
                    tokens[1:5] = [net if terminal.upper() == "VDD" else terminal for terminal in tokens[1:5]]
                elif head == instance:
                    if len(tokens) < 4 or tokens[-3].upper() != "VDD":
                        raise SplitError(f"{head} in {parent} has no VDD pin before its last port: {line}")
                    tokens[-3] = net
                else:
                    continue
                lines[k] = " ".join(tokens)
                found[net, instance] += 1
    for (net, instance), count in found.items():
        if count == 0 or (count > 1 and not instance.endswith("*")):
            raise SplitError(f"found {instance} in {parts[net][0]} {count} times, expected "
                             + ("at least once" if instance.endswith("*") else "once"))
    return "\n".join(lines) + "\n"


def defines(text, subckt):
    return re.search(rf"^\.subckt\s+{subckt}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def add_globals(text, parts=BLOCKS):
    """Declare the supply nets global; the first line of a deck is its title, so they follow it."""
    lines = text.splitlines()
    return "\n".join(lines[:1] + [".global " + " ".join(parts)] + lines[1:]) + "\n"


def split_deck(text, measure, parts=BLOCKS):
    """Add a source for every part's supply and repeat the supply measure on each."""
    out = []
    source_seen = measure_seen = False
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:3] and [t.lower() for t in tokens[:3]] == ["vdd", "vdd", "0"]:
            source_seen = True
            out.append(line)
            out += [f"{source_name(net)} {net} 0 {' '.join(tokens[3:])}" for net in parts]
            continue
        if tokens[:1] and tokens[0].lower() == ".save":
            out.append(line + " " + " ".join(f"{source_name(net).lower()}#branch" for net in parts))
            continue
        match = re.match(rf"\.meas\s+tran\s+{measure}\s+(\w+)\s+i\(vdd\)(.*)$", line.strip(), re.IGNORECASE)
        if match:
            measure_seen = True
            out.append(line)
            out += [f".meas tran {measure}_{net} {match[1]} i({source_name(net)}){match[2]}" for net in parts]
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


def read_measures(log, measure, parts=BLOCKS):
    """Each part's measure from an ngspice log; a missing or unreadable one is an error."""
    values = {}
    for net in ["vdd", *parts]:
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


def table(split, unit, parts=BLOCKS, rest="columns without write drivers"):
    total = sum(split.values())
    names = {"vdd": rest} | {net: name for net, (_, _, name) in parts.items()}
    rows = [f"{'Part':36s}{unit:>12s}{'share':>8s}"]
    for net in ["vdd", *parts]:
        rows.append(f"{names[net]:36s}{split[net]:12.3f}{split[net] / total:8.1%}")
    rows.append(f"{'macro':36s}{total:12.3f}")
    return "\n".join(rows)


def spice_init():
    config = tomllib.loads(CONFIG.read_text())
    return "\n".join(config["spice"]["init"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("run", type=Path, help="run.sp of a signoff sim run of the energy or leak testbench")
    parser.add_argument("out", type=Path, help="folder for the split deck and its log")
    parser.add_argument("--split", choices=sorted(SPLITS), default="blocks",
                        help="the macro's blocks, or the parts of ctrl")
    args = parser.parse_args()
    measure, unit, _ = KINDS[args.kind]
    parts, rest = SPLITS[args.split]

    # split each part where its subcircuit is defined; ngspice keeps the first copy, that of cells.spice
    deck = args.run.read_text()
    cells = (args.run.parent / "cells.spice").read_text()
    vdd = supply(deck)
    in_cells = {net: part for net, part in parts.items() if defines(cells, part[0])}
    in_deck = {net: part for net, part in parts.items() if net not in in_cells}
    if in_cells:
        cells = split_netlist(cells, in_cells)
    if in_deck:
        deck = split_netlist(deck, in_deck)

    # write the split deck beside its cells
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "cells.spice").write_text(cells)
    (args.out / "split.sp").write_text(split_deck(add_globals(deck, parts), measure, parts))
    (args.out / ".spiceinit").write_text(spice_init())
    print(f"energy_split: wrote {args.out / 'split.sp'}, running ngspice", flush=True)

    # run it and read the measures
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=args.out, capture_output=True, text=True)
    (args.out / "split.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SplitError(f"ngspice exited with {result.returncode}, see {args.out / 'split.log'}")
    split = figures(read_measures(result.stdout, measure, parts), vdd, args.kind)
    print(table(split, unit, parts, rest))


if __name__ == "__main__":
    try:
        main()
    except (SplitError, OSError) as error:
        sys.exit(f"energy_split: {error}")
