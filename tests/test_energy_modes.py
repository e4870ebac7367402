"""Energy per cycle in both modes and its testbench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/datasheet"))

import energy_decks  # noqa: E402
import energy_modes  # noqa: E402
import make_decks  # noqa: E402
import patterns  # noqa: E402

CASES = ROOT / "tests/cases/energy_modes"


def case(name):
    return (CASES / name).read_text()


def test_energies_from_the_charges():
    figures = energy_modes.energies(case("energy_good.log"), 1.8)
    assert figures["write"] == pytest.approx(2.7, rel=1e-6)
    assert figures["read"] == pytest.approx(4.5, rel=1e-6)
    # two idle cycles in the window, so the energy per cycle is half the window's
    assert figures["idle"] == pytest.approx(0.36, rel=1e-6)


def test_supply_other_than_the_decks_is_refused():
    with pytest.raises(energy_modes.EnergyError, match="write_energy_pj"):
        energy_modes.energies(case("energy_good.log"), 1.4)


def test_charge_into_the_supply_is_refused():
    with pytest.raises(energy_modes.EnergyError, match="idle"):
        energy_modes.energies(case("energy_positive_idle.log"), 1.8)


def test_printed_energy_that_disagrees_is_refused():
    with pytest.raises(energy_modes.EnergyError, match="read_energy_pj"):
        energy_modes.energies(case("energy_printed_twice.log"), 1.8)


def test_missing_measure_is_refused():
    with pytest.raises(energy_modes.SplitError, match="write_charge"):
        energy_modes.energies(case("energy_missing_write.log"), 1.8)


def test_garbled_measure_is_refused():
    with pytest.raises(energy_modes.SplitError, match="read_charge"):
        energy_modes.energies(case("energy_garbled.log"), 1.8)


def test_leakage_per_bit():
    assert energy_modes.leakage(case("leak_good.log")) == pytest.approx(2.0, rel=1e-6)


def test_failed_leakage_measure_is_refused():
    with pytest.raises(energy_modes.SplitError, match="idle_current"):
        energy_modes.leakage(case("leak_garbled.log"))


def test_window_of_the_idle_cycles():
    start, stop = energy_modes.window(case("energy_good.log"), "idle_charge")
    assert (start, stop) == pytest.approx((115e-9, 125e-9))
    with pytest.raises(energy_modes.EnergyError):
        energy_modes.window(case("leak_good.log"), "idle_charge")


def test_supply_split_of_the_idle_cycles():
    split = energy_modes.split_energies(case("split_good.log"), 1.8, 2)
    assert split["vdd_clock"] == pytest.approx(0.18, rel=1e-6)
    assert split["vdd_dummy"] == pytest.approx(0.108, rel=1e-6)
    assert split["vdd"] == pytest.approx(0.0108, rel=1e-6)
    assert "vdd_write" not in split
    rows = energy_modes.supply_rows(split, sum(split.values()), "fast", "tt_fast")
    assert [row["part"] for row in rows[:2]] == ["clock buffer and register clocks", "dummy register and predecode, CLKD"]
    assert {row["block"] for row in rows[:-1]} == {"ctrl", "column", "decoder", "replica"}
    assert rows[-1]["part"] == "total" and float(rows[-1]["energy_pj"]) == pytest.approx(0.36, abs=1e-4)


def test_supply_split_missing_a_part_is_refused():
    with pytest.raises(energy_modes.SplitError, match="vdd_clock"):
        energy_modes.split_energies(case("split_missing_clock.log"), 1.8, 2)


def test_supply_split_that_misses_the_testbench_total_is_refused():
    split = energy_modes.split_energies(case("split_good.log"), 1.8, 2)
    with pytest.raises(energy_modes.EnergyError, match="totals"):
        energy_modes.supply_rows(split, 2 * sum(split.values()), "fast", "tt_fast")


def test_net_rows_keep_large_groups_and_sum_the_rest():
    groups = [("ctrl", "xctrl.ckp", 1, 0.10), ("ctrl", "xctrl.xrt.m", 1, 0.0004),
              ("ctrl", "xctrl.xra*.m", 4, 0.0005), ("decoder", "xdec.x*", 8, 0.02)]
    rows = energy_modes.net_rows(groups, 0.125, "fast", "tt_fast")
    parts = {row["part"]: float(row["energy_pj"]) for row in rows}
    assert parts["xctrl.ckp"] == pytest.approx(0.1)
    assert parts["xdec.x*"] == pytest.approx(0.02)
    rest = [row for row in rows if row["part"].startswith("rest")]
    assert len(rest) == 1 and rest[0]["block"] == "ctrl" and rest[0]["nets"] == 5
    assert parts["unassigned (measured less assigned)"] == pytest.approx(0.125 - 0.1209, abs=1e-4)


def test_configuration_corners_and_modes():
    points = energy_modes.corners()
    assert points["tt_fast"] == {"process": "tt", "vdd": 1.8, "temp": 27.0, "mode": 1}
    assert points["tt_low"] == {"process": "tt", "vdd": 1.4, "temp": 27.0, "mode": 0}
    assert points["ss_fast"]["vdd"] == 1.62 and points["ff_fast"]["temp"] == 85.0
    assert set(energy_modes.ENERGY_CORNERS) <= set(points)


def test_corner_without_a_mode_is_refused(tmp_path):
    config = tmp_path / "energy.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(energy_modes.EnergyError, match="mode"):
        energy_modes.corners(config)


def test_measured_cycles_are_the_ops_they_name():
    ops = energy_decks.energy_ops()
    first, count = energy_decks.MEASURED["write"]
    assert count == 1 and ops[first] == patterns.Op("write", 0, 0)
    assert ops[first - 1] == patterns.Op("write", 15, patterns.ALL_ONES)
    first, count = energy_decks.MEASURED["read"]
    assert ops[first] == patterns.Op("read", 0, 0) and ops[first - 1].data == patterns.ALL_ONES
    first, count = energy_decks.MEASURED["idle"]
    assert count == 2 and ops[first - 1].kind == ops[first].kind == ops[first + 1].kind == "idle"
    assert ops[first - 2].kind == "read" and first + count < len(ops)


def test_energy_deck_windows():
    deck = energy_decks.energy_deck()
    assert ".meas tran write_charge integ i(VDD) from={19*tper} to={20*tper}" in deck
    assert ".meas tran idle_charge integ i(VDD) from={23*tper} to={25*tper}" in deck
    assert ".meas tran idle_energy_pj param='-idle_charge*vdd*1e12/2'" in deck
    assert f".param tper={{mode > 0.5 ? {make_decks.RATED_CYCLE[1]} : {make_decks.RATED_CYCLE[0]}}}" in deck
    assert ".include ../../cells/sram16x16.spice" in deck


def test_committed_decks_are_the_generator_output():
    assert (ROOT / "benches/datasheet/energy_modes.sp").read_text() == energy_decks.energy_deck()
    assert (ROOT / "benches/datasheet/access_load.sp").read_text() == energy_decks.access_load_deck()


def test_load_deck_changes_only_the_load_the_saved_vectors_and_the_access_measure():
    access = make_decks.access_deck().splitlines()
    variant = energy_decks.access_load_deck().splitlines()
    aggregates = (".meas tran t_fall_q ", ".meas tran t_rise_q ", ".meas tran t_access_ns ")
    assert [line for line in access if line.startswith(".meas") and not line.startswith(aggregates)] == \
        [line for line in variant if line.startswith(".meas") and not line.startswith(aggregates)]
    worst = next(line for line in variant if line.startswith(".meas tran t_access_ns "))
    assert all(f"t_{edge}{bit}" in worst for edge in ("fall", "rise") for bit in range(patterns.BITS))
    assert not any(line.startswith(aggregates[:2]) for line in variant)
    assert [line for line in access if line.startswith(("Xdrv", "Xload", "V"))] == \
        [line for line in variant if line.startswith(("Xdrv", "Xload", "V"))]
    loads = [line for line in variant if line.startswith("Cload")]
    assert len(loads) == patterns.BITS and all(line.endswith("{cload_ff*1e-15}") for line in loads)
    assert ".param cload_ff=5" in variant


def test_committed_tables_hold_every_figure():
    lines = (ROOT / "doc/energy.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by benches/datasheet/energy_modes.py (python3 benches/datasheet/")
    figures = {(row.split(",")[0], row.split(",")[2]): float(row.split(",")[6]) for row in lines[2:]}
    for corner in ("tt_fast", "tt_low"):
        for name in ("read_energy", "write_energy", "idle_energy", "leakage_per_bit"):
            assert figures[name, corner] > 0
    assert figures["read_energy", "ss_fast"] > 0 and figures["read_energy", "ff_fast"] > 0
    idle = (ROOT / "doc/energy_idle.csv").read_text().splitlines()
    assert idle[0].startswith("# Generated by benches/datasheet/energy_modes.py")
    totals = [row.split(",") for row in idle[2:] if row.split(",")[4] == "total"]
    assert {row[2] for row in totals} == set(energy_modes.SPLIT_CORNERS)
    for row in totals:
        assert float(row[6]) == pytest.approx(figures["idle_energy", row[2]], abs=2e-4)
