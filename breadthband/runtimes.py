"""Wall time of each simulation run of a sign-off run, from its run folder's files."""

import argparse
import sys
from pathlib import Path

# a run folder holds its deck, written first, and its logs, written last
LIMIT_S = 8 * 60


def durations(run):
    """Seconds from the first to the last file written, for every run folder under spec/ and faults/."""
    found = {}
    for log in sorted(Path(run).glob("**/run.log")) + sorted(Path(run).glob("**/command.log")):
        folder = log.parent
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        found[str(folder.relative_to(run))] = max(times) - min(times)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m breadthband.runtimes")
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/breadthband")
    args = parser.parse_args(argv)

    found = durations(args.run)
    if not found:
        print(f"runtimes: no run folder under {args.run}", file=sys.stderr)
        return 1
    longest = max(found, key=found.get)
    over = [name for name, seconds in found.items() if seconds > LIMIT_S]
    print(f"{len(found)} simulation runs in {args.run}, the longest {found[longest]:.0f} s ({longest}), "
          f"{len(over)} over {LIMIT_S // 60} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
