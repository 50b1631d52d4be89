"""Our slices against the same functions built from kit cells, stepped through a fixed walk of input vectors."""

import argparse
import json
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from jimco import golden
from jimco.benches import levels
from jimco.benches.column import EDGE, Vector, pieces, pwl, supply
from jimco.characterise import measure, spice
from jimco.characterise.measure import MeasureError
from jimco.slices import SLICES

ROOT = Path(__file__).parents[2]
EXTRACTED = ROOT / "build" / "extracted"

# With the characteriser's tolerances the truncation error sets the step through every transition. On the first
# quarter of the (5:2) walk, ours and the kit's, a 200 ps largest step gave every delay within 0.21 ps, every peak
# within 0.16% and every energy within 0.11% of a 2 ps step at the typical corner (0.49 ps, 0.08% and 0.10% at the
# slow corner), and the same verdicts.
MAX_STEP = 200e-12
RAW = "walk.raw"
FIGURES = "figures.json"
FOLDER = ROOT / "build" / "slice_walk"
WORKERS = spice.cores()


class WalkError(Exception):
    pass


class Bench(NamedTuple):
    name: str
    inputs: tuple
    outputs: tuple
    kit: tuple
    periods: dict
    pieces: int


# Vector period by corner, at least twice the slowest transition measured there. An output still
# moving in the last levels.WINDOW of its period is counted late.
BENCHES = {
    "jimco_fa_slice": Bench("jimco_fa_slice", ("A", "B", "CI"), ("S", "CO"), ("sg13g2_xor2_1", "sg13g2_mux2_1"),
                            {"typ_1p20V_25C": 1.5e-9, "slow_1p08V_125C": 2.5e-9}, 1),
    "jimco_c52_slice": Bench("jimco_c52_slice", golden.CELLS["jimco_c52_slice"].inputs, golden.SLICE_OUTPUTS,
                             ("sg13g2_xor2_1", "sg13g2_mux2_1"),
                             {"typ_1p20V_25C": 3e-9, "slow_1p08V_125C": 4.5e-9}, 4),
}

# c52 walk
SEED = 52
RANDOM_STEPS = 128

# x1 and x2 reach the outputs through A, which also drives cout1's select. In a trial on the flips of x1 to x4
# with x5, cin1 and cin2 low, theirs were the slowest in both slices. Flips of all seven inputs would take
# 896 transitions, which is more than a few minutes of simulation.
FLIPPED = ("x1", "x2")


def bench(name):
    try:
        return BENCHES[name]
    except KeyError:
        raise WalkError(f"no bench compares {name} with the kit") from None


def vector_of(number, width):
    return tuple((number >> (width - 1 - bit)) & 1 for bit in range(width))


def circuit(successors, start):
    """An Eulerian circuit from start over the edges that successors gives, by Hierholzer's algorithm.

    Successors are taken in the order given, so the circuit is fixed."""
    unused = {vertex: list(following) for vertex, following in successors.items()}
    stack, found = [start], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            found.append(stack.pop())
    if any(unused.values()):
        raise WalkError("the edges do not form one circuit")
    return found[::-1]


def pairs_walk(width):
    """Every ordered pair of distinct vectors once, from all zeros and back to it.

    Each vertex of the complete digraph has as many edges in as out, so the circuit exists."""
    vectors = [vector_of(number, width) for number in range(1 << width)]
    return circuit({vector: [other for other in vectors if other != vector] for vector in vectors}, vectors[0])


def gray(count):
    """The reflected Gray code of count bits, as tuples of bits."""
    return [vector_of(number ^ (number >> 1), count) for number in range(1 << count)]


def flips_walk(inputs, flipped, start):
    """Each vector with each input of flipped turned over alone, once each way, from start.

    These flips leave the other inputs as they are, so they split the vectors into groups, one for each value
    of the others. We walk each group's circuit in turn and move on to the next group by a Gray code step of
    the others, which is one more single flip."""
    moving = [inputs.index(pin) for pin in flipped]
    fixed = [at for at in range(len(inputs)) if at not in moving]
    flip = lambda vector, at: vector[:at] + (1 - vector[at],) + vector[at + 1:]
    steps = [start]
    for code in gray(len(fixed)):
        entry = list(steps[-1])
        for at, bit in zip(fixed, code):
            entry[at] = start[at] ^ bit
        entry = tuple(entry)
        if entry != steps[-1]:
            steps.append(entry)
        group = [vector for vector in (vector_of(number, len(inputs)) for number in range(1 << len(inputs)))
                 if all(vector[at] == entry[at] for at in fixed)]
        steps += circuit({vector: sorted(flip(vector, at) for at in moving) for vector in group}, entry)[1:]
    return steps


def random_walk(width, count, seed):
    """count transitions from all zeros, each to a vector other than the one before, from a fixed seed."""
    generator = random.Random(seed)
    steps = [0]
    for _ in range(count):
        steps.append(steps[-1] ^ generator.randrange(1, 1 << width))
    return [vector_of(number, width) for number in steps]


def walk(name):
    """The walk of a slice and how many of its transitions, from the start, are a fair sample of the inputs.

    The full adder takes every ordered pair of its vectors. The (5:2) slice takes random transitions,
    then the single-input flips of FLIPPED from every vector; the flips find the worst cases but would
    bias a median or a mean towards quiet transitions, so only the random part is sampled."""
    inputs = bench(name).inputs
    if name == "jimco_fa_slice":
        steps = pairs_walk(len(inputs))
        return steps, len(steps) - 1
    steps = random_walk(len(inputs), RANDOM_STEPS, SEED)
    return steps + flips_walk(inputs, FLIPPED, steps[-1])[1:], RANDOM_STEPS


def label(vector):
    return "".join(str(bit) for bit in vector)


def levels_of(name, vector):
    """Each pin's level for one input vector, outputs from the golden model."""
    inputs = bench(name).inputs
    if len(vector) != len(inputs) or any(bit not in (0, 1) for bit in vector):
        raise WalkError(f"{name} takes {len(inputs)} input bits, not {vector!r}")
    found = dict(zip(inputs, vector))
    found.update(golden.evaluate(name, **found))
    return found


def kit_lines(name):
    if name == "jimco_fa_slice":
        # p = A ^ B, S = p ^ CI and CO = p ? CI : A
        return ["xpropagate p a b vdd vss sg13g2_xor2_1",
                "xsum s p ci vdd vss sg13g2_xor2_1",
                "xcarry co a ci p vdd vss sg13g2_mux2_1"]

    # The tree's nets a, b, c, f and g as in golden.XOR_TREE
    lines = [f"xtree_{net.lower()} {net.lower()} {first.lower()} {second.lower()} vdd vss sg13g2_xor2_1"
             for net, (first, second) in golden.XOR_TREE.items()]
    lines.append("xsum sum g cin2 vdd vss sg13g2_xor2_1")
    lines += [f"x{output} {output} {zero.lower()} {one.lower()} {select.lower()} vdd vss sg13g2_mux2_1"
              for output, (select, zero, one) in golden.SLICE_MUXES.items()]
    return lines


def device_lines(name, library):
    if library == "ours":
        ports = " ".join(port.lower() for port in SLICES[name].PORTS.split())
        return [f"xdut {ports} {name}", "vsub sub 0 0"]
    return kit_lines(name)


def deck(name, library, steps, period, step=MAX_STEP):
    """The walk's body: one supply, vdd, feeds the slice and every buffer; ideal steps drive the input buffers."""
    inputs, outputs = bench(name).inputs, bench(name).outputs
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    states = [levels_of(name, vector) for vector in steps]
    for pin in inputs:
        net = pin.lower()
        lines += [f"v{net} s{net} 0 pwl({pwl([state[pin] for state in states], period)})",
                  f"xb{net} {net} s{net} vdd vss sg13g2_buf_1"]
    lines += device_lines(name, library)
    lines += [f"xb{pin.lower()} o{pin.lower()} {pin.lower()} vdd vss sg13g2_buf_1" for pin in outputs]

    # One edge past the last period, so that the last window lies inside the run
    saved = " ".join(f"v({pin.lower()})" for pin in inputs + outputs)
    lines += [".control", "set filetype=binary", f"tran 5p {len(steps) * period + EDGE:.4e} 0 {step:.3g}",
              f"write {RAW} v(vdd) i(vdd) {saved}", ".endc", ".end"]
    return lines


def wave(waves, pin):
    try:
        return waves[f"v({pin.lower()})"]
    except KeyError:
        raise MeasureError(f"the run holds no wave of {pin}") from None


def measure_walk(name, waves, steps, period):
    """Each transition after the starting vector: verdict, delay, peak and RMS supply current, energy.

    A transition that settles right and changes an output is timed from the earliest input pin crossing
    half the supply to the last crossing of the latest output that changed."""
    inputs, outputs = bench(name).inputs, bench(name).outputs
    if "time" not in waves or "v(vdd)" not in waves or "i(vdd)" not in waves:
        raise MeasureError("the run lacks its time, v(vdd) or i(vdd)")
    time = np.asarray(waves["time"], float)
    levels.check_run(time, len(steps) * period)
    vdd = float(waves["v(vdd)"][0])
    current = np.asarray(waves["i(vdd)"], float)
    states = [levels_of(name, vector) for vector in steps]
    found = []
    for index, state in enumerate(states):
        start, stop = index * period, (index + 1) * period
        verdicts = [levels.state(time, wave(waves, pin), stop, state[pin], vdd) for pin in outputs]
        verdict = "late" if "late" in verdicts else "wrong" if "wrong" in verdicts else "right"
        if index == 0:
            if verdict != "right":
                raise MeasureError(f"the slice did not settle right on the vector it starts from ({verdict})")
            continue

        before = states[index - 1]
        changed = [pin for pin in outputs if state[pin] != before[pin]]
        delay = None
        if verdict == "right" and changed:
            moved = [pin for pin in inputs if state[pin] != before[pin]]
            first = [levels.first_crossing(time, wave(waves, pin), vdd, start, stop) for pin in moved]
            last = [levels.last_crossing(time, wave(waves, pin), vdd, start, stop) for pin in changed]
            if None in first or None in last:
                raise MeasureError(f"transition {index}: a pin that changes does not cross half the supply")
            delay = max(last) - min(first)
        found.append(Vector(verdict, delay, *supply(time, current, vdd, start, stop)))
    return found


FIELDS = ("transitions", "sampled", "timed", "wrong", "late", "worst_ps", "worst_at", "worst_index", "worst_peak_ua",
          "median_ps", "energy_fj", "peak_ua", "peak_at", "peak_index")


def figures(transitions, steps, sampled=None):
    """Worst and median delay, mean energy and largest peak current of one walk, and where the extremes lie.

    The median and the mean are taken over the first sampled transitions, by default all of them."""
    if len(transitions) != len(steps) - 1:
        raise WalkError(f"{len(transitions)} transitions measured for a walk of {len(steps) - 1}")
    sampled = len(transitions) if sampled is None else sampled
    if not 0 < sampled <= len(transitions):
        raise WalkError(f"a sample of {sampled} transitions does not fit a walk of {len(transitions)}")
    delays = {index: vector.delay for index, vector in enumerate(transitions) if vector.delay is not None}
    if not delays:
        raise WalkError("no transition is timed")
    sample = [delay for index, delay in delays.items() if index < sampled]
    if not sample:
        raise WalkError("no transition of the sample is timed")
    peaks = {index: vector.peak for index, vector in enumerate(transitions)}
    worst, peak = measure.slowest(delays), measure.slowest(peaks)
    at = lambda index: f"{label(steps[index])}->{label(steps[index + 1])}"
    return {"transitions": len(transitions), "sampled": sampled, "timed": len(delays),
            "wrong": sum(vector.verdict == "wrong" for vector in transitions),
            "late": sum(vector.verdict == "late" for vector in transitions),
            "worst_ps": float(delays[worst]) * 1e12, "worst_at": at(worst), "worst_index": worst,
            "worst_peak_ua": float(peaks[worst]) * 1e6,
            "median_ps": float(np.median(sample)) * 1e12,
            "energy_fj": float(np.mean([vector.energy for vector in transitions[:sampled]])) * 1e15,
            "peak_ua": float(peaks[peak]) * 1e6, "peak_at": at(peak), "peak_index": peak}


def netlists(name, library):
    cells = (name,) if library == "ours" else bench(name).kit
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells + ("sg13g2_buf_1",)]
    for path in paths:
        if not path.exists():
            raise WalkError(f"{path} is missing: run make first")
    return paths


def simulate(corner, name, library, steps, period, folder, step=MAX_STEP):
    """One run through steps, the first of which it starts settled on; the transitions as measure_walk gives them."""
    title = f"{library} {name}, {len(steps) - 1} transitions at {corner.name}"
    lines = spice.header(corner, netlists(name, library), title) + deck(name, library, steps, period, step)
    spice.simulate(lines, folder, "walk")
    return measure_walk(name, spice.read_raw(Path(folder) / RAW), steps, period)


def run(corner, name, folder, workers=WORKERS):
    """Our slice and the kit's on the walk at a corner, as figures by library.

    The walk is cut into the bench's pieces, run side by side; each piece starts settled on the vector
    before its first transition."""
    if corner.name not in bench(name).periods:
        raise WalkError(f"no vector period for {name} at corner {corner.name}")
    steps, sampled = walk(name)
    period = bench(name).periods[corner.name]
    runs = pieces(steps, bench(name).pieces)
    jobs = [(library, index) for library in ("ours", "kit") for index in range(len(runs))]
    with ThreadPoolExecutor(workers) as pool:
        found = {job: pool.submit(simulate, corner, name, job[0], runs[job[1]], period,
                                  Path(folder) / job[0] / f"piece{job[1]}") for job in jobs}
        transitions = {library: [vector for index in range(len(runs)) for vector in found[library, index].result()]
                       for library in ("ours", "kit")}
    found = {library: figures(measured, steps, sampled) for library, measured in transitions.items()}
    (Path(folder) / FIGURES).write_text(json.dumps(found, indent=1) + "\n")
    return found


def stored(folder):
    """The figures that run wrote in folder, for a test that needs them after make has run the walk."""
    path = Path(folder) / FIGURES
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise WalkError(f"cannot read {path}: {error.strerror}; run make first") from None
    except json.JSONDecodeError:
        raise WalkError(f"{path} is garbled") from None
    if not isinstance(found, dict) or set(found) != {"ours", "kit"}:
        raise WalkError(f"{path} does not hold the figures of our slice and the kit's")
    for library, values in found.items():
        if not isinstance(values, dict) or set(values) != set(FIELDS):
            raise WalkError(f"{path}: the {library} figures are not {', '.join(FIELDS)}")
    return found


def report(found, period):
    lines = [f"period_ps = {period * 1e12:g}"]
    for library, values in found.items():
        prefix = "" if library == "ours" else f"{library}_"
        lines += [f"{prefix}{key} = {value:.4g}" if isinstance(value, float) else f"{prefix}{key} = {value}"
                  for key, value in values.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.slice_walk")
    parser.add_argument("slice", choices=list(BENCHES))
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", help="where the runs go (default: build/slice_walk/SLICE/CORNER)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    try:
        corner = spice.corners()[args.corner]
    except KeyError:
        print(f"slice_walk: no corner {args.corner}", file=sys.stderr)
        return 2
    if corner.name not in BENCHES[args.slice].periods:
        print(f"slice_walk: no vector period for {args.slice} at corner {corner.name}", file=sys.stderr)
        return 2
    folder = args.folder or FOLDER / args.slice / corner.name
    try:
        found = run(corner, args.slice, folder, args.workers)
    except (WalkError, MeasureError, spice.SpiceError) as error:
        print(f"slice_walk: {error}", file=sys.stderr)
        return 1
    print(report(found, BENCHES[args.slice].periods[corner.name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
