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


# the rule for a simulator setting: bits, Q and SAE crossings within 10 ps, figures within 1%

sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "reads"))
from make_cases import OPS, table  # noqa: E402


def edge(times, at, rising=True, slope=18e9, supply=1.8):
    """A 1.8 V edge of 10 V/ns whose middle is at at."""
    level = np.clip((times - at) * slope / supply + 0.5, 0, 1) * supply
    return level if rising else supply - level


def test_crossing_of_a_known_edge():
    times = np.linspace(0, 2e-9, 401)
    found = compare_waves.crossings(times, edge(times, 1.0e-9), 0.9, 0.09)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(1.0e-9, abs=0.2e-12)
    assert found[0][1] == 1
    falling = compare_waves.crossings(times, edge(times, 0.7e-9, rising=False), 0.9, 0.09)
    assert falling[0][1] == -1 and falling[0][0] == pytest.approx(0.7e-9, abs=0.2e-12)


def test_ripple_inside_the_band_is_no_crossing():
    times = np.linspace(0, 2e-9, 2001)
    wave = edge(times, 1.0e-9) + np.where((times > 1.3e-9) & (times < 1.4e-9), -0.85, 0.0)
    # the dip to 0.95 V stays above the band's low edge of 0.81 V
    assert len(compare_waves.crossings(times, wave, 0.9, 0.09)) == 1


def runs(shifts):
    """Two waveform records with the SAE vector; shifts = {vector: seconds} applied to the second."""
    times = np.linspace(0, 4e-9, 4001)
    first = {"time": times, "v(tper_ns)": np.full(times.shape, 5.0), "v(vdd)": np.full(times.shape, 1.8),
             "v(q0)": edge(times, 1.0e-9), "v(q1)": edge(times, 2.0e-9, rising=False),
             "v(xsram.sae)": edge(times, 3.0e-9)}
    second = dict(first)
    for name, shift in shifts.items():
        rising = name != "v(q1)"
        second[name] = edge(times, {"v(q0)": 1.0e-9, "v(q1)": 2.0e-9, "v(xsram.sae)": 3.0e-9}[name] + shift, rising)
    return first, second


def test_largest_shift_in_both_orders():
    first, second = runs({"v(q0)": 3e-12, "v(xsram.sae)": 8e-12})
    names = ["v(q0)", "v(q1)", "v(xsram.sae)"]
    for a, b in ((first, second), (second, first)):
        (shift, name, _), differing = compare_waves.crossing_shift(a, b, names)
        assert shift == pytest.approx(8e-12, abs=0.3e-12)
        assert name == "v(xsram.sae)"
        assert differing == []


def test_swapped_edge_differs():
    first, second = runs({})
    second["v(q0)"] = edge(first["time"], 1.0e-9, rising=False)
    (_, _, _), differing = compare_waves.crossing_shift(first, second, ["v(q0)", "v(q1)"])
    assert differing and differing[0].startswith("v(q0)")


def test_missing_sae_fails():
    first, second = runs({})
    del second["v(xsram.sae)"]
    with pytest.raises(WaveformError):
        compare_waves.crossing_shift(first, second, ["v(q0)", "v(xsram.sae)"])


def test_figure_changes():
    changes = compare_waves.figure_changes({"bit_errors": 0.0, "wl_glitch_mv": 100.0},
                                           {"bit_errors": 0.0, "wl_glitch_mv": 101.5})
    assert changes["bit_errors"] == 0.0
    assert changes["wl_glitch_mv"] == pytest.approx(0.015)
    assert compare_waves.figure_changes({"a": 0.0}, {"a": 1.0})["a"] == float("inf")
    with pytest.raises(WaveformError):
        compare_waves.figure_changes({"a": 1.0}, {"b": 1.0})


@pytest.mark.parametrize("text", ["", "check_reads: checker\n", "bit_errors = many\n"])
def test_garbled_post_log_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(WaveformError):
        compare_waves.read_figures(path)


def run_folder(path, names, rows, figures):
    path.mkdir()
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (path / "waves.txt").write_text(text)
    (path / "post.log").write_text("check_reads: test\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))


def with_sae(names, rows, delay_ns=0.0):
    """The read cases' rows with an SAE that pulses high from 2 ns to 3 ns after each clock edge."""
    extended = []
    for row in rows:
        phase = (row[0] * 1e9 - delay_ns) % 10.0
        extended.append(list(row) + [1.8 if 2.0 <= phase <= 3.0 else 0.0])
    return names + ["v(xsram.sae)"], extended


def test_compare_of_run_folders(tmp_path):
    names, rows = with_sae(*table())
    run_folder(tmp_path / "a", names, rows, {"bit_errors": 0, "wl_glitch_mv": 40.0})
    run_folder(tmp_path / "b", names, rows, {"bit_errors": 0, "wl_glitch_mv": 40.2})
    result = compare_waves.compare(tmp_path / "a", tmp_path / "b", OPS)
    assert result["equivalent"] and result["bit_changes"] == 0 and result["shift"] == 0.0
    # a flipped bit and a 2% figure each break the rule
    run_folder(tmp_path / "c", *with_sae(*table(flip=(1, 6))), {"bit_errors": 1, "wl_glitch_mv": 40.0})
    flipped = compare_waves.compare(tmp_path / "a", tmp_path / "c", OPS)
    assert flipped["bit_changes"] == 1 and not flipped["equivalent"]
    run_folder(tmp_path / "d", names, rows, {"bit_errors": 0, "wl_glitch_mv": 40.8})
    assert not compare_waves.compare(tmp_path / "a", tmp_path / "d", OPS)["equivalent"]


def test_compare_without_post_log_fails(tmp_path):
    names, rows = with_sae(*table())
    run_folder(tmp_path / "a", names, rows, {"bit_errors": 0})
    run_folder(tmp_path / "b", names, rows, {"bit_errors": 0})
    (tmp_path / "b" / "post.log").unlink()
    with pytest.raises(WaveformError):
        compare_waves.compare(tmp_path / "a", tmp_path / "b", OPS)
