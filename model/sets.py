"""Shipped parameter sets of the model and the set to use at a condition"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "model/sram16x16_params.svh"

DEFINE = re.compile(r"^`define\s+(SRAM16X16_\w+)\s+(.*)$")
ARGUMENT = re.compile(r"^\.(\w+)\(([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\)$")


# each mode's range as the model interpolates it: supply ends and temperature ends
MODES = {1: "FAST", 0: "LOW"}
SUPPLY_ENDS = {1: {"VMIN": 1.62, "VMAX": 1.98}, 0: {"VMIN": 1.35, "VMAX": 1.45}}
TEMP_ENDS = {1: {"COLD": -20.0, "HOT": 85.0}, 0: {"COLD": 0.0, "HOT": 70.0}}

# the read access terms, as the access testbench prints them, with the model's name and unit of each
TERMS = {"t_launch_ns": ("T_LAUNCH", "NS"), "t_wordline_ns": ("T_WORDLINE", "NS"), "c_rbl_ff": ("C_RBL", "FF"),
         "v_trip": ("V_TRIP", ""), "i_read_ua": ("I_READ", "UA"), "t_tap_ns": ("T_TAP", "NS"),
         "t_sae_q_ns": ("T_SAE_Q", "NS")}


def parameter(printed, mode, supply_end, temp_end):
    """The model's parameter for a term of one mode at one end of its range, e.g. T_TAP_LOW_VMAX_COLD_NS."""
    base, unit = TERMS[printed]
    name = f"{base}_{MODES[mode]}_{supply_end}_{temp_end}"
    return f"{name}_{unit}" if unit else name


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


def set_name(corner):
    """The set that the model's page directs for a process corner; supply and temperature go to the instance."""
    return f"SRAM16X16_{corner.upper()}"


def directed(corner, path=SHIPPED):
    """Name and parameters of the shipped set for a corner."""
    path = Path(path)
    if not path.is_file():
        raise SetError(f"{path}: no parameter file")
    sets = read_sets(path.read_text())
    name = set_name(corner)
    if name not in sets:
        raise SetError(f"{path} has no set {name}")
    return name, sets[name]
