import os
import sys

from waves import WaveError, average, read_table

SETTLE_BAND = 0.01  # every watched node against its value at the end of the run
CM_BAND = 0.1  # output common mode against vocm, lock-up check
CASCODE_BAND = 0.05  # cascode sources against vrefn and vrefp, lock-up check
END_WINDOW = 0.2e-6  # the operating point is the average over the last 200 ns

# bias, boost and common-mode nodes of the start-up row
WATCHED = ["outcm", "cmfb", "vbtail", "vbbn", "vbbp", "vbdac", "vbcm", "vcm_in", "vrefn",
           "vrefp", "vocm", "xleft", "xright", "yleft", "yright", "gnl", "gnr", "gpl", "gpr"]


def end_value(time, values):
    return average(time, values, time[-1] - END_WINDOW, time[-1])


def startup_time(table):
    """Time after which every watched node stays within 10 mV of its operating
    point, taken as its average over the last 200 ns. The run must end started:
    output common mode within 100 mV of vocm and the cascode sources within 50 mV
    of vrefn and vrefp, so a lock-up state raises WaveError and never passes."""
    time = table["time"]
    last = len(time) - 1
    lockup = [("outcm", "vocm", CM_BAND), ("xleft", "vrefn", CASCODE_BAND), ("xright", "vrefn", CASCODE_BAND),
              ("yleft", "vrefp", CASCODE_BAND), ("yright", "vrefp", CASCODE_BAND)]
    for node, ref, band in lockup:
        if abs(table[node][last] - table[ref][last]) > band:
            raise WaveError(f"not started at the end of the run: {node} is "
                            f"{1000 * (table[node][last] - table[ref][last]):.1f} mV from {ref}")
    t_settled = time[0]
    for node in WATCHED:
        target = end_value(time, table[node])
        outside = [k for k, v in enumerate(table[node]) if abs(v - target) > SETTLE_BAND]
        if outside and time[outside[-1]] >= time[-1] - END_WINDOW:
            raise WaveError(f"{node} is not within 10 mV of its operating point at the end of the run")
        if outside:
            # the first sample inside the band after the last one outside it
            t_settled = max(t_settled, time[outside[-1] + 1])
    return t_settled


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat")
    try:
        table = read_table(path)
        missing = {"time", *WATCHED} - set(table)
        if missing:
            raise WaveError(f"{path}: missing columns {sorted(missing)}")
        t_start = startup_time(table)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"t_us = {t_start * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
