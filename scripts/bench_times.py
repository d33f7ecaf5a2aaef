#!/usr/bin/env python3
"""Wall time of each bench run in a sign-off output folder, from its run logs."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder, stem="run"):
    """Time of one run: from its command file to the end of its log (run for a deck, command for a script)."""
    command = folder / f"{stem}.log.cmd"
    log = folder / f"{stem}.log"
    if not command.exists() or not log.exists():
        raise FileNotFoundError(f"{folder}: {stem}.log or {stem}.log.cmd is missing")
    return log.stat().st_mtime - command.stat().st_mtime


def collect(spec):
    times = defaultdict(list)
    commands = sorted(spec.glob("*/**/run.log.cmd")) + sorted(spec.glob("*/**/command.log.cmd"))
    for command in commands:
        folder = command.parent
        stem = command.name.split(".")[0]
        bench = folder.relative_to(spec).parts[0]
        corner = re.sub(r"_sample_\d+$", " (samples)", folder.relative_to(spec).parts[1])
        times[(bench, corner)].append(run_seconds(folder, stem))
    if not times:
        raise FileNotFoundError(f"{spec}: no bench runs")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="a signoff output folder, such as build/signoff/ophmix")
    arguments = parser.parse_args(argv)
    try:
        times = collect(Path(arguments.output) / "spec")
    except FileNotFoundError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1

    print("| Bench | Corner | Runs | Longest (s) | Total (s) |")
    print("|---|---|---|---|---|")
    for (bench, corner), seconds in sorted(times.items()):
        print(f"| {bench} | {corner} | {len(seconds)} | {max(seconds):.0f} | {sum(seconds):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
