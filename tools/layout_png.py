#!/usr/bin/env python3
"""Plot of a drawn cell from its GDS, flattened, for the documents."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn in this order, lowest first
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 20), "diff", "#60b060"),
    ((65, 44), "tap", "#408040"),
    ((66, 20), "poly", "#d04040"),
    ((67, 20), "li1", "#a070c0"),
    ((68, 20), "met1", "#4070d0"),
    ((69, 20), "met2", "#d09030"),
    ((70, 20), "met3", "#30a0a0"),
    ((71, 20), "met4", "#808080"),
]


def plot(gds, output, cell_name=None, width_in=7.0):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    top = next(cell for cell in tops if cell_name in (None, cell.name))
    flat = top.copy(f"{top.name}_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()

    figure, axes = plt.subplots(figsize=(width_in, width_in * (y1 - y0) / (x1 - x0) + 0.6))
    for (layer, datatype), name, colour in LAYERS:
        polygons = [polygon.points for polygon in flat.polygons
                    if polygon.layer == layer and polygon.datatype == datatype]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))
    for label in flat.labels:
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args()
    if not args.gds.exists():
        parser.error(f"{args.gds} does not exist; run make gds first")
    plot(args.gds, args.output, args.cell)


if __name__ == "__main__":
    main()
