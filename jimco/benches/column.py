"""Our (5:2) column of drawn slices against the same column of kit cells on the same random vectors (bench
c52_vs_kit), and the column of our lone cells for the study."""

import argparse
import os
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jimco import golden
from jimco.benches import levels
from jimco.characterise import measure, spice
from jimco.characterise.measure import MeasureError

ROOT = Path(__file__).parents[2]
EXTRACTED = ROOT / "build" / "extracted"

# The cells of each column, as signoff extract wrote them; under signoff the slice comes from signoff itself.
CELLS = {"slices": ("jimco_c52_slice", "sg13g2_buf_1"),
         "kit": ("sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_buf_1"),
         "cells": ("jimco_xorxnor2_1", "jimco_mux2_1", "jimco_xor2_1", "sg13g2_buf_1")}

# The bench runs the product and the kit column. The column of lone cells with ideal wires is a study aid.
BENCH = ("slices", "kit")

# Figure names of each column; the slice column has the bare names that the locked specification rows read.
PREFIXES = {"slices": "", "kit": "kit_", "cells": "cell_"}
TITLES = {"slices": "slice", "kit": "kit", "cells": "cell"}

# Ports of jimco_c52_slice in netlist order; SUB is the NMOS body, joined to VSS in a block
SLICE_PORTS = ("x1", "x2", "x3", "x4", "x5", "cin1", "cin2", "sum", "carry", "cout1", "cout2", "vdd", "vss", "sub")

OPERANDS = 5
EDGE = 50e-12
# The truncation error sets the step up to this largest one. The two columns' peaks lie within 1% of each other in
# several vectors, so the miss counts follow small errors. Over the 32 vectors a 5 ps step kept every peak within
# 0.54% of a 2 ps run and counted the same 8 peak misses at the typical corner, and 9 against 8 at the slow corner,
# where one vector's peaks lie 0.16% apart. A 40 ps step with ngspice's default tolerance was up to 14% off and
# counted 13 and 11.
MAX_STEP = 5e-12

# Vector period by corner, at least twice the slowest correct vector there
PERIODS = {"typ_1p20V_25C": 2.5e-9, "slow_1p08V_125C": 4e-9}

# Each column's vectors are simulated in this many runs side by side; each starts settled on the vector
# before its first.
PIECES = 4


class ColumnError(Exception):
    pass


def vectors(count, bits, seed):
    """count + 1 sets of five operands: the state the column starts in, then the vectors it steps through."""
    generator = random.Random(seed)
    return [tuple(generator.randrange(1 << bits) for _ in range(OPERANDS)) for _ in range(count + 1)]


def inputs(bits):
    """The column's input pins, x1 to x5 of each bit."""
    return [f"x{operand + 1}_{bit}" for bit in range(bits) for operand in range(OPERANDS)]


def outputs(bits):
    return [f"{name}_{bit}" for bit in range(bits) for name in ("sum", "carry")] + \
           [f"cout1_{bits - 1}", f"cout2_{bits - 1}"]


def levels_of(operands, bits):
    """Each input and output pin's level for one set of operands."""
    found = {f"x{operand + 1}_{bit}": (operands[operand] >> bit) & 1
             for bit in range(bits) for operand in range(OPERANDS)}
    words = golden.column_words(list(operands), bits)
    for bit in range(bits):
        found[f"sum_{bit}"] = (words["sum"] >> bit) & 1
        found[f"carry_{bit}"] = (words["carry"] >> bit) & 1
    found[f"cout1_{bits - 1}"], found[f"cout2_{bits - 1}"] = words["cout1"], words["cout2"]
    return found


def slice_nets(bit, library="slices"):
    """The column's net for each net of bit's slice; bit 0's carry inputs are tied low.

    In the slice column the tree's nets lie inside the block and go by their hierarchical names."""
    net = {name: f"{name}_{bit}".lower() for name in
           ("x1", "x2", "x3", "x4", "x5", "sum", "carry", "cout1", "cout2")}
    inside = f"xslice_{bit}.{{}}" if library == "slices" else f"{{}}_{bit}"
    net.update({f"{name}{suffix}": inside.format(f"{name}{suffix}").lower()
                for name in golden.XOR_TREE for suffix in ("", "N")})
    net["cin1"], net["cin2"] = ("vss", "vss") if bit == 0 else (f"cout1_{bit - 1}", f"cout2_{bit - 1}")
    return net


def slice_lines(bit, library):
    """One bit of the column, wired as golden.slice_table, of our cells, of the kit's or as one drawn slice."""
    net = slice_nets(bit, library)
    lines = [f"* bit {bit}"]
    if library == "slices":
        pins = net | {"vdd": "vdd", "vss": "vss", "sub": "vss"}
        return lines + [f"xslice_{bit} {' '.join(pins[port] for port in SLICE_PORTS)} jimco_c52_slice"]
    if library == "cells":
        for name, (first, second) in golden.XOR_TREE.items():
            lines.append(f"x{name.lower()}_{bit} {net[first]} {net[second]} {net[name]} {net[name + 'N']} "
                         "vdd vss jimco_xorxnor2_1")
        lines.append(f"xsum_{bit} {net['G']} {net['cin2']} {net['sum']} vdd vss jimco_xor2_1")
        for name, (select, zero, one) in golden.SLICE_MUXES.items():
            lines.append(f"x{name}_{bit} {net[zero]} {net[one]} {net[select]} {net[select + 'N']} {net[name]} "
                         "vdd vss jimco_mux2_1")
        return lines
    for name, (first, second) in golden.XOR_TREE.items():
        lines.append(f"x{name.lower()}_{bit} {net[name]} {net[first]} {net[second]} vdd vss sg13g2_xor2_1")
    lines.append(f"xsum_{bit} {net['sum']} {net['G']} {net['cin2']} vdd vss sg13g2_xor2_1")
    for name, (select, zero, one) in golden.SLICE_MUXES.items():
        lines.append(f"x{name}_{bit} {net[name]} {net[zero]} {net[one]} {net[select]} vdd vss sg13g2_mux2_1")
    return lines


def drivers(bits, library="slices"):
    """For each net that a cell of the column drives, the nets on that cell's inputs."""
    found = {}
    for bit in range(bits):
        net = slice_nets(bit, library)
        for name, pins in golden.XOR_TREE.items():
            found[net[name]] = [net[pin] for pin in pins]
        found[net["sum"]] = [net["G"], net["cin2"]]
        for name, (select, zero, one) in golden.SLICE_MUXES.items():
            found[net[name]] = [net[select], net[zero], net[one]]
    return found


def pwl(values, period):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index * period, values[index - 1]), (index * period + EDGE, values[index])]
    return " ".join(f"{time:.4e} {'{vdd}' if level else 0}" for time, level in points)


def deck(header, netlists, steps, bits, period, raw, library="slices", inner=False):
    """One run through the given operand sets, the first of which it starts settled on.

    One supply, vdd, feeds the column and every buffer around it; the ideal sources drive the input buffers."""
    lines = [f"* (5:2) column of {bits} bits, {TITLES[library]} column, {len(steps) - 1} vectors",
             f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    states = [levels_of(operands, bits) for operands in steps]
    for pin in inputs(bits):
        lines += [f"v{pin} s{pin} 0 pwl({pwl([state[pin] for state in states], period)})",
                  f"xb{pin} {pin} s{pin} vdd vss sg13g2_buf_1"]
    for bit in range(bits):
        lines += slice_lines(bit, library)
    lines += [f"xb{pin} o{pin} {pin} vdd vss sg13g2_buf_1" for pin in outputs(bits)]
    inner_nets = [net for net in drivers(bits, library) if net not in outputs(bits)] if inner else []
    saved = " ".join(f"v({pin})" for pin in inputs(bits) + outputs(bits) + inner_nets)
    # The run goes on one edge past the last period, so that the last window lies inside it.
    lines += [".control", "set filetype=binary", spice.STEP_CONTROL,
              f"tran 5p {len(steps) * period + EDGE:.4e} 0 {MAX_STEP:.3g}",
              f"write {raw} v(vdd) i(vdd) {saved}", ".endc", ".end"]
    return lines


@dataclass(frozen=True)
class Vector:
    """One vector of a column run: its verdict, delay (None where not timed) and supply current figures."""
    verdict: str
    delay: float | None
    peak: float
    rms: float
    energy: float


def supply(time, current, vdd, start, stop):
    """Peak and RMS of the current drawn from the supply over [start, stop], and the energy it delivers."""
    inside = (time > start) & (time < stop)
    drawn = -np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    if not np.isfinite(drawn).all():
        raise MeasureError("the supply current holds a value that is not a number")
    span = stop - start
    return (float(np.max(np.abs(drawn))), (measure.integral(time, current ** 2, start, stop) / span) ** 0.5,
            -vdd * measure.integral(time, current, start, stop))


def measure_vectors(waves, steps, bits, period):
    """Each vector after the first, by the paper's method: a vector that changes an output and settles right
    is timed from the earliest input crossing to the latest output crossing, glitches included."""
    time = waves["time"]
    vdd = float(waves["v(vdd)"][0])
    levels.check_run(time, len(steps) * period)
    current = np.asarray(waves["i(vdd)"], float)
    states = [levels_of(operands, bits) for operands in steps]
    found = []
    for index in range(len(steps)):
        start, stop = index * period, (index + 1) * period
        verdicts = {pin: levels.state(time, waves[f"v({pin})"], stop, states[index][pin], vdd)
                    for pin in outputs(bits)}
        verdict = "late" if "late" in verdicts.values() else "wrong" if "wrong" in verdicts.values() else "right"
        if index == 0:
            if verdict != "right":
                raise MeasureError(f"the column did not settle right on the vector it starts from ({verdict})")
            continue
        delay = None
        changed = any(states[index][pin] != states[index - 1][pin] for pin in outputs(bits))
        if verdict == "right" and changed:
            moved = [pin for pin in inputs(bits) if states[index][pin] != states[index - 1][pin]]
            first = [levels.first_crossing(time, waves[f"v({pin})"], vdd, start, stop) for pin in moved]
            last = [levels.last_crossing(time, waves[f"v({pin})"], vdd, start, stop) for pin in outputs(bits)]
            if None in first:
                raise MeasureError(f"vector {index}: an input that changes does not cross half the supply")
            delay = max(found for found in last if found is not None) - min(first)
        found.append(Vector(verdict, delay, *supply(time, current, vdd, start, stop)))
    return found


def pieces(steps, count=PIECES):
    """The vectors cut into at most count runs, each starting on the vector before its first."""
    total = len(steps) - 1
    size = -(-total // count)
    return [steps[start:start + size + 1] for start in range(0, total, size)]


def netlists(library, own=None):
    """The extracted cells of a column; own replaces the netlist of the slice."""
    paths = [EXTRACTED / f"{name}.spice" for name in CELLS[library]]
    if own and library == "slices":
        paths[0] = Path(own)
    for path in paths:
        if not path.exists():
            raise ColumnError(f"{path} is missing: run make first")
    if library == "slices":
        check_slice_ports(paths[0])
    return paths


def check_slice_ports(path):
    """The deck wires the slice by position, so a port order other than SLICE_PORTS would miswire it."""
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "jimco_c52_slice"]:
            if tuple(words[2:]) != SLICE_PORTS:
                raise ColumnError(f"{path}: jimco_c52_slice has ports {' '.join(words[2:])}, "
                                  f"not {' '.join(SLICE_PORTS)}")
            return
    raise ColumnError(f"{path} holds no jimco_c52_slice subcircuit")


def piece(header, netlists, steps, bits, period, folder, library, inner=False):
    """One run of a column through steps, measured vector by vector."""
    spice.simulate(deck(header, netlists, steps, bits, period, "column.raw", library, inner), folder, "column")
    return measure_vectors(spice.read_raw(Path(folder) / "column.raw"), steps, bits, period)


def simulate(header, cells, steps, bits, period, folder, workers, count=PIECES, inner=False):
    """Every column in pieces side by side; each column's vectors in order, and the run folders by piece."""
    runs = pieces(steps, count)
    jobs = [(library, index) for library in cells for index in range(len(runs))]

    def one(job):
        library, index = job
        return piece(header, cells[library], runs[index], bits, period, Path(folder) / library / f"piece{index}",
                     library, inner)

    with ThreadPoolExecutor(workers) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    return {library: [vector for index in range(len(runs)) for vector in found[library, index]] for library in cells}


def column_figures(prefix, title, results):
    delays = [vector.delay for vector in results if vector.delay is not None]
    if not delays:
        raise ColumnError(f"no vector of the {title} column is timed")
    return {f"{prefix}wrong_vectors": sum(vector.verdict == "wrong" for vector in results),
            f"{prefix}late_vectors": sum(vector.verdict == "late" for vector in results),
            f"{prefix}worst_ps": max(delays) * 1e12, f"{prefix}median_ps": float(np.median(delays)) * 1e12,
            f"{prefix}peak_ua": max(vector.peak for vector in results) * 1e6,
            f"{prefix}rms_ua": max(vector.rms for vector in results) * 1e6,
            f"{prefix}energy_fj": float(np.mean([vector.energy for vector in results])) * 1e15}


def figures(slices, kit, cells=None):
    """Each column's figures, and how the slice column, and the cell column where it ran, compare with the kit's
    vector by vector."""
    lengths = [len(results) for results in (slices, kit, cells) if results is not None]
    if len(set(lengths)) > 1:
        raise ColumnError(f"the columns ran {' and '.join(map(str, lengths))} vectors")
    found = {"vectors": len(slices)}
    found.update(column_figures("", TITLES["slices"], slices))
    found.update(column_figures("kit_", TITLES["kit"], kit))
    found.update(against_kit("", slices, kit, found))
    if cells is not None:
        found.update(column_figures("cell_", TITLES["cells"], cells))
        found.update(against_kit("cell_", cells, kit, found))
    return found


def against_kit(prefix, results, kit, found):
    return {f"{prefix}worst_ratio": found[f"{prefix}worst_ps"] / found["kit_worst_ps"],
            f"{prefix}energy_ratio": found[f"{prefix}energy_fj"] / found["kit_energy_fj"],
            f"{prefix}peak_misses": len(misses(results, kit, "peak")),
            f"{prefix}rms_misses": len(misses(results, kit, "rms"))}


def misses(ours, kit, figure):
    """The vectors (counted from 1) in which the first column's figure is not below the kit column's."""
    return [index + 1 for index, (mine, theirs) in enumerate(zip(ours, kit))
            if getattr(mine, figure) >= getattr(theirs, figure)]


def write_misses(path, steps, ours, kit, prefix=""):
    lines = [f"vector,operands_before,operands_after,{prefix}peak_ua,kit_peak_ua,{prefix}rms_ua,kit_rms_ua"]
    for index in sorted(set(misses(ours, kit, "peak")) | set(misses(ours, kit, "rms"))):
        mine, theirs = ours[index - 1], kit[index - 1]
        lines.append(f"{index},{' '.join(map(str, steps[index - 1]))},{' '.join(map(str, steps[index]))},"
                     f"{mine.peak * 1e6:.1f},{theirs.peak * 1e6:.1f},{mine.rms * 1e6:.1f},{theirs.rms * 1e6:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.column")
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--vectors", type=int, default=32)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=min(len(BENCH) * PIECES, spice.cores()))
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"column: {error.args[0]} is not set", file=sys.stderr)
        return 2
    if corner not in PERIODS:
        print(f"column: no vector period for corner {corner}", file=sys.stderr)
        return 2
    steps = vectors(args.vectors, args.bits, args.seed)
    try:
        cells = {library: netlists(library, netlist) for library in BENCH}
        results = simulate(header, cells, steps, args.bits, PERIODS[corner], folder, args.workers)
        found = figures(results["slices"], results["kit"])
        write_misses(Path(folder) / "misses.csv", steps, results["slices"], results["kit"])
    except (ColumnError, MeasureError, spice.SpiceError, KeyError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
