"""Implant enclosure of diffusion and tap in the drawn column and replica (the kit's nsd.5a and psd.5a, 0.125 um)

The sign-off command's rule decks on this machine do not check this enclosure, so these tests stand in for it on the
two drawn blocks. The drawings have no butted junction, so no edge is exempt here; a drawing with one would be
reported, not passed.
"""

import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, ROOT)

import cell_template  # noqa: E402
import column  # noqa: E402
import replica  # noqa: E402
from test_layout import CORNERS  # noqa: E402
from test_replica_layout import picked_sizes  # noqa: E402

ENCLOSURE = 0.125  # um, nsd.5a and psd.5a
IMPLANTS = {"nsdm": cell_template.NSDM, "psdm": cell_template.PSDM}


def merged(cell, *layers):
    polygons = [p for layer in layers for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def implant_misses(cell, enclosure=ENCLOSURE):
    """Places (implant, x, y in um) where diffusion or tap lies less than `enclosure` inside its implant, or under none.

    Each implant's share of the diffusion and tap is grown by the enclosure less 1 nm, with round corners (the
    rule's distance is Euclidean); any part that then leaves the implant is a miss, placed at its box's centre.
    Raises ValueError for a cell with no diffusion or tap."""
    active = merged(cell, cell_template.DIFF, cell_template.TAP)
    if not active:
        raise ValueError("%s: no diffusion or tap drawn" % cell.name)
    implants = {name: merged(cell, layer) for name, layer in IMPLANTS.items()}
    misses = []

    def place(name, polygon):
        (left, bottom), (right, top) = polygon.bounding_box()
        misses.append((name, round((left + right) / 2, 3), round((bottom + top) / 2, 3)))

    for name, implant in implants.items():
        inside = gdstk.boolean(active, implant, "and", precision=1e-4)
        if not inside:
            continue
        grown = gdstk.offset(inside, enclosure - 0.001, join="round", tolerance=1e-4, precision=1e-4)
        for polygon in gdstk.boolean(grown, implant, "not", precision=1e-4):
            place(name, polygon)
    for polygon in gdstk.boolean(active, implants["nsdm"] + implants["psdm"], "not", precision=1e-4):
        place("none", polygon)
    return sorted(misses)


def box(cell, layer, left, bottom, right, top):
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))


def tap_in_implant(implant, margins):
    """A 1.0 x 0.5 um tap at (1, 1) in the given implant, enclosed by (left, bottom, right, top) um."""
    cell = gdstk.Cell("tap")
    box(cell, cell_template.TAP, 1.0, 1.0, 2.0, 1.5)
    left, bottom, right, top = margins
    box(cell, IMPLANTS[implant], 1.0 - left, 1.0 - bottom, 2.0 + right, 1.5 + top)
    return cell


@pytest.mark.parametrize("implant", sorted(IMPLANTS))
def test_enclosure_of_the_rule_passes(implant):
    assert implant_misses(tap_in_implant(implant, (0.125, 0.125, 0.125, 0.125))) == []


@pytest.mark.parametrize("implant", sorted(IMPLANTS))
def test_enclosure_short_by_one_grid_step_is_placed_on_its_side(implant):
    # short on the top side, then on the left side, so the place follows the side and not a fixed corner
    top = implant_misses(tap_in_implant(implant, (0.125, 0.125, 0.125, 0.120)))
    left = implant_misses(tap_in_implant(implant, (0.120, 0.125, 0.125, 0.125)))
    print("top short: %s, left short: %s" % (top, left))
    assert len(top) == 1 and len(left) == 1
    name, x, y = top[0]
    assert name == implant and x == pytest.approx(1.5, abs=0.01) and y == pytest.approx(1.62, abs=0.01)
    name, x, y = left[0]
    assert name == implant and x == pytest.approx(0.88, abs=0.01) and y == pytest.approx(1.25, abs=0.01)


def test_tap_flush_with_its_implant_is_a_miss():
    """The end of an array whose last well tap's implant stops at the tap's edge, as the column had."""
    misses = implant_misses(tap_in_implant("nsdm", (0.125, 0.125, 0.125, 0.0)))
    print(misses)
    assert [name for name, _, _ in misses] == ["nsdm"]


def test_half_the_enclosure_is_a_miss():
    misses = implant_misses(tap_in_implant("psdm", (0.0625, 0.0625, 0.0625, 0.0625)))
    print(misses)
    assert misses and {name for name, _, _ in misses} == {"psdm"}


def test_diffusion_under_no_implant_is_a_miss():
    cell = gdstk.Cell("bare")
    box(cell, cell_template.DIFF, 0.0, 0.0, 1.0, 0.5)
    assert implant_misses(cell) == [("none", 0.5, 0.25)]


def test_a_cell_without_diffusion_fails():
    cell = gdstk.Cell("empty")
    box(cell, cell_template.NSDM, 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        implant_misses(cell)


# the picked sizes, and both corners of the sizing search's bounds and one mixed point inside them (the bitcell
# template's test sizes)
@pytest.mark.parametrize("sizes", ["picked"] + sorted(CORNERS))
@pytest.mark.parametrize("block", ["column", "replica"])
def test_drawn_block_encloses_every_diffusion_and_tap(block, sizes):
    draw = column.column if block == "column" else replica.replica
    cells, _ = draw(picked_sizes() if sizes == "picked" else CORNERS[sizes])
    misses = implant_misses(cells[0])
    print("%s at %s sizes: %d misses %s" % (block, sizes, len(misses), misses))
    assert misses == []
