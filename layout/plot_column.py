#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  plot_column.py    Generates doc/column_layout.png from the column GDS
# ----------------------------------------------------------------------
import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import layers as L
import periphery

# ----------------------------------------------------------------------
#  Layers drawn, bottom first
# ----------------------------------------------------------------------
STYLE = [
    (L.NWELL,     "#c8c8c8", 0.35),
    (L.ACTIV,     "#2e9a2e", 0.55),
    (L.PSD,       "#e0a040", 0.15),
    (L.GATPOLY,   "#d02020", 0.65),
    (L.CONT,      "#000000", 0.80),
    (L.METAL1,    "#3050d0", 0.30),
    (L.METAL2,    "#b040c0", 0.30),
    (L.METAL3,    "#20a0a0", 0.25),
    (L.METAL4,    "#a08020", 0.30),
    (L.METAL5,    "#806040", 0.30),
    (L.MIM,       "#ff70a0", 0.40),
    (L.TOPMETAL1, "#606060", 0.20),
]


def polygons_by_layer(gds):
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "column"]
    if not top:
        raise SystemExit(f"plot_column.py: no cell 'column' in {gds}")
    labels = [label for label in top[0].labels if label.texttype == 25]
    cell = top[0].copy("flat").flatten()
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return cell, shapes, labels


def draw_panel(axes, shapes, labels, x_range, y_range, title):
    for layer, colour, alpha in STYLE:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    for label in labels:
        x, y = label.origin
        if y_range[0] <= y <= y_range[1]:
            axes.text(x, y, label.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x_range[0] - 0.3, x_range[1] + 0.3)
    axes.set_ylim(y_range[0] - 0.3, y_range[1] + 0.3)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=6)


def plot(gds, out, split):
    cell, shapes, labels = polygons_by_layer(gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (left, right) = plt.subplots(1, 2, figsize=(5.2, 9.0))
    draw_panel(left, shapes, labels, (x0, x1), (y0, split), "periphery")
    draw_panel(right, shapes, labels, (x0, x1), (split, y1), "bitcell array")
    left.set_ylabel("y (um)", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "column" / "column.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "column_layout.png"))
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.out, periphery.PERIPHERY_HEIGHT)
    print(arguments.out)


if __name__ == "__main__":
    main()
