"""Column of the sram16x16 array"""

import re
from pathlib import Path

import gdstk

import cell_template as template
from cell_template import (CONTACT, CONTACT_TO_GATE, DIFF, DIFF_OVER_CONTACT, DIFF_SPACE, IMPLANT_OVER_DIFF, LI1,
                           LI1_SPACE, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, MET_OVER_VIA, MET_OVER_VIA_END,
                           NPC, NPC_OVER_CONTACT, NSDM, NWELL, NWELL_OVER_PDIFF, NWELL_OVER_TAP, POLY,
                           POLY_CONTACT_TO_DIFF, POLY_CONTACT_TO_PDIFF, POLY_ENDCAP, POLY_SPACE, PSDM, VIA, VIA_SIZE,
                           nm, rect, square)

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16
TAP_EVERY = 4

# gate matrix pitch
# A contact sits this far from the next gate's centre, so a gate pad clears the neighbouring stub in li1.
GATE_TO_CONTACT = CONTACT + LI1_SPACE
TRACK_PITCH = 2 * (VIA_SIZE // 2 + MET_OVER_VIA) + template.MET1_SPACE
MARGIN = 400

# tap strips, bottom to top: edge margin, tap, edge margin
TAP_HEIGHT = CONTACT + 2 * DIFF_OVER_CONTACT
TAP_ROW = TAP_HEIGHT + 2 * 55
PAD_HALF_WIDTH = CONTACT // 2 + template.POLY_OVER_CONTACT
PAD_HALF_HEIGHT = CONTACT // 2 + template.POLY_OVER_CONTACT_END
LI1_PAD_HALF_HEIGHT = 175

# read_sense: one NMOS and two PMOS strips, junctions named by net ("~" is an uncontacted joint)
READ_SENSE = {
    "n": [["SAEB", ("XEN", "SAE"), "VSS", ("XSN2", "RBL"), "~", ("XSN1", "RBL"), "SO", ("XTN", "SAE"), "LAT",
           ("XFN2", "SAEB"), "~", ("XFN1", "Q"), "VSS", ("XQN", "LAT"), "Q"]],
    "p": [["SAEB", ("XEP", "SAE"), "VDD", ("XSP", "RBL"), "SO", ("XTP", "SAEB"), "LAT", ("XFP2", "SAE"), "~",
           ("XFP1", "Q"), "VDD", ("XQP", "LAT"), "Q"],
          [1020, "RBL", ("XPRE", "PRE_B"), "VDD", ("XKEEP", "SO"), "RBL"]],
}

# read_sense tracks, from the NMOS row up
READ_SENSE_TRACKS = {"RBL": 0, "SAE": 1, "SAEB": 2, "PRE_B": 3, "Q": 4, "SO": 5, "LAT": 6}

# write_driver: clock phases, D register, bitline drivers
WRITE_DRIVER = {
    "n": [["CLKB", ("XCBN", "CLK"), "VSS", ("XCPN", "CLKB"), "CLKP"],
          ["VSS", ("XDIN", "D"), "DI", ("XMTN", "CLKB"), "M", ("XMHN", "CLKP"), "MF", ("XMFN", "MB"), "VSS",
           ("XMIN", "M"), "MB", ("XSTN", "CLKP"), "S", ("XSHN", "CLKB"), "SF", ("XSFN", "SB"), "VSS", ("XSIN", "S"),
           "SB"],
          [460, "WBL", ("XBLN1", "WDEN"), "~", ("XBLN2", "SB"), "VSS", ("XBBN2", "SF"), "~", ("XBBN1", "WDEN"), "WBLB"]],
    "p": [["CLKB", ("XCBP", "CLK"), "VDD", ("XCPP", "CLKB"), "CLKP"],
          [680, "VDD", ("XDIP", "D"), "DI", ("XMTP", "CLKP"), "M", ("XMHP", "CLKB"), "MF", ("XMFP", "MB"), "VDD",
           ("XMIP", "M"), "MB", ("XSTP", "CLKB"), "S", ("XSHP", "CLKP"), "SF", ("XSFP", "SB"), "VDD", ("XSIP", "S"),
           "SB"],
          [340, "WBL", ("XBLP2", "SB"), "VDD", ("XBLP1", "WDEN"), "WBL"],
          [340, "WBLB", ("XBBP1", "WDEN"), "VDD", ("XBBP2", "SF"), "WBLB"]],
}

# write_driver tracks, from the NMOS row up
# The PMOS half of the register sits one gate to the right of the NMOS half, so no transmission gate's two gates
# share an x and the order below lets every pad and stub reach its track without crossing.
WRITE_DRIVER_TRACKS = {"SF": 0, "S": 1, "CLK": 2, "SB": 3, "WDEN": 4, "CLKP": 5, "MF": 6, "M": 7, "DI": 8, "MB": 9,
                       "WBL": 10, "CLKB": 11, "WBLB": 12, "D": 13}


class LayoutError(Exception):
    pass


def device_sizes(path):
    """W and L in nm, and the terminals, of every MOSFET in a hand-written block."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sky130_fd_pr__\w+)\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            name, drain, gate, source, bulk, model, width, length = match.groups()
            devices[name] = {"nets": (drain, gate, source), "model": model, "w": nm(float(width)), "l": nm(float(length))}
    if not devices:
        raise LayoutError("%s holds no MOSFET" % path)
    return devices


def place_row(strips, devices, kind):
    """x of every junction and gate of a row of strips, packed from the left."""
    side = GATE_TO_CONTACT
    placed = []
    cursor = MARGIN
    for strip_items in strips:
        if isinstance(strip_items[0], int):
            cursor += strip_items[0]
            strip_items = strip_items[1:]
        junctions, gates = [], []
        x = cursor + DIFF_OVER_CONTACT + CONTACT // 2
        junctions.append((x, strip_items[0]))
        for index in range(1, len(strip_items), 2):
            name, gate_net = strip_items[index]
            device = devices.get(name)
            if device is None:
                raise LayoutError("no device %s in the block's netlist" % name)
            wanted = "n" if "nfet" in device["model"] else "p"
            if wanted != kind:
                raise LayoutError("%s is drawn in the %s row" % (name, kind))
            left_net, right_net = strip_items[index - 1], strip_items[index + 1]
            drain, gate, source = device["nets"]
            nets = {left_net, right_net} - {"~"}
            if gate != gate_net or not nets <= {drain, source}:
                raise LayoutError("%s between %s and %s with gate %s does not match its netlist" % (name, left_net, right_net, gate_net))
            length = device["l"]
            left = x + max(CONTACT // 2 + CONTACT_TO_GATE, side - length // 2)
            gates.append((left, device["w"], length, name, gate_net))
            x = left + length + max(CONTACT // 2 + CONTACT_TO_GATE, side - length // 2)
            junctions.append((x, right_net))
        placed.append((junctions, gates))
        cursor = x + DIFF_OVER_CONTACT + CONTACT // 2 + DIFF_SPACE
    return placed, cursor - DIFF_SPACE


def gate_matrix(name, netlist, rows, tracks, extra_tracks=()):
    """A block in one NMOS and one PMOS row with a channel of met1 tracks between them."""
    devices = device_sizes(netlist)
    drawn = gdstk.Cell(name)
    n_rows, n_right = place_row(rows["n"], devices, "n")
    p_rows, p_right = place_row(rows["p"], devices, "p")
    used = {gate[3] for _, gates in n_rows + p_rows for gate in gates}
    if used != set(devices):
        raise LayoutError("%s: devices not drawn: %s" % (name, sorted(set(devices) - used)))
    width = max(n_right, p_right) + MARGIN
    n_width = max(gate[1] for _, gates in n_rows for gate in gates)
    p_width = max(gate[1] for _, gates in p_rows for gate in gates)
    count = max(tracks.values()) + 1

    # stack: substrate tap, NMOS row, channel, PMOS row, well tap
    tap_low = 55
    ntop = tap_low + TAP_HEIGHT + DIFF_SPACE + n_width + 5
    track_y = {net: ntop + POLY_CONTACT_TO_DIFF + CONTACT // 2 + index * TRACK_PITCH for net, index in tracks.items()}
    top_track = ntop + POLY_CONTACT_TO_DIFF + CONTACT // 2 + (count - 1) * TRACK_PITCH
    pbottom = top_track + max(CONTACT // 2 + POLY_CONTACT_TO_PDIFF, TRACK_PITCH // 2 + NWELL_OVER_PDIFF)
    ptop = pbottom + p_width
    well_tap = ptop + DIFF_SPACE
    height = well_tap + TAP_HEIGHT + NWELL_OVER_TAP

    # draw the strips
    elements = []
    for kind, placed, edge in (("n", n_rows, ntop), ("p", p_rows, pbottom)):
        for junctions, gates in placed:
            centres = template.strip(drawn, edge, kind == "p", [(g[0], g[1], g[2]) for g in gates],
                                     [None if net == "~" else x for x, net in junctions])
            for (x, net), licons in zip(junctions, centres):
                if net != "~":
                    elements.append(("contact", kind, x, net, licons))
            for left, device_width, length, device, net in gates:
                elements.append(("gate", kind, left, net, length))

    # check the channel for crossings before drawing it
    check_channel(name, elements, track_y, ntop, pbottom)

    # run every terminal to its track or rail
    half = CONTACT // 2
    spans = {}
    landings = {}
    for element in elements:
        what, kind, x, net, extra = element
        if what == "contact":
            licons = extra
            if net == "VSS" and kind == "n":
                rect(drawn, LI1, x - half, tap_low + DIFF_OVER_CONTACT, x + half, licons[0])
                continue
            if net == "VDD" and kind == "p":
                rect(drawn, LI1, x - half, licons[-1], x + half, well_tap + DIFF_OVER_CONTACT + CONTACT)
                continue
            if net not in track_y:
                raise LayoutError("%s: net %s has no track" % (name, net))
            y = track_y[net]
            end = licons[-1] if kind == "n" else licons[0]
            rect(drawn, LI1, x - half, min(end, y - half), x + half, max(end, y + half))
            land(drawn, landings, net, x, y)
        else:
            length = extra
            centre = x + length // 2
            if net not in track_y:
                raise LayoutError("%s: net %s has no track" % (name, net))
            y = track_y[net]
            edge = ntop if kind == "n" else pbottom
            rect(drawn, POLY, x, edge, x + length, y)
            rect(drawn, POLY, centre - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, centre + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT)
            square(drawn, LICON, centre, y, CONTACT)
            square(drawn, NPC, centre, y, CONTACT + 2 * NPC_OVER_CONTACT)
            rect(drawn, LI1, centre - half, y - LI1_PAD_HALF_HEIGHT, centre + half, y + LI1_PAD_HALF_HEIGHT)
            land(drawn, landings, net, centre, y)
            x = centre
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # draw the tracks
    for net, extent in extra_tracks:
        low, high = spans.get(net, extent)
        spans[net] = (min(low, extent[0]), max(high, extent[1]))
    track_half = VIA_SIZE // 2 + MET_OVER_VIA
    track_end = VIA_SIZE // 2 + MET_OVER_VIA_END
    for net, (low, high) in spans.items():
        if net in track_y:
            rect(drawn, MET1, low - track_end, track_y[net] - track_half, high + track_end, track_y[net] + track_half)
    npc_low = min(track_y.values()) - half - NPC_OVER_CONTACT
    npc_high = max(track_y.values()) + half + NPC_OVER_CONTACT
    rect(drawn, NPC, 0, npc_low, width, npc_high)

    # tap the substrate and the well along the block, under the rails
    for bottom, well in ((tap_low, False), (well_tap, True)):
        xs = template.tap(drawn, MARGIN // 2, bottom, width - MARGIN // 2, bottom + TAP_HEIGHT, well)
        y = bottom + TAP_HEIGHT // 2
        for x in xs[::2]:
            square(drawn, MCON, x, y, CONTACT)
        rect(drawn, MET1, 0, y - half - 90, width, y + half + 90)

    # cover wells and implants
    rect(drawn, NWELL, 0, pbottom - NWELL_OVER_PDIFF, width, height)
    rect(drawn, NSDM, MARGIN // 2 - IMPLANT_OVER_DIFF, ntop - n_width - IMPLANT_OVER_DIFF,
         width - MARGIN // 2 + IMPLANT_OVER_DIFF, ntop + IMPLANT_OVER_DIFF)
    rect(drawn, PSDM, MARGIN // 2 - IMPLANT_OVER_DIFF, pbottom - IMPLANT_OVER_DIFF,
         width - MARGIN // 2 + IMPLANT_OVER_DIFF, ptop + IMPLANT_OVER_DIFF)
    rect(drawn, template.BOUNDARY, 0, 0, width, height)
    rails = {"VSS": tap_low + TAP_HEIGHT // 2, "VDD": well_tap + TAP_HEIGHT // 2}
    return {"cell": drawn, "width": width, "height": height, "tracks": track_y, "spans": spans, "rails": rails}


def land(cell, landings, net, x, y):
    """Put a terminal on its track, sharing the mcon of a same-net terminal too close for a second one."""
    for other in landings.get(net, []):
        if abs(other - x) < CONTACT + template.MCON_SPACE:
            rect(cell, LI1, min(x, other) - CONTACT // 2, y - CONTACT // 2, max(x, other) + CONTACT // 2, y + CONTACT // 2)
            return
    square(cell, MCON, x, y, CONTACT)
    landings.setdefault(net, []).append(x)


def check_channel(name, elements, track_y, ntop, pbottom):
    """Raise on an NMOS-side and a PMOS-side terminal of two nets that meet in the channel."""
    shapes = []
    for what, kind, x, net, extra in elements:
        if net in ("VSS", "VDD") or net not in track_y:
            continue
        y = track_y[net]
        if what == "contact":
            layers = [("li1", x - CONTACT // 2, x + CONTACT // 2, CONTACT // 2)]
        else:
            centre = x + extra // 2
            layers = [("li1", centre - CONTACT // 2, centre + CONTACT // 2, LI1_PAD_HALF_HEIGHT),
                      ("poly", min(x, centre - PAD_HALF_WIDTH), max(x + extra, centre + PAD_HALF_WIDTH), PAD_HALF_HEIGHT)]
        for layer, left, right, reach in layers:
            if kind == "n":
                shapes.append((kind, layer, left, right, ntop, y + reach, net))
            else:
                shapes.append((kind, layer, left, right, y - reach, pbottom, net))
    space = {"li1": LI1_SPACE, "poly": POLY_SPACE}
    problems = []
    for low in (s for s in shapes if s[0] == "n"):
        for high in (s for s in shapes if s[0] == "p"):
            if low[1] != high[1] or low[6] == high[6]:
                continue
            gap = space[low[1]]
            apart_x = high[2] - low[3] >= gap or low[2] - high[3] >= gap
            apart_y = high[4] - low[5] >= gap
            if not apart_x and not apart_y:
                problems.append("%s %s at x=%d (NMOS side) meets %s at x=%d (PMOS side)" % (low[1], low[6], low[2], high[6], high[2]))
    if problems:
        raise LayoutError("%s: %d crossings in the channel: %s" % (name, len(problems), "; ".join(problems[:6])))


def tap_row(sizes):
    """Substrate tap between two mirrored rows of cells, carrying the bitlines and straps through."""
    width, _, x, _ = template.frame(sizes)
    right = x["width"]
    drawn = gdstk.Cell("tap_row")
    bottom = (TAP_ROW - TAP_HEIGHT) // 2
    xs = template.tap(drawn, DIFF_SPACE // 2, bottom, right - DIFF_SPACE // 2, bottom + TAP_HEIGHT, False)
    y = bottom + TAP_HEIGHT // 2
    for licon in xs[::2]:
        square(drawn, MCON, licon, y, CONTACT)
    rect(drawn, MET1, 0, 0, right, TAP_ROW)
    half = VIA_SIZE // 2 + MET_OVER_VIA
    for place in ("wbl", "wblb", "rbl", "vss_strap", "vdd_strap"):
        rect(drawn, MET2, x[place] - half, 0, x[place] + half, TAP_ROW)
    square(drawn, VIA, x["vss_strap"], y, VIA_SIZE)
    rect(drawn, template.BOUNDARY, 0, 0, right, TAP_ROW)
    return drawn


def column(sizes, hvt=False):
    """The column: write_driver, read_sense and sixteen cells in mirrored rows, with ports labelled on metal."""
    _, _, x, y = template.frame(sizes)
    cell_height = y["height"]
    bitcell = template.cell(sizes, hvt=hvt)
    taps = tap_row(sizes)
    half = VIA_SIZE // 2 + MET_OVER_VIA
    write = gate_matrix("write_driver", ROOT / "cells" / "write_driver.spice", WRITE_DRIVER, WRITE_DRIVER_TRACKS,
                        extra_tracks=[("WBL", (x["wbl"], x["wbl"])), ("WBLB", (x["wblb"], x["wblb"]))])
    sense = gate_matrix("read_sense", ROOT / "cells" / "read_sense.spice", READ_SENSE, READ_SENSE_TRACKS,
                        extra_tracks=[("RBL", (x["rbl"], x["rbl"]))])
    top = gdstk.Cell("column")
    block_gap = 200

    # stack the periphery under the array
    sense_y = write["height"] + block_gap
    array_y = sense_y + sense["height"] + block_gap
    top.add(gdstk.Reference(write["cell"], (0, 0)))
    top.add(gdstk.Reference(sense["cell"], (0, sense_y / 1000)))

    # place the cells in mirrored rows with a tap row every few rows
    rows = []
    level = array_y
    for row in range(ROWS):
        if row % TAP_EVERY == 0:
            top.add(gdstk.Reference(taps, (0, level / 1000)))
            level += TAP_ROW
        if row % 2 == 0:
            top.add(gdstk.Reference(bitcell, (0, level / 1000)))
            rows.append((level, False))
        else:
            top.add(gdstk.Reference(bitcell, (0, (level + cell_height) / 1000), x_reflection=True))
            rows.append((level, True))
        level += cell_height
    top.add(gdstk.Reference(taps, (0, level / 1000)))
    array_top = level + TAP_ROW

    # bring the bitlines down to their tracks
    drops = (("rbl", "RBL", sense, sense_y), ("wbl", "WBL", write, 0), ("wblb", "WBLB", write, 0))
    for place, net, block, offset in drops:
        track = offset + block["tracks"][net]
        rect(top, MET2, x[place] - half, track - VIA_SIZE // 2 - MET_OVER_VIA_END, x[place] + half, array_y)
        square(top, VIA, x[place], track, VIA_SIZE)

    # run the supply straps down both blocks
    for place, net in (("vss_strap", "VSS"), ("vdd_strap", "VDD")):
        rect(top, MET2, x[place] - half, write["rails"][net] - VIA_SIZE // 2 - MET_OVER_VIA_END, x[place] + half, array_y)
        for block, offset in ((write, 0), (sense, sense_y)):
            square(top, VIA, x[place], offset + block["rails"][net], VIA_SIZE)
        template.label(top, MET2_LABEL, x[place], array_top - half, net)

    # label the wordlines and the periphery's ports
    for row, (bottom, flipped) in enumerate(rows):
        for net, track in (("WWL", "wwl"), ("RWL", "rwl")):
            level = bottom + cell_height - y[track] if flipped else bottom + y[track]
            template.label(top, MET1_LABEL, 100, level, "%s%d" % (net, row))
    ports = (("CLK", "WCLK", write, 0), ("D", "D", write, 0), ("WDEN", "WDEN", write, 0),
             ("PRE_B", "PRE_B", sense, sense_y), ("SAE", "SAE", sense, sense_y), ("Q", "Q", sense, sense_y))
    for net, port, block, offset in ports:
        low, _ = block["spans"][net]
        template.label(top, MET1_LABEL, low, offset + block["tracks"][net], port)
    cells = [top, write["cell"], sense["cell"], bitcell, taps]
    return cells, {"width": max(write["width"], sense["width"], x["width"]), "height": array_top,
                   "cell": (x["width"], cell_height)}
