import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS DRAWN, BOTTOM UP
LAYERS = [
    ((31, 0), "NWell", "#c8d8c0"),
    ((1, 0), "Activ", "#3a9a3a"),
    ((5, 0), "GatPoly", "#c03030"),
    ((8, 0), "Metal1", "#3050c0"),
    ((10, 0), "Metal2", "#a060c0"),
    ((30, 0), "Metal3", "#20a0a0"),
    ((50, 0), "Metal4", "#d08020"),
    ((36, 0), "MIM", "#606060"),
]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Picture of the drawn PGA core")
    parser.add_argument("gds", help="build/gds/pga_core.gds from make gds")
    parser.add_argument("png")
    options = parser.parse_args(arguments)
    library = gdstk.read_gds(options.gds)
    core = next(cell for cell in library.top_level() if cell.name == "pga_core")
    figure, axes = plt.subplots(figsize=(8, 3.4), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        polygons = [polygon.points for polygon in core.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    for reference in core.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        axes.text((x0 + x1) / 2, y0 - 6, reference.cell.name, ha="center", va="top", fontsize=8)
    (x0, y0), (x1, y1) = core.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 20, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"pga_core as drawn by layout/core.py, {x1 - x0:.0f} x {y1 - y0:.0f} um "
                   "(picture by doc/core_picture.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
