"""Nephold core layout picture

Generates doc/nephold_core_layout.png from the GDS that layout/nephold_core.py writes.
"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# layer, colour, opacity, legend name
SHOWN = [
    ((64, 18), "#b0b0b0", 0.3, "deep n-well"),
    ((64, 20), "#e0c860", 0.3, "n-well"),
    ((65, 20), "#30a030", 0.7, "diffusion"),
    ((65, 44), "#90d090", 0.7, "tap"),
    ((66, 20), "#d02020", 0.7, "poly"),
    ((67, 20), "#9050d0", 0.4, "li"),
    ((68, 20), "#2050ff", 0.35, "met1"),
    ((69, 20), "#ff8000", 0.4, "met2"),
    ((70, 20), "#00b0b0", 0.3, "met3"),
    ((71, 20), "#c000c0", 0.25, "met4"),
    ((89, 44), "#404040", 0.25, "capm"),
]


def main(gds, png):
    print(f"reading {gds}")
    top = gdstk.read_gds(gds).top_level()[0]
    polygons = top.get_polygons()

    # draw each layer, then the labels of the top cell
    figure, axes = plt.subplots(figsize=(6, 8.4))
    for key, colour, alpha, _ in SHOWN:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in top.get_labels(depth=0):
        axes.text(*label.origin, label.text, fontsize=5)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=[Patch(color=c, alpha=min(1, 2 * a), label=n) for _, c, a, n in SHOWN],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))

    # save a small picture
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
