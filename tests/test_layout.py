"""Bitcell template drawing"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import cell_template  # noqa: E402

LOWER = {name: (0.42, 0.15) for name in cell_template.DEVICES}
UPPER = {name: (1.50, 0.30) for name in cell_template.DEVICES}
MIXED = {"pd": (1.02, 0.15), "pu": (0.42, 0.30), "ax": (0.55, 0.22), "ra": (1.50, 0.15), "rpd": (0.60, 0.27)}
CORNERS = {"lower": LOWER, "upper": UPPER, "mixed": MIXED}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_drawn_shapes_lie_inside_the_frame(corner):
    sizes = CORNERS[corner]
    width, height, _, _ = cell_template.frame(sizes)
    drawn = cell_template.cell(sizes)
    (left, bottom), (right, top) = drawn.bounding_box()
    print("%s: frame %.3f x %.3f um, drawn box (%.3f, %.3f) to (%.3f, %.3f)" % (corner, width, height, left, bottom, right, top))
    assert left >= -1e-9 and bottom >= -1e-9
    assert right <= width + 1e-9 and top <= height + 1e-9
    assert (right - left) == pytest.approx(width) and (top - bottom) == pytest.approx(height)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_device_is_drawn_at_its_size(corner):
    """Gate areas (poly over diffusion) add up to the eight devices' W times L."""
    import gdstk
    sizes = CORNERS[corner]
    drawn = cell_template.cell(sizes)
    poly = [p for p in drawn.polygons if (p.layer, p.datatype) == cell_template.POLY]
    diff = [p for p in drawn.polygons if (p.layer, p.datatype) == cell_template.DIFF]
    gates = gdstk.boolean(gdstk.boolean(poly, [], "or"), gdstk.boolean(diff, [], "or"), "and")
    expected = sum(2 * sizes[name][0] * sizes[name][1] for name in ("pd", "pu", "ax")) + \
        sum(sizes[name][0] * sizes[name][1] for name in ("ra", "rpd"))
    area = sum(g.area() for g in gates)
    print("%s: %d gates, %.4f um2 drawn, %.4f um2 expected" % (corner, len(gates), area, expected))
    assert len(gates) == 8
    assert area == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", cell_template.DEVICES)
def test_frame_grows_when_a_width_grows(name):
    # from the lower corner every width sets the pitch; elsewhere a wider neighbour may hide it
    for start, strictly in ((LOWER, True), (MIXED, False), (UPPER, False)):
        wider = dict(start)
        wider[name] = (start[name][0] + 0.30, start[name][1])
        narrower = dict(start)
        narrower[name] = (0.42, start[name][1])
        before, after = cell_template.area_um2(start), cell_template.area_um2(wider)
        print("%s: %.3f to %.3f um2" % (name, before, after))
        assert after > before if strictly else after >= before
        assert cell_template.area_um2(narrower) <= before


def test_frame_is_on_the_grid_and_rejects_a_short_device():
    width, height, _, _ = cell_template.frame(MIXED)
    assert round(width * 1000) % cell_template.GRID == 0 and round(height * 1000) % cell_template.GRID == 0
    with pytest.raises(ValueError):
        cell_template.frame(dict(LOWER, pd=(0.40, 0.15)))
    with pytest.raises(KeyError):
        cell_template.frame({name: LOWER[name] for name in ("pd", "pu", "ax", "ra")})


# junction areas and perimeters that Magic extracted from the column drawn at these sizes
EXTRACTED_SIZES = {"pd": (0.60, 0.15), "pu": (0.42, 0.15), "ax": (0.62, 0.17), "ra": (0.90, 0.15), "rpd": (1.32, 0.15)}
EXTRACTED = {
    ("PD1", "QB"): (0.1, 0.945), ("PD1", "VSS"): (0.1515, 1.105),
    ("AX1", "WBLB"): (0.1767, 1.81), ("AX1", "QB"): (0.1, 0.945),
    ("RPD", "RN"): (0.19875, 1.645), ("RPD", "VSS"): (0.3762, 3.21),
    ("RA", "RBL"): (0.126, 1.18), ("RA", "RN"): (0.19875, 1.645),
    ("PU1", "QB"): (0.1197, 1.41), ("PU1", "VDD"): (0.10605, 0.925),
}


def test_junctions_match_the_extraction():
    shares = cell_template.junctions(EXTRACTED_SIZES)
    for key, (area, perimeter) in EXTRACTED.items():
        print("%s %s: %.5f um2 %.3f um drawn, %.5f um2 %.3f um extracted" % (*key, *shares[key], area, perimeter))
        assert shares[key][0] == pytest.approx(area, abs=1e-5)
        assert shares[key][1] == pytest.approx(perimeter, abs=1e-3)
    assert len(shares) == 16


def test_read_bitline_junction_is_shared_across_the_vss_edge():
    shares = cell_template.junctions(LOWER)
    _, y, width, _ = cell_template.plan(LOWER)
    # two RA devices share one junction of twice the contact-to-gate span, so each has half of it
    span = 2 * y["read_ra"] / 1000
    assert shares[("RA", "RBL")][0] == pytest.approx(0.42 * span / 2)
    assert shares[("RA", "RBL")][0] < shares[("RA", "RN")][0]


def test_junctions_follow_the_width():
    narrow = cell_template.junctions(LOWER)
    wide = cell_template.junctions(dict(LOWER, rpd=(0.84, 0.15)))
    print("RPD source %.4f to %.4f um2" % (narrow[("RPD", "VSS")][0], wide[("RPD", "VSS")][0]))
    assert wide[("RPD", "VSS")][0] == pytest.approx(2 * narrow[("RPD", "VSS")][0])
    assert wide[("RA", "RBL")] == narrow[("RA", "RBL")]
    with pytest.raises(KeyError):
        cell_template.junctions({name: LOWER[name] for name in ("pd", "pu", "ax", "ra")})


def test_cell_widens_to_the_column_pitch():
    narrow = cell_template.frame(LOWER)[0]
    pitch = cell_template.frame(LOWER, cell_template.PERIPHERY_PITCH)[0]
    print("cell %.3f um, column pitch %.3f um" % (narrow, pitch))
    assert narrow < cell_template.PERIPHERY_PITCH / 1000
    assert pitch == pytest.approx(cell_template.PERIPHERY_PITCH / 1000)
    (left, _), (right, _) = cell_template.cell(LOWER, pitch=cell_template.PERIPHERY_PITCH).bounding_box()
    assert right - left == pytest.approx(pitch)
    # a cell wider than the pitch keeps its own width
    assert cell_template.frame(UPPER, cell_template.PERIPHERY_PITCH)[0] == cell_template.frame(UPPER)[0]
