"""Replica column drawing"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, ROOT)

import column  # noqa: E402
import replica  # noqa: E402
from sizing import pick  # noqa: E402


def picked_sizes():
    path = os.path.join(ROOT, "cells", "bitcell8t.spice")
    with open(path) as handle:
        return pick.cell_sizes(handle.read(), path)


def array_stack(top):
    """Cells and tap rows of a drawn array, bottom up, relative to its lowest tap row: (name, dy, reflected)."""
    placed = sorted((round(r.origin[1] * 1000), r.cell.name, r.x_reflection, round(r.origin[0] * 1000))
                    for r in top.references if r.cell.name in ("bitcell8t", "tap_row"))
    base_y, base_x = placed[0][0], placed[0][3]
    assert all(x == base_x for _, _, _, x in placed)
    return [(name, y - base_y, reflected) for y, name, reflected, _ in placed]


def test_replica_labels_every_port_on_metal():
    cells, outline = replica.replica(picked_sizes())
    top = cells[0]
    labels = {label.text: (label.layer, label.texttype) for label in top.labels}
    print("replica: %.2f x %.2f um, labels %s" % (outline["width"] / 1000, outline["height"] / 1000, sorted(labels)))
    assert set(labels) == set(replica.PORTS)
    assert set(labels.values()) <= {column.MET1_LABEL, column.MET2_LABEL}


def test_replica_array_is_stacked_like_the_column():
    sizes = picked_sizes()
    replica_cells, _ = replica.replica(sizes)
    column_cells, _ = column.column(sizes)
    ours, theirs = array_stack(replica_cells[0]), array_stack(column_cells[0])
    print("replica: %d cells and tap rows, column: %d" % (len(ours), len(theirs)))
    assert sum(1 for name, _, _ in ours if name == "bitcell8t") == column.ROWS
    assert ours == theirs


def test_replica_rows_are_inside_the_array():
    assert len(set(replica.REPLICA_ROWS)) == 2
    for row in replica.REPLICA_ROWS:
        assert 0 < row < column.ROWS - 1


# devices and nets of the replica's first slices in the place of the sense stage's
SAME_DEVICE = {"XPRE": "XPRE", "XKEEP": "XKEEP", "XSP": "XDETP", "XSN1": "XDETN1", "XSN2": "XDETN2"}
SAME_NET = {"RBL": "rblr", "SO": "det", "PRE_B": "PRE_B"}


def gate_places(part, netlist):
    devices = column.device_sizes(os.path.join(ROOT, "cells", netlist))
    places = {}
    for kind in "np":
        placed, _ = column.place_row(part[kind], devices, kind)
        for _, gates in placed:
            for left, width, length, name, _ in gates:
                places[name] = (kind, left, width, length)
    return places


def test_replica_bitline_slice_follows_the_sense_stage():
    sense, ours = gate_places(column.READ_SENSE[0], "read_sense.spice"), gate_places(replica.SLICES[0], "replica.spice")
    for theirs, mine in SAME_DEVICE.items():
        print("%s at %s, %s at %s" % (theirs, sense[theirs], mine, ours[mine]))
        if mine == "XKEEP":
            # one keeper serves both replica cells, so it is twice as wide in the same place
            row, x, width, length = sense[theirs]
            assert ours[mine] == (row, x, 2 * width, length)
        else:
            assert ours[mine] == sense[theirs]
    for theirs, mine in SAME_NET.items():
        assert replica.SLICES[0]["tracks"][mine] == column.READ_SENSE[0]["tracks"][theirs]
    assert replica.SLICES[0].get("flip", False) == column.READ_SENSE[0].get("flip", False)
    assert replica.RISERS["det"] == column.RISERS["SO"]


def test_det_drops_to_the_next_slice_as_so_does():
    sizes = picked_sizes()
    replica_cells, _ = replica.replica(sizes)
    column_cells, _ = column.column(sizes)
    width = column.array_parts(sizes)[0]["width"]

    def drawn(part, name, netlist):
        devices = column.device_sizes(os.path.join(ROOT, "cells", netlist))
        return column.gate_matrix(name, devices, part, part["tracks"], width)

    sense = drawn(column.READ_SENSE[1], "sense", "read_sense.spice")
    chain = drawn(replica.SLICES[1], "chain", "replica.spice")
    print("SO %d nm under the latch slice's top edge, det %d nm under the delay chain's" %
          (sense["tracks"]["SO"], chain["tracks"]["det"]))
    assert replica.SLICES[1].get("flip") and column.READ_SENSE[1].get("flip")
    assert sense["tracks"]["SO"] == chain["tracks"]["det"]

    # the bitlines drop the same distance below their arrays
    def drop(top):
        flat = top.copy("flat").flatten()
        met3 = flat.get_polygons(layer=column.template.MET3[0], datatype=column.template.MET3[1])
        array_y = min(r.origin[1] for r in top.references if r.cell.name == "bitcell8t")
        return round((array_y - min(p.bounding_box()[0][1] for p in met3)) * 1000)

    print("met3 bitline drops %d nm in the replica, %d nm in the column" % (drop(replica_cells[0]), drop(column_cells[0])))
    assert drop(replica_cells[0]) == drop(column_cells[0])
