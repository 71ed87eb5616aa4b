import os
import sys

from waves import WaveError, average, waveform

# read windows of tb/cal_sequence.sp, the last clock of each read
PRE_READ = (1.75e-6, 1.95e-6)
POST_READ = (16.8e-6, 17.0e-6)


def offset_mv(x, y, window):
    """Input offset from a read in unity feedback: the differential output,
    averaged over one clock, equals the offset to within 1/A."""
    return 1000 * average(x, y, *window)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal.dat")
    try:
        x, y = waveform(path, "vod")
        before = offset_mv(x, y, PRE_READ)
        after = offset_mv(x, y, POST_READ)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vos_pre_mv = {before:.4f}")
    print(f"vos_mv = {after:.4f}")
    print(f"vos_abs_mv = {abs(after):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
