import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def run_file(corner, name):
    paths = glob.glob(os.path.join(ROOT, "build", "model", corner, "spec", "model", "*", name))
    if len(paths) != 1:
        raise SystemExit(f"error: no {name} of make cal-yield CORNER={corner}")
    return np.loadtxt(paths[0])


def histogram(corners):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    bins = np.linspace(-0.5, 0.5, 81)
    for corner in corners:
        ax.hist(run_file(corner, "cal_offsets.dat"), bins=bins, histtype="step", label=corner)
    for edge in (-0.5, 0.5):
        ax.axvline(edge, color="k", linewidth=0.8)
    ax.set_xlabel("offset after calibration (mV)")
    ax.set_ylabel("calibrations of 2000")
    ax.set_title("Modelled calibrations, seed 1 (model)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "cal_yield.png"), dpi=100)


def search(corner):
    data = run_file(corner, "cal_search.dat")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    decision = data[:, 0] + 1
    top.step(decision, data[:, 1], where="mid", marker="o", label="trial code")
    top.axhline(data[0, 3], color="k", linewidth=0.8, linestyle="--", label="final code")
    top.set_ylabel("code")
    top.legend(fontsize=8)
    # The model integrates without clipping; only the sign reaches the latch.
    bottom.bar(decision, data[:, 2] / 1e3, color=["C2" if v > 0 else "C3" for v in data[:, 2]])
    bottom.axhline(0, color="k", linewidth=0.8)
    bottom.set_ylabel("integrated output (V)")
    bottom.set_xlabel("decision")
    top.set_title(f"One modelled calibration search at {corner} (model)")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "cal_search.png"), dpi=100)


if __name__ == "__main__":
    histogram(sys.argv[1:] or CORNERS)
    search("tt")
