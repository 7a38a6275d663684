from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# doc/unit_array_layout.png is this script's plot of the GDS that layout/unit_array.py
# draws as of commit ddde380, the layout that passed `signoff run signoff/unit_array.toml`.

# LAYERS, BOTTOM FIRST
LAYERS = [
    ((1, 0), "Activ", "#2e8b57", 0.5),
    ((5, 0), "GatPoly", "#c0392b", 0.6),
    ((8, 0), "Metal1", "#2c6fbb", 0.35),
    ((10, 0), "Metal2", "#e08e0b", 0.45),
    ((30, 0), "Metal3", "#8e44ad", 0.5),
    ((50, 0), "Metal4", "#17becf", 0.6),
]


def main():
    library = gdstk.read_gds(ROOT / "build" / "layout" / "unit_array.gds")
    top = next(cell for cell in library.top_level() if cell.name == "unit_array")
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(8.0, 5.9), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"unit_array, {x1 - x0:.0f} um by {y1 - y0:.0f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=len(LAYERS), fontsize=8, frameon=False)
    figure.tight_layout()

    target = ROOT / "doc" / "unit_array_layout.png"
    figure.savefig(target)
    print(f"{target.relative_to(ROOT)}: {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
