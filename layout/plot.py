"""PNG of a drawn cell from its GDS (matplotlib over the flattened polygons; cuts left out for clarity):
    python3 layout/plot.py build/gds/CELL.gds docs/layout_CELL.png      (make plots-layout)"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn in this order (lowest first): (layer, datatype), name, colour
LAYERS = [
    ((31, 0), "NWell", "#e8d8a0"),
    ((1, 0), "Activ", "#3cb371"),
    ((14, 0), "pSD", "#f4a460"),
    ((5, 0), "GatPoly", "#d62728"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#17becf"),
    ((50, 0), "Metal4", "#8c564b"),
    ((67, 0), "Metal5", "#7f7f7f"),
    ((36, 0), "MIM", "#bcbd22"),
    ((126, 0), "TopMetal1", "#ff7f0e"),
]


def main(gds, png):
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    polys = top.get_polygons(depth=None)
    by_layer = {}
    for p in polys:
        by_layer.setdefault((p.layer, p.datatype), []).append(p.points)
    (x0, y0), (x1, y1) = top.bounding_box()
    aspect = (y1 - y0) / (x1 - x0)
    fig, ax = plt.subplots(figsize=(8.0, max(3.0, 6.4 * aspect)), dpi=110)
    handles = []
    for key, name, colour in LAYERS:
        if key in by_layer:
            ax.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors=colour,
                                             linewidths=0.2, alpha=0.45))
            handles.append(Patch(facecolor=colour, alpha=0.6, label=name))
    for lab in top.labels:
        if lab.texttype == 25:
            ax.annotate(lab.text, lab.origin, fontsize=8, weight="bold", ha="center", va="center")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um (make gds plots-layout)", fontsize=9)
    ax.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), framealpha=0.8)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
