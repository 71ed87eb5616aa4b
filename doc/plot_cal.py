import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
from offset import POST_READ, PRE_READ  # noqa: E402
from waves import waveform  # noqa: E402

RELEASE = 3.251e-6  # rst_n rises in tb/cal_sequence.sp
CLOCK = 200e-9
# The first trial's short clock starts on the third rising edge after the release,
# when the two synchroniser clocks have passed.
FIRST_TRIAL = 3.8e-6
SLOT = 9 * CLOCK


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_cal.py CAL_RUN_FOLDER TITLE OUTPUT_PNG")
    folder, label, output = sys.argv[1:]
    x, y = waveform(os.path.join(folder, "cal.dat"), "vod")

    # The readout after the final read is left out.
    kept = [k for k, t in enumerate(x) if t <= POST_READ[1]]
    x, y = [x[k] for k in kept], [y[k] for k in kept]
    t_us = [t * 1e6 for t in x]
    figure, (whole, reads) = plt.subplots(2, 1, figsize=(7.2, 4.8), dpi=100)

    whole.plot(t_us, y, color="black", linewidth=0.8)
    for k in range(6):
        start = (FIRST_TRIAL + k * SLOT) * 1e6
        whole.axvspan(start + CLOCK * 1e6, start + SLOT * 1e6, color="tab:blue", alpha=0.08, linewidth=0)
        whole.text(start + 0.9, 0.9, f"bit {5 - k}", transform=whole.get_xaxis_transform(), fontsize=7)
    whole.axvline(RELEASE * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
    whole.set_xlim(0, t_us[-1])
    whole.set_xlabel("time (us)")
    whole.set_ylabel("outp - outn (V)")
    whole.grid(alpha=0.3)

    for window, name in ((PRE_READ, "read at code 0"), (POST_READ, "read at the final code")):
        inside = [(t, v) for t, v in zip(x, y) if window[0] - 1e-6 <= t <= window[1]]
        reads.plot([(t - window[1]) * 1e6 for t, _ in inside], [v * 1000 for _, v in inside], linewidth=1, label=name)
    reads.axvspan(-CLOCK * 1e6, 0, color="grey", alpha=0.15, linewidth=0)
    reads.set_ylim(-2, 2)
    reads.set_xlabel("time before the end of the read (us); shaded: the clock averaged")
    reads.set_ylabel("outp - outn (mV)")
    reads.legend(fontsize=7)
    reads.grid(alpha=0.3)

    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
