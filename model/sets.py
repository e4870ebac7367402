"""Shipped parameter sets of the model and the set to use at a condition"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "model/sram16x16_params.svh"

DEFINE = re.compile(r"^`define\s+(SRAM16X16_\w+)\s+(.*)$")
ARGUMENT = re.compile(r"^\.(\w+)\(([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\)$")

# temperature ends of each mode, as the access rows run them
TEMPERATURE_ENDS = {1: (-20.0, 85.0), 0: (0.0, 70.0)}
MODES = {1: "FAST", 0: "LOW"}


class SetError(RuntimeError):
    pass


def read_sets(text):
    """Every set of a parameter file, by macro name, as a dict of parameter values."""
    sets = {}
    for number, line in enumerate(text.splitlines(), start=1):
        found = DEFINE.match(line.strip())
        if not found:
            continue
        params = {}
        for argument in found.group(2).split(","):
            value = ARGUMENT.match(argument.strip())
            if not value:
                raise SetError(f"line {number}: unreadable argument {argument.strip()!r} of {found.group(1)}")
            params[value.group(1)] = float(value.group(2))
        sets[found.group(1)] = params
    if not sets:
        raise SetError("the parameter file defines no set")
    return sets


def temp_label(temp):
    return f"M{-temp:g}C" if temp < 0 else f"{temp:g}C"


def set_name(corner, mode, temp):
    """The set that the model's page directs for a condition: its corner and mode, at the nearer temperature end."""
    if mode not in MODES:
        raise SetError(f"mode {mode} is neither 1 (fast) nor 0 (low)")
    cold, hot = TEMPERATURE_ENDS[mode]
    end = cold if abs(temp - cold) <= abs(temp - hot) else hot
    return f"SRAM16X16_{corner.upper()}_{MODES[mode]}_{temp_label(end)}"


def directed(corner, mode, temp, path=SHIPPED):
    """Name and parameters of the shipped set for a condition."""
    path = Path(path)
    if not path.is_file():
        raise SetError(f"{path}: no parameter file")
    sets = read_sets(path.read_text())
    name = set_name(corner, mode, temp)
    if name not in sets:
        raise SetError(f"{path} has no set {name}")
    return name, sets[name]
