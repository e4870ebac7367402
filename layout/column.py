"""Column of the sram16x16 array"""

import re
from pathlib import Path

import gdstk

import cell_template as template
from cell_template import (CONTACT, CONTACT_TO_GATE, DIFF_OVER_CONTACT, DIFF_SPACE, IMPLANT_OVER_DIFF, LI1,
                           LI1_SPACE, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL,
                           NPC, NPC_OVER_CONTACT, NSDM, NWELL, NWELL_OVER_PDIFF, NWELL_OVER_TAP, POLY,
                           POLY_CONTACT_TO_DIFF, POLY_CONTACT_TO_PDIFF, POLY_SPACE, POLY_WIDTH, PSDM, VIA, VIA_SIZE,
                           nm, rect, square)

ROOT = Path(__file__).resolve().parent.parent
ROWS = 16

# gate matrix pitch
# A contact sits this far from the next gate's centre, so a gate pad clears the neighbouring stub in li1.
GATE_TO_CONTACT = CONTACT + LI1_SPACE
TRACK_PITCH = 2 * template.VIA_HALF + template.MET1_SPACE
MARGIN = NWELL_OVER_PDIFF

# tap strips of the slices
TAP_HEIGHT = CONTACT + 2 * DIFF_OVER_CONTACT
PAD_HALF_WIDTH = CONTACT // 2 + template.POLY_OVER_CONTACT
PAD_HALF_HEIGHT = CONTACT // 2 + template.POLY_OVER_CONTACT_END
LI1_PAD_HALF_HEIGHT = 175

# Each periphery block is folded into slices of the cell's width, listed from the array down. A slice has one
# NMOS and one PMOS row of strips, whose junctions are named by net ("~" is an uncontacted joint) and may start
# with an offset in nm, and a track for every net in its channel, counted from the NMOS row up. Two nets may share
# a track where their runs stay apart. A slice marked flip is placed upside down, with its NMOS row on top.
# The sense stage's bitline devices fill the slice under the array, so the read bitline drops once. SO rises to
# the latch slice, which is flipped so that SO's track there is its top one, and the latch enable inverter has a
# slice of its own below it, so no SAE track, riser or pad runs beside SO.
READ_SENSE = [
    {"n": [[530, "VSS", ("XSN2", "RBL"), "~", ("XSN1", "RBL"), "SO"]],
     "p": [[1210, "SO", ("XSP", "RBL"), "VDD", ("XKEEP", "SO"), "RBL", ("XPRE", "PRE_B"), "VDD"]],
     "tracks": {"SO": 0, "PRE_B": 1, "RBL": 2}},
    {"n": [[1130, "SO", ("XTN", "SAE"), "LAT", ("XFN2", "SAEB"), "~", ("XFN1", "Q"), "VSS", ("XQN", "LAT"), "Q"]],
     "p": [[450, "VDD", ("XFP1", "Q"), "~", ("XFP2", "SAE"), "LAT", ("XTP", "SAEB"), "SO"], ["Q", ("XQP", "LAT"), "VDD"]],
     "tracks": {"SO": 0, "LAT": 1, "Q": 2, "SAE": 3, "SAEB": 3}, "flip": True},
    {"n": [[2325, "VSS", ("XEN", "SAE"), "SAEB"]],
     "p": [[2325, "VDD", ("XEP", "SAE"), "SAEB"]],
     "tracks": {"SAE": 0, "SAEB": 1}},
]

# The PMOS halves of the registers sit one gate to the right of the NMOS halves, so no transmission gate's two
# gates share an x.
WRITE_DRIVER = [
    {"n": [[680, "WBL", ("XBLN1", "WDEN"), "~", ("XBLN2", "SB"), "VSS", ("XBBN2", "SF"), "~", ("XBBN1", "WDEN"), "WBLB"]],
     "p": [["WBL", ("XBLP1", "WDEN"), "VDD", ("XBLP2", "SB"), "WBL"],
           ["WBLB", ("XBBP2", "SF"), "VDD", ("XBBP1", "WDEN"), "WBLB"]],
     "tracks": {"WDEN": 0, "WBL": 1, "SB": 2, "SF": 3, "WBLB": 4}},
    {"n": [["MB", ("XSTN", "CLKP"), "S", ("XSHN", "CLKB"), "SF", ("XSFN", "SB"), "VSS", ("XSIN", "S"), "SB"]],
     "p": [[680, "MB", ("XSTP", "CLKB"), "S", ("XSHP", "CLKP"), "SF", ("XSFP", "SB"), "VDD", ("XSIP", "S"), "SB"]],
     "tracks": {"SF": 0, "S": 1, "MB": 2, "SB": 3, "CLKB": 4, "CLKP": 5}},
    {"n": [["DI", ("XMTN", "CLKB"), "M", ("XMHN", "CLKP"), "MF", ("XMFN", "MB"), "VSS", ("XMIN", "M"), "MB"]],
     "p": [[680, "DI", ("XMTP", "CLKP"), "M", ("XMHP", "CLKB"), "MF", ("XMFP", "MB"), "VDD", ("XMIP", "M"), "MB"]],
     "tracks": {"MF": 0, "M": 1, "DI": 2, "MB": 3, "CLKP": 4, "CLKB": 5}},
    {"n": [["CLKB", ("XCBN", "CLK"), "VSS", ("XCPN", "CLKB"), "CLKP"], ["VSS", ("XDIN", "D"), "DI"]],
     "p": [["CLKB", ("XCBP", "CLK"), "VDD", ("XCPP", "CLKB"), "CLKP"], ["VDD", ("XDIP", "D"), "DI"]],
     "tracks": {"CLKB": 0, "CLK": 1, "CLKP": 2, "D": 3, "DI": 4}},
]

# nets that join slices on met2: a free lane between the bitlines, or a bitline's own x below the bitline's end
RISERS = {"SO": "rbl", "SAE": "lane1", "SAEB": "rbl",
          "SB": "lane0", "SF": "lane1", "MB": "lane2", "CLKB": "wbl", "CLKP": "rbl", "DI": "wblb"}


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


def gate_matrix(name, devices, rows, tracks, width):
    """A slice in one NMOS and one PMOS row with a channel of met1 tracks between them."""
    drawn = gdstk.Cell(name)
    n_rows, n_right = place_row(rows["n"], devices, "n")
    p_rows, p_right = place_row(rows["p"], devices, "p")
    if max(n_right, p_right) + MARGIN > width:
        raise LayoutError("%s needs %d nm, wider than the cell's %d nm" % (name, max(n_right, p_right) + MARGIN, width))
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
            low, high = min(end, y - half), max(end, y + half)
            rect(drawn, LI1, x - half, low, x + half, high)
            land(drawn, landings, net, x, y, low, high)
        else:
            length = extra
            centre = x + length // 2
            if net not in track_y:
                raise LayoutError("%s: net %s has no track" % (name, net))
            y = track_y[net]
            edge = ntop if kind == "n" else pbottom
            # A long gate narrows to the minimum poly width past its endcap, to keep its leg's capacitance small.
            rect(drawn, POLY, centre - POLY_WIDTH // 2, edge, centre - POLY_WIDTH // 2 + POLY_WIDTH, y)
            rect(drawn, POLY, centre - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, centre + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT)
            square(drawn, LICON, centre, y, CONTACT)
            square(drawn, NPC, centre, y, CONTACT + 2 * NPC_OVER_CONTACT)
            rect(drawn, LI1, centre - half, y - LI1_PAD_HALF_HEIGHT, centre + half, y + LI1_PAD_HALF_HEIGHT)
            land(drawn, landings, net, centre, y, y - LI1_PAD_HALF_HEIGHT, y + LI1_PAD_HALF_HEIGHT)
            x = centre
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # draw the tracks
    track_half = template.VIA_HALF
    track_end = template.VIA_REACH
    runs = {net: (low - track_end, high + track_end) for net, (low, high) in spans.items()}
    check_runs(name, runs, track_y)
    for net, (left, right) in runs.items():
        rect(drawn, MET1, left, track_y[net] - track_half, right, track_y[net] + track_half)
    npc_low = min(track_y.values()) - half - NPC_OVER_CONTACT
    npc_high = max(track_y.values()) + half + NPC_OVER_CONTACT
    rect(drawn, NPC, 0, npc_low, width, npc_high)

    # tap the substrate and the well along the block, under the rails
    for bottom, well in ((tap_low, False), (well_tap, True)):
        xs = template.tap(drawn, MARGIN, bottom, width - MARGIN, bottom + TAP_HEIGHT, well)
        rect(drawn, NSDM if well else PSDM, 0, bottom - IMPLANT_OVER_DIFF, width, bottom + TAP_HEIGHT + IMPLANT_OVER_DIFF)
        y = bottom + TAP_HEIGHT // 2
        for x in xs[::2]:
            square(drawn, MCON, x, y, CONTACT)
        rect(drawn, MET1, 0, y - half - 90, width, y + half + 90)

    # cover wells and implants
    rect(drawn, NWELL, 0, pbottom - NWELL_OVER_PDIFF, width, height)
    rect(drawn, NSDM, 0, ntop - n_width - IMPLANT_OVER_DIFF, width, ntop + IMPLANT_OVER_DIFF)
    rect(drawn, PSDM, 0, pbottom - IMPLANT_OVER_DIFF, width, ptop + IMPLANT_OVER_DIFF)
    rect(drawn, template.BOUNDARY, 0, 0, width, height)
    rails = {"VSS": tap_low + TAP_HEIGHT // 2, "VDD": well_tap + TAP_HEIGHT // 2}
    return {"name": name, "cell": drawn, "width": width, "height": height, "tracks": track_y, "spans": spans,
            "runs": runs, "rails": rails, "flip": rows.get("flip", False)}


def check_runs(name, runs, track_y):
    """Raise on two nets that share a track and whose runs along it come closer than the met1 spacing."""
    for net, (left, right) in runs.items():
        for other, (other_left, other_right) in runs.items():
            if other <= net or track_y[other] != track_y[net]:
                continue
            if other_left < right + template.MET1_SPACE and left < other_right + template.MET1_SPACE:
                raise LayoutError("%s: %s and %s share a track and meet along it" % (name, net, other))


def run_to(top, item, net, x):
    """Carry a net's track in a placed slice out to x, for a via there; returns the track's y in the block."""
    reach, half = template.VIA_REACH, template.VIA_HALF
    left, right = item["runs"][net]
    item["runs"][net] = (min(left, x - reach), max(right, x + reach))
    check_runs(item["name"], item["runs"], item["tracks"])
    y = item["track_y"][net]
    rect(top, MET1, item["runs"][net][0], y - half, item["runs"][net][1], y + half)
    return y


def land(cell, landings, net, x, y, low, high):
    """Put a terminal on its track, sharing the mcon of a same-net terminal too close for a second one.

    low and high bound the terminal's li1 in y. Two terminals that share an mcon are joined in li1 over the whole
    height they have in common, so a pad beside a stub leaves no notch narrower than the li1 spacing."""
    for other, other_low, other_high in landings.get(net, []):
        if abs(other - x) < CONTACT + template.MCON_SPACE:
            rect(cell, LI1, min(x, other) - CONTACT // 2, max(low, other_low), max(x, other) + CONTACT // 2,
                 min(high, other_high))
            return
    square(cell, MCON, x, y, CONTACT)
    landings.setdefault(net, []).append((x, low, high))


def check_channel(name, elements, track_y, ntop, pbottom):
    """Raise on an NMOS-side and a PMOS-side terminal of two nets that meet in the channel.

    A supply contact stays in its row, but its li1 still reaches past the last licon, near a pad on the nearest
    track of the other side."""
    shapes = []
    overhang = CONTACT // 2 + template.LI1_OVER_CONTACT_END
    for what, kind, x, net, extra in elements:
        if net in ("VSS", "VDD") and what == "contact":
            if kind == "n":
                shapes.append((kind, "li1", x - CONTACT // 2, x + CONTACT // 2, ntop, extra[-1] + overhang, net))
            else:
                shapes.append((kind, "li1", x - CONTACT // 2, x + CONTACT // 2, extra[0] - overhang, pbottom, net))
            continue
        if net not in track_y:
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
            apart_x = max(0, high[2] - low[3], low[2] - high[3])
            apart_y = max(0, high[4] - low[5])
            if apart_x ** 2 + apart_y ** 2 < gap ** 2:
                problems.append("%s %s at x=%d (NMOS side) meets %s at x=%d (PMOS side)" % (low[1], low[6], low[2], high[6], high[2]))
    if problems:
        raise LayoutError("%s: %d crossings in the channel: %s" % (name, len(problems), "; ".join(problems[:6])))


def place_array(top, bitcell, cell_height, level, count=ROWS):
    """Cells in mirrored pairs from the given y up, each pair sharing its VSS edge and RBL junctions.

    Row 0 is flipped, so both ends of the array are VDD edges. Returns each row's bottom y and whether it is
    flipped, the y of every shared VSS edge, and the y of the array's top."""
    rows = []
    edges = []
    for row in range(count):
        if row % 2 == 0:
            top.add(gdstk.Reference(bitcell, (0, (level + cell_height) / 1000), x_reflection=True))
            rows.append((level, True))
            edges.append(level + cell_height)
        else:
            top.add(gdstk.Reference(bitcell, (0, level / 1000)))
            rows.append((level, False))
        level += cell_height
    return rows, edges, level


def lanes(x, width):
    """Free met2 lanes between the bitlines, straps and RBL contacts of the cell, left to right."""
    line = template.VIA_HALF
    halves = {"wbl": line, "vss_strap": line, "vdd_strap": line, "wblb": line, "rbl": template.rbl_landing()[0]}
    taken = sorted((x[place], halves[place]) for place in halves)
    taken.append((width + x["wbl"], line))
    free = []
    for (low, low_half), (high, high_half) in zip(taken, taken[1:]):
        lane = low + low_half + template.MET2_SPACE + line
        while lane + line + template.MET2_SPACE + high_half <= high:
            free.append(lane)
            lane += 2 * line + template.MET2_SPACE
    return free


def array_parts(sizes, hvt=False):
    """Cell frame, the bitcell, and the x places of the lanes, shared by column and replica.

    The column is as wide as the wider of its cell and its periphery, so a narrow cell is widened to
    template.PERIPHERY_PITCH."""
    _, _, x, y = template.frame(sizes, template.PERIPHERY_PITCH)
    places = dict(x)
    places.update({"lane%d" % k: lane for k, lane in enumerate(lanes(x, x["width"]))})
    return x, y, template.cell(sizes, hvt=hvt, pitch=template.PERIPHERY_PITCH), places


def join_wells(top, item, low, high):
    """Fill the n-well and its tap implant between a slice's well tap and the array's VDD edge above it."""
    if item["flip"]:
        raise LayoutError("%s sits under the array upside down, with no well tap to join" % item["name"])
    width = item["width"]
    rect(top, NWELL, 0, low, width, high)
    rect(top, NSDM, 0, low - NWELL_OVER_TAP + IMPLANT_OVER_DIFF, width, high)


def stack(top, slices, level, gap):
    """Place slices from the given y up and give each its tracks' and rails' y in the block.

    A slice marked flip is placed upside down, with its PMOS row at the bottom. Two slices that face each other with
    the same kind of tap overlap until their taps and rails coincide, and share them; other neighbours are a gap
    apart. Returns the y of the last slice's top edge."""
    below = None
    for item in slices:
        flip = item["flip"]
        height = item["height"]
        if below is not None:
            if below["flip"] != flip:
                level -= inset(below, top_edge=True) + inset(item, top_edge=False)
            else:
                level += gap
        if flip:
            top.add(gdstk.Reference(item["cell"], (0, (level + height) / 1000), x_reflection=True))
        else:
            top.add(gdstk.Reference(item["cell"], (0, level / 1000)))
        item["y"] = level

        def placed(y, level=level, height=height, flip=flip):
            return level + (height - y if flip else y)

        item["track_y"] = {net: placed(y) for net, y in item["tracks"].items()}
        item["rail_y"] = {net: placed(y) for net, y in item["rails"].items()}
        below = item
        level += height
    return level


def inset(item, top_edge):
    """Distance of a placed slice's rail from its top or bottom edge; a flipped slice has VSS on top."""
    rail = "VSS" if item["flip"] == top_edge else "VDD"
    y = item["rails"][rail]
    return y if rail == "VSS" else item["height"] - y


def close_well(top, x, level):
    """Carry the n-well, and the implant of the last row's well tap, past the array's top VDD edge."""
    rect(top, NWELL, 0, level, x["width"], level + NWELL_OVER_TAP)
    rect(top, NSDM, template.well_tap_implant_left(x), level, x["width"], level + IMPLANT_OVER_DIFF)


def bitline_drops(top, x_rbl, slices, net, upper):
    """Run the met3 read bitline from the array's topmost RBL contact down to the net's met1 track in each slice."""
    levels = [run_to(top, item, net, x_rbl) for item in slices if net in item["tracks"]]
    for level in levels:
        template.rbl_stack(top, x_rbl, level)
    line = template.rbl_line_half()
    rect(top, template.MET3, x_rbl - line, min(levels) - template.rbl_landing()[1], x_rbl + line, upper + line)


def column(sizes, hvt=False):
    """The column: sixteen cells in mirrored rows over read_sense and write_driver, with ports labelled on metal."""
    x, y, bitcell, places = array_parts(sizes, hvt)
    cell_width, cell_height = x["width"], y["height"]
    half, reach = template.VIA_HALF, template.VIA_REACH
    top = gdstk.Cell("column")
    cells = [top, bitcell]
    gap = 200

    # draw the slices, write_driver lowest
    slices = []
    for block, table in (("write_driver", WRITE_DRIVER), ("read_sense", READ_SENSE)):
        devices = device_sizes(ROOT / "cells" / ("%s.spice" % block))
        drawn = []
        for number, part in enumerate(table):
            drawn.append(gate_matrix("%s_%d" % (block, number), devices, part, part["tracks"], cell_width))
        used = [gate[0] for part in table for kind in "np" for strip_items in part[kind]
                for gate in strip_items if isinstance(gate, tuple)]
        if sorted(used) != sorted(devices):
            raise LayoutError("%s: devices drawn %s, netlist %s" % (block, sorted(used), sorted(devices)))
        slices += [(block, item) for item in reversed(drawn)]
    array_y = stack(top, [item for _, item in slices], 0, gap) + gap
    cells += [item["cell"] for _, item in slices]

    # place the cells, their lowest row's n-well joined to the top slice's
    rows, edges, array_top = place_array(top, bitcell, cell_height, array_y)
    join_wells(top, slices[-1][1], array_y - gap, array_y)
    close_well(top, x, array_top)

    # bring the read bitline down on met3 to its tracks
    bitline_drops(top, x["rbl"], [item for _, item in slices], "RBL", max(edges))

    # join every other net's tracks on met2: write bitlines from the array, the rest on their risers
    risers = {"WBL": ("wbl", array_y), "WBLB": ("wblb", array_y)}
    for net, place in RISERS.items():
        if place not in places:
            raise LayoutError("no met2 lane %s for %s in a cell this narrow" % (place, net))
        risers.setdefault(net, (place, None))
    for net, (place, upper) in risers.items():
        lane = places[place]
        levels = [run_to(top, item, net, lane) for _, item in slices if net in item["tracks"]]
        for level in levels:
            square(top, VIA, lane, level, VIA_SIZE)
        rect(top, MET2, lane - half, min(levels) - reach, lane + half, upper if upper else max(levels) + reach)

    # run the supply straps down every slice
    for place, net in (("vss_strap", "VSS"), ("vdd_strap", "VDD")):
        bottom = slices[0][1]["rail_y"][net] - reach
        rect(top, MET2, x[place] - half, bottom, x[place] + half, array_y)
        for _, item in slices:
            square(top, VIA, x[place], item["rail_y"][net], VIA_SIZE)
        template.label(top, MET2_LABEL, x[place], array_top - half, net)

    # label the wordlines and the periphery's ports
    for row, (bottom, flipped) in enumerate(rows):
        for net, track in (("WWL", "wwl"), ("RWL", "rwl")):
            level = bottom + cell_height - y[track] if flipped else bottom + y[track]
            template.label(top, MET1_LABEL, 100, level, "%s%d" % (net, row))
    ports = {"write_driver": {"CLK": "WCLK", "D": "D", "WDEN": "WDEN"},
             "read_sense": {"PRE_B": "PRE_B", "SAE": "SAE", "Q": "Q"}}
    labelled = set()
    for block, item in slices:
        for net, port in ports[block].items():
            if net in item["tracks"] and port not in labelled:
                low, _ = item["spans"][net]
                template.label(top, MET1_LABEL, low, item["track_y"][net], port)
                labelled.add(port)
    return cells, {"width": cell_width, "height": array_top + NWELL_OVER_TAP, "cell": (cell_width, cell_height)}
