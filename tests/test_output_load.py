"""Read access and first change of Q against the output load"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/datasheet"))

import check_reads  # noqa: E402
import energy_split  # noqa: E402
import output_load  # noqa: E402

CASES = ROOT / "tests/cases/output_load"


def waves(name):
    return check_reads.load_waves(CASES / name)


def log(name):
    return (CASES / name).read_text()


def test_crossing_in_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert output_load.crossing(time, wave, 0.25, True, 0.0, 4.0) == pytest.approx(0.25)
    assert output_load.crossing(time, wave, 0.25, False, 0.0, 4.0) == pytest.approx(1.75)
    assert output_load.crossing(time, wave, 0.25, True, 0.5, 4.0) == pytest.approx(2.25)
    assert output_load.crossing(time, wave, 0.25, True, 0.5, 2.0) is None


def test_known_first_change_and_access():
    result = output_load.measure_run(waves("waves_good.txt"), log("run_good.log"))
    # q9 rises first, 0.8 ns after CLK plus a tenth of its 200 ps ramp
    assert result["first_change_ns"] == pytest.approx(0.82, abs=1e-4)
    assert result["first_change_bit"] == "q9 rise"
    # q12 falls last, 1.3 ns after CLK plus half its ramp
    assert result["access_ns"] == pytest.approx(1.4, abs=1e-4)
    assert result["access_bit"] == "q12 fall"
    # q15, the drawn column's bit, rises 0.95 ns after CLK and falls 1.15 ns after it
    assert result["drawn_first_change_ns"] == pytest.approx(0.97, abs=1e-4)


def test_each_read_on_its_own_edge():
    data = waves("waves_good.txt")
    period, supply = check_reads.settings(data)
    assert (period, supply) == pytest.approx((5e-9, 1.8))
    fall = output_load.read_times(data, 3, "fall", supply, period)
    rise = output_load.read_times(data, 5, "rise", supply, period)
    assert fall[4]["first_ns"] == pytest.approx(0.92, abs=1e-4)
    assert fall[0]["half_ns"] == pytest.approx(1.1, abs=1e-4)
    assert rise[0]["first_ns"] == pytest.approx(1.12, abs=1e-4)
    assert rise[15]["half_ns"] == pytest.approx(1.05, abs=1e-4)
    with pytest.raises(output_load.LoadError, match="not at 0 V"):
        output_load.read_times(data, 3, "rise", supply, period)


def test_picks_in_both_orders():
    bits = [{"bit": 1, "edge": "fall", "first_ns": 0.9, "half_ns": 1.2},
            {"bit": 2, "edge": "rise", "first_ns": 0.7, "half_ns": 1.0}]
    for order in (bits, bits[::-1]):
        assert output_load.slowest(order)["bit"] == 1
        assert output_load.earliest(order)["bit"] == 2


def test_shortest_over_hot_and_cold_in_both_orders():
    rows = [{"mode": "fast", "corner": "ff_hot_fast", "first_change_ns": "0.95"},
            {"mode": "fast", "corner": "ff_cold_fast", "first_change_ns": "0.88"},
            {"mode": "fast", "corner": "ss_cold_fast", "first_change_ns": "0.50"},
            {"mode": "low", "corner": "ff_cold_low", "first_change_ns": "1.40"},
            {"mode": "low", "corner": "ff_hot_low", "first_change_ns": "1.31"}]
    for order in (rows, rows[::-1]):
        assert output_load.shortest(order, "fast")["corner"] == "ff_cold_fast"
        assert output_load.shortest(order, "low")["corner"] == "ff_hot_low"
    with pytest.raises(output_load.LoadError):
        output_load.shortest(rows[:3], "low")


def test_bit_that_never_changes_is_refused():
    with pytest.raises(output_load.LoadError, match="q4"):
        output_load.measure_run(waves("waves_stuck_q4.txt"), log("run_good.log"))


def test_missing_bit_is_refused():
    with pytest.raises(output_load.LoadError, match="q7"):
        output_load.measure_run(waves("waves_no_q7.txt"), log("run_good.log"))


def test_garbled_waveform_is_refused():
    with pytest.raises(check_reads.WaveformError):
        waves("waves_garbled.txt")


def test_measure_that_disagrees_with_the_waveform_is_refused():
    with pytest.raises(output_load.LoadError, match="q3 fall"):
        output_load.measure_run(waves("waves_good.txt"), log("run_q3_fall_5ps.log"))


def test_log_without_the_access_measure_is_refused():
    text = "".join(line for line in log("run_good.log").splitlines(True) if not line.startswith("t_access_ns"))
    with pytest.raises(energy_split.SplitError, match="t_access_ns"):
        output_load.measure_run(waves("waves_good.txt"), text)
