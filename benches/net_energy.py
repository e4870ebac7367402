"""Read energy split by net"""

import argparse
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import energy_split
from energy_split import NUMBER, SplitError

MEASURE = energy_split.KINDS["energy"][0]
CATEGORIES = ("wire", "load", "junction", "overlap", "gate")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(rf"({NUMBER})(meg|[tgkmunpfa])?f?", re.IGNORECASE)
GROUND = {"0", "gnd"}
WAVEFORMS = ("pulse", "pwl", "sin", "exp", "sffm", "am", "trnoise", "trrandom")

# reference diffusion of the junction probes, in the netlist's own units (um2 and um in the kit)
PROBE_AREA = 1.0
PROBE_PERIMETER = 1.0
RAMP = (0.1e-9, 1.1e-9, 1.2e-9)

# waveform reversals smaller than BAND (of VDD) are ripple; SPREAD are the bands also printed
BAND = 0.05
SPREAD = (0.01, 0.1)
RAW = "net_energy.raw"


class NetEnergyError(SplitError):
    pass


def value(text, what="value"):
    """A SPICE number with an optional scale suffix; anything else is an error, never a zero."""
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise NetEnergyError(f"cannot read {what} '{text}'")
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


@dataclass
class Element:
    name: str
    nodes: list
    cell: str = ""
    text: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def logical_lines(text, title):
    lines = []
    for number, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if (title and number == 0) or not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetEnergyError(f"continuation without a line to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element(line):
    tokens = line.lower().split()
    kind = tokens[0][0]
    if kind == "x":
        words = [k for k, token in enumerate(tokens) if "=" not in token]
        last = words[-1]
        params = dict(token.split("=", 1) for token in tokens[last + 1:])
        return Element(tokens[0], tokens[1:last], tokens[last], line, params)
    if kind == "m":
        params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        return Element(tokens[0], tokens[1:5], tokens[5], line, params)
    if kind in "cvr":
        if len(tokens) < 4:
            raise NetEnergyError(f"element with fewer than two nodes and a value: {line}")
        params = dict(token.split("=", 1) for token in tokens[4:] if "=" in token)
        return Element(tokens[0], tokens[1:3], "", " ".join(tokens[3:]), params)
    return Element(tokens[0], [], "", line)


def local(path, root):
    """A file inside the run's folder, which the run wrote; anything else is a model library."""
    return path.resolve().is_relative_to(root.resolve())


def parse(text, folder, netlist=None, title=True, root=None):
    """Subcircuits and top-level elements of a deck and its local includes; the first definition wins."""
    netlist = netlist or Netlist()
    root = root or folder
    current = None
    skipping = False
    for line in logical_lines(text, title):
        tokens = line.split()
        head = tokens[0].lower()
        if skipping:
            skipping = head != ".endc"
            continue
        if head == ".control":
            skipping = True
        elif head == ".end":
            break
        elif head in (".include", ".inc"):
            path = Path(tokens[1].strip("'\""))
            path = path if path.is_absolute() else folder / path
            if not local(path, root):
                continue
            if not path.is_file():
                raise NetEnergyError(f"the deck includes {path}, which does not exist")
            parse(path.read_text(), path.parent, netlist, title=False, root=root)
        elif head == ".global":
            netlist.globals.update(token.lower() for token in tokens[1:])
        elif head == ".subckt":
            if current is not None:
                raise NetEnergyError(f"nested subcircuit {tokens[1]} in {current[0]}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = (tokens[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetEnergyError(f".ends without .subckt: {line}")
            netlist.subckts.setdefault(current[0], current[1:])
            current = None
        elif head.startswith("."):
            continue
        else:
            (current[2] if current is not None else netlist.top).append(element(line))
    if current is not None and title:
        raise NetEnergyError(f"subcircuit {current[0]} has no .ends")
    return netlist


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    params: dict
    owner: object


@dataclass
class Flat:
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    owners: dict = field(default_factory=dict)
    macro: str = ""


def is_mosfet(model, nodes):
    return len(nodes) == 4 and "fet" in model


def flatten(netlist, macro):
    """Every capacitor, transistor and source, named as ngspice names the nodes; the owner of an element
    is the instance of the macro that holds it ('' for the macro's own level, None outside the macro)."""
    flat = Flat()
    macros = [item for item in netlist.top if item.name.startswith("x") and item.cell == macro]
    if len(macros) != 1:
        raise NetEnergyError(f"the deck holds {len(macros)} instances of {macro}, expected one")
    flat.macro = macros[0].name

    def node(name, prefix, ports):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in netlist.globals or not prefix:
            return name
        return f"{prefix}.{name}"

    def expand(elements, prefix, ports, owner, depth):
        if depth > 30:
            raise NetEnergyError(f"subcircuits nest more than 30 deep at {prefix}")
        for item in elements:
            path = f"{prefix}.{item.name}" if prefix else item.name
            nodes = [node(name, prefix, ports) for name in item.nodes]
            kind = item.name[0]
            if kind == "x" and item.cell in netlist.subckts:
                inner_ports, inner = netlist.subckts[item.cell]
                if len(inner_ports) != len(nodes):
                    raise NetEnergyError(f"{path} has {len(nodes)} nodes, {item.cell} has {len(inner_ports)} ports")
                inner_owner = owner
                if item is macros[0]:
                    inner_owner = ""
                elif owner == "":
                    inner_owner = item.name
                    flat.owners[item.name] = item.cell
                expand(inner, path, dict(zip(inner_ports, nodes)), inner_owner, depth + 1)
            elif kind in "xm":
                if not is_mosfet(item.cell, nodes):
                    raise NetEnergyError(f"{path} instantiates {item.cell}, which is neither defined nor a transistor")
                flat.devices.append(Device(path, item.cell, *nodes, item.params, owner))
            elif kind == "c":
                farads = value(item.text.split()[0], f"capacitor {path}")
                farads *= value(item.params.get("m", "1"), f"multiplier of {path}")
                flat.capacitors.append((nodes[0], nodes[1], farads, owner))
            elif kind == "v":
                flat.sources.append((path, nodes, item.text, owner))
            elif kind in "rl":
                continue
            elif owner is not None:
                raise NetEnergyError(f"cannot account for {path} inside the macro: {item.text}")

    expand(netlist.top, "", {}, None, 0)
    return flat


def rails(flat):
    """Ground and every node that a DC source holds against ground."""
    held = {"0"}
    for _, nodes, text, _ in flat.sources:
        if "0" in nodes and not any(word in text.lower() for word in WAVEFORMS):
            held.update(nodes)
    return held


@dataclass
class Net:
    name: str
    owners: set = field(default_factory=set)
    drivers: set = field(default_factory=set)
    driven_outside: bool = False
    capacitors: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    block: str = ""
    group: str = ""
    scale: int = 1


def nets_of(flat):
    held = rails(flat)
    nets = {}

    def net(name):
        return nets.setdefault(name, Net(name)) if name not in held else None

    for first, second, farads, owner in flat.capacitors:
        for name in {first, second} if first != second else ():
            if (item := net(name)) is not None:
                item.capacitors.append((farads, owner))
                if owner is not None:
                    item.owners.add(owner)
    for _, nodes, _, owner in flat.sources:
        for name in nodes:
            if (item := net(name)) is not None and owner is None:
                item.driven_outside = True
    for device in flat.devices:
        for terminal in ("drain", "source"):
            if (item := net(getattr(device, terminal))) is None:
                continue
            item.terminals.append((device, terminal))
            if device.owner is None:
                item.driven_outside = True
            else:
                item.owners.add(device.owner)
                item.drivers.add(device.owner)
        if (item := net(device.gate)) is not None:
            item.gates.append(device)
            if device.owner is not None:
                item.owners.add(device.owner)
    return nets


def select(flat, column_cell, column=None):
    """Nets that the macro's supply charges: inside the macro and driven by none of the testbench's
    devices. A net of one column stands for every column; the other columns' own nets are left out."""
    columns = [name for name, cell in flat.owners.items() if cell == column_cell]
    if not columns:
        raise NetEnergyError(f"the macro holds no instance of {column_cell}")
    column = column or columns[0]
    if column not in columns:
        raise NetEnergyError(f"{column} is not an instance of {column_cell}; the macro has {', '.join(columns)}")
    picked = []
    for net in nets_of(flat).values():
        if not net.owners or net.driven_outside:
            continue
        if len(net.owners) == 1 and net.owners <= set(columns):
            if net.owners != {column}:
                continue
            net.scale = len(columns)
        relative = net.name
        for prefix in (f"{flat.macro}.{column}.", f"{flat.macro}."):
            if relative.startswith(prefix):
                relative = relative[len(prefix):]
                break
        cells = sorted({block_name(flat, owner) for owner in net.drivers or net.owners})
        net.block = "+".join(cells)
        net.group = re.sub(r"\d+", "*", relative)
        picked.append(net)
    return sorted(picked, key=lambda net: net.name), column, len(columns)


def block_name(flat, owner):
    if owner == "":
        return "macro wires"
    return flat.owners.get(owner, owner)


# Transistor capacitances are measured once, in a small ngspice run at the run's own models, corner and
# temperature, each as the charge that one terminal takes over a full 0-to-VDD ramp divided by VDD (the
# large-signal value that a full swing draws). The ramped terminal's partners sit at the device's own
# rail (VSS for NMOS, VDD for PMOS), so junctions and overlaps are taken on an off device. A gate is
# ramped with drain, source and body on the rail and takes its channel, both overlaps and the fringe.
# A drain or source is ramped with the gate on its rail. The body's charge is the junction (the
# gate-edge sidewall plus the area and the rest of the perimeter, probed with one um2 and one um more),
# and the gate's charge is the overlap.
def geometry(device):
    keys = ("w", "l", "nf")
    for key in keys[:2]:
        if key not in device.params:
            raise NetEnergyError(f"{device.name} gives no {key}")
    return (device.model,) + tuple(device.params.get(key, "1") for key in keys)


def multiplier(device):
    return value(device.params.get("mult", device.params.get("m", "1")), f"multiplier of {device.name}")


def device_deck(header, geometries, vdd):
    lines = ["* transistor capacitances", *header, "Vlow low 0 0", f"Vhigh high 0 {vdd}",
             f"Vramp ramp 0 PWL(0 0 {RAMP[0]} 0 {RAMP[1]} {vdd})"]
    measures = []
    for k, (model, width, length, fingers) in enumerate(geometries):
        rail = "high" if "pfet" in model else "low"
        size = f"w={width} l={length} nf={fingers}"
        lines += [f"Vg{k} g{k} 0 PWL(0 0 {RAMP[0]} 0 {RAMP[1]} {vdd})",
                  f"Xg{k} {rail} g{k} {rail} {rail} {model} {size} ad=0 as=0 pd=0 ps=0"]
        probes = {"e": "ad=0 pd=0", "a": f"ad={PROBE_AREA} pd=0",
                  "p": f"ad=0 pd={value(width) * value(fingers) + PROBE_PERIMETER:.6g}"}
        for tag, diffusion in probes.items():
            lines += [f"Vb{tag}{k} b{tag}{k} 0 {vdd if rail == 'high' else 0}",
                      f"Vo{tag}{k} o{tag}{k} 0 {vdd if rail == 'high' else 0}",
                      f"X{tag}{k} ramp o{tag}{k} {rail} b{tag}{k} {model} {size} {diffusion} as=0 ps=0"]
        measures += [f".meas tran g{k} integ i(Vg{k}) from=0 to={RAMP[2]}",
                     f".meas tran o{k} integ i(Voe{k}) from=0 to={RAMP[2]}"]
        measures += [f".meas tran {tag}{k} integ i(Vb{tag}{k}) from=0 to={RAMP[2]}" for tag in probes]
    return "\n".join(lines + [f".tran 1p {RAMP[2]}", *measures, ".end"]) + "\n"


def device_capacitances(log, geometries, vdd):
    """Per geometry: gate, overlap per terminal, and junction edge (F), per area and per perimeter."""
    table = {}
    for k, key in enumerate(geometries):
        charge = {tag: abs(energy_split.read_measures(log, f"{tag}{k}", {})["vdd"]) for tag in "goeap"}
        table[key] = {"gate": charge["g"] / vdd, "overlap": charge["o"] / vdd, "edge": charge["e"] / vdd,
                      "area": (charge["a"] - charge["e"]) / vdd / PROBE_AREA,
                      "perimeter": (charge["p"] - charge["e"]) / vdd / PROBE_PERIMETER}
        if min(table[key].values()) <= 0:
            raise NetEnergyError(f"transistor {' '.join(key)} measures a capacitance of zero or less: {table[key]}")
    return table


def capacitance(net, table):
    """The net's capacitance by category and by owner. A capacitor between two nets counts in full on
    each of them, as if the other plate were quiet, and one to a rail counts as one to ground."""
    parts = {category: defaultdict(float) for category in CATEGORIES}
    for farads, owner in net.capacitors:
        parts["wire" if owner is not None else "load"][owner] += farads
    for device, terminal in net.terminals:
        caps = table[geometry(device)]
        side = terminal[0]
        area = value(device.params.get(f"a{side}", "0"), f"area of {device.name}")
        perimeter = value(device.params.get(f"p{side}", "0"), f"perimeter of {device.name}")
        edge = value(device.params["w"]) * value(device.params.get("nf", "1"))
        junction = caps["edge"] + caps["area"] * area + caps["perimeter"] * max(perimeter - edge, 0.0)
        parts["junction"][device.owner] += junction * multiplier(device)
        parts["overlap"][device.owner] += caps["overlap"] * multiplier(device)
    for device in net.gates:
        parts["gate"][device.owner] += table[geometry(device)]["gate"] * multiplier(device)
    return parts


def rises(wave, band):
    """Sum of the rises of a waveform, turning only on reversals larger than band."""
    turns = []
    low = high = wave[0]
    trend = 0
    for sample in wave[1:]:
        if trend == 0:
            low, high = min(low, sample), max(high, sample)
            if high - low > band:
                trend = 1 if sample == high else -1
                turns = [low, high] if trend > 0 else [high, low]
        elif (sample - turns[-1]) * trend > 0:
            turns[-1] = sample
        elif (turns[-1] - sample) * trend > band:
            turns.append(sample)
            trend = -trend
    return float(sum(max(b - a, 0.0) for a, b in zip(turns, turns[1:])))


def smooth(wave, vdd):
    """Clamp to the rails, and average out the point-to-point ringing that trapezoidal integration
    leaves after an edge (a run of samples that each reverse the last step); a lone peak stays."""
    wave = np.clip(wave, 0.0, vdd)
    if wave.size < 4:
        return wave
    step = np.diff(wave)
    turn = step[:-1] * step[1:] < 0
    ringing = turn & (np.concatenate(([False], turn[:-1])) | np.concatenate((turn[1:], [False])))
    averaged = 0.25 * wave[:-2] + 0.5 * wave[1:-1] + 0.25 * wave[2:]
    return np.concatenate(([wave[0]], np.where(ringing, averaged, wave[1:-1]), [wave[-1]]))


def window(time, wave, start, stop):
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise NetEnergyError(f"the waveforms run from {time[0]:g} to {time[-1]:g} s, not over {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))


def read_raw(path):
    """Vector names and values of an ngspice raw file, binary or ASCII, real data only."""
    if not path.is_file():
        raise NetEnergyError(f"no waveform file {path}")
    data = path.read_bytes()
    found = re.search(rb"^(Binary|Values):\n", data, re.MULTILINE)
    if not found:
        raise NetEnergyError(f"{path} has no Binary: or Values: section")
    marker = found.start()
    header = data[:marker].decode("latin-1")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.MULTILINE))
    if "complex" in fields.get("Flags", "").lower():
        raise NetEnergyError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NetEnergyError(f"{path} states no number of variables and points") from None
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.MULTILINE)
    if len(names) != count:
        raise NetEnergyError(f"{path} lists {len(names)} variables, expected {count}")
    body = data[marker + 8:]
    if data[marker:marker + 7] == b"Binary:":
        if len(body) < 8 * count * points:
            raise NetEnergyError(f"{path} is truncated: {len(body)} bytes for {points} points of {count}")
        values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    else:
        numbers = body.decode("latin-1").split()
        try:
            values = np.array([float(word) for k, word in enumerate(numbers) if k % (count + 1)], dtype=float)
        except ValueError as error:
            raise NetEnergyError(f"{path} holds an unreadable value: {error}") from None
        if values.size != count * points:
            raise NetEnergyError(f"{path} holds {values.size} values, expected {count * points}")
        values = values.reshape(points, count)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in names]
    return {name: values[:, k] for k, name in enumerate(names)}


def measured_window(log):
    match = re.search(rf"^{MEASURE}\s*=\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})", log,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NetEnergyError(f"the log gives no {MEASURE} with its from= and to= times")
    return float(match[2]), float(match[3])


def rerun_deck(deck, names, start, stop, raw):
    """Save the picked nets, keep only the stretch around the measured cycle, and write a raw file."""
    out = []
    saved = traced = False
    for line in deck.splitlines():
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".tran":
            traced = True
            if len(tokens) == 3:
                line += f" {max(start - 0.1 * (stop - start), 0.0):.6g}"
        # quit after writing, or ngspice -b runs the deck a second time after the control block
        if head == ".end":
            if not saved:
                out += [".save " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
            out += [".control", "run", f"write {raw}", "quit", ".endc"]
        out.append(line)
        if head == ".save" and not saved:
            saved = True
            out += [".save " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
    if not traced:
        raise NetEnergyError("the deck runs no .tran")
    if out[-1].lower().strip() != ".end":
        raise NetEnergyError("the deck does not end with .end")
    return "\n".join(out) + "\n"


def deck_header(deck, folder):
    """The deck's model includes, parameters, options and temperature, for the transistor deck."""
    keep = []
    depth = 0
    for line in logical_lines(deck, title=True):
        head = line.split()[0].lower()
        depth += (head == ".subckt") - (head == ".ends")
        if depth:
            continue
        if head in (".include", ".inc"):
            path = Path(line.split()[1].strip("'\""))
            if not local(path if path.is_absolute() else folder / path, folder):
                keep.append(line)
        elif head in (".param", ".option", ".options", ".temp", ".lib"):
            keep.append(line)
    return keep


def run_ngspice(folder, deck_name, log_name):
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise NetEnergyError(f"ngspice exited with {result.returncode}, see {folder / log_name}")
    return log


@dataclass
class Line:
    block: str
    group: str
    scale: int = 1
    nets: int = 0
    parts: dict = field(default_factory=lambda: {category: 0.0 for category in CATEGORIES})
    energy: float = 0.0

    def capacitance(self):
        return sum(self.parts.values())

    def rise(self, vdd):
        farads = self.capacitance() * self.scale * vdd
        return self.energy / farads if farads > 0 else 0.0


def split(nets, waves, table, vdd, start, stop, band):
    """Energy of every picked net: its capacitance times the sum of its rises in the window times VDD."""
    results = []
    for net in nets:
        if net.name not in waves:
            raise NetEnergyError(f"the waveform of {net.name} is missing")
        parts = capacitance(net, table)
        total = sum(sum(owners.values()) for owners in parts.values())
        rise = rises(smooth(window(waves["time"], waves[net.name], start, stop), vdd), band)
        results.append((net, parts, rise, total * rise * vdd * net.scale))
    return results


def group_lines(results):
    """One line for each group of nets (names equal up to their numbers) in each block, largest first."""
    lines = {}
    for net, parts, _, energy in results:
        line = lines.setdefault((net.block, net.group), Line(net.block, net.group, net.scale))
        line.nets += 1
        for category, owners in parts.items():
            line.parts[category] += sum(owners.values())
        line.energy += energy
    return sorted(lines.values(), key=lambda line: (-line.energy, line.block, line.group))


def share_lines(results, flat, vdd):
    """For the nets that several blocks load, the capacitance that each block holds and its energy; a
    column's line is one column's capacitance and the energy of all of them."""
    lines = {}
    for net, parts, rise, _ in results:
        if len(net.owners) < 2:
            continue
        holders = defaultdict(set)
        for owners in parts.values():
            for owner in owners:
                holders["testbench" if owner is None else block_name(flat, owner)].add(owner)
        for holder, owners in holders.items():
            line = lines.setdefault((net.group, holder), Line(holder, net.group, len(owners)))
            line.nets += 1
            for category, by_owner in parts.items():
                farads = sum(by_owner.get(owner, 0.0) for owner in owners)
                line.parts[category] += farads / len(owners)
                line.energy += farads * rise * vdd
    return sorted(lines.values(), key=lambda line: (-line.energy, line.group, line.block))


def coupled(results, flat, column_cell, column, vdd):
    """Energy that capacitors between two nets that both move in the cycle add to the assigned figure.
    Another column's net moves as the saved column's does, so its capacitors to a shared net count too."""
    rise = {net.name: (value, net.scale) for net, _, value, _ in results}
    others = [f"{flat.macro}.{name}." for name, cell in flat.owners.items() if cell == column_cell and name != column]

    def moved(name):
        for prefix in others:
            if name.startswith(prefix):
                name = f"{flat.macro}.{column}." + name[len(prefix):]
        return rise.get(name, (0.0, 1))[0]

    total = 0.0
    for first, second, farads, _ in flat.capacitors:
        if first != second and moved(first) > 0 and moved(second) > 0:
            total += sum(farads * rise[name][0] * vdd * rise[name][1] for name in (first, second) if name in rise)
    return total


def columns_text(line, vdd, label):
    return (f"{label}{line.nets:5d}" + "".join(f"{line.parts[c] * 1e15:9.2f}" for c in CATEGORIES)
            + f"{line.capacitance() * 1e15:9.2f}{line.rise(vdd):8.3f}{line.energy * 1e12:9.4f}")


def report(lines, shares, column, columns, measured, logged, vdd, floor, spread, coupling):
    heading = (f"{'Nets':>5s}" + "".join(f"{c.capitalize():>9s}" for c in CATEGORIES)
               + f"{'C':>9s}{'Rise V':>8s}{'pJ':>9s}")
    out = [f"Nets by group, capacitance in fF summed over the group's nets (in one column, {column}, for the "
           f"nets of a column), energy in pJ for the macro ({columns} columns)",
           f"{'Block':14s}{'Group':28s}" + heading]
    rest = defaultdict(lambda: [0, 0.0])
    blocks = defaultdict(float)
    for line in lines:
        blocks[line.block] += line.energy
        if line.energy < floor:
            rest[line.block][0] += line.nets
            rest[line.block][1] += line.energy
        else:
            out.append(columns_text(line, vdd, f"{line.block:14s}{line.group:28s}"))
    for block, (count, energy) in sorted(rest.items()):
        out.append(f"{block:14s}{'rest, each under ' + format(floor * 1e12, 'g') + ' pJ':28s}{count:5d}"
                   + " " * (9 * (len(CATEGORIES) + 1) + 8) + f"{energy * 1e12:9.4f}")

    out += ["", "Nets that several blocks load, by the block that holds the capacitance (a column's in one column)",
            f"{'Group':28s}{'Held by':14s}" + heading]
    for line in shares:
        if line.energy >= floor:
            holder = f"{line.block} x{line.scale}" if line.scale > 1 else line.block
            out.append(columns_text(line, vdd, f"{line.group:28s}{holder:14s}"))

    assigned = sum(blocks.values())
    unassigned = measured - assigned
    out += ["", f"{'Block':42s}{'pJ':>9s}{'share':>8s}"]
    for block, energy in sorted(blocks.items(), key=lambda item: -item[1]):
        out.append(f"{block:42s}{energy * 1e12:9.4f}{energy / measured:8.1%}")
    out += [f"{'assigned':42s}{assigned * 1e12:9.4f}{assigned / measured:8.1%}",
            f"{'measured, ' + MEASURE + ' times VDD':42s}{measured * 1e12:9.4f}{1:8.1%}",
            f"{'unassigned (measured less assigned)':42s}{unassigned * 1e12:9.4f}{unassigned / measured:8.1%}",
            f"of the assigned figure, {coupling * 1e12:.4f} pJ is in capacitors between two nets that both move, "
            "counted in full on each",
            "assigned with other reversal bands: " + ", ".join(f"{band:g} of VDD {energy * 1e12:.4f} pJ"
                                                              for band, energy in spread),
            f"read_energy_pj {logged[0]:.4f} in the rerun, {logged[1]:.4f} in the run, VDD {vdd:g} V"]
    return "\n".join(out), assigned, unassigned


def open_run(path):
    """The run folder of a signoff sim run (or the --out folder of one run), its deck and its log."""
    if path.is_dir() and not (path / "run.sp").is_file():
        runs = sorted(path.glob("spec/*/*/run.sp"))
        if len(runs) != 1:
            raise NetEnergyError(f"{path} holds {len(runs)} run decks (spec/BENCH/RUN/run.sp), expected one")
        path = runs[0].parent
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (path / name).is_file():
            raise NetEnergyError(f"the run folder {path} has no {name}")
    return path, (path / "run.sp").read_text(), (path / "run.log").read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff sim run of the energy testbench, or its --out")
    parser.add_argument("out", type=Path, help="folder for the reruns and their logs")
    parser.add_argument("--macro", default="sram16x16", help="the macro's subcircuit")
    parser.add_argument("--column-cell", default="column", help="the subcircuit of which one instance is saved")
    parser.add_argument("--column", help="the instance to save (default: the macro's first)")
    parser.add_argument("--band", type=float, default=BAND, help="reversal ignored, as a fraction of VDD")
    parser.add_argument("--floor", type=float, default=0.002, help="pJ under which a group joins its block's rest")
    parser.add_argument("--reuse", action="store_true", help="keep an earlier rerun of the same deck")
    args = parser.parse_args()
    column_cell = args.column_cell.lower()

    # read the run
    run, deck, run_log = open_run(args.run)
    vdd = energy_split.supply(deck)
    start, stop = measured_window(run_log)
    run_pj = energy_split.read_measures(run_log, "read_energy_pj", {})["vdd"]
    print(f"net_energy: {run}, VDD {vdd:g} V, cycle {start:g} to {stop:g} s", flush=True)

    # pick the nets
    flat = flatten(parse(deck, run), args.macro.lower())
    nets, column, columns = select(flat, column_cell, args.column and args.column.lower())
    print(f"net_energy: {len(nets)} nets, column {column} of {columns}", flush=True)

    # measure the transistors
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / ".spiceinit").write_text(energy_split.spice_init())
    geometries = sorted({geometry(device) for net in nets for device in [d for d, _ in net.terminals] + net.gates})
    (args.out / "devices.sp").write_text(device_deck(deck_header(deck, run), geometries, vdd))
    print(f"net_energy: measuring {len(geometries)} transistor sizes", flush=True)
    table = device_capacitances(run_ngspice(args.out, "devices.sp", "devices.log"), geometries, vdd)

    # rerun the deck with the nets saved
    rerun = rerun_deck(deck, [net.name for net in nets], start, stop, RAW)
    earlier = [args.out / name for name in ("net_energy.sp", "net_energy.log", RAW)]
    if args.reuse and all(path.is_file() for path in earlier) and earlier[0].read_text() == rerun:
        print(f"net_energy: reusing {earlier[2]}", flush=True)
        log = earlier[1].read_text()
    else:
        shutil.copy(run / "cells.spice", args.out / "cells.spice")
        earlier[0].write_text(rerun)
        print(f"net_energy: wrote {earlier[0]}, running ngspice", flush=True)
        log = run_ngspice(args.out, "net_energy.sp", "net_energy.log")
    start, stop = measured_window(log)
    measured = energy_split.figures(energy_split.read_measures(log, MEASURE, {}), vdd, "energy")["vdd"] * 1e-12
    rerun_pj = energy_split.read_measures(log, "read_energy_pj", {})["vdd"]

    # split and print
    waves = read_raw(earlier[2])
    results = split(nets, waves, table, vdd, start, stop, args.band * vdd)
    spread = [(band, sum(energy for *_, energy in split(nets, waves, table, vdd, start, stop, band * vdd)))
              for band in SPREAD]
    text, _, _ = report(group_lines(results), share_lines(results, flat, vdd), column, columns,
                        measured, (rerun_pj, run_pj), vdd, args.floor * 1e-12, spread,
                        coupled(results, flat, column_cell, column, vdd))
    (args.out / "net_energy.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (SplitError, OSError) as error:
        sys.exit(f"net_energy: {error}")
