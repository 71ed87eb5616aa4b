import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
from waves import average, read_table  # noqa: E402

# amplify phases of tb/readout.sp, and the windows that its measurements average
DARK = (15.85e-6, 17.05e-6, (16.85e-6, 17.05e-6))
FULL = (18.05e-6, 19.45e-6, (19.25e-6, 19.45e-6))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_readout.py READOUT_RUN_FOLDER TITLE OUTPUT_PNG")
    folder, label, output = sys.argv[1:]
    table = read_table(os.path.join(folder, "readout.dat"))
    time, vod, vid = table["time"], table["vod"], table["vid"]
    figure, (wave, transfer) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    t_us = [t * 1e6 for t in time]
    wave.plot(t_us, vod, color="black", linewidth=1, label="outp - outn")
    wave.plot(t_us, [4 * v for v in vid], color="tab:blue", linewidth=0.8, label="4 (pix - ref)")
    for start, stop, _ in (DARK, FULL):
        wave.axvspan(start * 1e6, stop * 1e6, color="grey", alpha=0.12, linewidth=0)
    wave.set_xlim(15, 19.5)
    wave.set_xlabel("time (us); shaded: amplify phases")
    wave.set_ylabel("V")
    wave.legend(fontsize=7)
    wave.grid(alpha=0.3)

    points = []
    for start, stop, window in (DARK, FULL):
        before = average(time, vid, start - 0.2e-6, start)
        points.append((average(time, vid, *window) - before, average(time, vod, *window)))
    (x0, y0), (x1, y1) = points
    gain = (y1 - y0) / (x1 - x0)
    span = [min(x0, x1) * 1.1, max(x0, x1) * 1.1 + 0.02]
    transfer.plot(span, [4 * x + y0 - 4 * x0 for x in span], color="tab:red", linewidth=0.8,
                  linestyle="--", label="gain of exactly 4")
    transfer.plot([x0, x1], [y0, y1], "o-", color="black", linewidth=1,
                  label=f"dark and full scale, gain {gain:.4f}")
    transfer.set_xlabel("step of pix - ref from reset (V)")
    transfer.set_ylabel("settled outp - outn (V)")
    transfer.legend(fontsize=7)
    transfer.grid(alpha=0.3)

    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
