"""8T bitcell template"""

import gdstk

# sky130 layer numbers (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
BOUNDARY = (235, 4)

# logic design rules used by the template, um
LICON_SIZE = 0.17
POLY_TO_LICON = 0.055
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
NDIFF_TO_NWELL = 0.34
NWELL_OVER_PDIFF = 0.18
MET1_PITCH = 0.34
MET1_TRACKS = 3

DEVICES = ("pd", "pu", "ax", "ra", "rpd")


def check_sizes(sizes):
    for name in DEVICES:
        if name not in sizes:
            raise KeyError("template needs a size for %s" % name)
        width, length = sizes[name]
        if width < 0.42 - 1e-9 or length < 0.15 - 1e-9:
            raise ValueError("%s %.2f/%.2f is below the template's minimum 0.42/0.15" % (name, width, length))


def frame(sizes):
    """Column x positions and row y positions of the template."""
    check_sizes(sizes)
    edge = max(DIFF_SPACE / 2, POLY_ENDCAP + POLY_SPACE / 2)
    contact = POLY_TO_LICON + LICON_SIZE + POLY_TO_LICON
    half_contact = LICON_SIZE / 2 + POLY_TO_LICON
    read_width = max(sizes["ra"][0], sizes["rpd"][0])
    storage_width = max(sizes["pd"][0], sizes["ax"][0])
    pull_up_width = sizes["pu"][0]

    # left to right: read stack, storage column 0, pull-up column, storage column 1
    # The read gate RWL and the write gate WWL sit in one row, so their poly breaks between the columns.
    x = edge
    columns = {}
    columns["read"] = (x, x + read_width)
    x += read_width + max(DIFF_SPACE, 2 * POLY_ENDCAP + POLY_SPACE)
    columns["storage0"] = (x, x + storage_width)
    x += storage_width + NDIFF_TO_NWELL + NWELL_OVER_PDIFF
    columns["pull_up"] = (x, x + pull_up_width)
    x += pull_up_width + NWELL_OVER_PDIFF + NDIFF_TO_NWELL
    columns["storage1"] = (x, x + storage_width)
    width = x + storage_width + edge

    # bottom to top: shared rail contact, gate row 0, shared middle contact, gate row 1, shared rail contact
    lengths = [sizes[name][1] for name in DEVICES]
    row_length = max(lengths)
    geometric = 2 * half_contact + contact + 2 * row_length
    height = max(geometric, MET1_PITCH * MET1_TRACKS)
    slack = (height - geometric) / 2
    row0 = half_contact + slack
    row1 = row0 + row_length + contact
    return width, height, columns, (row0, row1)


def area_um2(sizes):
    width, height, _, _ = frame(sizes)
    return width * height


def cell(sizes, name="bitcell8t"):
    """Drawn template: diffusion, wells, gates and diffusion contacts."""
    width, height, columns, rows = frame(sizes)
    drawn = gdstk.Cell(name)
    drawn.add(gdstk.rectangle((0, 0), (width, height), layer=BOUNDARY[0], datatype=BOUNDARY[1]))

    # place diffusion strips
    for column in columns.values():
        drawn.add(gdstk.rectangle((column[0], 0), (column[1], height), layer=DIFF[0], datatype=DIFF[1]))
    pull_up = columns["pull_up"]
    drawn.add(gdstk.rectangle((pull_up[0] - NWELL_OVER_PDIFF, 0), (pull_up[1] + NWELL_OVER_PDIFF, height),
                              layer=NWELL[0], datatype=NWELL[1]))

    # draw gates: row 0 holds RPD, PD0, PU0, AX1; row 1 holds RA, AX0, PU1, PD1
    gates = [
        ("read", 0, "rpd"), ("storage0", 0, "pd"), ("pull_up", 0, "pu"), ("storage1", 0, "ax"),
        ("read", 1, "ra"), ("storage0", 1, "ax"), ("pull_up", 1, "pu"), ("storage1", 1, "pd"),
    ]
    for column_name, row, device in gates:
        left, right = columns[column_name]
        bottom = rows[row]
        length = sizes[device][1]
        drawn.add(gdstk.rectangle((left - POLY_ENDCAP, bottom), (right + POLY_ENDCAP, bottom + length),
                                  layer=POLY[0], datatype=POLY[1]))

    # place one diffusion contact at each rail and middle position of every column
    middle = rows[0] + max(sizes[name][1] for name in DEVICES) + POLY_TO_LICON
    for left, right in columns.values():
        centre = (left + right) / 2
        for bottom in (-LICON_SIZE / 2, middle, height - LICON_SIZE / 2):
            drawn.add(gdstk.rectangle((centre - LICON_SIZE / 2, bottom), (centre + LICON_SIZE / 2, bottom + LICON_SIZE),
                                      layer=LICON[0], datatype=LICON[1]))
    return drawn
