import os
import sys

from oppoint import check_operating_point
from waves import WaveError, read_table

# A larger code steers more current into xl, which lowers outp - outn in read mode,
# so every step from code c to c + 1 must be negative in vod.
DIRECTION = -1


def trim_figures(codes, offsets):
    """Return (range, worst step, smallest step) from the read-mode offset at each
    code. The range is the smaller of the two ends' distances from code 0. Steps
    are signed in the trim's own direction, so a reversed or dead step is zero or
    negative. The worst step is the largest one while every step is positive, and
    otherwise the largest step's size with a minus sign, which no upper limit can
    pass."""
    if sorted(codes) != list(range(-32, 32)):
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
    path = os.path.join(folder, "trim.dat")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            check_operating_point(handle.read(), [("cm_v", "vcm_in_v")])
        table = read_table(path)
        if "code" not in table or "vod" not in table:
            raise WaveError(f"{path}: columns code and vod are needed")
        codes = [round(c) for c in table["code"]]
        span, worst, smallest = trim_figures(codes, table["vod"])
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"range_mv = {span * 1000:.4f}")
    print(f"step_max_mv = {worst * 1000:.4f}")
    print(f"step_min_mv = {smallest * 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
