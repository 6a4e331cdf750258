"""Plots the div16 bench waveform of one signoff run folder into doc/figures/div16_tt.png."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "src"))
from lawdiv import edges  # noqa: E402


def main(folder, output):
    time, vectors = edges.read_wrdata(pathlib.Path(folder) / "div16.txt")
    rf = vectors[:, 0] - vectors[:, 1]
    out = vectors[:, 2]
    keep = (time >= 3e-9) & (time <= 5e-9)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), dpi=100)
    top.plot(time[keep] * 1e9, rf[keep], linewidth=0.6)
    top.set_ylabel("input (V)")
    bottom.plot(time[keep] * 1e9, out[keep], linewidth=1.0, color="tab:red")
    bottom.set_ylabel("div_out (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("div16 bench, tt, 24.125 GHz at 2 dBm, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
