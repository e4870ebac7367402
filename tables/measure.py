"""Waveform and device measurements"""

import math

import numpy as np


class TablesError(RuntimeError):
    """A simulation result that cannot be measured."""


def crossing(time, voltage, level, edge, after=0.0):
    """First time after `after` at which `voltage` crosses `level` in the direction `edge` ("rise" or "fall")."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or time.size < 2:
        raise TablesError("crossing needs two equal one-dimensional vectors of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise TablesError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise TablesError("waveform time does not increase")

    # find the first interval that brackets the level in the requested direction
    below = voltage < level
    if edge == "rise":
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    hits = hits[time[1:][hits] > after]
    if hits.size == 0:
        raise TablesError(f"no {edge} through {level:.4g} V after {after:.4g} s")
    i = hits[0]
    t0, t1, v0, v1 = time[i], time[i + 1], voltage[i], voltage[i + 1]
    crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if crossed <= after:
        raise TablesError(f"no {edge} through {level:.4g} V after {after:.4g} s")
    return crossed


def propagation(time, vin, vout, vdd, in_edge, after=0.0):
    """Delay from the input's 50% crossing (edge `in_edge`) to the output's opposite 50% crossing."""
    out_edge = "fall" if in_edge == "rise" else "rise"
    start = crossing(time, vin, vdd / 2, in_edge, after)
    stop = crossing(time, vout, vdd / 2, out_edge, start)
    return stop - start


def gate_delays(time, vin, vout, vdd, first_edge):
    """Output-fall and output-rise delays of an inverting gate whose input makes `first_edge`, then the other edge."""
    second_edge = "fall" if first_edge == "rise" else "rise"
    first = propagation(time, vin, vout, vdd, first_edge)
    second_start = crossing(time, vin, vdd / 2, first_edge)
    second = propagation(time, vin, vout, vdd, second_edge, second_start)
    if first_edge == "rise":
        return {"tphl": first, "tplh": second}
    return {"tphl": second, "tplh": first}


def worst(delays):
    """Name and value of the largest entry of a mapping of delays."""
    if not delays:
        raise TablesError("no delays to choose from")
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]


def gm_over_id(vgs, drain_current):
    """Transconductance efficiency d(ln ID)/dVGS from a drain current sweep, in 1/V."""
    vgs = np.asarray(vgs, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if vgs.shape != drain_current.shape or vgs.size < 3:
        raise TablesError("gm/ID needs equal sweeps of at least three points")
    if np.any(drain_current <= 0) or not np.all(np.isfinite(drain_current)):
        raise TablesError("drain current must be positive and finite for gm/ID")
    if np.any(np.diff(vgs) <= 0):
        raise TablesError("gate voltage sweep does not increase")
    # differentiate ln ID, which is exact for the exponential region and stable on a 10 mV grid
    return np.gradient(np.log(drain_current), vgs, edge_order=2)


def transit_frequency(gm, cgg):
    """fT = gm / (2 pi Cgg), in Hz."""
    gm = np.asarray(gm, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0) or not np.all(np.isfinite(cgg)):
        raise TablesError("gate capacitance must be positive and finite for fT")
    return gm / (2 * math.pi * cgg)
