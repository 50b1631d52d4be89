"""The slice column with a decap slice after every bit against the kit column with the same area of kit decap
cells, both fed through the same supply impedance."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jimco.benches import column, decap
from jimco.characterise import spice
from jimco.characterise.measure import MeasureError

ROOT = column.ROOT
EXTRACTED = column.EXTRACTED
PDN = ROOT / "flow" / "block" / "pdn.tcl"
WORK = ROOT / "build" / "decap_study"
REPORT = ROOT / "doc" / "results" / "decap.md"

# Decap cell of each column, and the net on each port of a decap cell
DECAPS = {"slices": "jimco_decap_slice", "kit": "sg13g2_decap_8"}
WIRING = {"VDD": "vdd", "VSS": "vss", "SUB": "vss", "FEED1": "vss", "FEED2": "vss"}

# Assumed, not measured: one bond wire of about 1 nH in each of VDD and VSS. Neither the kit nor any other
# file here states a package inductance.
BOND_WIRE = 1e-9

PLAIN, FULL = "plain", "decap"
ROWS = (("slices", PLAIN), ("slices", FULL), ("kit", PLAIN), ("kit", FULL))

CORNERS = tuple(column.PERIODS)
VECTORS, BITS, SEED = 32, 4, 1


class StudyError(Exception):
    pass


def kit_file(*parts):
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set, so the kit's files cannot be found")
    return Path(os.environ["PDK_ROOT"]).joinpath(spice.KIT, *parts)


def tech_lef():
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


def cell_lef(cell):
    if cell.startswith("sg13g2_"):
        return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    return ROOT / "lef" / f"{cell}.lef"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None


# Kit resistances
@dataclass(frozen=True)
class Layers:
    """Sheet resistance of each metal (ohm per square) and resistance, size and rules of each cut layer."""
    sheet: dict
    cut: dict
    cut_size: dict
    cut_spacing: dict
    enclosure: dict


def layers(path):
    text = re.sub(r"#.*", "", read(path))
    sheet, cut, size, spacing, enclosure = {}, {}, {}, {}, {}
    for name, body in re.findall(r"^\s*LAYER\s+(\w+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.M)
        if kind is None:
            continue
        if kind[1] == "ROUTING":
            value = re.search(r"^\s*RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)\s*;", body, re.M)
            if value:
                sheet[name] = float(value[1])
        elif kind[1] == "CUT":
            value = re.search(r"^\s*RESISTANCE\s+([\d.eE+-]+)\s*;", body, re.M)
            if value:
                cut[name] = float(value[1])
            for table, pattern in ((size, r"WIDTH\s+([\d.]+)\s*;"), (spacing, r"SPACING\s+([\d.]+)\s*;")):
                value = re.search(rf"^\s*{pattern}", body, re.M)
                if value:
                    table[name] = float(value[1])
            value = re.findall(r"^\s*ENCLOSURE\s+(?:BELOW\s+|ABOVE\s+)?([\d.]+)\s+([\d.]+)\s*;", body, re.M)
            if value:
                enclosure[name] = max(float(number) for pair in value for number in pair)
    if not sheet or not cut:
        raise StudyError(f"{path} gives no RESISTANCE RPERSQ of a metal or RESISTANCE of a cut layer")
    return Layers(sheet, cut, size, spacing, enclosure)


def need(table, name, what, path="the tech LEF"):
    if name not in table:
        raise StudyError(f"{path} gives no {what} of {name}")
    return table[name]


# Block grid
def stripe(path=PDN, layer="Metal5"):
    """Width and pitch in um of the block's power stripes on layer."""
    for line in read(path).splitlines():
        if line.split()[:1] == ["add_pdn_stripe"] and re.search(rf"-layer\s+\{{?{layer}\}}?(\s|$)", line):
            width = re.search(r"-width\s+\{?([\d.]+)\}?", line)
            pitch = re.search(r"-pitch\s+\{?([\d.]+)\}?", line)
            if width and pitch:
                return float(width[1]), float(pitch[1])
    raise StudyError(f"{path} has no {layer} stripe with a width and a pitch")


@dataclass(frozen=True)
class Column:
    """Supply geometry of a column of slices in um: the Metal1 rail along it, one Metal4 strap of each net a
    slice with its single-cut stack to the rail, and a block stripe of each net on Metal5 along the column."""
    slices: int = 4
    slice_width: float = 34.08
    rail_width: float = 0.44
    strap_width: float = 0.8
    strap_height: float = 5.04
    stack_cuts: int = 1
    stripe_width: float = 0.84
    stripe_pitch: float = 15.12


def cuts_across(length, layers, cut):
    """Cuts of a cut layer that fit in a row across length, inside its enclosure."""
    size, spacing = need(layers.cut_size, cut, "WIDTH"), need(layers.cut_spacing, cut, "SPACING")
    room = length - 2 * need(layers.enclosure, cut, "ENCLOSURE")
    return max(0, math.floor((room + spacing) / (size + spacing) + 1e-9))


def resistance(geometry, layers):
    """Lumped resistance in ohm from the block's Metal5 stripe to the cells of one net, term by term.

    A run of metal with its load spread evenly along it and fed from one end counts a third of its
    resistance (its mean drop over its total current); parallel runs are then combined."""
    metal1, metal4, metal5 = (need(layers.sheet, name, "RESISTANCE RPERSQ") for name in ("Metal1", "Metal4", "Metal5"))
    stack = sum(need(layers.cut, name, "RESISTANCE") for name in ("Via1", "Via2", "Via3")) / geometry.stack_cuts
    crossing = cuts_across(geometry.strap_width, layers, "Via4") * cuts_across(geometry.stripe_width, layers, "Via4")
    if crossing < 1:
        raise StudyError(f"no Via4 fits where a {geometry.stripe_width} um stripe crosses a "
                         f"{geometry.strap_width} um strap")
    terms = {}

    # Each strap feeds half a slice of rail on either side
    half_rail = metal1 * geometry.slice_width / 2 / geometry.rail_width
    terms["rail"] = half_rail / 3 / 2 / geometry.slices

    # Current enters a strap at the stripe and leaves at the rail, on average half the strap's height apart
    terms["stack"] = stack / geometry.slices
    terms["strap"] = metal4 * geometry.strap_height / 2 / geometry.strap_width / geometry.slices
    terms["crossing"] = need(layers.cut, "Via4", "RESISTANCE") / crossing / geometry.slices

    # The stripe is fed from both ends of the column
    half_stripe = metal5 * geometry.slices * geometry.slice_width / 2 / geometry.stripe_width
    terms["stripe"] = half_stripe / 3 / 2
    return terms, crossing


@dataclass(frozen=True)
class Impedance:
    """Series resistance (ohm) and inductance (H) of each of VDD and VSS."""
    resistance: float
    inductance: float


def feed(impedance):
    """The ideal supply and ground behind the impedance. The source keeps the name vdd, so i(vdd) in the raw
    file is the current through the impedance."""
    if impedance.resistance < 0 or impedance.inductance < 0:
        raise StudyError(f"a negative supply impedance ({impedance.resistance} ohm, {impedance.inductance} H)")
    lines = []
    for net, value in (("vdd", "{vdd}"), ("vss", "0")):
        parts = [(f"{kind}{net}", amount) for kind, amount in (("r", impedance.resistance),
                                                               ("l", impedance.inductance)) if amount]
        nodes = [f"{net}_ideal"] + [f"{net}_bond"] * (len(parts) > 1) + [net] if parts else [net]
        lines.append(f"{net} {nodes[0]} 0 {value}")
        lines += [f"{name} {first} {second} {amount:.6g}" for (name, amount), first, second
                  in zip(parts, nodes, nodes[1:])]
    return lines


def supplied(lines, impedance, extra=()):
    """A column deck with its ideal supply replaced by the fed one, and extra lines ahead of the control block."""
    lines = list(lines)
    for old in ("vdd vdd 0 {vdd}", "vss vss 0 0"):
        if lines.count(old) != 1:
            raise StudyError(f"the column deck holds the line '{old}' {lines.count(old)} times, not once")
    supply = lines.index("vdd vdd 0 {vdd}")
    lines = [line for line in lines if line not in ("vdd vdd 0 {vdd}", "vss vss 0 0")]
    lines[supply:supply] = feed(impedance)
    if lines.count(".control") != 1:
        raise StudyError("the column deck has no single .control block")
    control = lines.index(".control")
    lines[control:control] = list(extra)
    return lines


# Decap cells
def size(cell):
    """Width and height of a cell in um, from its LEF."""
    path = cell_lef(cell)
    match = re.search(rf"^\s*MACRO\s+{cell}\s*$(.*?)^\s*END\s+{cell}\b", read(path), re.M | re.S)
    found = match and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1], re.M)
    if not found:
        raise StudyError(f"{path} gives no SIZE of {cell}")
    return float(found[1]), float(found[2])


def cells_for(area, cell_area):
    """Whole cells that come nearest to area; halves round up."""
    if not (area >= 0 and cell_area > 0):
        raise StudyError(f"cannot fill {area} um2 with cells of {cell_area} um2")
    return math.floor(area / cell_area + 0.5)


def decap_netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.exists():
        raise StudyError(f"{path} is missing: run make extract")
    return path


def decap_lines(cell, netlist, count):
    """count instances of the decap cell, each port wired by name."""
    try:
        ports = decap.ports(netlist, cell)
    except decap.DecapError as error:
        raise StudyError(str(error)) from None
    unknown = [port for port in ports if port.upper() not in WIRING]
    if unknown:
        raise StudyError(f"{netlist}: {cell} has port {' and '.join(unknown)}, which the study cannot wire")
    pins = " ".join(WIRING[port.upper()] for port in ports)
    return [f"* {count} {cell}"] + [f"xdecap_{index} {pins} {cell}" for index in range(count)]


@dataclass(frozen=True)
class Run:
    """One column of the study: its cells, with count decap cells on its supply."""
    library: str
    decaps: int

    @property
    def name(self):
        return self.library + ("_decap" if self.decaps else "")

    def netlists(self):
        paths = column.netlists(self.library)
        return paths + [decap_netlist(DECAPS[self.library])] if self.decaps else paths

    def extra(self):
        if not self.decaps:
            return []
        cell = DECAPS[self.library]
        return decap_lines(cell, decap_netlist(cell), self.decaps)


def runs(bits=BITS):
    """The four columns: one jimco_decap_slice a bit, and the kit decap cells nearest to the same area."""
    width, height = size(DECAPS["slices"])
    kit_width, kit_height = size(DECAPS["kit"])
    kit = cells_for(bits * width * height, kit_width * kit_height)
    return {(library, state): Run(library, (bits if library == "slices" else kit) if state == FULL else 0)
            for library, state in ROWS}


# Runs
def deck(header, run, steps, bits, period, impedance):
    lines = column.deck(header, run.netlists(), steps, bits, period, "column.raw", run.library)
    return supplied(lines, impedance, run.extra())


def measured(folder, steps, bits, period):
    waves = spice.read_raw(Path(folder) / "column.raw")
    missing = [name for name in ("v(vdd)", "i(vdd)") if name not in waves]
    if missing:
        raise StudyError(f"{folder}: the run wrote no {' or '.join(missing)}")
    return column.measure_vectors(waves, steps, bits, period)


def piece(header, run, steps, bits, period, impedance, folder):
    spice.simulate(deck(header, run, steps, bits, period, impedance), folder, "column")
    return measured(folder, steps, bits, period)


def write_header(corner, folder):
    """The corner's models and conditions, without a title line; column.deck writes its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(spice.header(spice.corners()[corner], [], corner)[1:]) + "\n")
    return path


def simulate(corners, columns, steps, bits, impedance, work, workers, count=column.PIECES):
    """Every column at every corner in pieces side by side; each one's vectors in order."""
    parts = column.pieces(steps, count)
    headers = {corner: write_header(corner, Path(work) / corner) for corner in corners}
    jobs = [(corner, key, index) for corner in corners for key in columns for index in range(len(parts))]

    def one(job):
        corner, key, index = job
        run = columns[key]
        return piece(headers[corner], run, parts[index], bits, column.PERIODS[corner], impedance,
                     Path(work) / corner / run.name / f"piece{index}")

    with ThreadPoolExecutor(workers) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    return {(corner, key): [vector for index in range(len(parts)) for vector in found[corner, key, index]]
            for corner in corners for key in columns}


def figures(results):
    """Figures of each column at one corner; the slice columns count their misses against the kit column with
    the same decap state."""
    found = {}
    for (library, state), vectors in results.items():
        row = column.column_figures("", f"{library} {state}", vectors)
        if library == "slices":
            kit = results["kit", state]
            if len(kit) != len(vectors):
                raise StudyError(f"the slice and kit columns ran {len(vectors)} and {len(kit)} vectors")
            row["peak_misses"] = len(column.misses(vectors, kit, "peak"))
            row["rms_misses"] = len(column.misses(vectors, kit, "rms"))
        found[library, state] = row
    return found


def capacitances(columns, corners, work):
    """Capacitance from VDD to VSS of each decap cell, by cell and corner."""
    found = {}
    for run in columns.values():
        if not run.decaps:
            continue
        cell = DECAPS[run.library]
        width, _ = size(cell)
        for corner in corners:
            try:
                found[cell, corner] = decap.measure(decap_netlist(cell), cell, width, corner,
                                                    Path(work) / corner / cell)["capacitance"]
            except decap.DecapError as error:
                raise StudyError(str(error)) from None
    return found


def stated_impedance():
    """The study's impedance, with the terms of its resistance and the inputs they come from."""
    width, pitch = stripe()
    geometry = Column(stripe_width=width, stripe_pitch=pitch)
    table = layers(tech_lef())
    terms, crossing = resistance(geometry, table)
    return Impedance(sum(terms.values()), BOND_WIRE), terms, geometry, table, crossing


# Report
def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode or not found.stdout.strip():
        raise StudyError("the commit of this run cannot be read")
    return found.stdout.strip()


def report(found, columns, impedance, terms, geometry, table, crossing, capacitance, commit):
    slice_cell, kit_cell = DECAPS["slices"], DECAPS["kit"]
    slice_run, kit_run = columns["slices", FULL], columns["kit", FULL]
    slice_size, kit_size = size(slice_cell), size(kit_cell)
    slice_area = slice_run.decaps * slice_size[0] * slice_size[1]
    kit_area = kit_run.decaps * kit_size[0] * kit_size[1]
    typical = CORNERS[0]
    ohm = f"{impedance.resistance:.1f} ohm"
    sheet, cut = table.sheet, table.cut
    length = geometry.slices * geometry.slice_width
    vias = ("Via1", "Via2", "Via3", "Via4")
    if len({cut[name] for name in vias}) == 1:
        cuts = f"{cut['Via1']:g} ohm a cut of Via1 to Via4"
    else:
        cuts = ", ".join(f"{cut[name]:g} ohm a cut of {name}" for name in vias)
    lines = [
        f"<!-- Written by python -m jimco.benches.decap_study at commit {commit}; do not edit. -->",
        "# Decap slices against kit decap cells", "",
        f"The slice column of c52_vs_kit ({geometry.slices} jimco_c52_slice, {BITS} bits) runs once as drawn and "
        f"once with a {slice_cell} after every bit, and the kit column of sg13g2_xor2_1 and sg13g2_mux2_1 runs once "
        f"as drawn and once with {kit_run.decaps} {kit_cell}, the nearest whole number of cells to the same area "
        f"({slice_run.decaps} x {slice_size[0]:g} x {slice_size[1]:g} = {slice_area:.2f} um2 against "
        f"{kit_run.decaps} x {kit_size[0]:g} x {kit_size[1]:g} = {kit_area:.2f} um2). Each decap cell sits on the "
        "column's own VDD and VSS, and the decap slice has SUB, feed1 and feed2 on VSS. All four columns run the "
        f"CI's {VECTORS} random vectors (seed {SEED}) with sg13g2_buf_1 on every pin, at the vector periods of "
        "c52_vs_kit, and take the same figures per vector. The buffers draw from the same supply node as the "
        "column, as in c52_vs_kit.", "",
        "| Decap | Cells | Area (um2) | " + " | ".join(f"Capacitance, {corner} (fF)" for corner in CORNERS) + " |",
        "|---|---|---|" + "---|" * len(CORNERS),
        f"| {slice_cell} | {slice_run.decaps} | {slice_area:.2f} | " + " | ".join(
            f"{slice_run.decaps * capacitance[slice_cell, corner] * 1e15:.0f}" for corner in CORNERS) + " |",
        f"| {kit_cell} | {kit_run.decaps} | {kit_area:.2f} | " + " | ".join(
            f"{kit_run.decaps * capacitance[kit_cell, corner] * 1e15:.0f}" for corner in CORNERS) + " |",
        "", "## Supply impedance", "",
        "A capacitor across an ideal source carries no current, so c52_vs_kit itself cannot show what a decap "
        f"does (design review P5). Here every column is fed from an ideal source through {ohm} and "
        f"{impedance.inductance * 1e9:g} nH in series, in VDD and again in VSS, and the current reported is the "
        "current through that impedance, which is what the customer's rails carry. We put the impedance in the "
        "VSS return as well because the ground rails, straps and bond wire are drawn like the supply's, so the "
        "decap serves the whole loop.", "",
        f"The inductance is an assumption and not a measurement. We take one bond wire of about "
        f"{impedance.inductance * 1e9:g} nH for each net, because neither the kit nor any other file on this "
        "machine states a package inductance.", "",
        f"The resistance is a lumped estimate from the sheet and cut resistances in the kit's sg13g2_tech.lef "
        f"(Metal1 {sheet['Metal1']:g}, Metal4 {sheet['Metal4']:g} and Metal5 {sheet['Metal5']:g} ohm per square, "
        f"{cuts}) and the geometry of the column. "
        f"The column is {geometry.slices} slices of {geometry.slice_width:g} um ({length:.2f} um) with a "
        f"{geometry.rail_width:g} um Metal1 rail of each net along it. Every slice has one Metal4 strap of each net, "
        f"{geometry.strap_width:g} um wide and {geometry.strap_height:g} um tall, joined to its rail by one cut each "
        "of Via1, Via2 and Via3. The block's power grid (flow/block/pdn.tcl) has Metal5 stripes "
        f"{geometry.stripe_width:g} um wide at a pitch of {geometry.stripe_pitch:g} um. We take one stripe of each "
        f"net along the column, fed from both ends, and {crossing} cuts of Via4 where it crosses a strap. A run of "
        "metal with its load spread evenly along it counts a third of its resistance, its mean drop over its "
        "current.", "",
        "| Part | Arithmetic | Resistance (ohm) |", "|---|---|---|",
        f"| Metal1 rail | {sheet['Metal1']:g} x {geometry.slice_width / 2:g} / {geometry.rail_width:g} / 3, "
        f"two sides of each of {geometry.slices} straps in parallel | {terms['rail']:.3f} |",
        f"| Via1 to Via3 | ({cut['Via1']:g} + {cut['Via2']:g} + {cut['Via3']:g}) / {geometry.stack_cuts}, "
        f"{geometry.slices} stacks in parallel "
        f"| {terms['stack']:.3f} |",
        f"| Metal4 strap | {sheet['Metal4']:g} x {geometry.strap_height / 2:g} / {geometry.strap_width:g}, "
        f"{geometry.slices} straps in parallel | {terms['strap']:.3f} |",
        f"| Via4 | {cut['Via4']:g} / {crossing}, {geometry.slices} crossings in parallel | {terms['crossing']:.3f} |",
        f"| Metal5 stripe | {sheet['Metal5']:g} x {length / 2:g} / {geometry.stripe_width:g} / 3, two halves in "
        f"parallel | {terms['stripe']:.3f} |",
        f"| Total, each of VDD and VSS | | {impedance.resistance:.3f} |", "",
        "The single-cut stacks under the straps set most of the resistance. The tech LEF's values are those of the "
        "kit's high-resistance corner (the typical ITF file gives 0.110 and 0.088 ohm per square and 9 ohm a cut), "
        "so the estimate is on the high side. Because the VDD and VSS stripes lie half a pitch "
        f"({geometry.stripe_pitch / 2:g} um) apart, a {geometry.strap_height:g} um row can lie under only one of "
        "them, and the other net would reach the column through a Metal4 strap of the block, which the estimate "
        "leaves out.", "",
        "## Figures", "",
        "Peak and RMS current are the largest over the vectors, each taken over the vector's period. A miss is a "
        "vector in which the slice column's figure is not below that of the kit column with the same decap state. "
        "Delay runs from the earliest input crossing to the latest output crossing, and energy is the mean over "
        "the vectors of the energy delivered by the ideal source.", "",
        "| Corner | Column | Decap | Peak (uA) | RMS (uA) | Peak misses | RMS misses | Worst delay (ps) | "
        "Energy (fJ) | Wrong | Late |",
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for library, state in ROWS:
            run, row = columns[library, state], found[corner][library, state]
            misses = [f"{row['peak_misses']}", f"{row['rms_misses']}"] if library == "slices" else ["", ""]
            lines.append(" | ".join([
                f"| {corner}", column.TITLES[library], f"{run.decaps} {DECAPS[library]}" if run.decaps else "none",
                f"{row['peak_ua']:.0f}", f"{row['rms_ua']:.1f}", *misses, f"{row['worst_ps']:.0f}",
                f"{row['energy_fj']:.1f}", f"{row['wrong_vectors']}", f"{row['late_vectors']}"]) + " |")
    for corner in CORNERS:
        slices, kit = ([f"{found[corner][library, state][figure]:.0f}" for figure in ("peak_ua", "rms_ua")
                        for state in (PLAIN, FULL)] for library in ("slices", "kit"))
        lines += ["", f"At {corner} the decap slices take the slice column's largest peak current from {slices[0]} "
                      f"to {slices[1]} uA and its largest RMS current from {slices[2]} to {slices[3]} uA. The kit "
                      f"decap cells take the kit column's from {kit[0]} to {kit[1]} uA and from {kit[2]} to "
                      f"{kit[3]} uA."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.decap_study")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int, default=spice.cores())
    args = parser.parse_args(argv)
    try:
        commit = revision()
        impedance, terms, geometry, table, crossing = stated_impedance()
        columns = runs()
        steps = column.vectors(VECTORS, BITS, SEED)
        capacitance = capacitances(columns, CORNERS, args.work)
        results = simulate(CORNERS, columns, steps, BITS, impedance, args.work, args.workers)
        found = {corner: figures({key: results[corner, key] for key in columns}) for corner in CORNERS}
    except (StudyError, column.ColumnError, MeasureError, spice.SpiceError) as error:
        print(f"decap_study: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(found, columns, impedance, terms, geometry, table, crossing, capacitance, commit))
    for corner in CORNERS:
        for (library, state), row in found[corner].items():
            print(corner, library, state, " ".join(f"{name}={value:g}" for name, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
