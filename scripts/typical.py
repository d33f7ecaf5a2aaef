#!/usr/bin/env python3
"""Run make typical's benches at tt side by side and print each one's figures as it ends."""

import argparse
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

LEAF_CONFIG = "signoff/ophmix.toml"


def leaf_benches(config=LEAF_CONFIG):
    """The names of the configuration's benches, in its order."""
    with open(config, "rb") as handle:
        names = [bench["name"] for bench in tomllib.load(handle).get("bench", [])]
    if not names:
        raise SystemExit(f"typical: {config} lists no bench")
    return names


def runs(signoff, out):
    """(label, argv) of every run, in the order they start."""
    program = shlex.split(signoff)
    # The whole macro's conversion is the longest run, so it starts first
    found = [("ophmix_core_conversion",
              [*program, "sim", "signoff/ophmix_core.toml", "conversion", "--corner", "tt",
               "-j", "1", "--out", f"{out}/ophmix_core_conversion"])]
    for bench in leaf_benches():
        found.append((bench, [*program, "sim", LEAF_CONFIG, bench, "--corner", "tt", "--samples", "0",
                              "-j", "1", "--out", f"{out}/{bench}"]))
    return found


def run_signoff(argv):
    """One run's exit status and everything it printed, its stderr after its stdout."""
    try:
        done = subprocess.run(argv, capture_output=True, text=True)
    except OSError as error:
        return 127, f"{argv[0]}: {error}"
    return done.returncode, done.stdout + done.stderr


def run_all(planned, jobs, run=run_signoff, out=None):
    """Start the runs in order, at most jobs at a time, and print each one's output as soon as it
    ends. Returns the labels of the runs that failed."""
    out = out or sys.stdout
    lock = threading.Lock()
    failed = []

    def say(text):
        with lock:
            out.write(text + "\n")
            out.flush()

    say(f"typical: {len(planned)} benches at tt, {jobs} at a time")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        labels = {pool.submit(run, argv): label for label, argv in planned}
        for count, future in enumerate(as_completed(labels), 1):
            label = labels[future]
            status, text = future.result()
            ended = "ended"
            if status != 0:
                failed.append(label)
                ended = f"failed (exit status {status})"
            block = text.rstrip("\n")
            say((block + "\n" if block else "")
                + f"typical: {label} {ended}, {count} of {len(planned)} benches done, {len(planned) - count} left")

    if failed:
        say(f"typical: {len(failed)} of {len(planned)} benches failed: {', '.join(failed)}")
    else:
        say(f"typical: all {len(planned)} benches ended, none failed")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4, help="runs at a time (default 4)")
    parser.add_argument("--out", default="build/typical", help="folder of the runs' own folders")
    parser.add_argument("--signoff", default="signoff", help="the command that runs sim (tests give a stand-in)")
    parser.add_argument("only", nargs="*", metavar="BENCH", help="run only these, named as in the progress lines")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    planned = runs(args.signoff, args.out)
    if unknown := sorted(set(args.only) - {label for label, _ in planned}):
        parser.error(f"no bench {', '.join(unknown)}; there are {', '.join(label for label, _ in planned)}")
    if args.only:
        planned = [(label, argv) for label, argv in planned if label in args.only]
    return 1 if run_all(planned, args.jobs) else 0


if __name__ == "__main__":
    sys.exit(main())
