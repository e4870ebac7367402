"""Level netlists: the cut columns' wire from the drawn column's extraction"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/levels/column_extracted.spice"
sys.path.insert(0, str(ROOT / "cells"))
import make_levels  # noqa: E402

# every net that a cut column keeps, as the extraction names it
KEPT = ["WWL15", "RWL15", "WCLK", "D", "WDEN", "PRE_B", "SAE", "Q", "wbl", "wblb", "rbl",
        "xc15_q", "xc15_qb", "xc15_rn", "xsense_so", "xsense_sn", "xsense_saeb", "xsense_lat", "xsense_fp",
        "xsense_fn", "xwrite_clkb", "xwrite_clkp", "xwrite_di", "xwrite_m", "xwrite_mb", "xwrite_mf",
        "xwrite_s", "xwrite_sb", "xwrite_sf", "xwrite_bln", "xwrite_bbn"]


def test_capacitors_are_summed_for_each_pair():
    print("levels: three nets, suffixes and plain farads, a pair in both orders")
    caps = make_levels.extracted_caps(CASE.read_text())
    assert caps[("SAE", "VSS")] == pytest.approx(1.5)
    assert caps[("RBL", "SAE")] == pytest.approx(0.25 + 0.1)
    assert caps[("RBL", "VDD")] == pytest.approx(4.0)
    wire = make_levels.wire_of(caps)
    assert wire["SAE"] == pytest.approx(1.85)
    assert wire["RBL"] == pytest.approx(0.35 + 4.0 + 2.0)


def test_a_garbled_capacitor_fails():
    text = CASE.read_text().replace("1.5e-15", "1.5x-15")
    with pytest.raises(ValueError, match="line 4"):
        make_levels.extracted_caps(text)


def test_a_capacitor_without_a_value_fails():
    text = CASE.read_text().replace("Cw1 SAE RBL 2.5e-16", "Cw1 SAE RBL")
    with pytest.raises(ValueError, match="unreadable"):
        make_levels.extracted_caps(text)


def test_an_extraction_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        make_levels.extracted_caps("* column\n.subckt column A VSS\n.ends\n")


def cut_caps(lines):
    placed = {}
    for line in lines:
        if line.startswith("CW"):
            _, first, second, value = line.split()
            placed[first, second] = float(value[:-1])
    return placed


def test_the_cut_column_keeps_coupling_among_its_nets():
    print("levels: WCLK coupled to the inverted clock, to a row it drops and to VSS")
    caps = {(net, "VSS"): 1.0 for net in KEPT}
    caps.update({("WCLK", "xwrite_clkb"): 0.2, ("WCLK", "WWL3"): 0.05, ("SAE", "VDD"): 0.3,
                 ("RWL15", "rbl"): 0.07, ("VDD", "VSS"): 9.0})
    placed = cut_caps(make_levels.column_cut(caps))
    assert placed["WCLK", "xwrite_clkb"] == pytest.approx(0.2)
    assert placed["VSS", "WCLK"] == pytest.approx(1.05)
    assert placed["SAE", "VSS"] == pytest.approx(1.3)
    assert placed["RWL", "rbl"] == pytest.approx(0.07)
    assert placed["RWL", "VSS"] == pytest.approx(1.0)
    assert ("VSS", "VSS") not in placed
    assert not any("WWL3" in pair or "VDD" in pair for pair in placed)


def test_a_net_missing_from_the_extraction_fails():
    caps = {(net, "VSS"): 1.0 for net in KEPT if net != "WCLK"}
    with pytest.raises(SystemExit, match="WCLK is not in the column's extraction"):
        make_levels.column_cut(caps)
