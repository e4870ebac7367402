"""Pin capacitance and datasheet plot measurements"""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "benches", "datasheet"))

import pin_cap  # noqa: E402
import plots  # noqa: E402

FF = 1e-15
RUN_DECK = "* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n"
EXTRACTED_CELLS = "* The cells of bench pin_cap\n* column, extracted by Magic\n.subckt column D VDD VSS\n.ends\n"
SCHEMATIC_CELLS = "* The cells of bench pin_cap\n* column\n.subckt column D VDD VSS\n.ends\n"


def run_folder(tmp_path, result="ramp_cap.txt", log="Note: Simulation executed from .control section\n",
               cells=EXTRACTED_CELLS):
    folder = tmp_path / "tt"
    folder.mkdir()
    if result:
        shutil.copy(os.path.join(CASES, result), folder / pin_cap.RESULT_FILE)
    if log is not None:
        (folder / pin_cap.LOG_FILE).write_text(log)
    (folder / pin_cap.DECK_FILE).write_text(RUN_DECK)
    (folder / pin_cap.CELLS_FILE).write_text(cells)
    return str(folder)


def known_edges():
    table = pin_cap.read_table(os.path.join(CASES, "ramp_cap.txt"))
    return table, pin_cap.measure(table, pins=("clk", "en"))


# charge of a ramp into a known capacitor
def test_known_capacitors():
    _, edges = known_edges()
    found = [(edge.pin, edge.direction, edge.capacitance / FF) for edge in edges]
    print("pin_cap: known capacitors", found)
    assert [(pin, direction) for pin, direction, _ in found] == [
        ("clk", "rise"), ("clk", "fall"), ("en", "rise"), ("en", "fall")]
    for pin, _, farads in found:
        assert farads == pytest.approx({"clk": 20.0, "en": 35.0}[pin], rel=0.01)


def test_edge_times_and_state():
    _, edges = known_edges()
    assert [edge.time / 1e-9 for edge in edges] == pytest.approx([2.05, 6.05, 10.05, 14.05], abs=1e-3)
    assert {edge.state for edge in edges} == {pin_cap.IDLE}


def test_swapped_current_fails():
    table, _ = known_edges()
    table["vclk#branch"] = -table["vclk#branch"]
    with pytest.raises(pin_cap.PinCapError, match="wrong way"):
        pin_cap.measure(table, pins=("clk",))


def test_swapped_voltage_fails():
    table, _ = known_edges()
    table["v(clk)"] = 1.8 - table["v(clk)"]
    with pytest.raises(pin_cap.PinCapError, match="wrong way"):
        pin_cap.measure(table, pins=("clk",))


def test_unsettled_edge_fails():
    table, _ = known_edges()
    # a steady 10 uA into EN puts 5 fC into the last 0.5 ns of each of its windows
    table["ven#branch"] = table["ven#branch"] - 10e-6
    with pytest.raises(pin_cap.PinCapError, match="not settled"):
        pin_cap.measure(table, pins=("en",))


def test_close_edges_fail():
    table, _ = known_edges()
    time = table["time"]
    # move EN's rise to 7 ns, 1 ns after CLK falls
    table["v(en)"] = np.interp(time, [0, 7e-9, 7.1e-9, 14e-9, 14.1e-9, 1], [0, 0, 1.8, 1.8, 0, 0])
    with pytest.raises(pin_cap.PinCapError, match="followed by another"):
        pin_cap.measure(table, pins=("clk", "en"))


def test_partial_swing_fails():
    table, _ = known_edges()
    table["v(clk)"] = 0.6 * table["v(clk)"]
    with pytest.raises(pin_cap.PinCapError, match="not rail to rail"):
        pin_cap.measure(table, pins=("clk",))


def test_enabled_state():
    table, _ = known_edges()
    table["v(we)"] = np.full_like(table["time"], 1.8)
    states = [(edge.pin, edge.state) for edge in pin_cap.measure(table, pins=("clk", "en"))]
    # CLK sees EN high only between EN's edges, which come after it here
    assert states == [("clk", pin_cap.IDLE), ("clk", pin_cap.IDLE),
                      ("en", pin_cap.ENABLED), ("en", pin_cap.ENABLED)]


# larger of two edges, in both orders
def edge(pin, direction, state, femtofarads):
    return pin_cap.Edge(pin, direction, state, 0.0, femtofarads * FF)


@pytest.mark.parametrize("order", [1, -1])
def test_larger_edge_both_orders(order):
    edges = [edge("clk", "rise", pin_cap.IDLE, 11.0), edge("clk", "fall", pin_cap.IDLE, 12.5),
             edge("clk", "rise", pin_cap.ENABLED, 14.0), edge("clk", "fall", pin_cap.ENABLED, 13.0),
             edge("d0", "rise", pin_cap.IDLE, 3.5), edge("d0", "fall", pin_cap.IDLE, 2.5)][::order]
    rows = {row["pin"]: row for row in pin_cap.pin_table(edges, pins=("clk", "d0"))}
    assert rows["clk"]["capacitance"] / FF == pytest.approx(14.0)
    assert rows["clk"]["edge"] == "rise (%s)" % pin_cap.ENABLED
    assert rows["d0"]["capacitance"] / FF == pytest.approx(3.5)
    assert rows["d0"]["edge"] == "rise (idle)"
    assert rows["clk"]["kinds"][("fall", pin_cap.IDLE)] / FF == pytest.approx(12.5)


@pytest.mark.parametrize("order", [1, -1])
def test_repeated_edge_keeps_larger(order):
    edges = [edge("en", "rise", pin_cap.IDLE, 4.0), edge("en", "rise", pin_cap.IDLE, 6.0),
             edge("en", "fall", pin_cap.IDLE, 5.0)][::order]
    row = pin_cap.pin_table(edges, pins=("en",))[0]
    assert row["kinds"][("rise", pin_cap.IDLE)] / FF == pytest.approx(6.0)
    assert row["capacitance"] / FF == pytest.approx(6.0)


def test_clk_needs_both_states():
    edges = [edge("clk", "rise", pin_cap.IDLE, 11.0), edge("clk", "fall", pin_cap.IDLE, 12.0)]
    with pytest.raises(pin_cap.PinCapError, match="CLK must switch"):
        pin_cap.pin_table(edges, pins=("clk",))


def test_pin_without_falling_edge_fails():
    with pytest.raises(pin_cap.PinCapError, match="no fall edge"):
        pin_cap.pin_table([edge("mode", "rise", pin_cap.IDLE, 5.0)], pins=("mode",))


# missing and garbled ngspice output
def test_missing_result_fails(tmp_path):
    folder = run_folder(tmp_path, result=None)
    with pytest.raises(pin_cap.PinCapError, match="missing result"):
        pin_cap.folder_edges(folder)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, log=None)
    with pytest.raises(pin_cap.PinCapError, match="missing simulator log"):
        pin_cap.folder_edges(folder)


@pytest.mark.parametrize("case, message", [("truncated.txt", "truncated"), ("garbled.txt", "not numeric")])
def test_garbled_result_fails(tmp_path, case, message):
    folder = run_folder(tmp_path, result=case)
    with pytest.raises(pin_cap.PinCapError, match=message):
        pin_cap.read_table(os.path.join(folder, pin_cap.RESULT_FILE))


def test_ngspice_error_fails(tmp_path):
    folder = run_folder(tmp_path, log="Error: no such vector ven#branch\n")
    with pytest.raises(pin_cap.PinCapError, match="ngspice error"):
        pin_cap.folder_edges(folder)


def test_missing_pin_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(pin_cap.PinCapError, match="no vector vwe#branch"):
        pin_cap.folder_edges(folder)


def test_main_fails_on_bad_folder(tmp_path, capsys):
    folder = run_folder(tmp_path, result="garbled.txt")
    assert pin_cap.main(["pin_cap.py", folder]) == 1
    assert "not numeric" in capsys.readouterr().err


# source of the run and the table
def test_netlist_source(tmp_path):
    assert pin_cap.netlist_source(run_folder(tmp_path)).startswith("extracted (column from layout")
    other = tmp_path / "other"
    other.mkdir()
    assert pin_cap.netlist_source(run_folder(other, cells=SCHEMATIC_CELLS)) == "schematic"


def test_csv_lists_each_pin(tmp_path):
    folder = run_folder(tmp_path)
    edges = [edge(pin, direction, pin_cap.IDLE, 2.0 + k) for k, pin in enumerate(pin_cap.PINS)
             for direction in ("rise", "fall")]
    edges += [edge("clk", "rise", pin_cap.ENABLED, 9.0), edge("clk", "fall", pin_cap.ENABLED, 8.0)]
    path = tmp_path / "pin_capacitance.csv"
    pin_cap.write_csv(str(path), pin_cap.pin_table(edges), folder)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/datasheet/pin_cap.py")
    assert "tt, 1.8 V, 27 C" in lines[0] and "source: extracted" in lines[0]
    rows = {line.split(",")[0]: line.split(",") for line in lines[2:]}
    assert all(len(row) == 8 for row in rows.values())
    assert sorted(rows) == sorted(["CLK", "EN", "WE", "MODE", "A[3:0]", "D[15:0]"])
    assert rows["CLK"][2] == "9.00" and rows["D[15:0]"][1] == "D0"


# butterfly squares
def step_inverter(x, trip, vdd, width=1e-3):
    return vdd * np.clip((trip + width / 2 - x) / width, 0.0, 1.0)


@pytest.mark.parametrize("trip_a, trip_b", [(0.5, 0.6), (0.6, 0.5)])
def test_snm_squares_sit_in_their_lobes(trip_a, trip_b):
    vdd = 1.2
    x = np.linspace(0, vdd, 1201)
    squares = plots.snm_squares(x, step_inverter(x, trip_a, vdd), step_inverter(x, trip_b, vdd))

    # Ideal inverters bound the lobe holding Q low by Q < trip_a and QB > trip_b, the other by the reverse.
    (q_low, qb_low, side_low), (q_high, qb_high, side_high) = squares
    assert side_low == pytest.approx(min(trip_a, vdd - trip_b), abs=2e-3)
    assert side_high == pytest.approx(min(vdd - trip_a, trip_b), abs=2e-3)
    tolerance = 3e-3
    assert q_low > -tolerance and q_low + side_low < trip_a + tolerance
    assert qb_low > trip_b - tolerance and qb_low + side_low < vdd + tolerance
    assert q_high > trip_a - tolerance and q_high + side_high < vdd + tolerance
    assert qb_high > -tolerance and qb_high + side_high < trip_b + tolerance


# write margin statistics
def sample_folders(tmp_path, values):
    bench = tmp_path / "write"
    for k, value in enumerate(values, 1):
        folder = bench / ("snfp_temp_0.0_vdd_1.35_sample_%d" % k)
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("write 0 trip 1 mV\nmargin_mv = %s\n" % value)
        (folder / pin_cap.CELLS_FILE).write_text("* The cells of bench write\n* bitcell8t\n")
    return str(bench)


def test_statistics_known_answer():
    mean, sigma, low = plots.statistics([300.0, 310.0, 320.0, 330.0])
    assert mean == pytest.approx(315.0)
    assert sigma == pytest.approx(math.sqrt(500.0 / 3.0))
    assert low == pytest.approx(315.0 - 4 * math.sqrt(500.0 / 3.0))


def test_write_margins_in_sample_order(tmp_path):
    values, first = plots.read_write_margins(sample_folders(tmp_path, [250, 260, 270]), 3)
    assert list(values) == [250, 260, 270]
    assert plots.run_condition(first) == "snfp 1.35 V 0 C"


def test_missing_sample_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="expected 1 to 4"):
        plots.read_write_margins(sample_folders(tmp_path, [250, 260, 270]), 4)


def test_garbled_margin_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_write_margins(sample_folders(tmp_path, [250, "2.6e2.1", 270]), 3)


def test_missing_margin_fails(tmp_path):
    bench = sample_folders(tmp_path, [250, 260])
    os.remove(os.path.join(bench, "snfp_temp_0.0_vdd_1.35_sample_2", "post.log"))
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_write_margins(bench, 2)


def test_write_row_from_limits():
    samples, limit = plots.write_row()
    assert samples == 40 and limit == 140
