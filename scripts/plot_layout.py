#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_layout.py   drawn cells from their built GDS
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from layout_rules import RuleError, boxes, read, region

# layer, colour, opacity, in drawing order
LAYERS = (
    ((31, 0), "#e8d8a0", 0.6),   # NWell
    ((1, 0), "#3a9a3a", 0.7),    # Activ
    ((5, 0), "#d03030", 0.8),    # GatPoly
    ((128, 0), "#d03030", 0.8),  # PolyRes, the rhigh bodies
    ((8, 0), "#3050d0", 0.35),   # Metal1
    ((10, 0), "#a040c0", 0.35),  # Metal2
    ((30, 0), "#20a0a0", 0.35),  # Metal3
    ((36, 0), "#f08020", 0.5),   # MIM
)


def draw(axis, path):
    layout, top = read(path)
    for layer, colour, alpha in LAYERS:
        pieces = boxes(region(layout, top, layer), layout.dbu)
        rectangles = [[(x0, y0), (x1, y0), (x1, y1), (x0, y1)] for x0, y0, x1, y1 in pieces]
        axis.add_collection(PolyCollection(rectangles, facecolors=colour, edgecolors="none", alpha=alpha))
    bbox = top.dbbox()
    axis.set_xlim(bbox.left - 1, bbox.right + 1)
    axis.set_ylim(bbox.bottom - 1, bbox.top + 1)
    axis.set_aspect("equal")
    axis.set_title(f"{top.name}\n{bbox.width():.1f} x {bbox.height():.1f} um", fontsize=8)
    axis.tick_params(labelsize=6)


def main(output, paths):
    figure, axes = plt.subplots(1, len(paths), figsize=(3 * len(paths), 3.6), dpi=90)
    axes = axes if len(paths) > 1 else [axes]
    for axis, path in zip(axes, paths):
        draw(axis, path)
    figure.suptitle("drawn cells, from the GDS that make gds builds (um)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_layout.py OUTPUT.png CELL.gds [CELL.gds ...]")
    try:
        main(sys.argv[1], sys.argv[2:])
    except RuleError as error:
        sys.exit(f"plot_layout: {error}")
