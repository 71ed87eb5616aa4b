import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
from settle import STEP_AT  # noqa: E402
from waves import waveform  # noqa: E402

BAND = 1e-3  # 0.1 % of the step


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_settle.py SETTLE_RUN_FOLDER TITLE")
    folder, label = sys.argv[1], sys.argv[2]
    x, y = waveform(os.path.join(folder, "settle.dat"), "vod")
    t_ns = [(t - STEP_AT) * 1e9 for t in x]
    before = y[max(i for i, t in enumerate(t_ns) if t <= 0)]
    final = y[-1]
    step = final - before
    band = BAND * abs(step)

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    whole.plot(t_ns, y, color="black", linewidth=1)
    whole.set_xlim(-200, 1500)
    whole.set_xlabel("time after the pixel step (ns)")
    whole.set_ylabel("outp - outn (V)")
    whole.grid(alpha=0.3)

    zoom.plot(t_ns, [1000 * (v - final) for v in y], color="black", linewidth=1)
    for edge in (band, -band):
        zoom.axhline(1000 * edge, color="tab:red", linewidth=0.8, linestyle="--")
    zoom.set_xlim(0, 6000)
    zoom.set_ylim(-3 * 1000 * band, 3 * 1000 * band)
    zoom.set_xlabel("time after the pixel step (ns)")
    zoom.set_ylabel("error from the final value (mV)")
    zoom.grid(alpha=0.3)

    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(os.path.dirname(__file__), "settle.png"))


if __name__ == "__main__":
    main()
