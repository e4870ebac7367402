"""8T bitcell template"""

import gdstk

# sky130 layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVTP = (78, 44)
BOUNDARY = (235, 4)

# logic design rules, nm (sky130A magic tech and KLayout deck)
GRID = 5
DIFF_SPACE = 270
DIFF_OVER_GATE = 250
POLY_SPACE = 210
POLY_ENDCAP = 130
POLY_TO_DIFF = 75
UNEQUAL_JUNCTION = DIFF_OVER_GATE + POLY_TO_DIFF
CONTACT = 170
CONTACT_SPACE = 170
CONTACT_TO_GATE = 55
DIFF_OVER_CONTACT = 60
TAP_OVER_CONTACT = 120
POLY_OVER_CONTACT = 50
POLY_OVER_CONTACT_END = 80
POLY_CONTACT_TO_DIFF = 190
POLY_CONTACT_TO_PDIFF = 235
NPC_OVER_CONTACT = 100
LI1_WIDTH = 170
LI1_SPACE = 170
LI1_OVER_CONTACT_END = 80
LI1_AREA = 56100
MCON_SPACE = 190
MET1_WIDTH = 140
MET1_SPACE = 140
MET1_OVER_MCON = 30
MET1_OVER_MCON_END = 60
MET1_AREA = 83000
VIA_SIZE = 150
VIA_SPACE = 170
MET_OVER_VIA = 55
MET_OVER_VIA_END = 85
# via landings: half width across a line, and reach along it from the via's centre
VIA_HALF = VIA_SIZE // 2 + MET_OVER_VIA
VIA_REACH = VIA_SIZE // 2 + MET_OVER_VIA_END
MET2_SPACE = 140
VIA2_SIZE = 200
MET2_OVER_VIA2 = 40
MET2_OVER_VIA2_END = 85
MET3_OVER_VIA2 = 65
MET3_SPACE = 300
POLY_WIDTH = 150
NWELL_OVER_PDIFF = 180
NWELL_OVER_TAP = 180
NWELL_TO_NDIFF = 340
NWELL_WIDTH = 840
IMPLANT_OVER_DIFF = 125
IMPLANT_WIDTH = 380

# The periphery slices of the column and the replica are drawn for this pitch (nm), so a narrower cell is widened
# to it in the column.
PERIPHERY_PITCH = 4500

DEVICES = ("pd", "pu", "ax", "ra", "rpd")
MINIMUM = (0.42, 0.15)


def nm(value_um):
    """Round a length in um to the manufacturing grid, in nm."""
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


# drawing primitives, coordinates in nm

def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle given by two corners in nm."""
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    cell.add(gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    """Add a square of the given size centred on (x, y)."""
    half = size // 2
    rect(cell, layer, x - half, y - half, x + size - half, y + size - half)


def label(cell, layer, x, y, text):
    """Add a text label, on a metal's label purpose, at (x, y)."""
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def mcon(cell, x, y, horizontal=True):
    """li1 to met1 contact with its met1 landing; li1 is drawn by the caller."""
    square(cell, MCON, x, y, CONTACT)
    long, short = CONTACT // 2 + MET1_OVER_MCON_END, CONTACT // 2 + MET1_OVER_MCON
    if not horizontal:
        long, short = short, long
    # stretch the landing to the met1 minimum area
    while (2 * long) * (2 * short) < MET1_AREA:
        long += GRID
    rect(cell, MET1, x - long, y - short, x + long, y + short)


def via(cell, x, y, horizontal=True, met2=True, met2_horizontal=None):
    """met1 to met2 via with landings on both metals; the met2 landing runs as the met1 one unless told."""
    square(cell, VIA, x, y, VIA_SIZE)

    def landing(layer, along_x):
        long, short = (VIA_REACH, VIA_HALF) if along_x else (VIA_HALF, VIA_REACH)
        rect(cell, layer, x - long, y - short, x + long, y + short)

    landing(MET1, horizontal)
    if met2:
        landing(MET2, horizontal if met2_horizontal is None else met2_horizontal)


def rbl_landing():
    """Half width and half height of the met2 landing under a via2 of the read bitline."""
    return max(VIA2_SIZE // 2 + MET2_OVER_VIA2, VIA_HALF), max(VIA2_SIZE // 2 + MET2_OVER_VIA2_END, VIA_REACH)


def rbl_line_half():
    """Half width of the met3 read bitline, set by its via2 enclosure."""
    return VIA2_SIZE // 2 + MET3_OVER_VIA2


def rbl_stack(cell, x, y):
    """via1, met2 landing and via2 from a met1 track up to the met3 read bitline, centred on (x, y)."""
    square(cell, VIA, x, y, VIA_SIZE)
    across, along = rbl_landing()
    rect(cell, MET2, x - across, y - along, x + across, y + along)
    square(cell, VIA2, x, y, VIA2_SIZE)


def li1_pad(cell, x, y, horizontal=True):
    """li1 over one contact, long enough for the enclosure and area rules."""
    long, short = CONTACT // 2 + LI1_OVER_CONTACT_END, CONTACT // 2
    while (2 * long) * (2 * short) < LI1_AREA + 5000:
        long += GRID
    if not horizontal:
        long, short = short, long
    rect(cell, LI1, x - long, y - short, x + long, y + short)


def poly_contact(cell, x, y, horizontal=True):
    """Poly pad with a licon, its npc and an li1 landing, centred on (x, y)."""
    long, short = CONTACT // 2 + POLY_OVER_CONTACT_END, CONTACT // 2 + POLY_OVER_CONTACT
    if not horizontal:
        long, short = short, long
    rect(cell, POLY, x - long, y - short, x + long, y + short)
    square(cell, LICON, x, y, CONTACT)
    square(cell, NPC, x, y, CONTACT + 2 * NPC_OVER_CONTACT)


def contact_centres(bottom, top):
    """Centres of the licons that fit in a diffusion span, at least one."""
    pitch = CONTACT + CONTACT_SPACE
    count = max(1, (top - bottom - 2 * DIFF_OVER_CONTACT + CONTACT_SPACE) // pitch)
    first = snap((bottom + top) / 2 - (count - 1) * pitch / 2)
    return [first + k * pitch for k in range(count)]


def diffusion_contacts(cell, x, bottom, top):
    """A column of licons centred at x between bottom and top, with its li1 strip; returns the licon centres."""
    centres = contact_centres(bottom, top)
    for y in centres:
        square(cell, LICON, x, y, CONTACT)
    low = centres[0] - CONTACT // 2 - LI1_OVER_CONTACT_END
    high = centres[-1] + CONTACT // 2 + LI1_OVER_CONTACT_END
    rect(cell, LI1, x - CONTACT // 2, low, x + CONTACT // 2, high)
    return centres


def strip(cell, edge, upward, gates, contacts):
    """Diffusion strip of gates in a row, aligned on one horizontal edge.

    gates holds (left x, width, length) from left to right; contacts holds one x per junction, from the left end to
    the right end, or None for an uncontacted joint between two gates. Every gate's diffusion runs from its left
    neighbour's gate to its right one, so each junction is as wide as its wider device. Returns the licon centres of
    each junction."""
    sign = 1 if upward else -1
    end_region = DIFF_OVER_CONTACT + CONTACT // 2
    edges = [contacts[0] - end_region]
    for left, _, length in gates:
        edges += [left, left + length]
    edges.append(contacts[-1] + end_region)

    # draw each device's diffusion and gate
    # Across a junction of unequal widths the wider diffusion stops short of the narrower gate's poly, and must
    # still overhang its own gate by the full amount.
    for number, (left, width, length) in enumerate(gates):
        start, stop = edges[2 * number], edges[2 * number + 3]
        if number > 0 and gates[number - 1][1] < width:
            start += POLY_TO_DIFF
        if number < len(gates) - 1 and gates[number + 1][1] < width:
            stop -= POLY_TO_DIFF
        for neighbour in (number - 1, number + 1):
            if 0 <= neighbour < len(gates) and gates[neighbour][1] != width:
                gap = abs(gates[neighbour][0] - left) - (length if neighbour > number else gates[neighbour][2])
                if gap < UNEQUAL_JUNCTION:
                    raise ValueError("junction of unequal widths at x=%d is %d nm, below %d" % (left, gap, UNEQUAL_JUNCTION))
        rect(cell, DIFF, start, edge, stop, edge + sign * width)
        rect(cell, POLY, left, edge - sign * POLY_ENDCAP, left + length, edge + sign * (width + POLY_ENDCAP))

    # place the contacts within the narrower neighbour
    centres = []
    for index, x in enumerate(contacts):
        if x is None:
            centres.append([])
            continue
        span = min(gates[k][1] for k in (index - 1, index) if 0 <= k < len(gates))
        low, high = sorted((edge, edge + sign * span))
        centres.append(diffusion_contacts(cell, x, low, high))
    return centres


def tap(cell, x0, y0, x1, y1, well):
    """Well or substrate tap with licons along its length, li1 over them and its implant; returns the licon xs."""
    rect(cell, TAP, x0, y0, x1, y1)
    implant = NSDM if well else PSDM
    rect(cell, implant, x0 - IMPLANT_OVER_DIFF, y0 - IMPLANT_OVER_DIFF, x1 + IMPLANT_OVER_DIFF, y1 + IMPLANT_OVER_DIFF)
    y = snap((y0 + y1) / 2)
    pitch = CONTACT + CONTACT_SPACE
    count = max(1, (x1 - x0 - 2 * TAP_OVER_CONTACT + CONTACT_SPACE) // pitch)
    first = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
    xs = [first + k * pitch for k in range(count)]
    for x in xs:
        square(cell, LICON, x, y, CONTACT)
    rect(cell, LI1, xs[0] - CONTACT // 2 - LI1_OVER_CONTACT_END, y - CONTACT // 2,
         xs[-1] + CONTACT // 2 + LI1_OVER_CONTACT_END, y + CONTACT // 2)
    return xs


def check_sizes(sizes):
    for name in DEVICES:
        if name not in sizes:
            raise KeyError("template needs a size for %s" % name)
        width, length = sizes[name]
        if width < MINIMUM[0] - 1e-9 or length < MINIMUM[1] - 1e-9:
            raise ValueError("%s %.2f/%.2f is below the template's minimum %.2f/%.2f" % (name, width, length, *MINIMUM))


# bitcell plan

def read_stack(length):
    """Positions along the read stack, up from the cell's VSS edge: gates, the VSS contact and the stack's end.

    The RBL junction is centred on the VSS edge and shared with the mirrored row below."""
    contacted = CONTACT // 2 + CONTACT_TO_GATE
    u = {"ra": contacted}
    u["rpd"] = u["ra"] + length["ra"] + UNEQUAL_JUNCTION
    u["vss"] = u["rpd"] + length["rpd"] + contacted
    u["end"] = u["vss"] + CONTACT // 2 + DIFF_OVER_CONTACT
    return u


def plan(sizes, pitch=0):
    """Positions of the bitcell in nm: x of every contact and gate, y of rows and tracks.

    pitch widens the cell to a column pitch that its periphery sets, with the extra width at the right edge."""
    check_sizes(sizes)
    width = {name: nm(sizes[name][0]) for name in DEVICES}
    length = {name: nm(sizes[name][1]) for name in DEVICES}
    storage = max(length["pd"], length["pu"])
    contacted = CONTACT // 2 + CONTACT_TO_GATE
    end_region = DIFF_OVER_CONTACT + CONTACT // 2
    pad_half = CONTACT // 2 + POLY_OVER_CONTACT_END
    x = {}

    # write strip: WBL AX0 Q PD0 VSS PD1 QB AX1 WBLB
    # The gate pads of the cross-coupled pair sit between the straps, so the middle junction is widened until each
    # pad clears its strap in li1 and the other gate in poly.
    pad_offset = CONTACT + LI1_SPACE + LI1_OVER_CONTACT_END
    x["wbl"] = DIFF_SPACE // 2 + end_region
    x["ax0"] = x["wbl"] + contacted
    # Junctions between devices of two pairs are always as wide as unequal widths need, so the frame never
    # shrinks when a width grows to meet its neighbour's.
    step = UNEQUAL_JUNCTION - 2 * contacted
    x["q"] = x["ax0"] + length["ax"] + contacted + step
    x["g0"] = x["q"] + contacted + storage // 2
    x["g1"] = x["q"] + pad_offset + pad_half + POLY_SPACE + storage // 2
    x["qb"] = x["g1"] + storage // 2 + contacted
    x["mid"] = snap((x["g0"] + x["g1"]) / 2)
    x["ax1"] = x["qb"] + contacted + step
    x["wblb"] = x["ax1"] + length["ax"] + contacted
    x["q_pad"] = x["qb"] - pad_offset
    x["qb_pad"] = x["q"] + pad_offset
    x["ax0_pad"] = x["q"] - step - CONTACT - LI1_SPACE
    x["ax1_pad"] = x["qb"] + step + CONTACT + LI1_SPACE

    # read stack: a vertical strip beside WBLB, its RPD gate brought up on the left and its RA gate on the right
    # The VSS contact at the stack's top end drops to the rail in met1 left of the RBL contact, clear of the
    # WBLB via's landing, and the RBL contact sits on the VSS edge right of that drop.
    widest_read = max(width["ra"], width["rpd"])
    x["rpd_poly"] = x["wblb"] + end_region + POLY_TO_DIFF + POLY_WIDTH // 2
    drop_half = CONTACT // 2 + MET1_OVER_MCON
    x["vss_drop"] = max(x["wblb"] + CONTACT + LI1_SPACE, x["wblb"] + VIA_REACH + MET1_SPACE + drop_half)
    lowest_bitline = x["vss_drop"] + drop_half + MET1_SPACE + VIA_HALF
    # The stack's left edge is set for the narrowest RA, so the frame never grows when RA narrows.
    narrowest = nm(MINIMUM[0])
    x["read"] = max(x["rpd_poly"] + POLY_WIDTH // 2 + POLY_TO_DIFF, lowest_bitline + end_region - narrowest)
    x["rbl"] = max(lowest_bitline, snap(x["read"] + width["ra"] / 2))
    x["ra_pad"] = x["read"] + widest_read + POLY_CONTACT_TO_DIFF + CONTACT // 2
    x["rpd_pad"] = x["rpd_poly"]
    # The RA pad's NPC sets the edge; the next column's WBL junction then clears the pad's licon.
    x["width"] = max(x["ra_pad"] + CONTACT // 2 + NPC_OVER_CONTACT, snap(pitch))
    if x["width"] + DIFF_SPACE // 2 < x["ra_pad"] + CONTACT // 2 + POLY_CONTACT_TO_DIFF:
        raise ValueError("the RA pad is too close to the next column's WBL junction")
    x["tap"] = x["width"] - NWELL_OVER_TAP - TAP_OVER_CONTACT - CONTACT // 2
    x["ptap"] = x["mid"]

    # met2 supply straps between WBL and WBLB
    strap_pitch = 2 * VIA_HALF + MET2_SPACE
    x["vss_strap"] = x["wbl"] + strap_pitch
    x["vdd_strap"] = x["vss_strap"] + strap_pitch
    if x["vdd_strap"] + strap_pitch > x["wblb"]:
        raise ValueError("no room for the supply straps between the write bitlines")

    # rows, bottom to top: VSS rail and substrate tap, NMOS row, RWL track, WWL track, PMOS row, VDD rail
    y = {"rail": MCON_SPACE // 2 + CONTACT + MET1_OVER_MCON}
    y["mcon_vss"] = MCON_SPACE // 2 + CONTACT // 2
    y["ptap_top"] = MCON_SPACE // 2 + CONTACT + DIFF_OVER_CONTACT + GRID
    u = read_stack(length)
    y.update({"read_" + key: value for key, value in u.items()})
    y["ra_pad"] = POLY_SPACE // 2 + CONTACT // 2 + POLY_OVER_CONTACT
    bitline_pad = VIA_HALF
    centres = contact_centres(-width["ax"], 0)
    lowest = -centres[-1] + bitline_pad
    widest = max(width[name] for name in ("pd", "ax"))
    y["ntop"] = max(POLY_ENDCAP + POLY_SPACE // 2 + widest + GRID, y["rail"] + MET1_SPACE + lowest,
                    y["ptap_top"] + DIFF_SPACE + widest, u["end"])
    y["rwl"] = y["ntop"] + POLY_CONTACT_TO_DIFF + CONTACT // 2
    y["wwl"] = y["rwl"] + 2 * (CONTACT // 2 + POLY_OVER_CONTACT) + POLY_SPACE
    y["pbottom"] = y["wwl"] + CONTACT // 2 + POLY_CONTACT_TO_PDIFF
    y["ptop"] = y["pbottom"] + width["pu"]
    y["height"] = y["ptop"] + POLY_ENDCAP + POLY_SPACE // 2 + GRID
    y["mcon_vdd"] = y["height"] - y["mcon_vss"]
    y["via_vss"] = y["rail"] - MET_OVER_VIA - VIA_SIZE // 2
    y["via_vdd"] = y["height"] - y["via_vss"]
    return x, y, width, length


def strips(x, y, width, length):
    """The cell's diffusion strips: aligned edge, direction, gates, contact places, junction nets and device names.

    The write and pull-up strips run along x. The read stack runs along y from the VSS edge, and is given in its
    own coordinates, along the stack and across it from its left edge at x["read"]."""
    g0, g1 = x["g0"] - length["pd"] // 2, x["g1"] - length["pd"] // 2
    p0, p1 = x["g0"] - length["pu"] // 2, x["g1"] - length["pu"] // 2
    return (
        (y["ntop"], False,
         [(x["ax0"], width["ax"], length["ax"]), (g0, width["pd"], length["pd"]),
          (g1, width["pd"], length["pd"]), (x["ax1"], width["ax"], length["ax"])],
         [x["wbl"], x["q"], x["mid"], x["qb"], x["wblb"]],
         ["WBL", "Q", "VSS", "QB", "WBLB"], ["AX0", "PD0", "PD1", "AX1"]),
        (0, True,
         [(y["read_ra"], width["ra"], length["ra"]), (y["read_rpd"], width["rpd"], length["rpd"])],
         [0, None, y["read_vss"]], ["RBL", "RN", "VSS"], ["RA", "RPD"]),
        (y["pbottom"], True,
         [(p0, width["pu"], length["pu"]), (p1, width["pu"], length["pu"])],
         [x["q"], x["mid"], x["qb"]], ["Q", "VDD", "QB"], ["PU0", "PU1"]),
    )


def junctions(sizes):
    """Drawn junction area (um2) and perimeter (um) of each device's two terminals, keyed by device and net.

    A junction between two gates is shared equally by both devices and its perimeter includes the gate edges,
    as Magic's extraction counts them. The RBL junction spans the VSS edge, so its two gates are the RA devices
    of a mirrored pair of rows."""
    x, y, width, length = plan(sizes)
    end_region = DIFF_OVER_CONTACT + CONTACT // 2
    shares = {}
    for _, _, gates, contacts, nets, devices in strips(x, y, width, length):
        for index, net in enumerate(nets):
            left = gates[index - 1] if index > 0 else None
            right = gates[index] if index < len(gates) else None
            if net == "RBL":
                span = 2 * right[0]
                area, perimeter = right[1] * span, 2 * (span + right[1])
                shares[(devices[0], net)] = (area / 2 / 1e6, perimeter / 2 / 1000)
                continue
            start = left[0] + left[2] if left else contacts[0] - end_region
            stop = right[0] if right else contacts[-1] + end_region
            span = stop - start
            sides = [gate for gate in (left, right) if gate]
            narrow, wide = min(g[1] for g in sides), max(g[1] for g in sides)
            area = narrow * span + (wide - narrow) * (span - POLY_TO_DIFF)
            perimeter = 2 * (span + wide)
            owners = [devices[k] for k in (index - 1, index) if 0 <= k < len(devices)]
            for owner in owners:
                shares[(owner, net)] = (area / len(owners) / 1e6, perimeter / len(owners) / 1000)
    return shares


def frame(sizes, pitch=0):
    """Drawn pitch of the cell in um (width along the wordlines, height along the bitlines) and its plan."""
    x, y, _, _ = plan(sizes, pitch)
    return x["width"] / 1000, y["height"] / 1000, x, y


def area_um2(sizes):
    width, height, _, _ = frame(sizes)
    return width * height


def read_strip(drawn, x, gates, contacts):
    """The read stack, drawn along y from the VSS edge and clipped there; returns the licon centres in x."""
    scratch = gdstk.Cell("read_stack")
    centres = strip(scratch, 0, True, gates, contacts)
    frame_box = gdstk.rectangle((0, 0), (1e3, 1e3))
    for polygon in scratch.polygons:
        polygon.mirror((0, 0), (1, 1))
        polygon.translate(x / 1000, 0)
        for piece in gdstk.boolean(polygon, frame_box, "and", layer=polygon.layer, datatype=polygon.datatype):
            drawn.add(piece)
    return [[x + centre for centre in junction] for junction in centres]


def well_tap_implant_left(x):
    """Left edge of the NSDM over the cell's n-well tap, which runs on to the cell's right edge.

    The implant ends at the cell's VDD edge, where the mirrored row's carries it on; at an end of the array the
    level above carries it past the edge."""
    return x["tap"] - TAP_OVER_CONTACT - CONTACT // 2 - IMPLANT_OVER_DIFF


def cell(sizes, name="bitcell8t", hvt=False, pitch=0):
    """The bitcell, drawn in its own frame; rails, taps, wells and the RBL junction meet the mirrored neighbours
    at the edges."""
    x, y, width, length = plan(sizes, pitch)
    right, top = x["width"], y["height"]
    drawn = gdstk.Cell(name)
    rect(drawn, BOUNDARY, 0, 0, right, top)
    storage = max(length["pd"], length["pu"])
    half = CONTACT // 2
    end = half + LI1_OVER_CONTACT_END
    write_strip, read_layout, pull_up_strip = strips(x, y, width, length)

    # place the write and pull-up strips, and the read stack beside WBLB
    write = strip(drawn, *write_strip[:4])
    pull_up = strip(drawn, *pull_up_strip[:4])
    read = read_strip(drawn, x["read"], read_layout[2], read_layout[3])

    # join the inverter gates across the gap
    for centre in (x["g0"], x["g1"]):
        rect(drawn, POLY, centre - storage // 2, y["ntop"] + POLY_ENDCAP, centre + storage // 2, y["pbottom"] - POLY_ENDCAP)

    # run the access gates up to their pads
    for left in (x["ax0"], x["ax1"]):
        rect(drawn, POLY, left, y["ntop"], left + length["ax"], y["wwl"])

    # bring the RPD gate up its left side to a pad on the RWL track, and the RA gate out to its right side
    widest_read = max(width["ra"], width["rpd"])
    rpd_gate, ra_gate = y["read_rpd"], y["read_ra"]
    rect(drawn, POLY, x["rpd_poly"] - POLY_WIDTH // 2, rpd_gate, x["read"], rpd_gate + length["rpd"])
    rect(drawn, POLY, x["rpd_poly"] - POLY_WIDTH // 2, rpd_gate, x["rpd_poly"] + POLY_WIDTH // 2, y["rwl"])
    rect(drawn, POLY, x["read"] + width["ra"], ra_gate, x["ra_pad"], ra_gate + length["ra"])

    # draw the gate pads
    pads = (("q_pad", "rwl"), ("qb_pad", "wwl"), ("ax0_pad", "wwl"), ("ax1_pad", "wwl"), ("rpd_pad", "rwl"))
    for place, track in pads:
        poly_contact(drawn, x[place], y[track])
    poly_contact(drawn, x["ra_pad"], y["ra_pad"])
    rect(drawn, NPC, 0, y["rwl"] - half - NPC_OVER_CONTACT, right, y["wwl"] + half + NPC_OVER_CONTACT)
    # The RA pads of a mirrored pair share one NPC opening across the VSS edge.
    rect(drawn, NPC, x["ra_pad"] - half - NPC_OVER_CONTACT, 0, x["ra_pad"] + half + NPC_OVER_CONTACT,
         y["ra_pad"] + half + NPC_OVER_CONTACT)
    rect(drawn, POLY, x["q_pad"], y["rwl"] - half - POLY_OVER_CONTACT, x["g1"], y["rwl"] + half + POLY_OVER_CONTACT)
    rect(drawn, POLY, x["g0"], y["wwl"] - half - POLY_OVER_CONTACT, x["qb_pad"], y["wwl"] + half + POLY_OVER_CONTACT)

    # cross-couple the storage nodes in li1, and take QB to the RPD pad
    for place, low, high in (("q", write[1], pull_up[0]), ("qb", write[3], pull_up[2])):
        rect(drawn, LI1, x[place] - half, low[-1], x[place] + half, high[0])
    rect(drawn, LI1, x["q"] - half, y["rwl"] - half, x["q_pad"] + end, y["rwl"] + half)
    rect(drawn, LI1, x["qb_pad"] - end, y["wwl"] - half, x["qb"] + half, y["wwl"] + half)
    rect(drawn, LI1, x["qb"] - half, y["rwl"] - half, x["rpd_pad"] + end, y["rwl"] + half)

    # connect the wordlines in met1, RA through an li1 riser from its pad
    for place in ("ax0_pad", "ax1_pad"):
        li1_pad(drawn, x[place], y["wwl"], horizontal=False)
        square(drawn, MCON, x[place], y["wwl"], CONTACT)
    # The pads of a mirrored pair face each other across the VSS edge, so each riser starts at its own pad.
    li1_pad(drawn, x["ra_pad"], y["ra_pad"])
    rect(drawn, LI1, x["ra_pad"] - half, y["ra_pad"], x["ra_pad"] + half, y["rwl"] + end)
    square(drawn, MCON, x["ra_pad"], y["rwl"], CONTACT)
    line = half + MET1_OVER_MCON
    for track in ("rwl", "wwl"):
        rect(drawn, MET1, 0, y[track] - line, right, y[track] + line)

    # connect the sources to the rails
    # The VSS rail stops short of the RBL contact on the VSS edge; the read stack's source drops to it in met1.
    rail = y["rail"]
    drop_half = half + MET1_OVER_MCON
    rect(drawn, MET1, 0, 0, x["vss_drop"] + drop_half, rail)
    rect(drawn, MET1, 0, top - rail, right, top)
    rect(drawn, LI1, x["mid"] - half, 0, x["mid"] + half, write[2][0])
    li1_pad(drawn, x["ptap"], y["mcon_vss"])
    square(drawn, MCON, x["mid"], y["mcon_vss"], CONTACT)
    vss_contact = read[2][-1]
    rect(drawn, LI1, x["vss_drop"] - half, y["read_vss"] - half, vss_contact, y["read_vss"] + half)
    square(drawn, MCON, x["vss_drop"], y["read_vss"], CONTACT)
    rect(drawn, MET1, x["vss_drop"] - drop_half, 0, x["vss_drop"] + drop_half,
         y["read_vss"] + half + MET1_OVER_MCON_END)
    rect(drawn, LI1, x["mid"] - half, pull_up[1][-1], x["mid"] + half, y["mcon_vdd"] + half)
    square(drawn, MCON, x["mid"], y["mcon_vdd"], CONTACT)

    # bring the write bitlines up to met2
    bitline = VIA_HALF
    for place, centres in (("wbl", write[0]), ("wblb", write[4])):
        centre = centres[-1]
        square(drawn, MCON, x[place], centre, CONTACT)
        via(drawn, x[place], centre, met2=False)
        rect(drawn, MET2, x[place] - bitline, 0, x[place] + bitline, top)

    # stack the RBL contact on the VSS edge up to met2's landing of the met3 bitline
    # Each shape is half of a contact that the mirrored row completes.
    rect(drawn, LI1, x["rbl"] - half, 0, x["rbl"] + half, half)
    rect(drawn, MCON, x["rbl"] - half, 0, x["rbl"] + half, half)
    rect(drawn, MET1, x["rbl"] - VIA_HALF, 0, x["rbl"] + VIA_HALF, VIA_REACH)
    rect(drawn, VIA, x["rbl"] - VIA_SIZE // 2, 0, x["rbl"] + VIA_SIZE // 2, VIA_SIZE // 2)
    across, along = rbl_landing()
    rect(drawn, MET2, x["rbl"] - across, 0, x["rbl"] + across, along)
    rect(drawn, VIA2, x["rbl"] - VIA2_SIZE // 2, 0, x["rbl"] + VIA2_SIZE // 2, VIA2_SIZE // 2)

    # strap the rails in met2
    for place, level in (("vss_strap", "via_vss"), ("vdd_strap", "via_vdd")):
        square(drawn, VIA, x[place], y[level], VIA_SIZE)
        rect(drawn, MET2, x[place] - bitline, 0, x[place] + bitline, top)

    # tap the substrate under the VSS rail and the n-well under the VDD rail
    tap_half = TAP_OVER_CONTACT + half
    rect(drawn, TAP, x["ptap"] - tap_half, 0, x["ptap"] + tap_half, y["ptap_top"])
    square(drawn, LICON, x["ptap"], y["mcon_vss"], CONTACT)
    tap_bottom = top - y["ptap_top"]
    rect(drawn, TAP, x["tap"] - tap_half, tap_bottom, x["tap"] + tap_half, top)
    square(drawn, LICON, x["tap"], y["mcon_vdd"], CONTACT)
    li1_pad(drawn, x["tap"], y["mcon_vdd"])
    square(drawn, MCON, x["tap"], y["mcon_vdd"], CONTACT)

    # cover wells and implants
    # NSDM stays clear of the substrate tap's PSDM, and comes down to the VSS edge only over the read stack.
    implant_top = y["ptap_top"] + IMPLANT_OVER_DIFF
    rect(drawn, NWELL, 0, y["pbottom"] - NWELL_OVER_PDIFF, right, top)
    rect(drawn, NSDM, 0, implant_top, right, y["ntop"] + IMPLANT_OVER_DIFF)
    rect(drawn, NSDM, x["read"] - IMPLANT_OVER_DIFF, 0, x["read"] + widest_read + IMPLANT_OVER_DIFF, implant_top)
    rect(drawn, PSDM, x["ptap"] - tap_half - IMPLANT_OVER_DIFF, 0, x["ptap"] + tap_half + IMPLANT_OVER_DIFF, implant_top)
    rect(drawn, PSDM, x["q"] - half - DIFF_OVER_CONTACT - IMPLANT_OVER_DIFF, y["pbottom"] - IMPLANT_OVER_DIFF,
         x["qb"] + half + DIFF_OVER_CONTACT + IMPLANT_OVER_DIFF, top)
    rect(drawn, NSDM, well_tap_implant_left(x), tap_bottom - IMPLANT_OVER_DIFF, right, top)
    if hvt:
        rect(drawn, HVTP, x["q"] - half - DIFF_OVER_CONTACT - IMPLANT_OVER_DIFF, y["pbottom"] - IMPLANT_OVER_DIFF,
             x["qb"] + half + DIFF_OVER_CONTACT + IMPLANT_OVER_DIFF, top)
    return drawn
