"""Plot of the drawn core (build/layout/core.gds) for the design notes."""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]

# drawing order, bottom first: (layer, datatype), colour, opacity, legend
LAYERS = [
    ((1, 0), "#3a9a3a", 0.5, "Activ"),
    ((5, 0), "#c83232", 0.6, "GatPoly"),
    ((8, 0), "#2a5cd6", 0.35, "Metal1"),
    ((10, 0), "#9b59b6", 0.35, "Metal2"),
    ((30, 0), "#e67e22", 0.45, "Metal3"),
    ((50, 0), "#16a085", 0.6, "Metal4"),
    ((67, 0), "#7f8c8d", 0.35, "Metal5"),
    ((36, 0), "#f1c40f", 0.5, "MIM"),
    ((126, 0), "#8e44ad", 0.18, "TopMetal1"),
    ((134, 0), "#c0392b", 0.15, "TopMetal2"),
]


def main(gds=ROOT / "build" / "layout" / "core.gds", out=pathlib.Path(__file__).with_name("core_layout.png")):
    library = gdstk.read_gds(str(gds))
    cell = next(c for c in library.top_level() if c.name == "core").copy("flat")
    cell.flatten()
    figure, axes = plt.subplots(figsize=(9, 4.0), dpi=110)
    for (layer, datatype), colour, alpha, label in LAYERS:
        shapes = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=label))
    for text in cell.labels:
        if text.texttype == 25 and text.layer in (30, 50, 126) and not text.text.startswith("xmil_") and not text.text.startswith("xin_"):
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*[pathlib.Path(arg) for arg in sys.argv[1:]])
