"""Waveform comparison tests"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import compare_waves  # noqa: E402
from check_reads import WaveformError  # noqa: E402


def ramp(times, offset=0.0, delay=0.0):
    """Q0 rises from 0 to 1.8 V over 1 ns at 5 ns plus delay; Q1 stays at 1.8 V plus offset."""
    times = np.asarray(times, dtype=float)
    q0 = np.clip((times - 5e-9 - delay) / 1e-9, 0, 1) * 1.8
    return {"time": times, "v(q0)": q0, "v(q1)": np.full(times.shape, 1.8 + offset)}


def test_offset_is_found_on_its_vector():
    first = ramp(np.linspace(0, 10e-9, 101))
    second = ramp(np.linspace(0, 10e-9, 51), offset=0.015)
    volts, name, _ = compare_waves.largest_difference(first, second)
    assert volts == pytest.approx(0.015, abs=1e-9)
    assert name == "v(q1)"


def test_shifted_edge_in_both_orders():
    # a 10 ps shift of a 1.8 V/ns edge is 18 mV
    first = ramp(np.linspace(0, 10e-9, 2001))
    second = ramp(np.linspace(0, 10e-9, 1501), delay=10e-12)
    for a, b in ((first, second), (second, first)):
        volts, name, when = compare_waves.largest_difference(a, b)
        assert volts == pytest.approx(0.018, rel=0.05)
        assert name == "v(q0)"
        assert 5e-9 <= when <= 6.01e-9


def test_missing_vector_fails():
    first = ramp(np.linspace(0, 10e-9, 11))
    second = ramp(np.linspace(0, 10e-9, 11))
    del second["v(q1)"]
    with pytest.raises(WaveformError):
        compare_waves.largest_difference(first, second)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(q0)\n0 0\n1e-9 x\n2e-9 1.8\n")
    with pytest.raises(WaveformError):
        compare_waves.load_waves(str(path))
