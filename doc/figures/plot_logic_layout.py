"""Plot of the routed self-test logic (the flow's 6_final.gds) for the design notes."""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

# drawing order, bottom first: (layer, datatype), colour, opacity, legend
LAYERS = [
    ((1, 0), "#3a9a3a", 0.4, "Activ"),
    ((5, 0), "#c83232", 0.5, "GatPoly"),
    ((8, 0), "#2a5cd6", 0.3, "Metal1"),
    ((10, 0), "#9b59b6", 0.45, "Metal2"),
    ((30, 0), "#e67e22", 0.5, "Metal3"),
    ((50, 0), "#16a085", 0.6, "Metal4"),
    ((67, 0), "#7f8c8d", 0.5, "Metal5"),
    ((126, 0), "#b8860b", 0.25, "TopMetal1"),
    ((134, 0), "#8b4513", 0.2, "TopMetal2"),
]

# port labels on Metal2 and Metal3
PORT_LABELS = {(10, 25), (30, 25)}
LABEL_GAP = 16
LABEL_OFFSET = 8


def label_places(ports, box):
    """Text positions outside the die, spread along each edge so that close pins stay readable."""
    (x0, y0), (x1, y1) = box
    edges = {}
    for label in ports:
        x, y = label.origin
        distances = {"west": x - x0, "east": x1 - x, "south": y - y0, "north": y1 - y}
        edges.setdefault(min(distances, key=distances.get), []).append(label)
    places = {}
    for edge, labels in edges.items():
        along = 1 if edge in ("west", "east") else 0
        labels.sort(key=lambda label: label.origin[along])
        middle = sum(label.origin[along] for label in labels) / len(labels)
        for index, label in enumerate(labels):
            position = list(label.origin)
            position[along] = middle + (index - (len(labels) - 1) / 2) * LABEL_GAP
            position[1 - along] = {"west": x0, "east": x1, "south": y0, "north": y1}[edge] + \
                (LABEL_OFFSET if edge in ("east", "north") else -LABEL_OFFSET)
            places[label.text] = position
    return places


def main(gds, out=pathlib.Path(__file__).with_name("logic_layout.png")):
    library = gdstk.read_gds(str(gds))
    top = next(c for c in library.top_level() if c.name == "selftest")
    ports = [label for label in top.labels if (label.layer, label.texttype) in PORT_LABELS]
    cell = top.copy("flat")
    cell.flatten()
    if not ports or not cell.polygons:
        raise SystemExit(f"{gds}: no routed selftest block in it")

    figure, axes = plt.subplots(figsize=(5.2, 5.6), dpi=100)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    box = cell.bounding_box()
    (x0, y0), (x1, y1) = box
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, linewidth=0.6, edgecolor="#555555"))
    places = label_places(ports, box)
    for label in ports:
        axes.annotate(label.text, label.origin, xytext=places[label.text], fontsize=7,
                      ha="center", va="center", arrowprops={"arrowstyle": "-", "linewidth": 0.6})

    margin = LABEL_OFFSET + 6
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=5, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: plot_logic_layout.py 6_final.gds [out.png]")
    main(*[pathlib.Path(arg) for arg in sys.argv[1:]])
