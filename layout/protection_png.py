# doc/protection_layout.png was made by this script from build/layout/protection.gds as
# layout/protection.py wrote it at commit d084fe5, the layout of the SIGNOFF PASS run of
# signoff/protection.toml.
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/layout/protection.gds"
OUTPUT = ROOT / "doc/protection_layout.png"

# Cut layers are left out: at this scale they only darken the picture.
STYLE = [
    ((31, 0), "NWell", "#c8e6c9", 1.0),
    ((44, 0), "ThickGateOx", "#fff3c4", 0.8),
    ((1, 0), "Activ", "#66bb6a", 0.8),
    ((5, 0), "GatPoly", "#e53935", 0.8),
    ((128, 0), "rhigh body", "#8d6e63", 0.9),
    ((8, 0), "Metal1", "#1e88e5", 0.45),
    ((10, 0), "Metal2", "#8e24aa", 0.45),
    ((30, 0), "Metal3", "#fb8c00", 0.55),
    ((50, 0), "Metal4", "#00897b", 0.55),
    ((67, 0), "Metal5", "#90a4ae", 0.35),
    ((126, 0), "TopMetal1", "#546e7a", 0.35),
]


def main():
    if not SOURCE.exists():
        sys.exit(f"{SOURCE.relative_to(ROOT)} is missing: run python3 layout/protection.py first")
    top = next(cell for cell in gdstk.read_gds(str(SOURCE)).top_level() if cell.name == "protection")
    figure, axes = plt.subplots(figsize=(5.4, 7.6), dpi=100)
    for (layer, datatype), name, colour, alpha in STYLE:
        polygons = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for text in top.labels:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"protection, {x1 - x0:.0f} um x {y1 - y0:.0f} um", fontsize=9)
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
