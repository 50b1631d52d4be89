"""ngspice runs with the kit's models, one thread each, and their binary raw files."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).parents[2] / "signoff" / "jimco.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 itl4=100 abstol=1e-14 vntol=1e-7 trtol=1"

# trtol=1 tightens ngspice's truncation-error control from its default of 7, so that the error holds the step short
# through the edges and the largest step matters only where the circuit is quiet. Benches that signoff runs under
# its own header take it in their control section.
STEP_CONTROL = "option trtol=1"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


def corners(path=LIMITS):
    """The corners of the specification's locked limits, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {path}: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
        except KeyError as error:
            raise SpiceError(f"a corner in {path} has no {error.args[0]}") from None
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def header(corner, netlists, title, seed=None, options=OPTIONS):
    """Models, conditions and netlists; with a seed, the section's mismatch models and that sample. Without
    options, ngspice keeps its own tolerances, as in the benches that signoff runs."""
    section = corner.section if seed is None else f"{corner.section}_mismatch"
    lines = [f"* {title}", f".lib cornerMOSlv.lib {section}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if options:
        lines.append(f".option {options}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return lines


def subckt_ports(netlist, cell):
    """The ports of cell's .subckt in the netlist, in order, with continuation lines joined."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read netlist {path}: {error.strerror}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        return ports
    raise SpiceError(f"{path} defines no subcircuit {cell}")


def cores():
    """The cores this process may run on; taskset can make them fewer than the machine has."""
    return len(os.sched_getaffinity(0))


def simulate(deck, folder, name="deck"):
    """Runs a deck in its own folder and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    if re.search(r"^\s*Error\b|could not find|no such vector|singular matrix|timestep too small",
                 result.stdout + result.stderr, re.M | re.I):
        raise SpiceError(f"ngspice reported an error; see {folder / name}.log")
    return result.stdout


def figures(output):
    """The figures a bench prints as 'name = number'."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SpiceError(f"figure {match[1]} is not a number: {match[2]}") from None
    if not found:
        raise SpiceError("ngspice printed no figure")
    return found


def read_raw(path):
    """The vectors of an ngspice binary raw file, by lower-case name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is no binary raw file")
    text = data[:marker].decode("ascii", "replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M)[1])
        names = re.search(r"^Variables:\n(.*)", text, re.M | re.S)[1].splitlines()[:count]
        names = [line.split()[1].lower() for line in names]
        flags = re.search(r"^Flags:(.*)$", text, re.M)[1]
    except (TypeError, IndexError):
        raise SpiceError(f"{path} has a garbled header") from None
    if "complex" in flags:
        raise SpiceError(f"{path} holds complex data")
    body = data[marker + 8:]
    if len(body) < 8 * count * points or points < 2:
        raise SpiceError(f"{path} is cut short: {len(body)} bytes for {count} vectors of {points} points")
    if len(body) > 8 * count * points:
        raise SpiceError(f"{path} holds {len(body)} bytes, more than {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8")
    values = values.reshape(points, count).T
    return dict(zip(names, values))
