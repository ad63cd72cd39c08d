#!/usr/bin/env python3
"""Simulation time of each bench in a sign-off run folder, from its decks and their logs.

Every ngspice run leaves its deck (NAME.sp), written as it starts, and its log
(NAME.log), last written as it ends. A run is single-threaded, so with no more jobs than
cores its wall time bounds its CPU time from above.
"""

import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(deck, log):
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{log} is older than its deck {deck.name}")
    return seconds


def bench_of(path, top):
    """The check and bench a run belongs to: spec/read, faults/read_enable_driver_long."""
    parts = path.relative_to(top).parts
    if len(parts) < 3:
        raise RunTimeError(f"{path} lies outside any bench folder")
    return f"{parts[0]}/{parts[1]}"


def bench_times(top):
    """Seconds and run count of every bench under a sign-off run folder."""
    top = Path(top)
    if not top.is_dir():
        raise RunTimeError(f"no run folder {top}")
    times = {}
    for deck in sorted(top.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise RunTimeError(f"{deck} has no log: the run did not finish")
        key = bench_of(deck, top)
        seconds, runs = times.get(key, (0.0, 0))
        times[key] = (seconds + run_seconds(deck, log), runs + 1)
    if not times:
        raise RunTimeError(f"no deck with its log under {top}")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="sign-off run folders, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        rows = []
        for folder in args.folders:
            for key, (seconds, runs) in bench_times(folder).items():
                rows.append((Path(folder).name, key, runs, seconds / 60))
    except RunTimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1

    print("| Configuration | Bench | Runs | Minutes |")
    print("|---|---|---|---|")
    for name, key, runs, minutes in rows:
        print(f"| {name} | {key} | {runs} | {minutes:.1f} |")
    print(f"| all | | {sum(row[2] for row in rows)} | {sum(row[3] for row in rows):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
