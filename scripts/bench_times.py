#!/usr/bin/env python3
"""Prints the wall time of every bench in a sign-off run, from its run folders."""

import pathlib
import sys


def times(spec_folder):
    """{bench: [seconds of each run]}, a run lasting from its deck's writing to its log's last write."""
    found = {}
    for deck in sorted(pathlib.Path(spec_folder).glob("*/*/run.sp")) + sorted(pathlib.Path(spec_folder).glob("*/*/header.spice")):
        log = deck.with_name("run.log") if deck.name == "run.sp" else deck.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"bench_times.py: {deck.parent} has no log")
        found.setdefault(deck.parent.parent.name, []).append(log.stat().st_mtime - deck.stat().st_mtime)
    if not found:
        raise SystemExit(f"bench_times.py: no runs under {spec_folder}")
    return found


def main(spec_folder):
    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'total s':>10}")
    for bench, seconds in sorted(times(spec_folder).items()):
        print(f"{bench:<12} {len(seconds):>5} {max(seconds):>10.0f} {sum(seconds):>10.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hilgem/spec")
