import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn layers, bottom to top: (layer, datatype), colour, opacity
LAYERS = [((31, 0), "#d9d9a0", 0.5), ((1, 0), "#2e9e2e", 0.7), ((14, 0), "#e0b050", 0.25),
          ((5, 0), "#d03030", 0.8), ((8, 0), "#3050d0", 0.45), ((10, 0), "#b050c0", 0.45),
          ((30, 0), "#20a0a0", 0.55), ((19, 0), "#202020", 0.9), ((29, 0), "#606060", 0.9),
          ((128, 0), "#f08080", 0.35), ((50, 0), "#c08020", 0.4), ((67, 0), "#909090", 0.3),
          ((36, 0), "#4040a0", 0.3), ((126, 0), "#70a0f0", 0.25)]


def draw(block, gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    polygons = cell.get_polygons()
    (x1, y1), (x2, y2) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6, min(6.5, 1.0 + 6 * (y2 - y1) / (x2 - x1))), dpi=110)
    for key, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for text in cell.get_labels(depth=0):
        axes.annotate(text.text, text.origin, fontsize=7, color="black", weight="bold")
    axes.set_xlim(x1 - 0.5, x2 + 0.5)
    axes.set_ylim(y1 - 0.5, y2 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{block}, drawn by layout/{block}.py and plotted by layout/picture.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    name = sys.argv[1]
    draw(name, ROOT / f"build/gds/{name}.gds", ROOT / f"doc/{name}_layout.png")
