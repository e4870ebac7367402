import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/datasheet"))

import access_sweep  # noqa: E402

CASES = ROOT / "tests/cases/access_sweep"


def test_point_reads_both_access_times():
    point = access_sweep.read_point((CASES / "access_ss_low.log").read_text())
    assert point["model_access_ns"] == pytest.approx(4.406)
    assert point["transistor_access_ns"] == pytest.approx(4.5838)
    assert point["access_error_pct"] == pytest.approx(3.879)


def test_log_under_the_earlier_names_is_refused():
    text = (CASES / "access_ss_low.log").read_text().replace("t_access_ns", "transistor_access_ns")
    with pytest.raises(access_sweep.SweepError, match="t_access_ns"):
        access_sweep.read_point(text)


def test_truncated_log_is_refused():
    with pytest.raises(access_sweep.SweepError):
        access_sweep.read_point((CASES / "access_truncated.log").read_text())


def test_garbled_value_is_refused():
    with pytest.raises(access_sweep.SweepError):
        access_sweep.read_point((CASES / "access_garbled.log").read_text())


def test_grid_covers_every_corner_and_supply():
    grid = list(access_sweep.points())
    assert len(grid) == 5 * (5 + 3)
    low = [point for point in grid if point["mode"] == 0]
    assert {point["vdd"] for point in low} == {1.35, 1.40, 1.45}
    assert {point["temp"] for point in low} == {0}


def test_table_round_trip_and_plot(tmp_path):
    rows = [{"mode": "fast", "corner": "ss", "vdd": 1.62, "temp": -20, "model_access_ns": 2.4,
             "transistor_access_ns": 2.5, "access_error_pct": -4.0},
            {"mode": "low", "corner": "tt", "vdd": 1.4, "temp": 0, "model_access_ns": 3.1,
             "transistor_access_ns": 3.2, "access_error_pct": -3.1}]
    table = tmp_path / "access.csv"
    access_sweep.write_table(rows, table, "test")
    back = access_sweep.read_table(table)
    assert [(row["corner"], row["transistor_access_ns"]) for row in back] == [("ss", 2.5), ("tt", 3.2)]
    access_sweep.plot(back, tmp_path / "access.png")
    assert (tmp_path / "access.png").stat().st_size > 1000


def test_empty_table_is_refused(tmp_path):
    table = tmp_path / "access.csv"
    table.write_text("# nothing\nmode,corner,vdd,temp,model_access_ns,transistor_access_ns,access_error_pct\n")
    with pytest.raises(access_sweep.SweepError):
        access_sweep.read_table(table)
