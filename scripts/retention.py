#!/usr/bin/env python3
"""Retention from stepped-VREF reads at log-spaced probe times after a write."""

import argparse
import math
import sys

import trip


def probe_margins(columns, bits, nominal):
    times = sorted(set(columns["time"]))
    if times[0] <= 0:
        raise trip.TableError(f"probe time {times[0]:g} s must be after the write")

    probes = []
    for time in times:
        rows = [index for index, value in enumerate(columns["time"]) if value == time]
        subset = {name: [values[index] for index in rows] for name, values in columns.items()}
        found = trip.margins(subset, [bits[index] for index in rows], nominal)
        probes.append((time, found))

    expected = set(probes[0][1])
    for time, found in probes:
        if set(found) != expected:
            raise trip.TableError(f"probe at {time * 1e6:g} us reads stored {sorted(found)}, "
                                  f"the first probe reads {sorted(expected)}")
    return [(time, *trip.worst(found)) for time, found in probes]


def crossing(probes, limit):
    """Time where the margin falls to limit, and a note where it is not a crossing."""
    for index, (time, value, bound) in enumerate(probes):
        if value > limit:
            continue
        if bound == "lower":
            raise trip.TableError(f"probe at {time * 1e6:g} us: margin is only known to be "
                                  f"above {value * 1e3:.1f} mV, widen the VREF steps")
        if value == limit:
            return time, None
        if index == 0:
            return 0.0, (f"note: margin {value * 1e3:.1f} mV is below the limit "
                         f"at the first probe ({time * 1e6:g} us)")

        before_time, before, _ = probes[index - 1]
        fraction = (before - limit) / (before - value)
        return math.exp(math.log(before_time)
                        + fraction * (math.log(time) - math.log(before_time))), None

    return probes[-1][0], "note: retention_us is a lower bound, the margin stays above the limit"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("probes", help="table with columns time (s), stored, vref, q")
    parser.add_argument("--nominal", type=float, default=0.3, help="nominal VREF in volts")
    parser.add_argument("--limit", type=float, default=80, help="margin limit in mV")
    parser.add_argument("--vdd", type=float, help="decide q against half of this voltage")
    options = parser.parse_args()

    try:
        columns = trip.read_table(options.probes, ["time", "stored", "vref", "q"])
        bits = trip.decide(columns["q"], options.vdd)
        probes = probe_margins(columns, bits, options.nominal)
        time, note = crossing(probes, options.limit * 1e-3)
    except trip.TableError as error:
        sys.exit(f"retention.py: {error}")

    for probe_time, value, bound in probes:
        relation = {"lower": "at least ", "upper": "at most "}.get(bound, "")
        print(f"probe {probe_time * 1e6:g} us margin {relation}{value * 1e3:.1f} mV")
    print(f"retention_us = {time * 1e6:.2f}")
    if note:
        print(note)


if __name__ == "__main__":
    main()
