import os
import sys

from waves import WaveError, value_at, waveform

STEP_AT = 3.2e-6  # pixel step at the floating diffusion
FINAL_AFTER = 25e-6  # the final value, far outside the tail window
TAIL_FROM = 1e-6  # tail window after the step
TAIL_TO = 5e-6
BAND = 1e-3  # 0.1 % of the step


def settling(x, y, step_at, final_after=FINAL_AFTER, tail_from=TAIL_FROM, tail_to=TAIL_TO, band=BAND):
    """Return (t_settle, tail_share): the time from step_at after which y stays
    within band of its step from the final value, and the largest distance from
    the final value between tail_from and tail_to, both relative to the step. The
    final value is read at final_after, so that a tail far slower than the window
    still shows as a distance."""
    before = value_at(x, y, step_at)
    final = value_at(x, y, step_at + final_after)
    step = final - before
    if abs(step) < 1e-6:
        raise WaveError("no step in the waveform")
    limit = band * abs(step)
    last_outside = None
    for t, v in zip(x, y):
        if step_at <= t <= step_at + final_after and abs(v - final) > limit:
            last_outside = t
    if last_outside is None:
        raise WaveError("the waveform is inside the band before the step")
    index = x.index(last_outside)
    t_next, v_next = x[index + 1], y[index + 1]
    v_last = y[index]
    # crossing of the band edge between the last point outside and the next one
    edge = final + limit if v_last > final else final - limit
    share = (edge - v_last) / (v_next - v_last) if v_next != v_last else 0.0
    t_settle = last_outside + share * (t_next - last_outside) - step_at
    window = [abs(v - final) for t, v in zip(x, y) if step_at + tail_from <= t <= step_at + tail_to]
    if not window:
        raise WaveError("no samples in the tail window")
    tail = max(window) / abs(step)
    return t_settle, tail


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.dat")
    try:
        x, y = waveform(path, "vod")
        t_settle, tail = settling(x, y, STEP_AT)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_settle_ns = {t_settle * 1e9:.2f}")
    print(f"tail_pct = {tail * 100:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
