import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
from transfer import measure  # noqa: E402

COLOURS = ["black", "tab:red", "tab:blue", "tab:green", "tab:orange"]


def main():
    if len(sys.argv) < 4 or not all("=" in pair for pair in sys.argv[3:]):
        sys.exit("usage: plot_transfer.py TITLE OUTPUT_PNG CORNER=TRANSFER_RUN_FOLDER ...")
    label, output = sys.argv[1:3]
    runs = [pair.split("=", 1) for pair in sys.argv[3:]]
    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    for colour, (corner, folder) in zip(COLOURS, runs):
        figures = measure(os.path.join(folder, "transfer.dat"))
        vid, vod, inl = figures["vid"], figures["vod"], figures["inl"]
        curve.plot(vid, vod, "o", color=colour, markersize=4,
                   label=f"{corner}, gain {figures['gain']:.4f}")
        curve.plot([vid[0], vid[-1]], [vod[0], vod[-1]], color=colour, linewidth=0.8)
        error.plot(range(len(inl)), [1e4 * value for value in inl], "o-", color=colour, markersize=4,
                   linewidth=1, label=f"{corner}, largest {figures['inl_pct']:.2e} %")

    curve.set_xlabel("pix - ref (V)")
    curve.set_ylabel("settled outp - outn (V)")
    curve.legend(fontsize=7)
    curve.grid(alpha=0.3)

    error.axhline(0, color="grey", linewidth=0.8)
    error.set_xlabel("level (0: dark, 8: full scale)")
    error.set_ylabel("INL (ppm of the 2 V full scale)")
    error.legend(fontsize=7)
    error.grid(alpha=0.3)

    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
