import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# doc/unit_array_layout.png, doc/protection_layout.png, doc/cascode_bias_layout.png and
# doc/switch_driver_layout.png are this script's pictures of the GDS that layout/core.py and
# layout/leaf.py draw, all made by `make plots`.

# LAYERS, BOTTOM FIRST
# Cut layers are left out: at this scale they only darken the picture.
STYLE = [
    ((31, 0), "NWell", "#c8e6c9", 1.0),
    ((44, 0), "ThickGateOx", "#fff3c4", 0.8),
    ((1, 0), "Activ", "#66bb6a", 0.8),
    ((5, 0), "GatPoly", "#e53935", 0.6),
    ((128, 0), "rhigh body", "#8d6e63", 0.9),
    ((8, 0), "Metal1", "#1e88e5", 0.4),
    ((10, 0), "Metal2", "#fb8c00", 0.45),
    ((30, 0), "Metal3", "#8e24aa", 0.5),
    ((50, 0), "Metal4", "#00897b", 0.55),
    ((67, 0), "Metal5", "#90a4ae", 0.35),
    ((126, 0), "TopMetal1", "#546e7a", 0.35),
]

# CELLS
# name, figure size in inches, and whether the port names are printed
CELLS = [
    ("unit_array", (8.0, 6.0), False),
    ("protection", (5.6, 8.6), True),
    ("cascode_bias", (6.4, 7.2), True),
    ("switch_driver", (4.0, 5.6), True),
]


def plot(name, size, ports):
    source = ROOT / "build" / "layout" / f"{name}.gds"
    if not source.exists():
        sys.exit(f"{source.relative_to(ROOT)} is missing: run make gds first")
    top = next(cell for cell in gdstk.read_gds(str(source)).top_level() if cell.name == name)

    figure, axes = plt.subplots(figsize=size, dpi=100)
    shown = 0
    for (layer, datatype), layer_name, colour, alpha in STYLE:
        polygons = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
        if polygons:
            collection = PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=layer_name)
            axes.add_collection(collection)
            shown += 1
    if ports:
        for text in top.get_labels():
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center", weight="bold")

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {x1 - x0:.0f} um by {y1 - y0:.0f} um", fontsize=10)
    columns = shown if size[0] > size[1] else (shown + 1) // 2
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=columns, fontsize=7, frameon=False)
    figure.tight_layout()

    target = ROOT / "doc" / f"{name}_layout.png"
    figure.savefig(target)
    plt.close(figure)
    print(f"{target.relative_to(ROOT)}: {target.stat().st_size // 1024} kB")


def main():
    for name, size, ports in CELLS:
        plot(name, size, ports)


if __name__ == "__main__":
    main()
