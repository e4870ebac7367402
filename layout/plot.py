"""Plot the drawn column"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "column.gds"
PNG = ROOT / "doc" / "column.png"

# layer, colour, opacity, from the bottom up
LAYERS = [((64, 20), "#f2e6b3", 0.6, "nwell"), ((65, 20), "#3c9d3c", 0.7, "diff"), ((65, 44), "#8ccf8c", 0.7, "tap"),
          ((66, 20), "#d23c3c", 0.7, "poly"), ((67, 20), "#7a5bc4", 0.45, "li1"), ((68, 20), "#3b7dd8", 0.35, "met1"),
          ((69, 20), "#e08a1e", 0.35, "met2"), ((70, 20), "#2ab0a0", 0.35, "met3")]


def panel(axis, cell, window, title):
    for (layer, datatype), colour, alpha, name in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        shapes = [p.points for p in polygons]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axis.set_xlim(window[0], window[2])
    axis.set_ylim(window[1], window[3])
    axis.set_aspect("equal")
    axis.set_title(title, fontsize=9)
    axis.tick_params(labelsize=7)
    axis.set_xlabel("um", fontsize=7)


def save(figure, axes, png, dpi):
    """Add one legend under the panels and write the figure."""
    handles, labels = axes[1].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(LAYERS), fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png, dpi=dpi)
    print("plot: wrote %s" % png.relative_to(ROOT))


def main():
    if not GDS.is_file():
        sys.exit("plot: %s is missing, run make layout first" % GDS)
    library = gdstk.read_gds(str(GDS))
    top = next(c for c in library.top_level() if c.name == "column")
    (left, bottom), (right, top_y) = top.bounding_box()
    cell = next(c for c in library.cells if c.name == "bitcell8t")
    (_, _), (cell_width, cell_height) = cell.bounding_box()
    rows = [y for y in (r.origin[1] for r in top.references if r.cell.name == "bitcell8t")]
    # row 0 is mirrored, so its origin is its top edge
    first = min(rows) - cell_height

    # draw the whole column and a zoom on the two lowest rows
    figure, axes = plt.subplots(1, 3, figsize=(9, 7), gridspec_kw={"width_ratios": [1, 2.2, 1]})
    panel(axes[0], top, (left - 1, bottom - 1, right + 1, top_y + 1), "column")
    panel(axes[1], top, (-0.3, first - 0.6, cell_width + 0.3, first + 2 * cell_height + 0.3), "rows 0 and 1")
    panel(axes[2], top, (left - 0.3, bottom - 0.3, right + 0.3, first - 0.4), "write_driver and read_sense")
    save(figure, axes, PNG, 90)


if __name__ == "__main__":
    main()
