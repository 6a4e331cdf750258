"""Plots the range bench's edges at every corner from a sign-off run's spec/values.csv into doc/figures/range.png."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot", "slow_hot")
BANDS = {"tt": (22.5, 25.5), "slow_cold": (23.6, 24.6), "fast_hot": (23.6, 24.6), "slow_hot": (23.6, 24.6)}


def read_edges(values):
    found = {}
    with open(values, newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] in ("range_low", "range_high"):
                found[(row["where"], row["row"])] = float(row["value"])
    missing = [(corner, row) for corner in CORNERS for row in ("range_low", "range_high") if (corner, row) not in found]
    if missing:
        raise SystemExit(f"{values}: no value for {missing}")
    return {corner: (found[(corner, "range_low")], found[(corner, "range_high")]) for corner in CORNERS}


def main(values, output):
    edges = read_edges(values)
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for row, corner in enumerate(CORNERS):
        low, high = edges[corner]
        axes.barh(row, high - low, left=low, height=0.5, color="tab:blue", alpha=0.6)
        band = BANDS[corner]
        axes.barh(row, band[1] - band[0], left=band[0], height=0.25, color="tab:red")
        axes.text(low - 0.3, row, f"{low:.2f}", ha="right", va="center", fontsize=7)
        axes.text(high + 0.3, row, f"{high:.2f}", ha="left", va="center", fontsize=7)
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(10, 42)
    axes.set_xlabel("input frequency at 2 dBm (GHz)")
    axes.set_title("range bench: dividing range (blue) and required band (red), extracted core", fontsize=8)
    axes.grid(axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/figures/range.png")
