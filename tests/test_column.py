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
