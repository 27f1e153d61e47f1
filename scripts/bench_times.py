#!/usr/bin/env python3
"""Prints the time of every bench in a sign-off run, from its run folders. Each ngspice run has one
thread, so the sum of a bench's run times is its CPU time; its span is its wall time."""

import pathlib
import sys


def times(spec_folder):
    """{bench: [(start, end) of each run]}, a run lasting from its deck's writing to its log's last
    write."""
    found = {}
    for deck in sorted(pathlib.Path(spec_folder).glob("*/*/run.sp")) + sorted(pathlib.Path(spec_folder).glob("*/*/header.spice")):
        log = deck.with_name("run.log") if deck.name == "run.sp" else deck.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"bench_times.py: {deck.parent} has no log")
        found.setdefault(deck.parent.parent.name, []).append((deck.stat().st_mtime, log.stat().st_mtime))
    if not found:
        raise SystemExit(f"bench_times.py: no runs under {spec_folder}")
    return found


def main(spec_folder):
    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'CPU s':>10} {'wall s':>10}")
    total = 0
    for bench, runs in sorted(times(spec_folder).items()):
        seconds = [end - start for start, end in runs]
        span = max(end for _, end in runs) - min(start for start, _ in runs)
        total += sum(seconds)
        print(f"{bench:<12} {len(runs):>5} {max(seconds):>10.0f} {sum(seconds):>10.0f} {span:>10.0f}")
    print(f"{'all':<12} {'':>5} {'':>10} {total:>10.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hilgem/spec")
