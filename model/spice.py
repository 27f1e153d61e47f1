"""Decks of the model bench: assembled on the sign-off header and netlist, run in ngspice, read back."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such (vector|command)|unable to open|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|is not a valid .* line", re.I)
MISMATCH_SECTIONS = re.compile(r"^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)$", re.M)


class SimulationError(Exception):
    pass


class Corner:
    """What the sign-off run gives one command: header, netlist, folder and the corner's levels."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None
        except OSError as error:
            raise SimulationError(f"cannot read {error.filename}") from None
        self.cells = re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text())

    def mismatch_header(self, seed):
        """The header with the kit's mismatch sections, so that each instance draws its own devices."""
        header, count = MISMATCH_SECTIONS.subn(r"\1_mismatch", self.header)
        if count != 5:
            raise SimulationError(f"the header has {count} of the 5 model sections that have mismatch")
        return re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", header)


def body(deck, cells, generated=None):
    """A deck's lines below its title, with the project's files and the bench's own lines written in,
    and the cells left out."""
    generated = generated or {}
    lines = []
    for line in Path(deck).read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include" and words[1] in generated:
            lines += generated[words[1]].splitlines()
            continue
        if words and words[0].lower() == ".include":
            path = included(Path(deck), words[1])
            if path.suffix == ".spice" and path.stem in cells and path.parent == ROOT / "spice":
                continue
            lines += body_of_include(path)
            continue
        lines.append(line)
    return lines


def included(parent, name):
    """The file that an .include line of parent names, relative to parent's folder."""
    path = (parent.parent / name.strip("\"'")).resolve()
    if not path.is_file():
        raise SimulationError(f"{parent}: cannot read {name}")
    return path


def body_of_include(path):
    """An included file's lines with its own includes written in, for the control files that
    include one another."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".end"]:
            continue
        if words and words[0].lower() == ".include":
            lines += body_of_include(included(path, words[1]))
            continue
        lines.append(line)
    return lines


def run(corner, deck, name, params=None, header=None, generated=None):
    """Run one deck at the corner in its own folder; returns the folder. Any ngspice error raises."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    text = [f"* {name} at {corner.name}", (header or corner.header).rstrip(),
            f".include {corner.netlist}", *body(deck, corner.cells, generated)]
    # the last .param wins, so the corner's levels and the bench's own follow the deck's defaults
    text += [line for line in (header or corner.header).splitlines() if line.startswith(".param ")]
    text += [f".param {key}={value}" for key, value in (params or {}).items()]
    text += [".end", ""]
    (folder / "run.sp").write_text("\n".join(text))
    log = folder / "run.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason} (see {log})")
    return folder


def table(path, columns=None):
    """A whitespace table with a header line, as wrdata and echo write it, checked for its columns."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise SimulationError(f"cannot read {path}") from None
    if len(lines) < 2:
        raise SimulationError(f"{path.name} has no rows")
    names = lines[0]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SimulationError(f"{path.name} line {number}: {len(words)} fields, "
                                  f"the header has {len(names)}")
    try:
        values = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    result = dict(zip(names, values.T))
    for column in columns or []:
        if column not in result:
            raise SimulationError(f"{path.name} has no column {column}")
    return result
