import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawn from the bottom up: (GDS layer, colour, opacity, name)
LAYERS = [
    (31, "#c8c8c8", 0.35, "NWell"),
    (1, "#2e9e2e", 0.6, "Activ"),
    (128, "#8b4513", 0.8, "PolyRes"),
    (5, "#d62728", 0.7, "GatPoly"),
    (8, "#1f4fbf", 0.45, "Metal1"),
    (10, "#9467bd", 0.45, "Metal2"),
    (30, "#17becf", 0.45, "Metal3"),
    (67, "#bcbd22", 0.25, "Metal5"),
    (36, "#ff7f0e", 0.35, "MIM"),
    (126, "#e377c2", 0.3, "TopMetal1"),
]


def plot(source, target):
    library = gdstk.read_gds(str(source))
    top = library.top_level()[0]
    flat = top.copy("flat").flatten()
    (left, bottom), (right, top_y) = flat.bounding_box()
    width, height = right - left, top_y - bottom
    figure, axes = plt.subplots(figsize=(12, 12 * height / width + 0.6), dpi=110)
    handles = []
    for layer, colour, alpha, name in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons if polygon.layer == layer and polygon.datatype == 0]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for text in flat.labels:
        if text.texttype == 25:
            axes.text(*text.origin, text.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top_y)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}: {width:.1f} um x {height:.1f} um", fontsize=9)
    axes.legend(handles=handles, fontsize=6, ncol=len(handles), loc="upper center", bbox_to_anchor=(0.5, -0.25), frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    plot(Path(sys.argv[1]), Path(sys.argv[2]))
