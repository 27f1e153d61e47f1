#!/usr/bin/env python3
"""Retention from reads at the margin limit at growing ages after a write."""

import argparse
import math
import sys

import trip


def crossing(ages, bits, stored, level, expected):
    """Age bracket (last correct, first wrong) of one stored value; None where nothing failed."""
    for age, bit in zip(ages, bits):
        if age <= 0:
            raise trip.TableError(f"stored {stored}: age {age:g} s must be after the write")
    if abs(level - expected) > 1e-6:
        raise trip.TableError(f"stored {stored}: read at vref {level:g} V, "
                              f"the limit is at {expected:g} V")

    correct = [age for age, bit in zip(ages, bits) if bit == stored]
    wrong = [age for age, bit in zip(ages, bits) if bit != stored]
    if not wrong:
        return None
    first_wrong = min(wrong)
    later = [age for age in correct if age > first_wrong]
    if later:
        raise trip.TableError(f"stored {stored}: correct at {max(later) * 1e6:g} us "
                              f"after failing at {first_wrong * 1e6:g} us")
    earlier = [age for age in correct if age < first_wrong]
    return (max(earlier) if earlier else 0.0), first_wrong


def retention(columns, bits, nominal, limit):
    """Retention in seconds, the bracket ratio, and a note where it failed at the first read."""
    brackets = {}
    oldest = {}
    for stored in (0, 1):
        rows = [index for index, value in enumerate(columns["stored"]) if value == stored]
        if not rows:
            raise trip.TableError(f"no read of a stored {stored}")
        levels = {round(columns["vref"][index], 9) for index in rows}
        if len(levels) > 1:
            raise trip.TableError(f"stored {stored}: reads at {len(levels)} vref levels")
        ages = [columns["age"][index] for index in rows]
        expected = nominal + limit if stored == 0 else nominal - limit
        brackets[stored] = crossing(ages, [bits[index] for index in rows], stored,
                                    columns["vref"][rows[0]], expected)
        oldest[stored] = max(ages)

    failing = {stored: bracket for stored, bracket in brackets.items() if bracket}
    if not failing:
        raise trip.TableError(f"no read failed by {max(oldest.values()) * 1e6:g} us, "
                              "the margin stays above the limit")
    stored, (correct, wrong) = min(failing.items(), key=lambda item: item[1][1])
    if correct == 0:
        return 0.0, math.inf, (f"note: stored {stored} is below the limit at the first read "
                               f"({wrong * 1e6:g} us)")
    value = math.sqrt(correct * wrong)
    for other, age in oldest.items():
        if other not in failing and age < value:
            raise trip.TableError(f"stored {other}: last read at {age * 1e6:g} us, "
                                  f"before the retention of {value * 1e6:g} us")
    return value, wrong / correct, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("probes", help="table with columns age (s), stored, vref, q")
    parser.add_argument("--nominal", type=float, default=0.3, help="nominal VREF in volts")
    parser.add_argument("--limit", type=float, default=80, help="margin limit in mV")
    parser.add_argument("--vdd", type=float, help="decide q against half of this voltage")
    parser.add_argument("--widest", type=float, default=1.25,
                        help="widest ratio of the ages that bracket the retention")
    options = parser.parse_args()

    try:
        columns = trip.read_table(options.probes, ["age", "stored", "vref", "q"])
        bits = trip.decide(columns["q"], options.vdd)
        value, ratio, note = retention(columns, bits, options.nominal, options.limit * 1e-3)
        if note is None and ratio > options.widest + 1e-9:
            raise trip.TableError(f"retention is bracketed by a ratio of {ratio:.3g}, "
                                  f"wider than {options.widest:g}")
    except trip.TableError as error:
        sys.exit(f"retention.py: {error}")

    print(f"retention_us = {value * 1e6:.2f}")
    if note:
        print(note)


if __name__ == "__main__":
    main()
