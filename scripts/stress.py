#!/usr/bin/env python3
"""Largest static and transient terminal voltages of every thick-oxide device and of the
thin-oxide devices that share a net with one, from a transient raw file."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# process specification, sections 2.1 to 2.6: largest VGS of each oxide
THICK_MAX = 3.3
THIN_MAX = 1.65
THICK_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
THIN_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("0", "vss", "vdd")


class StressError(Exception):
    pass


def card_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlists(paths):
    """Subcircuits by name, and the top-level instance cards."""
    subckts, top = {}, []
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise StressError(f"cannot read {path}: {error.strerror}")
        current = None
        for line in card_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                # a repeated definition is read and dropped, the first one stands
                current = [] if words[1] in subckts else subckts.setdefault(words[1], (ports, []))[1]
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                (current if current is not None else top).append(words)
    return subckts, top


def flatten(subckts, top):
    """Every MOS device as (name, model, drain, gate, source)."""
    devices = []

    def place(cards, prefix, nets):
        for words in cards:
            fields = [word for word in words[1:] if "=" not in word]
            model, pins = fields[-1], fields[:-1]
            name = prefix + words[0]
            mapped = [nets.get(pin, (prefix + pin) if prefix else pin) for pin in pins]
            if model in THICK_MODELS + THIN_MODELS:
                if len(mapped) != 4:
                    raise StressError(f"{name}: {model} with {len(mapped)} pins")
                devices.append((name, model, mapped[0], mapped[1], mapped[2]))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{name}: {model} has {len(ports)} ports, {len(mapped)} given")
                place(body, name + ".", dict(zip(ports, mapped)))

    place(top, "", {})
    if not any(model in THICK_MODELS for _, model, *_ in devices):
        raise StressError("the netlist holds no thick-oxide device")
    return devices


def checked(devices):
    """Thick devices, and thin devices with a terminal on a net that a thick one touches."""
    thick_nets = {net for _, model, *nets in devices if model in THICK_MODELS for net in nets}
    thick_nets -= set(SUPPLIES)
    return [device for device in devices
            if device[1] in THICK_MODELS or thick_nets.intersection(device[2:])]


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ascii, by lower-case name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    binary = data.find(b"Binary:\n")
    ascii_start = data.find(b"Values:\n")
    start = binary if binary >= 0 else ascii_start
    if start < 0:
        raise StressError(f"{path} is not an ngspice raw file")
    header = data[:start].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        listing = header.split("Variables:", 2)[2]
    except (AttributeError, IndexError):
        raise StressError(f"{path} has a garbled header")
    names = [line.split()[1].lower() for line in listing.strip().splitlines()[:count]]
    if len(names) != count or "complex" in header.lower().split("flags:")[-1].split("\n")[0]:
        raise StressError(f"{path} has a garbled variable list")
    if binary >= 0:
        body = data[binary + len(b"Binary:\n"):]
        if len(body) < 8 * count * points:
            raise StressError(f"{path} is cut short ({len(body)} bytes for {points} points)")
        table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = data[ascii_start + len(b"Values:\n"):].decode(errors="replace").split()
        values = []
        for index, word in enumerate(numbers):
            if index % (count + 1) == 0:
                continue
            try:
                values.append(float(word))
            except ValueError:
                raise StressError(f"{path}: '{word}' is not a number")
        if len(values) < count * points:
            raise StressError(f"{path} is cut short")
        table = np.array(values[:count * points]).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds values that are not numbers")
    vectors = {}
    for index, name in enumerate(names):
        vectors[re.sub(r"^v\((.*)\)$", r"\1", name)] = table[:, index]
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise StressError(f"{path} has no rising time vector")
    return vectors


def voltage(vectors, net):
    if net in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    if net not in vectors:
        raise StressError(f"net {net} was not saved; regenerate the save list")
    return vectors[net]


def stresses(vectors, devices, static_times, start):
    """Per device: largest |vgs| |vgd| |vds|, at the static instants and over the run from start."""
    time = vectors["time"]
    if not static_times:
        raise StressError("no static instant given")
    for instant in static_times:
        if not time[0] <= instant <= time[-1]:
            raise StressError(f"static instant {instant:g} s lies outside the run")
    window = time >= start
    if window.sum() < 2:
        raise StressError(f"the run ends before {start:g} s")
    results = []
    for name, model, drain, gate, source in devices:
        d, g, s = (voltage(vectors, net) for net in (drain, gate, source))
        row = {"name": name, "model": model}
        for key, trace in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            row[key + "_transient"] = float(np.max(np.abs(trace[window])))
            row[key + "_static"] = float(max(abs(np.interp(instant, time, trace))
                                             for instant in static_times))
        results.append(row)
    return results


def overshoot(vectors, lines, rail, start):
    """Highest rise of a word line above the rail, zero where none rises above it."""
    window = vectors["time"] >= start
    supply = voltage(vectors, rail)[window]
    lift = max(float(np.max(voltage(vectors, line)[window] - supply)) for line in lines)
    return max(lift, 0.0)


def worst(results, models, keys, exclude=()):
    rows = [row for row in results if row["model"] in models
            and not any(part in row["name"] for part in exclude)]
    if not rows:
        raise StressError("no device of " + " or ".join(models))
    return max(((row[key], row["name"], key) for row in rows for key in keys))


def save_cards(devices):
    nets = sorted({net for _, _, *terminals in checked(devices) for net in terminals} - {"0"})
    lines = []
    for index in range(0, len(nets), 6):
        lines.append(".save " + " ".join(f"v({net})" for net in nets[index:index + 6]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", nargs="+", required=True, help="deck and netlists that it uses")
    parser.add_argument("--raw", help="transient raw file")
    parser.add_argument("--static", help="settled instants, comma separated, in seconds")
    parser.add_argument("--start", type=float, default=0.0, help="start of the judged window, s")
    parser.add_argument("--wordlines", default="", help="word-line nets, comma separated")
    parser.add_argument("--rail", default="vww")
    parser.add_argument("--write-device", default=".xmw",
                        help="write devices and their replicas, reported apart: name parts, comma separated")
    parser.add_argument("--saves", action="store_true", help="print the .save cards and stop")
    arguments = parser.parse_args(argv)

    try:
        devices = flatten(*read_netlists(arguments.netlist))
        if arguments.saves:
            sys.stdout.write(save_cards(devices))
            return 0
        if not arguments.raw or not arguments.static:
            raise StressError("--raw and --static are required")
        try:
            static_times = [float(word) for word in arguments.static.split(",") if word]
        except ValueError:
            raise StressError(f"--static '{arguments.static}' is not a list of times")
        vectors = read_raw(arguments.raw)
        results = stresses(vectors, checked(devices), static_times, arguments.start)
        lines = [line for line in arguments.wordlines.lower().split(",") if line]
        if not lines:
            raise StressError("no word line given")
        lift = overshoot(vectors, lines, arguments.rail.lower(), arguments.start)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"{'device':44s} {'model':13s}  vgs st/tr   vgd st/tr   vds st/tr")
    for row in sorted(results, key=lambda row: -max(row[k] for k in row if k.endswith("transient"))):
        print(f"{row['name']:44s} {row['model']:13s}"
              + "".join(f"  {row[key + '_static']:.2f}/{row[key + '_transient']:.2f}"
                        for key in ("vgs", "vgd", "vds")))

    write = tuple(part for part in arguments.write_device.lower().split(",") if part)
    figures = {}
    for kind in ("vgs", "vgd", "vds"):
        value, name, _ = worst(results, THICK_MODELS, [kind + "_static"])
        figures[f"thick_{kind}_static_v"] = (value, name)
        value, name, _ = worst(results, THICK_MODELS, [kind + "_transient"], exclude=write)
        figures[f"thick_{kind}_transient_v"] = (value, name)
    figures["write_device_gate_v"] = worst(
        [row for row in results if any(part in row["name"] for part in write)],
        THICK_MODELS, ["vgs_transient", "vgd_transient"])[:2]
    keys = [kind + "_transient" for kind in ("vgs", "vgd", "vds")]
    drivers = [row for row in results if ".xwwl" in row["name"]]
    if drivers:
        figures["driver_gate_transient_v"] = worst(drivers, THICK_MODELS,
                                                   ["vgs_transient", "vgd_transient"])[:2]
    figures["thin_max_v"] = worst(results, THIN_MODELS, keys)[:2]
    for figure, (value, name) in figures.items():
        print(f"{figure} = {value:.4f}")
        print(f"  at {name}")
    print(f"thick_devices = {sum(row['model'] in THICK_MODELS for row in results)}")
    print(f"thin_devices = {sum(row['model'] in THIN_MODELS for row in results)}")
    print(f"wwl_overshoot_mv = {lift * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
