# ============================================================================
# plot_layout.py     PNG of a drawn cell from its GDS
# ============================================================================

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# ----------------------------------------------------------------------------
# Layers drawn, bottom to top
# ----------------------------------------------------------------------------
LAYERS = [
    # (layer, datatype)  colour     alpha  name
    ((31, 0),  "#c8e6c9", 0.6, "NWell"),
    ((1, 0),   "#2e7d32", 0.6, "Activ"),
    ((5, 0),   "#c62828", 0.7, "GatPoly"),
    ((8, 0),   "#1565c0", 0.5, "Metal1"),
    ((10, 0),  "#6a1b9a", 0.5, "Metal2"),
    ((30, 0),  "#00838f", 0.6, "Metal3"),
    ((50, 0),  "#ef6c00", 0.5, "Metal4"),
    ((67, 0),  "#5d4037", 0.35, "Metal5"),
    ((128, 0), "#8d6e63", 0.8, "PolyRes"),
    ((36, 0),  "#fbc02d", 0.35, "MIM"),
    ((126, 0), "#9e9e9e", 0.3, "TopMetal1"),
]


def main():
    gds_path, png_path = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(gds_path)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"error: {gds_path} has {len(tops)} top cells")
    cell = tops[0].copy(tops[0].name).flatten()

    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(4.6, 8.0), dpi=110)
    for key, colour, alpha, name in LAYERS:
        shapes = by_layer.get(key, [])
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))

    for label in cell.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=5, color="black")

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=6)
    axes.legend(fontsize=5, loc="upper right", ncols=2)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main()
