import cmath
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
from stab import loop_gain, phase_margin  # noqa: E402

LOOPS = (("main", "gain-of-4 loop"), ("cm", "common-mode loop"), ("gnl", "boost loop gnl"),
         ("gnr", "boost loop gnr"), ("gpl", "boost loop gpl"), ("gpr", "boost loop gpr"))


def unwrapped_phase(gains):
    phase = [math.degrees(cmath.phase(gains[0]))]
    for g in gains[1:]:
        step = math.degrees(cmath.phase(g)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    return phase


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_loop.py STAB_RUN_FOLDER TITLE OUTPUT_PNG")
    folder, label, output = sys.argv[1:]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for loop, name in LOOPS:
        freq, gains = loop_gain(folder, loop)
        margin, f_unity = phase_margin(freq, gains)
        text = f"{name}: {margin:.1f} deg at {f_unity / 1e6:.1f} MHz"
        magnitude.semilogx(freq, [20 * math.log10(abs(g)) for g in gains], linewidth=1, label=text)
        phase.semilogx(freq, unwrapped_phase(gains), linewidth=1)
    magnitude.axhline(0, color="black", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=7)
    magnitude.grid(alpha=0.3)
    phase.axhline(-180, color="black", linewidth=0.6)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
