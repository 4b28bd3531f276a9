"""ILFD layout plot"""

import sys

import gdstk
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# (layer, datatype): (name, colour), drawn bottom to top
LAYERS = {
    (31, 0): ("NWell", "#c8e6c9"),
    (1, 0): ("Activ", "#66bb6a"),
    (5, 0): ("GatPoly", "#e53935"),
    (8, 0): ("Metal1", "#1e88e5"),
    (10, 0): ("Metal2", "#8e24aa"),
    (30, 0): ("Metal3", "#fb8c00"),
    (50, 0): ("Metal4", "#7cb342"),
    (128, 0): ("rppd", "#ad1457"),
    (36, 0): ("MIM", "#fdd835"),
    (126, 0): ("TopMetal1", "#6d4c41"),
    (134, 0): ("TopMetal2", "#90a4ae"),
}


def main(gds, target, title):
    library = gdstk.read_gds(gds)
    top = next(cell for cell in library.top_level() if cell.name == "ilfd")
    print(f"plot: reading {gds}")
    figure, axes = plt.subplots(figsize=(7.5, 5.0), dpi=150)
    for (layer, datatype), (name, colour) in LAYERS.items():
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([polygon.points for polygon in polygons], facecolor=colour, edgecolor="none",
                                    alpha=0.55, label=name)
        axes.add_collection(collection)
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=8)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:4])
