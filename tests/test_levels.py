"""Level netlists: the cut columns' wire from the drawn column's extraction"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/levels/column_extracted.spice"
sys.path.insert(0, str(ROOT / "cells"))
import make_levels  # noqa: E402


def test_each_net_carries_every_capacitor_on_it():
    print("levels: wire of three nets, suffixes and plain farads")
    wire = make_levels.extracted_wire_ff(CASE.read_text())
    assert wire["SAE"] == pytest.approx(1.75)
    assert wire["RBL"] == pytest.approx(0.25 + 4.0 + 2.0)
    assert wire["VDD"] == pytest.approx(4.0)


def test_a_garbled_capacitor_fails():
    text = CASE.read_text().replace("1.5e-15", "1.5x-15")
    with pytest.raises(ValueError, match="line 4"):
        make_levels.extracted_wire_ff(text)


def test_a_capacitor_without_a_value_fails():
    text = CASE.read_text().replace("Cw1 SAE RBL 2.5e-16", "Cw1 SAE RBL")
    with pytest.raises(ValueError, match="unreadable"):
        make_levels.extracted_wire_ff(text)


def test_an_extraction_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        make_levels.extracted_wire_ff("* column\n.subckt column A VSS\n.ends\n")


def test_the_cut_column_carries_the_drawn_wire_of_its_nets():
    print("levels: cut column with the drawn wire on SAE and the critical row's wordline")
    lines = make_levels.column_cut(dict(dict.fromkeys(ALL_NETS, 2.0), SAE=1.71, RWL15=1.28))
    assert "CW_SAE SAE VSS 1.71f" in lines
    assert "CW_RWL RWL VSS 1.28f" in lines
    wired = {line.split()[1] for line in lines if line.startswith("CW_")}
    assert {"WWL", "rbl", "xsense_so", "xwrite_clkp", "xc15_q"} <= wired
    assert not wired & {"VDD", "VSS"}


def test_a_net_missing_from_the_extraction_fails():
    wire = dict.fromkeys(ALL_NETS, 2.0)
    del wire["WCLK"]
    with pytest.raises(SystemExit, match="WCLK is not in the column's extraction"):
        make_levels.column_cut(wire)


ALL_NETS = ["WWL15", "RWL15", "WCLK", "D", "WDEN", "PRE_B", "SAE", "Q", "wbl", "wblb", "rbl",
            "xc15_q", "xc15_qb", "xc15_rn", "xsense_so", "xsense_sn", "xsense_saeb", "xsense_lat", "xsense_fp",
            "xsense_fn", "xwrite_clkb", "xwrite_clkp", "xwrite_di", "xwrite_m", "xwrite_mb", "xwrite_mf",
            "xwrite_s", "xwrite_sb", "xwrite_sf", "xwrite_bln", "xwrite_bbn"]
