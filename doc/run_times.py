import os
import sys
from collections import defaultdict

# Wall time of every simulation run that signoff left under build/signoff, summed by
# configuration and bench. Each run is one ngspice thread, so with no more runs than
# cores its wall time is close to its CPU time.


def run_seconds(folder):
    """From the deck that signoff writes first to the log that the run writes
    last: run.sp and run.log for a deck, cells.spice and command.log for a command."""
    for first, last in (("run.sp", "run.log"), ("cells.spice", "command.log")):
        start = os.path.join(folder, first)
        end = os.path.join(folder, last)
        if os.path.exists(start) and os.path.exists(end):
            return os.path.getmtime(end) - os.path.getmtime(start)
    return None


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    totals = defaultdict(lambda: [0, 0.0])
    for path, folders, files in os.walk(root):
        if "run.log" not in files and "command.log" not in files:
            continue
        seconds = run_seconds(path)
        if seconds is None:
            continue
        parts = os.path.relpath(path, root).split(os.sep)
        config = parts[0]
        if "spec" in parts:
            bench = parts[parts.index("spec") + 1]
        else:
            bench = "/".join(parts[1:3])
        totals[(config, bench)][0] += 1
        totals[(config, bench)][1] += seconds
    if not totals:
        sys.exit(f"error: no runs under {root}")
    print("| configuration | bench | runs | minutes |")
    print("|---|---|---|---|")
    for (config, bench), (runs, seconds) in sorted(totals.items()):
        print(f"| {config} | {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | | {sum(r for r, _ in totals.values())} | {sum(s for _, s in totals.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()
