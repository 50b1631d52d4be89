"""Charge over swing of the (5:2) slice's inputs in every side state, at the characteriser's lightest point."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jimco import golden
from jimco.benches import levels
from jimco.benches.slice_walk import gray
from jimco.characterise import measure, run, spice
from jimco.characterise.measure import MeasureError
from jimco.slices import c52

CELL = c52.NAME
PORTS = tuple(c52.PORTS.split())
INPUTS = tuple(golden.CELLS[CELL].inputs)
OUTPUTS = tuple(port for port in PORTS if port not in INPUTS and port not in run.SUPPLIES)

RAW = "charge.raw"

# Lightest grid point of the slices
SLEW = run.SLICE_SLEWS[0]
LOAD = run.SLICE_LOADS[0]
RAMP = run.ramp(SLEW)

# Quiet time after every edge, by the slice rule of run.timing: 3.091 ns
SETTLE = run.SLICE_SETTLE_BASE + RAMP + run.SLICE_SETTLE_PER_FARAD * LOAD

# A window opens this long before its edge and closes this long before the next change of any input
LEAD = 5e-12

# Every change starts a phase. The pin holds its new level for SETTLE inside the window, as in the
# characteriser's runs, because a rise of x1 still draws tens of microamps a nanosecond after its edge.
PHASE = LEAD + RAMP + SETTLE

# Side change, pin rise and pin fall for each state
PHASES_PER_STATE = 3


def sides(pin):
    if pin not in INPUTS:
        raise MeasureError(f"{pin} is no input of {CELL}; the inputs are {' '.join(INPUTS)}")
    return [other for other in INPUTS if other != pin]


def states(pin):
    """The 64 side states in a Gray code order, so that one side input changes between neighbours."""
    others = sides(pin)
    return [tuple(zip(others, code)) for code in gray(len(others))]


def span(pin):
    return len(states(pin)) * PHASES_PER_STATE * PHASE


def end(pin):
    # The run ends off the grid of tstep, as in run.timing
    return (math.ceil(span(pin) / 10e-12) + 0.5) * 10e-12


def sources(pin):
    """Corners of every input's straight-ramp wave as (time, level), level 0 or 1."""
    phases = {other: [] for other in INPUTS}
    for state in states(pin):
        side = dict(state)
        for level in (0, 1, 0):
            for other in INPUTS:
                phases[other].append(level if other == pin else side[other])

    found = {}
    for other, values in phases.items():
        points = [(0.0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                points += [(index * PHASE, values[index - 1]), (index * PHASE + RAMP, values[index])]
        found[other] = points
    return found


def windows(pin):
    """(state, edge, start, stop) of every measured edge, in the order of the walk."""
    found = []
    for number, state in enumerate(states(pin)):
        rise = (number * PHASES_PER_STATE + 1) * PHASE
        found += [(state, "rise", rise - LEAD, rise + PHASE - LEAD),
                  (state, "fall", rise + PHASE - LEAD, rise + 2 * PHASE - LEAD)]
    return found


def check(netlist):
    """Raises unless the netlist defines the slice with our port order."""
    try:
        ports = [port.lower() for port in spice.subckt_ports(netlist, CELL)]
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    if ports != [port.lower() for port in PORTS]:
        raise MeasureError(f"{Path(netlist)}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")


def deck(corner, netlist, pin):
    vdd = corner.vdd
    lines = spice.header(corner, [netlist], f"{CELL}: charge of {pin} in its {len(states(pin))} side states")
    lines += [f"xdut {' '.join(port.lower() for port in PORTS)} {CELL}",
              f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vsub sub 0 0"]
    for other, points in sources(pin).items():
        lines.append(f"v{other} {other} 0 pwl({run.pwl([(time, level * vdd) for time, level in points])})")
    lines += [f"c{output} {output} 0 {LOAD:.6e}" for output in OUTPUTS]
    vectors = f"v({pin}) i(v{pin})"
    step = run.SLICE_STEP.at(run.Point(SLEW, LOAD))
    lines += [".control", "set filetype=binary", f"save {vectors}",
              f"tran {run.PRINT_STEP:.3e} {end(pin):.9e} 0 {step:.3e}", f"write {RAW} {vectors}",
              "quit", ".endc", ".end"]
    return lines


def measure_walk(waves, pin, vdd):
    """Charge over swing (F) of the pin's own source for each edge, by side state."""
    for name in ("time", f"v({pin})", f"i(v{pin})"):
        if name not in waves:
            raise MeasureError(f"the run of {pin} holds no {name}")
    time = np.asarray(waves["time"], float)
    levels.check_run(time, end(pin))
    wave = np.asarray(waves[f"v({pin})"], float)
    current = np.asarray(waves[f"i(v{pin})"], float)
    if wave.shape != time.shape or current.shape != time.shape:
        raise MeasureError(f"the waves of {pin} do not have one value for each time")
    if not (np.isfinite(wave).all() and np.isfinite(current).all()):
        raise MeasureError(f"a wave of {pin} holds a value that is not a number")

    found = {}
    for state, edge, start, stop in windows(pin):
        target = vdd if edge == "rise" else 0.0
        if not measure.settled(time, wave, target, vdd, stop):
            raise MeasureError(f"{pin} has not completed its {edge} at {stop * 1e9:.4g} ns ({dict(state)})")
        charge = measure.integral(time, -current, start, stop)
        found.setdefault(state, {})[edge] = abs(charge) / vdd
    return found


def results(folder, pin, vdd):
    return measure_walk(spice.read_raw(Path(folder) / RAW), pin, vdd)


def walk(corner, netlist, pin, folder):
    """One transient through the pin's side states: {state: {"rise": F, "fall": F}}."""
    check(netlist)
    sides(pin)
    folder = Path(folder)

    # A raw file left by an earlier run would be read if ngspice wrote none
    (folder / RAW).unlink(missing_ok=True)
    spice.simulate(deck(corner, netlist, pin), folder, "charge")
    return results(folder, pin, corner.vdd)


def extremes(found):
    """Least and most charge over swing over every state and both edges, and their ratio."""
    values = [value for edges in found.values() for value in edges.values()]
    if not values:
        raise MeasureError("there is no charge to take the least and most of")
    least, most = min(values), max(values)
    if least <= 0:
        raise MeasureError("an edge drew no charge from its source, but every input of the slice drives devices")
    return {"least": least, "most": most, "ratio": most / least}


def spread(corner, netlist, folder):
    """Extremes of every input at one corner, the inputs' walks run side by side."""
    check(netlist)
    with ThreadPoolExecutor(spice.cores()) as pool:
        walks = pool.map(lambda pin: walk(corner, netlist, pin, Path(folder) / pin), INPUTS)
        return {pin: extremes(found) for pin, found in zip(INPUTS, walks)}


def outside(found, written, factor):
    """The (state, edge, charge) of every edge whose charge over swing lies further than factor from the
    written capacitance, either way."""
    if written <= 0 or factor < 1:
        raise MeasureError(f"a written capacitance of {written:g} F or a factor of {factor:g} cannot bound a charge")
    if not found:
        raise MeasureError("there is no walk to hold to the written capacitance")
    return [(state, edge, value) for state, edges in found.items() for edge, value in edges.items()
            if not written / factor <= value <= written * factor]
