"""A column of (5:2) slices built from the extracted central cells, on random vectors (bench c52_vs_kit)."""

import argparse
import os
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jimco import golden
from jimco.benches import levels
from jimco.characterise import spice
from jimco.characterise.measure import MeasureError

ROOT = Path(__file__).parents[2]
EXTRACTED = ROOT / "build" / "extracted"

# The other cells of the column, as signoff extract wrote them; the XOR-XNOR comes from signoff.
OTHER_CELLS = ("jimco_mux2_1", "jimco_xor2_1", "sg13g2_buf_1")

OPERANDS = 5
EDGE = 50e-12
MAX_STEP = 10e-12

# Vector period by corner, at least twice the slowest correct vector there
PERIODS = {"typ_1p20V_25C": 2.5e-9, "slow_1p08V_125C": 4e-9}

# Vectors are simulated in this many runs side by side; each starts settled on the vector before its first.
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


def slice_lines(bit):
    """One bit of the column, wired as golden.slice_table; bit 0's carry inputs are tied low."""
    net = {name: f"{name}_{bit}".lower() for name in
           ("x1", "x2", "x3", "x4", "x5", "sum", "carry", "cout1", "cout2")}
    net.update({f"{name}{suffix}": f"{name}{suffix}_{bit}".lower()
                for name in golden.XOR_TREE for suffix in ("", "N")})
    net["cin1"], net["cin2"] = ("vss", "vss") if bit == 0 else (f"cout1_{bit - 1}", f"cout2_{bit - 1}")
    lines = [f"* bit {bit}"]
    for name, (first, second) in golden.XOR_TREE.items():
        lines.append(f"x{name.lower()}_{bit} {net[first]} {net[second]} {net[name]} {net[name + 'N']} "
                     "vdd vss jimco_xorxnor2_1")
    lines.append(f"xsum_{bit} {net['G']} {net['cin2']} {net['sum']} vdd vss jimco_xor2_1")
    for name, (select, zero, one) in golden.SLICE_MUXES.items():
        lines.append(f"x{name}_{bit} {net[zero]} {net[one]} {net[select]} {net[select + 'N']} {net[name]} "
                     "vdd vss jimco_mux2_1")
    return lines


def pwl(values, period):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index * period, values[index - 1]), (index * period + EDGE, values[index])]
    return " ".join(f"{time:.4e} {'{vdd}' if level else 0}" for time, level in points)


def deck(header, netlists, steps, bits, period, raw):
    """One run through the given operand sets, the first of which it starts settled on."""
    lines = [f"* (5:2) column of {bits} bits, {len(steps) - 1} vectors", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    states = [levels_of(operands, bits) for operands in steps]
    for pin in inputs(bits):
        lines += [f"v{pin} s{pin} 0 pwl({pwl([state[pin] for state in states], period)})",
                  f"xb{pin} {pin} s{pin} vdd vss sg13g2_buf_1"]
    for bit in range(bits):
        lines += slice_lines(bit)
    lines += [f"xb{pin} o{pin} {pin} vdd vss sg13g2_buf_1" for pin in outputs(bits)]
    saved = " ".join(f"v({pin})" for pin in inputs(bits) + outputs(bits))
    lines += [".control", "set filetype=binary", f"tran 5p {len(steps) * period:.4e} 0 {MAX_STEP:.3g}",
              f"write {raw} v(vdd) {saved}", ".endc", ".end"]
    return lines


def measure(waves, steps, bits, period):
    """Per vector after the first: 'wrong', 'late' or 'right', and the delay of each right one that changes
    an output, from the earliest input crossing to the latest crossing of an output that changed."""
    time = waves["time"]
    vdd = float(waves["v(vdd)"][0])
    levels.check_run(time, len(steps) * period)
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
        changed = [pin for pin in outputs(bits) if states[index][pin] != states[index - 1][pin]]
        if verdict == "right" and changed:
            moved = [pin for pin in inputs(bits) if states[index][pin] != states[index - 1][pin]]
            first = [levels.first_crossing(time, waves[f"v({pin})"], vdd, start, stop) for pin in moved]
            last = [levels.last_crossing(time, waves[f"v({pin})"], vdd, start, stop) for pin in changed]
            if None in first + last:
                raise MeasureError(f"vector {index}: a pin that changes does not cross half the supply")
            delay = max(last) - min(first)
        found.append((verdict, delay))
    return found


def pieces(steps):
    """The vectors cut into at most PIECES runs, each starting on the vector before its first."""
    count = len(steps) - 1
    size = -(-count // PIECES)
    return [steps[start:start + size + 1] for start in range(0, count, size)]


def simulate(header, netlists, steps, bits, period, folder, workers):
    """The pieces side by side, their results in the order of the vectors."""
    runs = pieces(steps)

    def one(index):
        place = Path(folder) / f"piece{index}"
        spice.simulate(deck(header, netlists, runs[index], bits, period, "column.raw"), place, "column")
        return measure(spice.read_raw(place / "column.raw"), runs[index], bits, period)

    with ThreadPoolExecutor(workers) as pool:
        return [result for piece in pool.map(one, range(len(runs))) for result in piece]


def figures(results):
    delays = [delay for verdict, delay in results if delay is not None]
    return {"vectors": len(results),
            "wrong_vectors": sum(verdict == "wrong" for verdict, _ in results),
            "late_vectors": sum(verdict == "late" for verdict, _ in results),
            "worst_ps": max(delays) * 1e12 if delays else 0.0}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.column")
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--vectors", type=int, default=32)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=min(PIECES, os.cpu_count() or 1))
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
    netlists = [netlist] + [EXTRACTED / f"{name}.spice" for name in OTHER_CELLS]
    try:
        for path in netlists:
            if not Path(path).exists():
                raise ColumnError(f"{path} is missing: run make first")
        results = simulate(header, netlists, vectors(args.vectors, args.bits, args.seed), args.bits,
                           PERIODS[corner], folder, args.workers)
    except (ColumnError, MeasureError, spice.SpiceError, KeyError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for name, value in figures(results).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
