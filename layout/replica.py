"""Replica column of the sram16x16 array"""

from pathlib import Path

import gdstk

import cell_template as template
from cell_template import (CONTACT, DIFF_SPACE, MET1, MET1_LABEL, MET2, MET2_LABEL, MET_OVER_VIA, MET_OVER_VIA_END,
                           VIA_SIZE, rect, square)
from column import MARGIN, ROWS, TAP_EVERY, TAP_ROW, device_sizes, gate_matrix, place_row, tap_row

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "replica.spice"
REPLICA_ROWS = (7, 8)

# periphery strips, junctions named by net ("~" is an uncontacted joint)
# The detector stack and the precharge and keeper strip keep the sense stage's order and orientation.
STRIPS = {
    "detector_n": ["VSS", ("XDETN2", "rblr"), "~", ("XDETN1", "rblr"), "det"],
    "detector_p": ["rblr", ("XPRE", "PRE_B"), "VDD", ("XKEEP0", "det"), "rblr", ("XKEEP1", "det"), "VDD",
                   ("XDETP", "rblr"), "det"],
    "chain_n": ["d1", ("XDN1", "det"), "VSS", ("XDN2", "d1"), "TAPLOW"],
    "chain_p": ["d1", ("XDP1", "det"), "VDD", ("XDP2", "d1"), "TAPLOW"],
    "mux_n": ["TAPLOW", ("XLTN", "MODEB"), "SEL", ("XFTN", "MODE"), "det"],
    "mux_p": ["det", ("XFTP", "MODEB"), "SEL", ("XLTP", "MODE"), "TAPLOW"],
    "mode_n": ["MODEB", ("XMIN", "MODE"), "VSS"],
    "mode_p": ["MODEB", ("XMIP", "MODE"), "VDD"],
    "buffer_n": ["SELB", ("XB1N", "SEL"), "VSS", ("XB2N", "SELB"), "SAE_REQ"],
    "buffer_p": ["SELB", ("XB1P", "SEL"), "VDD", ("XB2P", "SELB"), "SAE_REQ"],
}

# periphery columns: NMOS strips, PMOS strips, and the edge they align on
# The two pass gates of the multiplexer take opposite phases of MODE at the same place, which no track order can
# serve, so the NMOS pair and the PMOS pair take a column each.
COLUMNS = [
    (["detector_n"], ["detector_p"], "right"),
    (["chain_n"], ["chain_p"], "left"),
    (["mux_n"], [], "left"),
    ([], ["mux_p"], "left"),
    (["mode_n"], ["mode_p"], "left"),
    (["buffer_n"], ["buffer_p"], "left"),
]

# met1 tracks of the channel, from the NMOS row up
TRACKS = {"MODE": 0, "TAPLOW": 1, "d1": 2, "SAE_REQ": 3, "MODEB": 4, "SEL": 5, "RWL_REP": 6, "SELB": 7, "rblr": 8,
          "PRE_B": 9, "det": 10}

# block ports, in the schematic's order
PORTS = ("RWL_REP", "PRE_B", "MODE", "SAE_REQ", "VDD", "VSS")

# room left of the array for the replica wordline, between the periphery and the array, and above the array
WORDLINE_STRIP = 800
BLOCK_GAP = 200
TIE_ROW = 600


def span(strips, devices, kind):
    if not strips:
        return 0
    _, right = place_row(strips, devices, kind)
    return right - MARGIN


def periphery_rows(devices):
    """Strips of both rows, with leading offsets that line each column up."""
    rows = {"n": [], "p": []}
    pending = {"n": 0, "p": 0}
    for n_names, p_names, align in COLUMNS:
        sides = {"n": [list(STRIPS[name]) for name in n_names], "p": [list(STRIPS[name]) for name in p_names]}
        widths = {kind: span(strips, devices, kind) for kind, strips in sides.items()}
        column_width = max(widths.values())
        for kind, strips in sides.items():
            if not strips:
                pending[kind] += column_width + DIFF_SPACE
                continue
            slack = column_width - widths[kind]
            lead = pending[kind] + (slack if align == "right" else 0)
            if lead:
                strips[0] = [lead] + strips[0]
            rows[kind].extend(strips)
            pending[kind] = 0 if align == "right" else slack
    return rows


def via_stack(drawn, x, y):
    """met1 to met2 via, its met1 landing along a horizontal track and its met2 landing along a vertical line."""
    square(drawn, template.VIA, x, y, VIA_SIZE)
    long, short = VIA_SIZE // 2 + MET_OVER_VIA_END, VIA_SIZE // 2 + MET_OVER_VIA
    rect(drawn, MET1, x - long, y - short, x + long, y + short)
    rect(drawn, MET2, x - short, y - long, x + short, y + long)


def replica(sizes, hvt=False):
    """The replica column: periphery at the bottom, the column's array above it, wordline strip on the left."""
    devices = device_sizes(NETLIST)
    _, _, x, y = template.frame(sizes)
    cell_width, cell_height = x["width"], y["height"]
    bitcell = template.cell(sizes, hvt=hvt)
    taps = tap_row(sizes)
    top = gdstk.Cell("replica")
    line = VIA_SIZE // 2 + MET_OVER_VIA

    # place the array columns in x
    array_x = WORDLINE_STRIP
    rbl_x = array_x + x["rbl"]
    vss_x = array_x + x["vss_strap"]
    vdd_x = array_x + x["vdd_strap"]
    neighbour_x = array_x + cell_width + x["wbl"]
    wordline_x = WORDLINE_STRIP // 2

    # draw the periphery with the drops from the array on its tracks
    extra = [("rblr", (rbl_x, rbl_x)), ("RWL_REP", (MARGIN // 2, wordline_x))]
    for net in ("PRE_B", "MODE", "SAE_REQ"):
        extra.append((net, (MARGIN // 2, MARGIN // 2)))
    periphery = gate_matrix("replica_periphery", NETLIST, periphery_rows(devices), TRACKS, extra)
    top.add(gdstk.Reference(periphery["cell"]))
    track_y, rails = periphery["tracks"], periphery["rails"]

    # place the cells in mirrored rows with a tap row every few rows, as in the column
    array_y = periphery["height"] + BLOCK_GAP
    level = array_y
    row_bottoms = []
    for row in range(ROWS):
        if row % TAP_EVERY == 0:
            top.add(gdstk.Reference(taps, (array_x / 1000, level / 1000)))
            level += TAP_ROW
        row_bottoms.append(level)
        if row % 2:
            top.add(gdstk.Reference(bitcell, (array_x / 1000, (level + cell_height) / 1000), x_reflection=True))
        else:
            top.add(gdstk.Reference(bitcell, (array_x / 1000, level / 1000)))
        level += cell_height
    top.add(gdstk.Reference(taps, (array_x / 1000, level / 1000)))
    array_top = level + TAP_ROW

    def row_y(row, track):
        local = y[track]
        return row_bottoms[row] + (cell_height - local if row % 2 else local)

    # tie every write wordline to VDD and every dummy read wordline to VSS on the straps
    for row in range(ROWS):
        via_stack(top, vdd_x, row_y(row, "wwl"))
        if row not in REPLICA_ROWS:
            via_stack(top, vss_x, row_y(row, "rwl"))

    # run the replica wordlines out to the strip and down to the channel
    half_track = CONTACT // 2 + template.MET1_OVER_MCON
    replica_ys = [row_y(row, "rwl") for row in REPLICA_ROWS]
    for wordline_y in replica_ys:
        rect(top, MET1, wordline_x - VIA_SIZE // 2 - MET_OVER_VIA_END, wordline_y - half_track, array_x + 1,
             wordline_y + half_track)
        via_stack(top, wordline_x, wordline_y)
    rect(top, MET2, wordline_x - line, track_y["RWL_REP"] - line, wordline_x + line, max(replica_ys) + line)
    via_stack(top, wordline_x, track_y["RWL_REP"])

    # tie the write bitlines to the straps above the array
    tie_top = array_top + TIE_ROW
    rect(top, MET2, array_x + x["wbl"] - line, array_top, vss_x + line, tie_top)
    rect(top, MET2, vdd_x - line, array_top, array_x + x["wblb"] + line, tie_top)

    # drop the bitline and the straps into the periphery
    rect(top, MET2, rbl_x - line, track_y["rblr"] - line, rbl_x + line, array_y)
    via_stack(top, rbl_x, track_y["rblr"])
    for strap_x, net in ((vss_x, "VSS"), (vdd_x, "VDD")):
        rect(top, MET2, strap_x - line, rails[net] - line, strap_x + line, array_y)
        via_stack(top, strap_x, rails[net])

    # draw a write bitline of the next column beside the replica bitline, so it has a data bitline's neighbours
    rect(top, MET2, neighbour_x - line, rails["VSS"] - line, neighbour_x + line, array_top)
    via_stack(top, neighbour_x, rails["VSS"])

    # label the ports on metal
    labels = {"RWL_REP": (MET2_LABEL, wordline_x, (track_y["RWL_REP"] + max(replica_ys)) // 2),
              "PRE_B": (MET1_LABEL, MARGIN // 2, track_y["PRE_B"]),
              "MODE": (MET1_LABEL, MARGIN // 2, track_y["MODE"]),
              "SAE_REQ": (MET1_LABEL, MARGIN // 2, track_y["SAE_REQ"]),
              "VDD": (MET1_LABEL, MARGIN // 2, rails["VDD"]),
              "VSS": (MET1_LABEL, MARGIN // 2, rails["VSS"])}
    for port in PORTS:
        layer, label_x, label_y = labels[port]
        template.label(top, layer, label_x, label_y, port)

    width = max(periphery["width"], neighbour_x + line + MARGIN // 2)
    rect(top, template.BOUNDARY, 0, 0, width, tie_top)
    cells = [top, periphery["cell"], bitcell, taps]
    outline = {"width": width, "height": tie_top, "rblr_um": (array_top - track_y["rblr"]) / 1000,
               "periphery": (periphery["width"], periphery["height"])}
    return cells, outline
