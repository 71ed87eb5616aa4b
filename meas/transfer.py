import os
import sys

from waves import WaveError, average, read_table

# LEVELS OF TB/TRANSFER.SP
# Level 0 is the dark level after the reference step, levels 1 to 8 follow the
# pixel steps. Each is averaged over 0.1 us that ends 10 ns before the next step.
FIRST_STEP_AT = 1.6e-6
STEP_EVERY = 0.75e-6
STEPS = 8
WINDOW = 0.1e-6
GUARD = 10e-9
CHECK_BEFORE = 0.25e-6  # the same level read once more, this much earlier

FULL_SCALE = 2.0  # V, differential output from +1 V to -1 V
SETTLED = 200e-6  # V; a tenth of the 0.1 % INL limit
SPAN_SHARE = 0.9  # least share of the full scale that the levels must cover


def read_ends():
    return [FIRST_STEP_AT + level * STEP_EVERY - GUARD for level in range(STEPS + 1)]


def levels(table):
    """Return [(vid, vod, moved)] for each level, where moved is the change of vod
    between the check read and the read."""
    for name in ("time", "vod", "vid"):
        if name not in table:
            raise WaveError(f"no column {name}")
    time, vod, vid = table["time"], table["vod"], table["vid"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveError("time does not increase")
    result = []
    for end in read_ends():
        late = average(time, vod, end - WINDOW, end)
        early = average(time, vod, end - CHECK_BEFORE - WINDOW, end - CHECK_BEFORE)
        result.append((average(time, vid, end - WINDOW, end), late, late - early))
    return result


def endpoint_inl(points):
    """Return (gain, deviations): the slope of the line through the first and the
    last (vid, vod) point, and each point's distance from it in V."""
    (x0, y0), (x1, y1) = points[0], points[-1]
    if x1 == x0:
        raise WaveError("the end levels have the same input")
    gain = (y1 - y0) / (x1 - x0)
    return gain, [y - (y0 + gain * (x - x0)) for x, y in points]


def measure(path):
    """Return the figures of one record; a record that is missing, damaged, short,
    unsettled or does not walk over the output raises WaveError."""
    read = levels(read_table(path))
    for number, (_, _, moved) in enumerate(read):
        if abs(moved) > SETTLED:
            raise WaveError(f"level {number} moved {moved * 1e6:.1f} uV in its last "
                            f"{CHECK_BEFORE * 1e6:.2f} us: not settled")
    vid = [x for x, _, _ in read]
    vod = [y for _, y, _ in read]
    for number in range(1, len(read)):
        if not (vod[number] < vod[number - 1] and vid[number] < vid[number - 1]):
            raise WaveError(f"level {number} does not fall from level {number - 1}")
    span = vod[0] - vod[-1]
    if span < SPAN_SHARE * FULL_SCALE:
        raise WaveError(f"the levels cover {span:.3f} V of the {FULL_SCALE:.1f} V full scale")
    gain, deviations = endpoint_inl(list(zip(vid, vod)))
    return {
        "vid": vid,
        "vod": vod,
        "inl": [100 * d / FULL_SCALE for d in deviations],
        "gain": gain,
        "inl_pct": 100 * max(abs(d) for d in deviations) / FULL_SCALE,
        "span_v": span,
        "settle_uv": 1e6 * max(abs(moved) for _, _, moved in read),
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "transfer.dat")
    try:
        figures = measure(path)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for number, (x, y, inl) in enumerate(zip(figures["vid"], figures["vod"], figures["inl"])):
        print(f"vid_{number}_v = {x:.6f}")
        print(f"vod_{number}_v = {y:.6f}")
        print(f"inl_{number}_pct = {inl:.3e}")
    print(f"gain = {figures['gain']:.5f}")
    print(f"span_v = {figures['span_v']:.4f}")
    print(f"settle_uv = {figures['settle_uv']:.2f}")
    print(f"inl_pct = {figures['inl_pct']:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
