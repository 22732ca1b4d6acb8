import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up: (layer, datatype), colour, opacity
STYLE = [
    ((31, 0), "#e8d8a0", 0.5),   # NWell
    ((1, 0), "#3aa655", 0.8),    # Activ
    ((5, 0), "#d03030", 0.8),    # GatPoly
    ((128, 0), "#ff9090", 0.8),  # PolyRes
    ((8, 0), "#3060d0", 0.5),    # Metal1
    ((10, 0), "#a050c0", 0.45),  # Metal2
    ((30, 0), "#20a0a0", 0.45),  # Metal3
    ((50, 0), "#c08020", 0.5),   # Metal4
    ((67, 0), "#808080", 0.35),  # Metal5
    ((36, 0), "#404040", 0.35),  # MIM
    ((126, 0), "#e0a0e0", 0.3),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="rx_core")
    parser.add_argument("--dpi", type=int, default=150)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(c for c in library.cells if c.name == args.cell)
    flat = cell.copy(args.cell + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    height = 9.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 0.6, height))
    for key, colour, alpha in STYLE:
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in flat.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=6, color="black", ha="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{args.cell} as drawn by make layout, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=args.dpi)


if __name__ == "__main__":
    main()
