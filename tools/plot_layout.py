# Layout plot of the drawn core

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawing order, bottom first: (name, layer, datatype, colour, opacity)
LAYERS = [
    ("NWell", 31, 0, "#b8d8b8", 0.5),
    ("Activ", 1, 0, "#2e8b57", 0.8),
    ("GatPoly", 5, 0, "#d62728", 0.8),
    ("Metal1", 8, 0, "#1f77b4", 0.35),
    ("Metal2", 10, 0, "#9467bd", 0.35),
    ("Metal3", 30, 0, "#ff7f0e", 0.35),
    ("Metal4", 50, 0, "#8c564b", 0.35),
    ("Metal5", 67, 0, "#7f7f7f", 0.35),
    ("MIM", 36, 0, "#e377c2", 0.5),
    ("TopMetal2", 134, 0, "#bcbd22", 0.3),
]


def main():
    parser = argparse.ArgumentParser(description="Plot the main layers of a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="lausc_core")
    args = parser.parse_args()

    # read the flattened cell
    try:
        library = gdstk.read_gds(args.gds)
    except Exception as error:
        sys.exit(f"plot_layout: can't read {args.gds}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        sys.exit(f"plot_layout: {args.gds} has no cell {args.cell}")
    cell = cells[args.cell].copy(args.cell + "_flat").flatten()
    print(f"plot_layout: {len(cell.polygons)} polygons in {args.cell}")

    # draw each layer
    figure, axes = plt.subplots(figsize=(6.4, 5.6), dpi=110)
    drawn = []
    for name, layer, datatype, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if not shapes:
            sys.exit(f"plot_layout: no {name} ({layer}/{datatype}) in {args.cell}")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        drawn.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(handles=drawn, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()

    # write the PNG, naming its generator
    target = pathlib.Path(args.png)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, metadata={"Software": "tools/plot_layout.py", "Source": args.gds})
    print(f"plot_layout: wrote {target}")


if __name__ == "__main__":
    main()
