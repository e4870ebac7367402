"""Tests of the table measurements"""

import math

import numpy as np
import pytest

from tables import spice
from tables.__main__ import POINTS
from tables.measure import (TablesError, crossing, gate_delays, gm_over_id, propagation, transit_frequency,
                            worst)


def ramp(time, start, width, low, high):
    """Linear edge from low to high between start and start + width."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


TIME = np.linspace(0, 4e-9, 4001)


# crossings and delays
def test_crossing_finds_the_requested_edge():
    wave = ramp(TIME, 1e-9, 100e-12, 0, 1.8) - ramp(TIME, 2e-9, 100e-12, 0, 1.8)
    assert crossing(TIME, wave, 0.9, "rise") == pytest.approx(1.05e-9, abs=1e-13)
    assert crossing(TIME, wave, 0.9, "fall") == pytest.approx(2.05e-9, abs=1e-13)
    assert crossing(TIME, wave, 0.45, "rise") == pytest.approx(1.025e-9, abs=1e-13)


def test_crossing_after_skips_earlier_edges():
    wave = ramp(TIME, 1e-9, 100e-12, 0, 1.8) - ramp(TIME, 2e-9, 100e-12, 0, 1.8) + ramp(TIME, 3e-9, 100e-12, 0, 1.8)
    assert crossing(TIME, wave, 0.9, "rise", after=1.5e-9) == pytest.approx(3.05e-9, abs=1e-13)


def test_crossing_without_an_edge_fails():
    with pytest.raises(TablesError, match="no rise"):
        crossing(TIME, np.zeros_like(TIME), 0.9, "rise")
    with pytest.raises(ValueError):
        crossing(TIME, np.zeros_like(TIME), 0.9, "up")


def test_gate_delays_known_answer_and_edge_order():
    vdd = 1.8
    vin = ramp(TIME, 1e-9, 50e-12, vdd, 0) + ramp(TIME, 2.5e-9, 50e-12, 0, vdd)
    # output rises 40 ps after the falling input and falls 70 ps after the rising input
    vout = ramp(TIME, 1.04e-9, 50e-12, 0, vdd) - ramp(TIME, 2.57e-9, 50e-12, 0, vdd)
    delays = gate_delays(TIME, vin, vout, vdd, "fall")
    assert delays["tplh"] == pytest.approx(40e-12, abs=0.5e-12)
    assert delays["tphl"] == pytest.approx(70e-12, abs=0.5e-12)
    assert worst(delays) == ("tphl", pytest.approx(70e-12, abs=0.5e-12))


def test_propagation_rejects_an_output_that_never_answers():
    vdd = 1.8
    vin = ramp(TIME, 1e-9, 50e-12, 0, vdd)
    with pytest.raises(TablesError):
        propagation(TIME, vin, np.full_like(TIME, vdd), vdd, "rise")


def test_crossing_rejects_garbled_waveforms():
    wave = ramp(TIME, 1e-9, 100e-12, 0, 1.8)
    broken = wave.copy()
    broken[10] = np.nan
    with pytest.raises(TablesError, match="not a number"):
        crossing(TIME, broken, 0.9, "rise")
    with pytest.raises(TablesError, match="does not increase"):
        crossing(TIME[::-1], wave, 0.9, "rise")
    with pytest.raises(TablesError):
        crossing(TIME[:-1], wave, 0.9, "rise")


# worst pick
def test_worst_picks_the_larger_in_either_order():
    assert worst({"tphl": 30e-12, "tplh": 45e-12}) == ("tplh", 45e-12)
    assert worst({"tplh": 45e-12, "tphl": 30e-12}) == ("tplh", 45e-12)
    assert worst({"tphl": 45e-12, "tplh": 30e-12}) == ("tphl", 45e-12)
    with pytest.raises(TablesError):
        worst({})


# device figures
def test_gm_over_id_square_law_and_subthreshold():
    vgs = np.linspace(0.6, 1.8, 121)
    square = 200e-6 * (vgs - 0.45) ** 2
    assert gm_over_id(vgs, square) == pytest.approx(2 / (vgs - 0.45), rel=5e-3)
    slope = 1.4 * 0.02585
    exponential = 1e-9 * np.exp(vgs / slope)
    assert gm_over_id(vgs, exponential) == pytest.approx(np.full_like(vgs, 1 / slope), rel=1e-3)


def test_gm_over_id_rejects_bad_sweeps():
    vgs = np.linspace(0, 1, 11)
    with pytest.raises(TablesError):
        gm_over_id(vgs, np.linspace(-1e-6, 1e-6, 11))
    with pytest.raises(TablesError):
        gm_over_id(vgs[::-1], np.linspace(1e-6, 2e-6, 11))
    with pytest.raises(TablesError):
        gm_over_id(vgs, np.linspace(1e-6, 2e-6, 10))


def test_transit_frequency_known_answer():
    assert transit_frequency(1e-3, 1e-15) == pytest.approx(1e-3 / (2 * math.pi * 1e-15), rel=1e-12)
    assert transit_frequency(1e-3, 2e-15) == pytest.approx(79.577e9, rel=1e-4)
    with pytest.raises(TablesError):
        transit_frequency(1e-3, 0.0)


# ngspice output
def test_read_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("".join(f" {x:e} {2 * x:e} {x:e} {3 * x:e}\n" for x in (0.0, 1.0, 2.0, 3.0)))
    x, columns = spice.read_wrdata(path, 2)
    assert list(x) == [0, 1, 2, 3]
    assert list(columns[:, 1]) == [0, 3, 6, 9]


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    (" 0 1 0 2\n 1 1 1 2\n 1.5 1 1.5\n 2 1 2 2\n", "columns"),
    (" 0 1 0 2\n 1 x 1 2\n 2 1 2 2\n", "not numeric"),
    (" 0 1 0 2\n 1 nan 1 2\n 2 1 2 2\n", "not a number"),
    (" 0 1 0 2\n 1 1 1.1 2\n 2 1 2 2\n", "different x"),
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(TablesError, match=message):
        spice.read_wrdata(path, 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(TablesError, match="wrote no"):
        spice.read_wrdata(tmp_path / "absent.txt", 2)


def test_check_log_fails_on_errors():
    spice.check_log("Circuit: test\nNote: Simulation executed from .control section\n")
    with pytest.raises(TablesError, match="unknown subckt"):
        spice.check_log("Circuit: test\nError: unknown subckt: x1 a b tab_inv\n")
    with pytest.raises(TablesError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")


# corner naming of the locked limits
def test_skewed_corners_use_the_right_sections():
    sections = {name: section for name, section, _vdd, _temp in POINTS}
    assert sections["snfp"] == "fs"
    assert sections["fnsp"] == "sf"
    assert {(vdd, temp) for name, _s, vdd, temp in POINTS if name in ("ss", "snfp")} == {(1.62, -20)}
