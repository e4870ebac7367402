"""Replica column of the sram16x16 array"""

from pathlib import Path

import gdstk

import cell_template as template
from cell_template import MET1, MET1_LABEL, MET2, MET2_LABEL, VIA, VIA_SIZE, rect, square
from column import (LayoutError, array_parts, bitline_drops, close_well, device_sizes, gate_matrix, join_wells,
                    place_array, run_to, stack)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "replica.spice"
# Rows 1 and 2 sit next to the periphery, so the replica wordline's lane is short, and have dummy rows on both sides.
REPLICA_ROWS = (1, 2)

# periphery slices of the cell's width, from the array down, in the column's notation
# The first slice is the sense stage's bitline slice, with the detector in the place of the sense inverter and the
# keeper of both replica cells in the place of the sense stage's, and det rises to the flipped delay chain exactly as SO rises to
# the latch slice. The multiplexer's PMOS strip sits one gate to the left of its NMOS strip, so the two gates of a
# pass gate never share an x, and the MODE inverter sits beside it.
SLICES = [
    {"n": [[530, "VSS", ("XDETN2", "rblr"), "~", ("XDETN1", "rblr"), "det"]],
     "p": [[1210, "det", ("XDETP", "rblr"), "VDD", ("XKEEP", "det"), "rblr", ("XPRE", "PRE_B"), "VDD"]],
     "tracks": {"det": 0, "PRE_B": 1, "rblr": 2}},
    {"n": [[2490, "d1", ("XDN1", "det"), "VSS", ("XDN2", "d1"), "TAPLOW"]],
     "p": [[2490, "d1", ("XDP1", "det"), "VDD", ("XDP2", "d1"), "TAPLOW"]],
     "tracks": {"det": 0, "d1": 1, "TAPLOW": 2}, "flip": True},
    {"n": [[1250, "MODEB", ("XMIN", "MODE"), "VSS"], ["det", ("XFTN", "MODE"), "SEL", ("XLTN", "MODEB"), "TAPLOW"]],
     "p": [[570, "VDD", ("XMIP", "MODE"), "MODEB"], ["det", ("XFTP", "MODEB"), "SEL", ("XLTP", "MODE"), "TAPLOW"]],
     "tracks": {"MODE": 0, "MODEB": 1, "det": 2, "SEL": 3, "TAPLOW": 4}},
    {"n": [[2490, "SAE_REQ", ("XB2N", "SELB"), "VSS", ("XB1N", "SEL"), "SELB"]],
     "p": [[2490, "SAE_REQ", ("XB2P", "SELB"), "VDD", ("XB1P", "SEL"), "SELB"]],
     "tracks": {"SEL": 0, "SELB": 1, "SAE_REQ": 2}, "flip": True},
]

# met2 lanes of nets that join slices: a free lane between the bitlines, or a bitline's own x below the array
# RWL_REP comes down from the replica rows in a lane of its own, away from det.
RISERS = {"det": "rbl", "TAPLOW": "lane3", "SEL": "lane2", "MODE": "lane0"}
WORDLINE_LANE = "lane1"

# block ports, in the schematic's order
PORTS = ("RWL_REP", "PRE_B", "MODE", "SAE_REQ", "VDD", "VSS")

# gaps between slices and above the array
GAP = 200
TIE_ROW = 800


def replica(sizes, hvt=False):
    """The replica column: the column's array over the replica's periphery slices, as wide as a cell."""
    x, y, bitcell, places = array_parts(sizes, hvt)
    cell_width, cell_height = x["width"], y["height"]
    half, reach = template.VIA_HALF, template.VIA_REACH
    top = gdstk.Cell("replica")
    cells = [top, bitcell]

    # draw the slices, the buffer lowest
    devices = device_sizes(NETLIST)
    used = [gate[0] for part in SLICES for kind in "np" for strip_items in part[kind]
            for gate in strip_items if isinstance(gate, tuple)]
    if sorted(used) != sorted(devices):
        raise LayoutError("replica: devices drawn %s, netlist %s" % (sorted(used), sorted(devices)))
    slices = [gate_matrix("replica_%d" % number, devices, part, part["tracks"], cell_width)
              for number, part in enumerate(SLICES)]
    array_y = stack(top, list(reversed(slices)), 0, GAP) + GAP
    cells += [item["cell"] for item in reversed(slices)]

    # place the cells as in the column
    rows, edges, array_top = place_array(top, bitcell, cell_height, array_y)
    join_wells(top, slices[0], array_y - GAP, array_y)
    close_well(top, x, array_top)

    def row_y(row, track):
        bottom, flipped = rows[row]
        return bottom + (cell_height - y[track] if flipped else y[track])

    # bring the replica bitline down on met3 as in the column
    bitline_drops(top, x["rbl"], slices, "rblr", max(edges))

    # join every other net's tracks on met2 on their risers
    risers = {}
    for net, place in RISERS.items():
        if place not in places:
            raise LayoutError("no met2 lane %s for %s in a cell this narrow" % (place, net))
        risers[net] = (place, None)
    spans = {}
    for net, (place, upper) in risers.items():
        lane = places[place]
        levels = [run_to(top, item, net, lane) for item in slices if net in item["tracks"]]
        for level in levels:
            square(top, VIA, lane, level, VIA_SIZE)
        rect(top, MET2, lane - half, min(levels) - reach, lane + half, upper if upper else max(levels) + reach)
        spans[net] = (min(levels), max(levels))

    # run the supply straps down every slice
    bottom_slice = slices[-1]
    for place, net in (("vss_strap", "VSS"), ("vdd_strap", "VDD")):
        rect(top, MET2, x[place] - half, bottom_slice["rail_y"][net] - reach, x[place] + half, array_y)
        for item in slices:
            square(top, VIA, x[place], item["rail_y"][net], VIA_SIZE)

    # tie every write wordline to VDD and every dummy read wordline to VSS on the straps
    for row in range(len(rows)):
        template.via(top, x["vdd_strap"], row_y(row, "wwl"), met2_horizontal=False)
        if row not in REPLICA_ROWS:
            template.via(top, x["vss_strap"], row_y(row, "rwl"), met2_horizontal=False)

    # bring the replica wordlines down their lane to the bottom of the block
    wordline = places[WORDLINE_LANE]
    replica_ys = [row_y(row, "rwl") for row in REPLICA_ROWS]
    for wordline_y in replica_ys:
        template.via(top, wordline, wordline_y, met2_horizontal=False)
    rect(top, MET2, wordline - half, 0, wordline + half, max(replica_ys) + reach)

    # tie the write bitlines to the straps above the array
    tie_top = array_top + TIE_ROW
    rect(top, MET2, x["wbl"] - half, array_top, x["vss_strap"] + half, array_top + TIE_ROW // 2)
    rect(top, MET2, x["vdd_strap"] - half, array_top, x["wblb"] + half, array_top + TIE_ROW // 2)

    # draw a write bitline of the next column beside the replica bitline, tied to VSS across the tie row
    neighbour = cell_width + x["wbl"]
    bar = array_top + TIE_ROW * 3 // 4
    rect(top, MET2, neighbour - half, array_y, neighbour + half, bar + reach)
    rect(top, MET1, x["vss_strap"] - reach, bar - half, neighbour + reach, bar + half)
    rect(top, MET2, x["vss_strap"] - half, array_top + TIE_ROW // 2 - reach, x["vss_strap"] + half, bar + reach)
    square(top, VIA, x["vss_strap"], bar, VIA_SIZE)
    square(top, VIA, neighbour, bar, VIA_SIZE)

    # label the ports on metal
    labels = {"RWL_REP": (MET2_LABEL, wordline, reach),
              "MODE": (MET2_LABEL, places[RISERS["MODE"]], spans["MODE"][0])}
    for net in ("PRE_B", "SAE_REQ"):
        item = next(item for item in slices if net in item["tracks"])
        labels[net] = (MET1_LABEL, item["spans"][net][0], item["track_y"][net])
    for place, net in (("vss_strap", "VSS"), ("vdd_strap", "VDD")):
        labels[net] = (MET2_LABEL, x[place], bottom_slice["rail_y"][net])
    for port in PORTS:
        layer, label_x, label_y = labels[port]
        template.label(top, layer, label_x, label_y, port)

    width = neighbour + half + template.MET2_SPACE // 2
    rect(top, template.BOUNDARY, 0, 0, width, tie_top)
    return cells, {"width": width, "height": tie_top}
