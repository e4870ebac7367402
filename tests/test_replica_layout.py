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
