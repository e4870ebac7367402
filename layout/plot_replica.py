"""Plot the drawn replica column"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import replica  # noqa: E402
from plot import panel, save  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "replica.gds"
PNG = ROOT / "doc" / "replica.png"


def main():
    if not GDS.is_file():
        sys.exit("plot_replica: %s is missing, run make layout first" % GDS)
    library = gdstk.read_gds(str(GDS))
    top = next(c for c in library.top_level() if c.name == "replica")
    (left, bottom), (right, top_y) = top.bounding_box()
    cell = next(c for c in library.cells if c.name == "bitcell8t")
    (_, _), (cell_width, cell_height) = cell.bounding_box()
    placed = [r.origin for r in top.references if r.cell.name == "bitcell8t"]
    rows = sorted(y for _, y in placed)
    array_right = placed[0][0] + cell_width
    # row 0 is mirrored, so its origin is its top edge
    periphery_top = rows[0] - cell_height
    array_bottom = periphery_top

    # draw the whole replica, the two replica rows and the periphery
    figure, axes = plt.subplots(1, 3, figsize=(9, 7), gridspec_kw={"width_ratios": [1, 1.6, 1.6]})
    panel(axes[0], top, (left - 1, bottom - 1, right + 1, top_y + 1), "replica")
    first, last = replica.REPLICA_ROWS
    panel(axes[1], top, (left - 0.3, array_bottom + (first - 1) * cell_height - 0.4, array_right + 1.0,
                         array_bottom + (last + 2) * cell_height + 0.4),
          "replica rows %d and %d" % (first, last))
    panel(axes[2], top, (left - 0.3, bottom - 0.3, right + 0.3, periphery_top + 0.3), "periphery slices")
    save(figure, axes, PNG, 80)


if __name__ == "__main__":
    main()
