"""The slice's XOR tree in its real context, stepped through a fixed walk of input vectors."""

import argparse
import itertools
import os
import sys
from pathlib import Path

from jimco import golden
from jimco.benches import levels
from jimco.characterise import spice
from jimco.characterise.measure import MeasureError
from jimco.slices import c52

COMMAND = "python -m jimco.benches.cascade deck"
DECK = Path(__file__).parents[2] / "benches" / "xorxnor_cascade.sp"
RAW = "cascade.raw"

INPUTS = ("x1", "x2", "x3", "x4", "x5", "cin1", "cin2")
CHECKED = tuple(name + suffix for name in golden.XOR_TREE for suffix in ("", "N")) + ("cin1",) + golden.SLICE_OUTPUTS

# Steps of 3 ns left levels of a trial size still creeping at the end of some steps at the slow corner.
PERIOD = 4e-9
EDGE = 50e-12

# The truncation error sets the step up to this largest one. On the 31 runs that signoff makes at the typical
# corner and the one at the slow corner, with ngspice's own tolerances, the slowest stage came within 0.6 ps of
# a run with the characteriser's tolerances at a 10 ps step, and no level was wrong or late in either.
MAX_STEP = 50e-12

# The drawn slice's cell at each stage of the tree, and the inverter of each staged input
DRAWN_CELLS = {name: module.NAME for name, module, _ in c52.CELLS if name in golden.XOR_TREE}
DRAWN_STAGES = {pin: module.NAME for pin, module in c52.STAGES.items()}

# Routing allowance on every net between cells, no less than the routed wiring that the extracted slices
# put on any net of the tree (A of the (5:2) slice has the most)
WIRE = 7e-15


def wiring(path):
    """Capacitance on each net of an extracted netlist, with coupling counted in full on both nets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        try:
            farads = float(fields[3])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: cannot read the capacitor {line!r}") from None
        for net in fields[1:3]:
            found[net] = found.get(net, 0.0) + farads
    if not found:
        raise MeasureError(f"{path} holds no capacitor")
    return found


def zero_kind(nets, name):
    """How an XOR-XNOR output holds a low: 'weak' through its feedback NMOS alone (inputs 00), else 'strong'."""
    first, second = golden.XOR_TREE[name]
    return "weak" if nets[first] == nets[second] == 0 else "strong"


def events(before, after):
    """What a step between two sets of slice nets does to each tree cell: its input levels before and
    after, and how every low that another tree cell drives onto them is held. The loads count each
    edge of their output."""
    nets = before, after
    found = set()
    for cell, pins in golden.XOR_TREE.items():
        old, new = tuple(nets[0][pin] for pin in pins), tuple(nets[1][pin] for pin in pins)
        if old == new:
            continue
        kinds = sorted({zero_kind(state, pin) for state in nets for pin in pins
                        if pin in golden.XOR_TREE and state[pin] == 0})
        found.add((cell, old, new, tuple(kinds)))
    for output in golden.SLICE_OUTPUTS:
        if nets[0][output] != nets[1][output]:
            found.add((output, nets[0][output], nets[1][output]))
    return found


def flips(first, second):
    return sum(a != b for a, b in zip(first, second))


def walk():
    """A fixed walk from the all-low vector that takes every event at least once.

    Each step takes the vector with the most new events (ties: fewest flipped inputs, then the lower
    vector); where no vector adds one, it moves to the vector that opens the most for the next step."""
    vectors = list(itertools.product((0, 1), repeat=len(INPUTS)))
    nets = {vector: golden.slice_nets(*vector) for vector in vectors}
    found = {(first, second): events(nets[first], nets[second])
             for first in vectors for second in vectors if first != second}
    wanted = set().union(*found.values())
    path, covered = [vectors[0]], set()
    while covered != wanted:
        here = path[-1]
        others = [vector for vector in vectors if vector != here]
        gains = {vector: len(found[here, vector] - covered) for vector in others}
        if max(gains.values()) == 0:
            gains = {vector: max(len(found[vector, beyond] - covered) for beyond in vectors if beyond != vector)
                     for vector in others}
        best = max(others, key=lambda vector: (gains[vector], -flips(here, vector), [-bit for bit in vector]))
        covered |= found[here, best]
        path.append(best)
    return path


def pwl(values):
    """Ideal steps of one input at the start of each step after the first."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index * PERIOD, values[index - 1]), (index * PERIOD + EDGE, values[index])]
    return " ".join(f"{time:.4e} {'{vdd}' if level else 0}" for time, level in points)


def deck(vectors, step=MAX_STEP, cells=None, stages=None):
    """The bench on the walk; cells names the subcircuit of each stage where it is not the drawn cell (the
    multiplexer that drives cin1 is the stage cout1 of the bit below), and stages the inverter subcircuit of
    each input that enters the XOR tree through an input stage."""
    cells, stages = cells or {}, stages or {}
    cell = lambda stage, drawn: cells.get(stage, drawn)
    tree = lambda pin: f"{pin.lower()}b" if pin in stages else pin.lower()
    nets = [name.lower() for name in CHECKED]
    lines = [f"* XOR tree of the (5:2) slice in its real context, written by {COMMAND}; do not edit",
             f".param cwire={WIRE:.3g}", "", "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* Inputs: an ideal step into sg13g2_buf_1"]
    for index, name in enumerate(INPUTS):
        target = "dcin1" if name == "cin1" else name
        lines += [f"v{name} s{name} 0 pwl({pwl([vector[index] for vector in vectors])})",
                  f"xb{name} {target} s{name} vdd vss sg13g2_buf_1"]
    lines += ["", "* cin1 arrives as cout1 of the bit below, from a multiplexer",
              f"xcin1 dcin1 dcin1 vdd vss cin1 vdd vss {cell('cout1', 'jimco_mux2_1')}", ""]
    if stages:
        lines.append("* Input stages")
        lines += [f"xstage_{pin} {pin} {pin}b vdd vss {inverter}" for pin, inverter in stages.items()]
    lines.append("* XOR tree")
    for name, (first, second) in golden.XOR_TREE.items():
        lines.append(f"x{name.lower()} {tree(first)} {tree(second)} {name.lower()} {name.lower()}n "
                     f"vdd vss {cell(name, 'jimco_xorxnor2_1')}")
    lines += ["", "* The rest of the slice, and a buffer on each output",
              f"xsum g cin2 sum vdd vss {cell('sum', 'jimco_xor2_1')}"]
    for name, (select, zero, one) in golden.SLICE_MUXES.items():
        lines.append(f"x{name} {zero.lower()} {one.lower()} {select.lower()} {select.lower()}n {name} "
                     f"vdd vss {cell(name, 'jimco_mux2_1')}")
    lines += [f"xb{name} o{name} {name} vdd vss sg13g2_buf_1" for name in golden.SLICE_OUTPUTS]
    wired = [name.lower() for name in INPUTS if name != "cin1"] + nets + [f"{pin}b" for pin in stages]
    lines += ["", "* Routing allowance"] + [f"cw{net} {net} 0 {{cwire}}" for net in dict.fromkeys(wired)]
    stop = len(vectors) * PERIOD
    lines += ["", ".control", "set filetype=binary", spice.STEP_CONTROL, f"tran 5p {stop:.4e} 0 {step:.3g}",
              f"write {RAW} v(vdd) {' '.join(f'v({net})' for net in dict.fromkeys(wired))}",
              f'echo "steps = {len(vectors) - 1}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(waves, vectors):
    """Wrong settled levels, late nets and the slowest stage delay over the walk, with where each occurred."""
    time = waves["time"]
    vdd = float(waves["v(vdd)"][0])
    levels.check_run(time, len(vectors) * PERIOD)
    wrong, late, slowest = [], [], (0.0, None)
    previous = None
    for index, vector in enumerate(vectors):
        start, stop = index * PERIOD, (index + 1) * PERIOD
        nets = golden.slice_nets(*vector)
        for name in CHECKED:
            found = levels.state(time, waves[f"v({name.lower()})"], stop, nets[name], vdd)
            if found == "wrong":
                wrong.append((index, name))
            elif found == "late":
                late.append((index, name))
        if previous is not None:
            for name, pins in golden.XOR_TREE.items():
                if nets[name] == previous[name]:
                    continue
                moved = [waves[f"v({pin.lower()})"] for pin in pins if nets[pin] != previous[pin]]
                for output in (name, f"{name}N"):
                    delay = levels.stage_delay(time, moved, waves[f"v({output.lower()})"], vdd, start, stop)
                    if delay is not None and delay > slowest[0]:
                        slowest = (delay, (index, output))
        previous = nets
    return {"errors": len(wrong), "late": len(late), "slowest_ps": slowest[0] * 1e12,
            "wrong_at": wrong, "late_at": late, "slowest_at": slowest[1]}


def run(corner, netlists, folder, seed=None, vectors=None, step=MAX_STEP, cells=None, stages=None):
    """The bench at a corner, or one mismatch sample of it, on the given netlists."""
    vectors = vectors or walk()
    title, body = deck(vectors, step, cells, stages).split("\n", 1)
    lines = spice.header(corner, netlists, title.lstrip("* "), seed) + body.splitlines()
    spice.simulate(lines, folder, "cascade")
    return measure(spice.read_raw(Path(folder) / RAW), vectors)


def report(found):
    lines = [f"errors = {found['errors']}", f"late = {found['late']}", f"slowest_ps = {found['slowest_ps']:.1f}"]
    lines += [f"* wrong: step {index} {name}" for index, name in found["wrong_at"]]
    lines += [f"* late: step {index} {name}" for index, name in found["late_at"]]
    if found["slowest_at"]:
        lines.append(f"* slowest: step {found['slowest_at'][0]} {found['slowest_at'][1]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.cascade")
    parser.add_argument("action", choices=["deck", "measure"])
    parser.add_argument("path", nargs="?", help="deck: where to write it; measure: the run folder "
                                                "(default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    vectors = walk()
    if args.action == "deck":
        Path(args.path or DECK).write_text(deck(vectors, cells=DRAWN_CELLS, stages=DRAWN_STAGES))
        return 0
    folder = args.path or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    try:
        found = measure(spice.read_raw(Path(folder) / RAW), vectors)
    except (MeasureError, spice.SpiceError, KeyError) as error:
        print(f"cascade: {error}", file=sys.stderr)
        return 1
    print(report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
