"""Plots the testmode deck's outputs of one sign-off run folder into doc/figures/testmode.png."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "src"))
from lawdiv import edges  # noqa: E402

NAMES = ("tclk_out", "div_out", "st_done", "st_pass")


def main(folder, output):
    time, vectors = edges.read_wrdata(pathlib.Path(folder) / "testmode.txt")
    figure, panels = plt.subplots(2, 1, figsize=(6.4, 3.8), dpi=100)

    # whole record: the verdict
    for column, name in enumerate(NAMES[1:], start=1):
        panels[0].plot(time * 1e9, vectors[:, column] + 1.5 * (column - 1), linewidth=0.6, label=name)
    panels[0].set_yticks([0.6, 2.1, 3.6], NAMES[1:])
    panels[0].set_xlabel("time (ns)")

    # 60 ns after the window opens
    keep = (time >= 160e-9) & (time <= 220e-9)
    for column, name in enumerate(NAMES[:2]):
        panels[1].plot(time[keep] * 1e9, vectors[keep, column] + 1.5 * column, linewidth=0.7)
    panels[1].set_yticks([0.6, 2.1], NAMES[:2])
    panels[1].set_xlabel("time (ns)")
    panels[0].set_title("testmode deck, tt, tester clock 200 MHz, extracted core and self-test logic", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/figures/testmode.png")
