import os
import re
import sys

from waves import WaveError

# ngspice prints this when Newton, gmin and source stepping have all failed and it
# takes the end of a short transient as the operating point instead
TRANSIENT_NOTE = "Transient op started"
TOLERANCE = 0.05  # output common mode against its target, V


def printed_values(text):
    """Values printed as NAME = NUMBER, by print or meas; a name printed twice
    keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def check_operating_point(text, pairs, tolerance=TOLERANCE):
    """Fail a log whose operating point fell back to a transient one, or in which
    a printed output common mode lies more than tolerance from its target. The
    fallback leaves the common-mode loop behind the bleed paths unsettled, so
    either sign rejects it. pairs holds (level, target) names."""
    if TRANSIENT_NOTE in text:
        raise WaveError("the operating point fell back to a transient one")
    values = printed_values(text)
    for level, target in pairs:
        for name in (level, target):
            if name not in values:
                raise WaveError(f"{name} is not printed")
        if abs(values[level] - values[target]) > tolerance:
            raise WaveError(f"operating point off: {level} = {values[level]:.4f} V "
                            f"against {target} = {values[target]:.4f} V")
    return values


def main(arguments):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        pairs = [tuple(argument.split(":")) for argument in arguments]
        if not pairs or any(len(pair) != 2 for pair in pairs):
            raise WaveError("usage: oppoint.py LEVEL:TARGET ...")
        with open(path) as handle:
            check_operating_point(handle.read(), pairs)
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
