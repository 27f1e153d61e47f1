#!/usr/bin/env python3
"""Read margin from repeated reads of one cell at stepped VREF."""

import argparse
import math
import sys
from pathlib import Path


class TableError(Exception):
    pass


def read_table(path, required):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line.replace(",", " ").split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    names = [name.lower() for name in lines[0][1]]
    missing = [name for name in required if name not in names]
    if missing:
        raise TableError(f"{path} has no column {', '.join(missing)} (header: {' '.join(names)})")
    if len(set(names)) != len(names):
        raise TableError(f"{path} repeats a column name (header: {' '.join(names)})")
    if len(lines) == 1:
        raise TableError(f"{path} has a header but no reads")

    columns = {name: [] for name in names}
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise TableError(f"{path} line {number}: {len(fields)} fields under {len(names)} columns")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {name} '{field}' is not a number")
            columns[name].append(value)
        if columns["stored"][-1] not in (0, 1):
            raise TableError(f"{path} line {number}: stored must be 0 or 1")
    return columns


def decide(q, vdd=None):
    # half the largest q only splits noise when every read came back low
    if vdd is None:
        if max(q) < 0.5:
            raise TableError(f"every read is low (largest q {max(q):g}), give --vdd to decide them")
        vdd = max(q)
    return [int(value > vdd / 2) for value in q]


def margin(vref, bits, stored, nominal):
    """Margin in volts and the width of the bracket that it is the middle of."""
    results = {}
    for level, bit in zip(vref, bits):
        key = round(level, 9)
        correct = bit == stored
        if results.setdefault(key, correct) != correct:
            raise TableError(f"stored {stored}: reads at vref {level:g} V disagree")
    start = min(results, key=lambda level: abs(level - nominal))
    if abs(start - nominal) > 1e-6:
        raise TableError(f"stored {stored}: no read at the nominal vref {nominal:g} V")

    # a correct read fails as VREF moves down for a 1 and up for a 0
    failing = -1 if stored == 1 else 1
    nominal_correct = results[start]
    side = failing if nominal_correct else -failing
    path = sorted((level for level in results if (level - start) * side > 0),
                  key=lambda level: abs(level - start))

    previous = start
    for level in path:
        if results[level] != nominal_correct:
            return failing * ((previous + level) / 2 - nominal), abs(level - previous)
        previous = level
    if nominal_correct:
        raise TableError(f"stored {stored}: no read failed, the trip point is past "
                         f"vref {previous:g} V")
    raise TableError(f"stored {stored}: no read was correct, the trip point is past "
                     f"vref {previous:g} V")


def margins(columns, bits, nominal):
    found = {}
    for stored in (0, 1):
        rows = [index for index, value in enumerate(columns["stored"]) if value == stored]
        if rows:
            found[stored] = margin([columns["vref"][index] for index in rows],
                                   [bits[index] for index in rows], stored, nominal)
    return found


def worst(found):
    return min(found.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reads", help="table with columns stored, vref, q")
    parser.add_argument("--nominal", type=float, default=0.3, help="nominal VREF in volts")
    parser.add_argument("--vdd", type=float, help="decide q against half of this voltage")
    parser.add_argument("--widest", type=float, default=20,
                        help="widest bracket around a trip point, in mV")
    options = parser.parse_args()

    try:
        columns = read_table(options.reads, ["stored", "vref", "q"])
        for name in ("probe", "time"):
            if len(set(columns.get(name, []))) > 1:
                raise TableError(f"{options.reads} holds reads from several {name} values, "
                                 "use retention.py")
        found = margins(columns, decide(columns["q"], options.vdd), options.nominal)
        for stored, (_, width) in found.items():
            # reads.txt carries six decimals, so a bracket of exactly the search step can read 1 uV wide
            if width > options.widest * 1e-3 + 2e-6:
                raise TableError(f"stored {stored}: the trip point is bracketed by "
                                 f"{width * 1e3:.1f} mV, wider than {options.widest:g} mV")
    except TableError as error:
        sys.exit(f"trip.py: {error}")

    for stored, (value, _) in found.items():
        print(f"margin{stored}_mv = {value * 1e3:.1f}")
    print(f"margin_mv = {worst(found)[0] * 1e3:.1f}")


if __name__ == "__main__":
    main()
