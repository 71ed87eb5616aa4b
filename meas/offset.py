import os
import sys

from waves import WaveError, average, waveform

# read windows of tb/cal_sequence.sp, the last clock of each read
PRE_READ = (1.75e-6, 1.95e-6)
POST_READ = (16.8e-6, 17.0e-6)

# readout after the final read: S1 and S3 open at 18.2 us and the lines step at
# 18.85 us; each level is averaged over one clock
DARK_READ = (18.6e-6, 18.8e-6)
FULL_READ = (19.45e-6, 19.65e-6)
SMALLEST_STEP_V = 0.1


def offset_mv(x, y, window):
    """Input offset from a read in unity feedback: the differential output,
    averaged over one clock, equals the offset to within 1/A."""
    return 1000 * average(x, y, *window)


def readout(x, vod, vid):
    """Dark level at the output, the gain from the dark to the full-scale level over
    the lines' differential step, and the dark level referred to pix - ref."""
    dark = average(x, vod, *DARK_READ)
    step = average(x, vid, *FULL_READ) - average(x, vid, *DARK_READ)
    if abs(step) < SMALLEST_STEP_V:
        raise WaveError(f"the lines moved by {step:.4f} V between the dark and full-scale reads")
    gain = (average(x, vod, *FULL_READ) - dark) / step
    return dark, gain, dark / gain


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal.dat")
    try:
        x, y = waveform(path, "vod")
        before = offset_mv(x, y, PRE_READ)
        after = offset_mv(x, y, POST_READ)
        _, vid = waveform(path, "vid")
        _, cm_err = waveform(path, "cm_err")
        dark, gain, dark_in = readout(x, y, vid)
        cm_dark = average(x, cm_err, *DARK_READ)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vos_pre_mv = {before:.4f}")
    print(f"vos_mv = {after:.4f}")
    print(f"vos_abs_mv = {abs(after):.4f}")
    print(f"dark_mv = {1000 * dark:.4f}")
    print(f"dark_in_mv = {1000 * dark_in:.4f}")
    print(f"dark_in_abs_mv = {1000 * abs(dark_in):.4f}")
    print(f"gain = {gain:.6f}")
    print(f"cm_dark_mv = {1000 * cm_dark:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
