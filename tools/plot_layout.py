"""Plot a GDS cell's drawing layers to a PNG."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS
# drawn bottom to top: (layer, datatype), face colour, opacity
STYLE = [
    ((64, 20), "#c8e6c9", 0.5),   # nwell
    ((65, 20), "#4caf50", 0.8),   # diff
    ((65, 44), "#8d6e63", 0.8),   # tap
    ((66, 20), "#e53935", 0.7),   # poly
    ((67, 20), "#7e57c2", 0.35),  # li
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#fb8c00", 0.35),  # met2
]
# implants drawn as outlines over the rest: (layer, datatype), edge colour
OUTLINES = [
    ((125, 44), "#000000"),  # lvtn, over the low-threshold NMOS
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args(argv)

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    cell = cells[args.cell] if args.cell else library.top_level()[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0)))
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for (layer, datatype), colour in OUTLINES:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors="none", edgecolors=colour, linewidths=0.6, linestyles="--"))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=5, ha="right", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=args.dpi)


if __name__ == "__main__":
    main()
