#!/usr/bin/env python3
"""Renders a GDS cell to a PNG, one colour a layer, from the bottom of the stack up."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# LAYERS SHOWN, BOTTOM FIRST: (layer, datatype), name, colour, opacity
SHOWN = [
    ((31, 0), "NWell", "#b8b8b8", 0.35),
    ((1, 0), "Activ", "#2e9e3e", 0.55),
    ((14, 0), "pSD", "#e0d050", 0.25),
    ((5, 0), "GatPoly", "#d02020", 0.8),
    ((8, 0), "Metal1", "#3050d0", 0.35),
    ((10, 0), "Metal2", "#d07020", 0.35),
    ((30, 0), "Metal3", "#20a0a0", 0.45),
    ((50, 0), "Metal4", "#a030c0", 0.45),
    ((67, 0), "Metal5", "#707070", 0.25),
    ((36, 0), "MIM", "#f0a0a0", 0.3),
    ((126, 0), "TopMetal1", "#c0a000", 0.3),
]


def render(gds, cell_name, png, width_px):
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    inches = width_px / 150
    figure, axes = plt.subplots(figsize=(inches, inches * (y1 - y0) / (x1 - x0) + 0.8), dpi=150)
    handles = []
    for key, name, colour, alpha in SHOWN:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=min(1, alpha + 0.2), label=name))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=4.5, ha="center", va="center", color="black")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=6)
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=len(handles), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default="core")
    parser.add_argument("--width", type=int, default=1600, help="pixels")
    args = parser.parse_args()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.cell, args.png, args.width)


if __name__ == "__main__":
    main()
