"""Plots the iq bench's I and Q outputs of one signoff run folder into doc/figures/iq_tt.png."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "src"))
from lawdiv import edges  # noqa: E402


def main(folder, output):
    time, vectors = edges.read_wrdata(pathlib.Path(folder) / "iq.txt")
    i_diff = vectors[:, 0] - vectors[:, 1]
    q_diff = vectors[:, 2] - vectors[:, 3]
    # one nanosecond inside the window that the iq bench judges, after the duty corrector settles
    keep = (time >= 8e-9) & (time <= 9e-9)

    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axes.plot(time[keep] * 1e9, i_diff[keep] * 1e3, linewidth=1.0, label="I (i_p - i_n)")
    axes.plot(time[keep] * 1e9, q_diff[keep] * 1e3, linewidth=1.0, color="tab:red", label="Q (q_p - q_n)")
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_ylabel("differential (mV)")
    axes.set_xlabel("time (ns)")
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title("iq bench, tt, 24.125 GHz at 2 dBm, iq_en high, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
