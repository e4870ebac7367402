"""Draw the column's GDS"""

import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import column  # noqa: E402
import replica  # noqa: E402
from sizing import pick  # noqa: E402

CELL = ROOT / "cells" / "bitcell8t.spice"
OUT = ROOT / "build" / "gds"


def main():
    text = CELL.read_text()
    sizes = pick.cell_sizes(text, CELL)
    hvt = "pfet_01v8_hvt" in text
    OUT.mkdir(parents=True, exist_ok=True)

    # draw the column
    cells, outline = column.column(sizes, hvt=hvt)
    library = gdstk.Library("sram16x16", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(OUT / "column.gds")
    width, height = outline["cell"]
    print("draw: bitcell pitch %.3f x %.3f um, %.3f um2" % (width / 1000, height / 1000, width * height / 1e6))
    print("draw: column %.2f x %.2f um, wrote build/gds/column.gds" % (outline["width"] / 1000, outline["height"] / 1000))

    # draw the replica column
    cells, outline = replica.replica(sizes, hvt=hvt)
    library = gdstk.Library("sram16x16", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(OUT / "replica.gds")
    print("draw: replica %.2f x %.2f um, wrote build/gds/replica.gds" % (outline["width"] / 1000, outline["height"] / 1000))


if __name__ == "__main__":
    main()
