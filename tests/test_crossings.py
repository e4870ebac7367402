"""Crossings table tests"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")


def test_last_value_of_each_name_is_read():
    figures = crossings.read_figures(os.path.join(CASES, "decoder_clean.log"))
    assert figures["decode_errors"] == 0
    assert figures["unselected_wl_max_v"] == pytest.approx(0.5609e-3)
    assert figures["t_rd_rwl_ns"] == pytest.approx(0.25)
    assert "pk" not in figures


def test_bounds_on_both_sides():
    rows = crossings.judge("decoder", {"decode_errors": 0, "unselected_wl_max_v": 0.1, "t_rd_rwl_ns": 0.3})
    assert [row[3] for row in rows] == ["met", "met", ""]
    rows = crossings.judge("decoder", {"decode_errors": 1, "unselected_wl_max_v": 0.2, "t_rd_rwl_ns": 0.3})
    assert [row[3] for row in rows] == ["MISSED", "MISSED", ""]
    rows = crossings.judge("replica", {"fast_spare_pct": 14.9, "low_spare_pct": 15, "fast_lead_ps": -1,
                                       "low_lead_ps": 1})
    assert [row[3] for row in rows] == ["MISSED", "met", "MISSED", "met"]


def test_fast_tap_is_judged_in_fast_mode_only():
    figures = {"fast_spare_pct": 10, "low_spare_pct": 20, "fast_lead_ps": -5, "low_lead_ps": 5}
    rows = crossings.judge("replica", figures, "low")
    assert [row[3] for row in rows] == ["", "met", "", "met"]
    rows = crossings.judge("replica", figures, "fast")
    assert [row[3] for row in rows] == ["MISSED", "met", "MISSED", "met"]


def test_error_line_fails():
    with pytest.raises(ValueError):
        crossings.read_figures(os.path.join(CASES, "decoder_error.log"))


def test_garbled_value_leaves_figure_missing():
    figures = crossings.read_figures(os.path.join(CASES, "decoder_garbled.log"))
    with pytest.raises(KeyError):
        crossings.judge("decoder", figures)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.table(str(tmp_path), corners=["snfp"])
