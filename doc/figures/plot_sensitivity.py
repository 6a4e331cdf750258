"""Plots the model's sensitivity curve and the chain's points of make sensitivity into doc/figures/sensitivity.png."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "slow_hot": "tab:orange"}


def read_curve(path):
    points = []
    for line in path.read_text().splitlines():
        fin, level = line.split()
        points.append((float(fin), None if level == "none" else float(level)))
    return points


def read_points(path):
    points = []
    for line in path.read_text().splitlines():
        fin, model, chain, how = line.split(maxsplit=3)
        points.append((float(fin), float(model), None if chain == "none" else float(chain), how))
    return points


def main(build, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        folder = pathlib.Path(build) / corner / "spec" / "model" / corner
        curve = read_curve(folder / "sensitivity_model.txt")
        axes.plot([fin for fin, level in curve if level is not None],
                  [level for fin, level in curve if level is not None],
                  color=COLOURS[corner], linewidth=1.0, label=f"model, {corner}")
        for fin, model, chain, how in read_points(folder / "sensitivity_chain.txt"):
            if chain is not None:
                axes.plot(fin, chain, "o", color=COLOURS[corner], markersize=4)
            else:
                axes.plot(fin, model, "x", color=COLOURS[corner], markersize=6)
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("least dividing level (dBm)")
    axes.set_ylim(-31, 11)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center")
    axes.set_title("make sensitivity: model curves, chain points (dots; x where not bracketed), extracted core",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/figures/sensitivity.png")
