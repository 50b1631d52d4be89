"""Capacitance and leakage between VDD and VSS of a decoupling cell or slice, per um of its width."""

import argparse
import math
import re
import sys
from pathlib import Path

from jimco.characterise import spice

SUPPLIES = ("VDD", "VSS")

# AC points, where the capacitance must agree within 1%
LOW, HIGH = 1e6, 10e6
AGREEMENT = 0.01

FOLDER = Path("build") / "decap"


class DecapError(Exception):
    pass


def ports(netlist, cell):
    """The subcircuit's ports in order; VDD and VSS must be among them."""
    try:
        found = spice.subckt_ports(netlist, cell)
    except spice.SpiceError as error:
        raise DecapError(str(error)) from None
    missing = [port for port in SUPPLIES if port not in [name.upper() for name in found]]
    if missing:
        raise DecapError(f"{Path(netlist)}: {cell} has no port {' or '.join(missing)} (its ports are "
                         f"{' '.join(found) or 'none'})")
    return found


def deck(corner, netlist, cell, found):
    """An operating point for the leakage, then the AC current into VDD at LOW and HIGH."""
    lines = spice.header(corner, [netlist], f"{cell}: capacitance and leakage from VDD to VSS")

    # A cap_cmim needs the kit's capacitor models. The corners name no capacitor section, so it takes the
    # typical one, as signoff does.
    lines.insert(2, ".lib cornerCAP.lib cap_typ")
    lines += [f"xdut {' '.join(port.lower() for port in found)} {cell}",
              f"vvdd vdd 0 dc {corner.vdd:g} ac 1", "vvss vss 0 0"]

    # SUB and every other port are held at 0 V. A feed-through's coupling to VDD then counts, as it
    # would with a driver holding the net.
    lines += [f"v{port.lower()} {port.lower()} 0 0" for port in found if port.upper() not in SUPPLIES]

    # ngspice 45 gives one point for "ac lin 2", so the two points come from a decade sweep
    lines += [".control", "op", "let amps = -i(vvdd)", 'echo "leakage = $&amps"',
              f"ac dec 1 {LOW:g} {HIGH:g}",
              "let farads = imag(-i(vvdd)) / (2 * pi * real(frequency))",
              "let low = farads[0]", "let high = farads[1]",
              'echo "capacitance_low = $&low"', 'echo "capacitance_high = $&high"',
              "quit", ".endc", ".end"]
    return lines


def parse(output, cell=""):
    """The three figures the deck prints, each exactly once and finite."""
    found = {}
    for name in ("leakage", "capacitance_low", "capacitance_high"):
        values = re.findall(rf"^\s*{name} = (\S*)\s*$", output, re.M)
        if len(values) != 1:
            raise DecapError(f"{cell}: ngspice printed {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise DecapError(f"{cell}: {name} is no number: {values[0] or 'empty'}") from None
        if not math.isfinite(found[name]):
            raise DecapError(f"{cell}: {name} is {values[0]}")
    return found


def figures(found, vdd, width_um, cell=""):
    """Figures of one run, for the cell and per um of its width.

    capacitance, capacitance_per_um   F, F/um    from VDD to VSS at LOW
    leakage, leakage_per_um           A, A/um    DC current drawn from VDD
    power, power_per_um               W, W/um    that current times VDD
    """
    low, high = found["capacitance_low"], found["capacitance_high"]
    if low <= 0 or high <= 0:
        raise DecapError(f"{cell}: no positive capacitance from VDD to VSS ({low:.4g} F at {LOW:g} Hz, "
                         f"{high:.4g} F at {HIGH:g} Hz)")
    if abs(high - low) > AGREEMENT * low:
        raise DecapError(f"{cell}: capacitance is {low:.4g} F at {LOW:g} Hz but {high:.4g} F at {HIGH:g} Hz, "
                         f"so the capacitor does not dominate there")
    leakage = found["leakage"]
    return {"capacitance": low, "capacitance_per_um": low / width_um,
            "leakage": leakage, "leakage_per_um": leakage / width_um,
            "power": leakage * vdd, "power_per_um": leakage * vdd / width_um}


def measure(netlist, cell, width_um, corner, folder=None):
    """Capacitance, leakage and power of a cell width_um wide at a corner (a Corner or its name), as
    figures() lists them. The run is kept in folder, by default build/decap/<cell>/<corner>."""
    if isinstance(corner, str):
        try:
            table = spice.corners()
        except spice.SpiceError as error:
            raise DecapError(str(error)) from None
        if corner not in table:
            raise DecapError(f"there is no corner {corner}, only {' and '.join(table)}")
        corner = table[corner]
    if not width_um > 0:
        raise DecapError(f"{cell}: the width must be positive, not {width_um} um")
    found = ports(netlist, cell)
    folder = Path(folder) if folder is not None else FOLDER / cell / corner.name
    try:
        output = spice.simulate(deck(corner, netlist, cell, found), folder, "decap")
    except spice.SpiceError as error:
        raise DecapError(f"{cell}: {error}") from None
    return figures(parse(output, cell), corner.vdd, width_um, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.decap")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--width-um", type=float, required=True)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    try:
        found = measure(args.netlist, args.cell, args.width_um, args.corner, args.work)
    except DecapError as error:
        print(f"decap: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
