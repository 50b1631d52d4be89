"""Transients and operating points of one cell at one corner, measured point by point."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from jimco import golden
from jimco.characterise import measure
from jimco.characterise.spice import header, read_raw, simulate


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


# The 7 by 7 grid of the kit's row cells: input transition (20% to 80%) and output load
SLEWS = (18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 640.8e-12, 1263e-12, 2507.4e-12)
LOADS = (1e-15, 23.4e-15, 39e-15, 64.8e-15, 108e-15, 180e-15, 300e-15)
SLEW_SPAN = measure.SLEW_UPPER - measure.SLEW_LOWER

# Slices use a 5 by 5 subset of it
SLICE_SLEWS = tuple(SLEWS[index] for index in (0, 2, 4, 5, 6))
SLICE_LOADS = tuple(LOADS[index] for index in (0, 2, 4, 5, 6))

SUPPLIES = ("VDD", "VSS", "SUB")


@dataclass(frozen=True)
class StepRule:
    """The largest time step of a run at a grid point. It grows with the load, whose quiet stretch after each edge
    is the longest part of a run, from a floor up to a ceiling that it reaches at the load full. Through a slow
    input ramp the circuit moves for nanoseconds at a slope that the truncation error lets pass, and the error adds
    up over the edge, so the step times the slew stays within slew_product."""
    floor: float
    ceiling: float
    full: float
    slew_product: float = math.inf

    def at(self, point):
        grown = min(self.ceiling, max(self.floor, self.ceiling * point.load / self.full))
        return min(grown, self.slew_product / point.slew)


# The truncation error sets the step through the edges. These largest steps hold every delay and slew within 1 ps
# and the energy within 0.5% of a run at a 5 ps step (tests/test_step.py at the ends of the grid). The XOR-XNOR
# sets the row cells' rule: the falling X that its PMOS passes drifts by over 1 ps at 15 ps with 23 fF to 65 fF.
# In the slices a 45 ps step moved the multiplexers' falling transitions at 180 fF by 1.2 ps, and a 20 ps step
# at the slowest slew moved delays and slews by up to 1.2 ps.
ROW_STEP = StepRule(10e-12, 15e-12, 108e-15)
SLICE_STEP = StepRule(20e-12, 30e-12, 108e-15, 15e-12 * 2507.4e-12)

# Print step of every run. Ends of runs lie between its grid points (see timing).
PRINT_STEP = 2e-12

# Settling allowed after each edge, for the slowest output at the slow corner
SETTLE_BASE = 1e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12

# A slice's outputs are the restoring stages of the output XOR and the muxes, so it settles per farad as
# they do, after a base that covers the longest path through the slice (about 1.4 ns to sum at the slow
# corner, four XOR-XNOR levels and the XOR).
SLICE_SETTLE_BASE = 3e-9
SLICE_SETTLE_PER_FARAD = SETTLE_PER_FARAD


@dataclass
class Result:
    """Measurements of one transient: the moving pins rise, then fall."""
    point: Point
    delays: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    supply: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)


def grid(slews=SLEWS, loads=LOADS):
    return [Point(slew, load) for slew, load in itertools.product(slews, loads)]


def ramp(slew):
    return slew / SLEW_SPAN


def timing(point, per_farad=SETTLE_PER_FARAD, base=SETTLE_BASE):
    """Start of the run, the two 50% crossings of the moving pins, and the end."""
    full = ramp(point.slew)
    settle = base + full + per_farad * point.load
    first = 0.1e-9 + full / 2
    second = first + full + settle

    # The run ends off the grid of the print step; ngspice fails a run that ends on it after long quiet stretches.
    end = second + full / 2 + settle
    return first, second, (math.ceil(end / 10e-12) + 0.5) * 10e-12


class Cell:
    """A cell's ports and function, as the characteriser sees them."""

    def __init__(self, name, ports, netlist, inputs, function, legal=lambda **levels: True, passed=False,
                 per_farad=SETTLE_PER_FARAD, slews=SLEWS, loads=LOADS, settle_base=SETTLE_BASE, step=ROW_STEP):
        self.name = name
        self.ports = ports.split()
        self.inputs = list(inputs)
        self.function, self.legal = function, legal
        self.outputs = [port for port in self.ports if port not in self.inputs and port not in SUPPLIES]
        self.netlist = Path(netlist)
        self.passed = passed
        self.per_farad, self.settle_base = per_farad, settle_base
        self.step = step
        self.slews, self.loads = tuple(slews), tuple(loads)

    @classmethod
    def of(cls, module, netlist):
        """One of our cells or slices, with its golden function; slices take the 5 by 5 grid."""
        inputs, function, legal = golden.CELLS[module.NAME]
        if "SUB" in module.PORTS.split():
            return cls(module.NAME, module.PORTS, netlist, inputs, function, legal, per_farad=SLICE_SETTLE_PER_FARAD,
                       slews=SLICE_SLEWS, loads=SLICE_LOADS, settle_base=SLICE_SETTLE_BASE, step=SLICE_STEP)
        return cls(module.NAME, module.PORTS, netlist, inputs, function, legal, getattr(module, "PASS_INPUTS", False),
                   getattr(module, "SETTLE_PER_FARAD", SETTLE_PER_FARAD))

    def grid(self):
        return grid(self.slews, self.loads)

    def timing(self, point):
        return timing(point, self.per_farad, self.settle_base)

    def node(self, port):
        return port.lower()

    def instance(self, corner):
        lines = [f"xdut {' '.join(self.node(port) for port in self.ports)} {self.name}",
                 f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        return lines + (["vsub sub 0 0"] if "SUB" in self.ports else [])


def pwl(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def transient_deck(cell, corner, moving, state, points, step=None):
    """One ngspice run that steps through the points; each writes a binary raw file. A step given holds every
    point to that largest step in place of the cell's rule."""
    vdd = corner.vdd
    levels = dict(state)
    levels.update({moving[0]: 0})
    if len(moving) > 1:
        levels[moving[1]] = 1
    lines = header(corner, [cell.netlist], f"{cell.name}: {' '.join(moving)} move, {dict(state)}")
    lines += cell.instance(corner)
    lines += [f"v{cell.node(pin)} {cell.node(pin)} 0 pwl(0 {levels[pin] * vdd:g} 1 {levels[pin] * vdd:g})"
              for pin in cell.inputs]
    lines += [f"c{cell.node(pin)} {cell.node(pin)} 0 1f" for pin in cell.outputs]
    vectors = ["v(vdd)"] + [f"v({cell.node(pin)})" for pin in cell.inputs + cell.outputs]
    vectors += ["i(vvdd)"] + [f"i(v{cell.node(pin)})" for pin in cell.inputs]
    lines += [".control", "set filetype=binary", f"save {' '.join(vectors)}"]
    for index, point in enumerate(points):
        first, second, end = cell.timing(point)
        half = ramp(point.slew) / 2
        for number, pin in enumerate(moving):
            low, high = (0, vdd) if number == 0 else (vdd, 0)
            shape = [(0, low), (first - half, low), (first + half, high), (second - half, high), (second + half, low)]
            lines.append(f"alter @v{cell.node(pin)}[pwl] = [ {pwl(shape)} ]")
        lines += [f"alter c{cell.node(pin)} = {point.load:.6e}" for pin in cell.outputs]
        largest = step or cell.step.at(point)
        lines += [f"tran {PRINT_STEP:.3e} {end:.9e} 0 {largest:.3e}", f"write point{index}.raw {' '.join(vectors)}",
                  "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def measure_point(cell, corner, moving, state, point, waves):
    vdd = corner.vdd
    time = waves["time"]
    _, second, end = cell.timing(point)
    half = ramp(point.slew) / 2
    if time[-1] < end * (1 - 1e-6):
        raise measure.MeasureError(f"{cell.name}: the run stopped at {time[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    windows = {"rise": (time[0], second - half), "fall": (second - half, time[-1])}
    result = Result(point)
    base = dict(state)
    for edge, (start, stop) in windows.items():
        value = 1 if edge == "rise" else 0
        vector = base | {moving[0]: value}
        if len(moving) > 1:
            vector[moving[1]] = 1 - value
        before = dict(vector)
        before[moving[0]] = 1 - value
        if len(moving) > 1:
            before[moving[1]] = value
        after_out, before_out = cell.function(**vector), cell.function(**before)
        source = waves[f"v({cell.node(moving[0])})"]

        for output in cell.outputs:
            wave = waves[f"v({cell.node(output)})"]
            if not measure.settled(time, wave, after_out[output] * vdd, vdd, stop):
                raise measure.MeasureError(f"{cell.name} {output} has not settled at {stop * 1e9:.4g} ns "
                                           f"({' '.join(moving)} {edge}, {dict(state)}, slew {point.slew * 1e12:.4g} ps, "
                                           f"load {point.load * 1e15:.4g} fF)")
            if after_out[output] != before_out[output]:
                out_edge = "rise" if after_out[output] else "fall"
                result.delays[output, edge] = measure.delay(time, source, wave, vdd, edge, out_edge, start, stop)
                result.slews[output, edge] = measure.slew(time, wave, vdd, out_edge, start, stop)

        supply = measure.integral(time, -waves["i(vvdd)"] * vdd, start, stop)
        sources = sum(measure.integral(time, -waves[f"i(v{cell.node(pin)})"] * waves[f"v({cell.node(pin)})"], start, stop)
                      for pin in cell.inputs)
        result.supply[edge] = supply
        result.sources[edge] = sources
        for pin in cell.inputs:
            result.charges[pin, edge] = measure.integral(time, -waves[f"i(v{cell.node(pin)})"], start, stop)
    return result


def transients(cell, corner, moving, state, points, folder, step=None):
    """Simulates and measures the points; the raw files are removed once read."""
    folder = Path(folder)
    simulate(transient_deck(cell, corner, moving, state, points, step), folder, "transient")
    results = []
    for index, point in enumerate(points):
        raw = folder / f"point{index}.raw"
        results.append(measure_point(cell, corner, moving, state, point, read_raw(raw)))
        raw.unlink()
    return results


def leakage(cell, corner, folder):
    """DC power from every source in each legal input state, by state."""
    states = [dict(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]
    states = [state for state in states if cell.legal(**state)]
    lines = header(corner, [cell.netlist], f"{cell.name}: leakage") + cell.instance(corner)
    lines += [f"v{cell.node(pin)} {cell.node(pin)} 0 dc 0" for pin in cell.inputs]
    lines += [".control"]
    total = " + ".join([f"v(vdd) * i(vvdd)"] + [f"v({cell.node(pin)}) * i(v{cell.node(pin)})" for pin in cell.inputs])
    for index, state in enumerate(states):
        lines += [f"alter v{cell.node(pin)} dc = {level * corner.vdd:g}" for pin, level in state.items()]
        lines += ["op", f"let watts = -({total})", f'echo "leakage{index} = $&watts"']
    lines += ["quit", ".endc", ".end"]
    text = simulate(lines, folder, "leakage")
    found = {}
    for index, state in enumerate(states):
        values = [line.split("=")[1] for line in text.splitlines() if line.startswith(f"leakage{index} =")]
        if len(values) != 1:
            raise measure.MeasureError(f"{cell.name}: ngspice printed no leakage for state {state}")
        try:
            found[tuple(state.items())] = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"{cell.name}: leakage of state {state} is no number: {values[0]}") from None
    return found
