import os
import sys

from oppoint import check_operating_point, printed_values
from waves import WaveError, value_at, waveform

# A larger code steers more current into xl, which lowers outp - outn in read mode,
# so every step from code c to c + 1 must be negative in vod.
DIRECTION = -1
CODES = range(-32, 32)
READ_BEFORE = 5e-9  # a code is read this long before the end of its slot
SETTLED = 5e-6  # largest move over the last quarter of a slot, V


def slot_levels(x, y, slot, settled=SETTLED):
    """Return the offset of every code from a record in which the code counts up
    from -32, one code a slot. A code still moving by more than settled over the
    last quarter of its slot fails."""
    offsets = []
    for index, code in enumerate(CODES):
        end = (index + 1) * slot - READ_BEFORE
        level = value_at(x, y, end)
        earlier = value_at(x, y, end - slot / 4)
        if abs(level - earlier) > settled:
            raise WaveError(f"code {code} has not settled: it moves "
                            f"{(level - earlier) * 1e6:.2f} uV over the last quarter of its slot")
        offsets.append(level)
    return list(CODES), offsets


def trim_figures(codes, offsets):
    """Return (range, worst step, smallest step) from the read-mode offset at each
    code. The range is the smaller of the two ends' distances from code 0. Steps
    are signed in the trim's own direction, so a reversed or dead step is zero or
    negative. The worst step is the largest one while every step is positive, and
    otherwise the largest step's size with a minus sign, which fails the step's
    upper limit because a figure that meets a lone maximum only by being negative
    is failed."""
    if sorted(codes) != list(CODES):
        raise WaveError("the table must hold every code from -32 to 31 once")
    by_code = dict(zip(codes, offsets))
    zero = by_code[0]
    span = min(DIRECTION * (by_code[31] - zero), DIRECTION * (zero - by_code[-32]))
    steps = [DIRECTION * (by_code[c + 1] - by_code[c]) for c in range(-32, 31)]
    smallest = min(steps)
    worst = max(steps) if smallest > 0 else -max(abs(s) for s in steps)
    return span, worst, smallest


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
        check_operating_point(log, [("cm_high_v", "vcm_in_v"), ("cm_low_v", "vcm_in_v")])
        slot_ns = printed_values(log).get("slot_ns")
        if not slot_ns or slot_ns <= 0:
            raise WaveError("the slot length slot_ns is not printed")
        x, y = waveform(os.path.join(folder, "trim.dat"), "vod")
        span, worst, smallest = trim_figures(*slot_levels(x, y, slot_ns * 1e-9))
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"range_mv = {span * 1000:.4f}")
    print(f"step_max_mv = {worst * 1000:.4f}")
    print(f"step_min_mv = {smallest * 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
