"""Column drawing"""

import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, ROOT)

import cell_template  # noqa: E402
import column  # noqa: E402
from sizing import pick  # noqa: E402

SIZES = pick.cell_sizes(open(os.path.join(ROOT, "cells", "bitcell8t.spice")).read())


def channel(low_net, low_track, high_net, high_track, apart=0):
    """An NMOS-side gate and a PMOS-side gate, apart in x by the given nm."""
    tracks = {low_net: low_track, high_net: high_track}
    track_y = {net: 1000 + index * column.TRACK_PITCH for net, index in tracks.items()}
    elements = [("gate", "n", 2000, low_net, 150), ("gate", "p", 2000 + apart, high_net, 150)]
    column.check_channel("test", elements, track_y, 0, 1000 + 8 * column.TRACK_PITCH)


def test_channel_check_finds_a_crossing():
    # the NMOS pad must end below the PMOS pad; two tracks apart clear both poly and li1
    channel("A", 0, "B", 2)
    for low, high in ((2, 0), (1, 1), (0, 1)):
        with pytest.raises(column.LayoutError, match="crossings"):
            channel("A", low, "B", high)
        print("tracks %d and %d cross" % (low, high))
    channel("A", 2, "B", 0, apart=column.GATE_TO_CONTACT * 2)
    channel("A", 1, "A", 1)


def test_row_rejects_a_device_between_wrong_nets():
    devices = column.device_sizes(os.path.join(ROOT, "cells", "read_sense.spice"))
    column.place_row([["SAEB", ("XEN", "SAE"), "VSS"]], devices, "n")
    with pytest.raises(column.LayoutError, match="does not match"):
        column.place_row([["SAEB", ("XEN", "SAEB"), "VSS"]], devices, "n")
    with pytest.raises(column.LayoutError, match="does not match"):
        column.place_row([["SO", ("XEN", "SAE"), "VSS"]], devices, "n")
    with pytest.raises(column.LayoutError, match="row"):
        column.place_row([["SAEB", ("XEN", "SAE"), "VSS"]], devices, "p")
    with pytest.raises(column.LayoutError, match="no device"):
        column.place_row([["SAEB", ("XEN9", "SAE"), "VSS"]], devices, "n")


def test_a_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt empty A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(column.LayoutError, match="no MOSFET"):
        column.device_sizes(path)


def test_column_is_one_cell_wide_and_holds_every_device():
    cells, outline = column.column(SIZES)
    top = cells[0].copy("flat").flatten()
    poly = gdstk.boolean(top.get_polygons(layer=cell_template.POLY[0], datatype=cell_template.POLY[1]), [], "or")
    diff = gdstk.boolean(top.get_polygons(layer=cell_template.DIFF[0], datatype=cell_template.DIFF[1]), [], "or")
    gates = gdstk.boolean(poly, diff, "and")
    expected = 16 * 8 + len(column.device_sizes(os.path.join(ROOT, "cells", "read_sense.spice"))) + \
        len(column.device_sizes(os.path.join(ROOT, "cells", "write_driver.spice")))
    (left, _), (right, _) = top.bounding_box()
    print("column %.3f um wide, %d gates drawn, %d devices" % (right - left, len(gates), expected))
    assert len(gates) == expected
    assert outline["width"] == outline["cell"][0]
    assert right - left <= outline["width"] / 1000 + 1e-9
    labels = {label.text for label in cells[0].labels}
    ports = {"WWL%d" % k for k in range(16)} | {"RWL%d" % k for k in range(16)} | \
        {"WCLK", "D", "WDEN", "PRE_B", "SAE", "Q", "VDD", "VSS"}
    assert labels == ports


def sense_devices():
    return column.device_sizes(os.path.join(ROOT, "cells", "read_sense.spice"))


def drawn_slice(part, name="slice"):
    width = cell_template.frame(SIZES, cell_template.PERIPHERY_PITCH)[2]["width"]
    return column.gate_matrix(name, sense_devices(), part, part["tracks"], width)


def test_bitline_devices_share_the_slice_under_the_array():
    bitline = {"XPRE", "XKEEP", "XSP", "XSN1", "XSN2"}
    first = {gate[0] for kind in "np" for strip in column.READ_SENSE[0][kind] for gate in strip if isinstance(gate, tuple)}
    holding = [number for number, part in enumerate(column.READ_SENSE) if "RBL" in part["tracks"]]
    print("slice 0 holds %s, RBL has a track in slices %s" % (sorted(first), holding))
    assert bitline <= first
    assert holding == [0]
    assert column.READ_SENSE[0].get("flip", False) is False


def test_so_keeps_away_from_sae():
    lanes = column.array_parts(SIZES)[3]
    so_lane, sae_lane = lanes[column.RISERS["SO"]], lanes[column.RISERS["SAE"]]
    pitch = 2 * cell_template.VIA_HALF + cell_template.MET2_SPACE
    for number, part in enumerate(column.READ_SENSE):
        tracks = part["tracks"]
        if "SO" in tracks and "SAE" in tracks:
            print("slice %d: SO on track %d, SAE on track %d" % (number, tracks["SO"], tracks["SAE"]))
            assert abs(tracks["SO"] - tracks["SAE"]) >= 2
    print("SO rises at x=%d, SAE at x=%d" % (so_lane, sae_lane))
    assert abs(so_lane - sae_lane) > pitch


def test_flipped_slices_share_their_facing_taps():
    lower, upper = dict(column.READ_SENSE[1]), dict(column.READ_SENSE[0])
    lower["flip"], upper["flip"] = True, False
    placed = [drawn_slice(lower, "lower"), drawn_slice(upper, "upper")]
    top = gdstk.Cell("stack")
    end = column.stack(top, placed, 0, 200)
    below, above = placed
    print("flipped slice VSS at %d, the next slice's at %d" % (below["rail_y"]["VSS"], above["rail_y"]["VSS"]))
    assert below["rail_y"]["VSS"] == above["rail_y"]["VSS"]
    assert below["rail_y"]["VDD"] < below["rail_y"]["VSS"]
    assert below["track_y"]["SO"] == below["height"] - below["tracks"]["SO"]
    assert end == above["y"] + above["height"]

    # two slices the same way up keep the gap between them
    same = [drawn_slice(dict(column.READ_SENSE[2]), "a"), drawn_slice(dict(column.READ_SENSE[0]), "b")]
    column.stack(gdstk.Cell("gap"), same, 0, 200)
    print("unflipped neighbours %d nm apart" % (same[1]["y"] - same[0]["height"]))
    assert same[1]["y"] == same[0]["height"] + 200


def test_nets_on_one_track_must_stay_apart():
    track_y = {"A": 1000, "B": 1000, "C": 1400}
    space = cell_template.MET1_SPACE
    column.check_runs("test", {"A": (0, 1000), "B": (1000 + space, 2000), "C": (0, 2000)}, track_y)
    for left in (1000 + space - 5, 500):
        with pytest.raises(column.LayoutError, match="share a track"):
            column.check_runs("test", {"A": (0, 1000), "B": (left, 2000)}, track_y)
        with pytest.raises(column.LayoutError, match="share a track"):
            column.check_runs("test", {"B": (left, 2000), "A": (0, 1000)}, track_y)
        print("runs 0-1000 and %d-2000 on one track meet" % left)


def test_long_gate_narrows_past_its_endcap():
    part = column.READ_SENSE[0]
    drawn = drawn_slice(part)
    placed, _ = column.place_row(part["p"], sense_devices(), "p")
    left, _, length, _, _ = next(gate for _, gates in placed for gate in gates if gate[3] == "XKEEP")
    level = drawn["tracks"]["PRE_B"]
    window = gdstk.rectangle((left / 1000, (level - 5) / 1000), ((left + length) / 1000, (level + 5) / 1000))
    poly = drawn["cell"].copy("flat").flatten().get_polygons(layer=cell_template.POLY[0], datatype=cell_template.POLY[1])
    cut = gdstk.boolean(poly, window, "and")
    (low, _), (high, _) = cut[0].bounding_box()
    print("XKEEP is %d nm long and its leg %d nm wide" % (length, round((high - low) * 1000)))
    assert len(cut) == 1
    assert round((high - low) * 1000) == cell_template.POLY_WIDTH
    assert round((low + high) * 500) == left + length // 2


def test_shared_mcon_fills_the_gap_between_pad_and_stub():
    cell = gdstk.Cell("land")
    landings = {}
    half, pad = cell_template.CONTACT // 2, column.LI1_PAD_HALF_HEIGHT
    column.land(cell, landings, "Q", 1000, 2000, 2000 - pad, 2000 + pad)
    column.land(cell, landings, "Q", 1220, 2000, 2000 - half, 3000)
    fills = [p.bounding_box() for p in cell.get_polygons(layer=cell_template.LI1[0], datatype=cell_template.LI1[1])]
    mcons = cell.get_polygons(layer=cell_template.MCON[0], datatype=cell_template.MCON[1])
    print("shared mcons %d, li1 fill %s" % (len(mcons), fills))
    assert len(mcons) == 1
    assert fills == [((0.915, 1.915), (1.305, 2.175))]

    # terminals far enough apart get an mcon each and no fill
    column.land(cell, landings, "Q", 1580, 2000, 2000 - half, 3000)
    assert len(cell.get_polygons(layer=cell_template.MCON[0], datatype=cell_template.MCON[1])) == 2
    assert len(cell.get_polygons(layer=cell_template.LI1[0], datatype=cell_template.LI1[1])) == 1


def test_channel_check_sees_a_supply_contact_by_its_corner():
    # an NMOS VSS contact whose li1 ends 45 nm under the row edge, and a PMOS pad on the lowest track
    ntop, track = 0, 275
    track_y = {"A": track}

    def check(apart):
        pad_centre = column.CONTACT // 2 + apart + column.CONTACT // 2
        elements = [("contact", "n", 0, "VSS", [-210]), ("gate", "p", pad_centre - 75, "A", 150)]
        column.check_channel("test", elements, track_y, ntop, 1000)

    # the corners are 145 nm apart in y, so 90 nm in x clears 170 nm and 50 nm does not
    check(90)
    with pytest.raises(column.LayoutError, match="VSS"):
        check(50)
    print("a PMOS pad 50 nm beside a VSS contact's li1 is caught, 90 nm is clear")


def test_slice_under_the_array_must_keep_its_well_on_top():
    item = drawn_slice(dict(column.READ_SENSE[0]))
    column.join_wells(gdstk.Cell("ok"), item, 1000, 1200)
    item["flip"] = True
    with pytest.raises(column.LayoutError, match="upside down"):
        column.join_wells(gdstk.Cell("flipped"), item, 1000, 1200)
    print("a flipped slice under the array is refused")
