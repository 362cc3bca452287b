"""Block layout picture"""

# This script generates doc/CELL.png from build/CELL.gds for the cell named as its argument
# (make layout first).

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("kilna_core", "kilna_diso", "kilna_sf", "kilna_bias")

# layer, colour, opacity, name in the legend
SHOWN = [
    ((64, 20), "#c8c8a0", 0.35, "n-well"),
    ((65, 20), "#3c9b3c", 0.8, "diffusion"),
    ((65, 44), "#9bc39b", 0.8, "tap"),
    ((66, 20), "#d23c3c", 0.8, "poly"),
    ((68, 20), "#3c5ad2", 0.35, "met1"),
    ((69, 20), "#b45ad2", 0.35, "met2"),
    ((70, 20), "#2da5a5", 0.3, "met3"),
    ((89, 44), "#e6a03c", 0.45, "MIM"),
    ((71, 20), "#787878", 0.25, "met4"),
    ((72, 20), "#d2a03c", 0.3, "met5"),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    # split rings and other shapes with holes, which a plain outline would fill
    return [[(point.x * layout.dbu, point.y * layout.dbu) for point in piece.each_point()]
            for polygon in region.each() for piece in polygon.decompose_trapezoids()]


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "kilna_core"
    source = ROOT / "build" / f"{name}.gds"
    target = ROOT / "doc" / f"{name}.png"
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    box = cell.dbbox()
    width = 7 if box.width() >= box.height() else max(3.5, 7 * box.width() / box.height())
    figure, axes = plt.subplots(figsize=(width, width * box.height() / box.width() + 0.6))
    for layer, colour, alpha, legend in SHOWN:
        shapes = polygons(layout, cell, layer)
        print(f"{legend}: {len(shapes)} polygons")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=legend))
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name} as drawn, {box.width():.0f} x {box.height():.0f} um\n"
                   f"build/{name}.gds from layout/{name}.py, plotted by layout/plot.py", fontsize=10)

    # name each placed block at its centre
    blocks = db.RecursiveInstanceIterator(layout, cell)
    while not blocks.at_end():
        block = layout.cell(blocks.inst_cell().cell_index())
        if block.name in BLOCKS:
            placed = block.bbox().transformed(blocks.trans() * blocks.inst_trans()).to_dtype(layout.dbu)
            axes.text(placed.center().x, placed.center().y, block.name, ha="center", va="center", fontsize=9,
                      weight="bold")
        blocks.next()
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
