"""Our full-adder slice against the same adder built from kit cells, on every transition of its inputs."""

import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jimco import golden
from jimco.benches import levels
from jimco.benches.column import EDGE, Vector, pwl, supply
from jimco.characterise import measure, spice
from jimco.characterise.measure import MeasureError

ROOT = Path(__file__).parents[2]
EXTRACTED = ROOT / "build" / "extracted"
NAME = "jimco_fa_slice"

INPUTS = ("A", "B", "CI")
OUTPUTS = ("S", "CO")
CELLS = {"ours": (NAME, "sg13g2_buf_1"), "kit": ("sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_buf_1")}

# Vector period by corner, at least twice the slowest transition measured there. An output still
# moving in the last levels.WINDOW of its period is counted late.
PERIODS = {"typ_1p20V_25C": 1.5e-9, "slow_1p08V_125C": 2.5e-9}
MAX_STEP = 10e-12
RAW = "adder.raw"


class AdderError(Exception):
    pass


def walk():
    """Every ordered pair of distinct (A, B, CI) vectors once, from 000 and back to it.

    Each vertex of the complete digraph has seven edges in and seven out, so an Eulerian circuit exists.
    Hierholzer's algorithm, taking successors in ascending order, fixes which one we get."""
    vectors = list(itertools.product((0, 1), repeat=len(INPUTS)))
    unused = {vector: [other for other in vectors if other != vector] for vector in vectors}
    stack, circuit = [vectors[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def label(vector):
    return "".join(str(bit) for bit in vector)


def levels_of(vector):
    """Each pin's level for one (A, B, CI) vector, outputs from the golden model."""
    found = dict(zip(INPUTS, vector))
    found.update(golden.evaluate(NAME, **found))
    return found


def device_lines(library):
    if library == "ours":
        return [f"xdut a b ci s co vdd vss sub {NAME}", "vsub sub 0 0"]

    # The kit's trio, p = A ^ B, S = p ^ CI and CO = p ? CI : A, with ideal wires
    return ["xpropagate p a b vdd vss sg13g2_xor2_1",
            "xsum s p ci vdd vss sg13g2_xor2_1",
            "xcarry co a ci p vdd vss sg13g2_mux2_1"]


def deck(library, steps, period, step=MAX_STEP):
    """The walk's body: one supply, vdd, feeds the adder and every buffer; ideal steps drive the input buffers."""
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    states = [levels_of(vector) for vector in steps]
    for pin in INPUTS:
        net = pin.lower()
        lines += [f"v{net} s{net} 0 pwl({pwl([state[pin] for state in states], period)})",
                  f"xb{net} {net} s{net} vdd vss sg13g2_buf_1"]
    lines += device_lines(library)
    lines += [f"xb{pin.lower()} o{pin.lower()} {pin.lower()} vdd vss sg13g2_buf_1" for pin in OUTPUTS]

    # One edge past the last period, so that the last window lies inside the run
    saved = " ".join(f"v({pin.lower()})" for pin in INPUTS + OUTPUTS)
    lines += [".control", "set filetype=binary", f"tran 5p {len(steps) * period + EDGE:.4e} 0 {step:.3g}",
              f"write {RAW} v(vdd) i(vdd) {saved}", ".endc", ".end"]
    return lines


def wave(waves, pin):
    try:
        return waves[f"v({pin.lower()})"]
    except KeyError:
        raise MeasureError(f"the run holds no wave of {pin}") from None


def measure_walk(waves, steps, period):
    """Each transition after the starting vector: verdict, delay, peak and RMS supply current, energy.

    A transition that settles right and changes an output is timed from the earliest input pin crossing
    half the supply to the last crossing of the latest output that changed."""
    if "time" not in waves or "v(vdd)" not in waves or "i(vdd)" not in waves:
        raise MeasureError("the run lacks its time, v(vdd) or i(vdd)")
    time = np.asarray(waves["time"], float)
    levels.check_run(time, len(steps) * period)
    vdd = float(waves["v(vdd)"][0])
    current = np.asarray(waves["i(vdd)"], float)
    states = [levels_of(vector) for vector in steps]
    found = []
    for index, state in enumerate(states):
        start, stop = index * period, (index + 1) * period
        verdicts = [levels.state(time, wave(waves, pin), stop, state[pin], vdd) for pin in OUTPUTS]
        verdict = "late" if "late" in verdicts else "wrong" if "wrong" in verdicts else "right"
        if index == 0:
            if verdict != "right":
                raise MeasureError(f"the adder did not settle right on the vector it starts from ({verdict})")
            continue

        before = states[index - 1]
        changed = [pin for pin in OUTPUTS if state[pin] != before[pin]]
        delay = None
        if verdict == "right" and changed:
            moved = [pin for pin in INPUTS if state[pin] != before[pin]]
            first = [levels.first_crossing(time, wave(waves, pin), vdd, start, stop) for pin in moved]
            last = [levels.last_crossing(time, wave(waves, pin), vdd, start, stop) for pin in changed]
            if None in first or None in last:
                raise MeasureError(f"transition {index}: a pin that changes does not cross half the supply")
            delay = max(last) - min(first)
        found.append(Vector(verdict, delay, *supply(time, current, vdd, start, stop)))
    return found


def figures(transitions, steps):
    """Worst and median delay, mean energy and largest peak current of one walk, and where the extremes lie."""
    if len(transitions) != len(steps) - 1:
        raise AdderError(f"{len(transitions)} transitions measured for a walk of {len(steps) - 1}")
    delays = {index: vector.delay for index, vector in enumerate(transitions) if vector.delay is not None}
    if not delays:
        raise AdderError("no transition is timed")
    peaks = {index: vector.peak for index, vector in enumerate(transitions)}
    worst, peak = measure.slowest(delays), measure.slowest(peaks)
    at = lambda index: f"{label(steps[index])}->{label(steps[index + 1])}"
    return {"transitions": len(transitions), "timed": len(delays),
            "wrong": sum(vector.verdict == "wrong" for vector in transitions),
            "late": sum(vector.verdict == "late" for vector in transitions),
            "worst_ps": delays[worst] * 1e12, "worst_at": at(worst),
            "median_ps": float(np.median(list(delays.values()))) * 1e12,
            "energy_fj": float(np.mean([vector.energy for vector in transitions])) * 1e15,
            "peak_ua": peaks[peak] * 1e6, "peak_at": at(peak)}


def netlists(library):
    paths = [EXTRACTED / f"{name}.spice" for name in CELLS[library]]
    for path in paths:
        if not path.exists():
            raise AdderError(f"{path} is missing: run make first")
    return paths


def simulate(corner, library, steps, period, folder, step=MAX_STEP):
    """One run of the walk; the transitions as measure_walk gives them."""
    title = f"{library} full adder, {len(steps) - 1} transitions at {corner.name}"
    lines = spice.header(corner, netlists(library), title) + deck(library, steps, period, step)
    spice.simulate(lines, folder, "adder")
    return measure_walk(spice.read_raw(Path(folder) / RAW), steps, period)


def run(corner, folder, workers=2):
    """Both adders on the walk at a corner, as figures by library."""
    if corner.name not in PERIODS:
        raise AdderError(f"no vector period for corner {corner.name}")
    steps = walk()
    period = PERIODS[corner.name]
    with ThreadPoolExecutor(workers) as pool:
        runs = {library: pool.submit(simulate, corner, library, steps, period, Path(folder) / library)
                for library in CELLS}
        return {library: figures(job.result(), steps) for library, job in runs.items()}


def report(found, period):
    lines = [f"period_ps = {period * 1e12:g}"]
    for library, values in found.items():
        prefix = "" if library == "ours" else f"{library}_"
        lines += [f"{prefix}{name} = {value:.4g}" if isinstance(value, float) else f"{prefix}{name} = {value}"
                  for name, value in values.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.adder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", help="where the runs go (default: build/adder/CORNER)")
    args = parser.parse_args(argv)
    try:
        corner = spice.corners()[args.corner]
    except KeyError:
        print(f"adder: no corner {args.corner}", file=sys.stderr)
        return 2
    if corner.name not in PERIODS:
        print(f"adder: no vector period for corner {corner.name}", file=sys.stderr)
        return 2
    try:
        found = run(corner, args.folder or ROOT / "build" / "adder" / corner.name)
    except (AdderError, MeasureError, spice.SpiceError) as error:
        print(f"adder: {error}", file=sys.stderr)
        return 1
    print(report(found, PERIODS[corner.name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
