"""Area, timing and power of the routed compressor blocks: python -m jimco.block_report"""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
KIT_LEF = PLATFORM / "lef" / "sg13g2_stdcell.lef"
KIT_LIBERTY = PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIBERTY = ROOT / "lib" / "jimco_typ_1p20V_25C.lib"
REPORT_TCL = ROOT / "flow" / "block" / "report.tcl"
RESULTS = Path("results") / "ihp-sg13g2" / "block" / "base"

ROW_CELL_PREFIX = "jimco_"

# A cell with a pin of this name is taken for a register, as the kit's flops all have one
CLOCK_PIN = "CLK"


class ReportError(Exception):
    pass


@dataclass
class Macro:
    width: float
    height: float
    pins: dict = field(default_factory=dict)

    @property
    def area(self):
        return self.width * self.height


@dataclass
class Instance:
    name: str
    master: str
    pins: dict


@dataclass
class Netlist:
    module: str
    ports: dict
    instances: list


@dataclass
class Stage:
    instance: str
    master: str
    input_pin: str = ""
    output_pin: str = ""
    wire_ns: float = 0.0
    cell_ns: float = 0.0
    slew_ns: float = 0.0
    cap_pf: float = 0.0
    arrival_ns: float = 0.0


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    stages: list
    launch_clock_ns: float
    capture_clock_ns: float
    setup_ns: float
    arrival_ns: float
    required_ns: float
    slack_ns: float


# LEF

def read_lef(text, origin="LEF"):
    """Size and pin directions of every macro in a LEF file."""
    macros = {}
    current = pin = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            current = words[1]
            macros[current] = Macro(width=-1.0, height=-1.0)
        elif current is None:
            continue
        elif words[0] == "SIZE":
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                macros[current].width, macros[current].height = float(match[1]), float(match[2])
            except (TypeError, ValueError):
                raise ReportError(f"{origin} line {number}: cannot read the size of {current}: {line.strip()}")
        elif words[0] == "PIN" and len(words) == 2:
            pin = words[1]
            macros[current].pins[pin] = None
        elif words[0] == "DIRECTION" and pin is not None:
            macros[current].pins[pin] = words[1].rstrip(";")
        elif words[0] == "END" and len(words) == 2 and words[1] == pin:
            pin = None
        elif words[0] == "END" and len(words) == 2 and words[1] == current:
            current = None

    for name, macro in macros.items():
        if macro.width <= 0 or macro.height <= 0:
            raise ReportError(f"{origin}: macro {name} has no size")
        for pin, direction in macro.pins.items():
            if direction not in ("INPUT", "OUTPUT", "INOUT"):
                raise ReportError(f"{origin}: pin {pin} of {name} has no direction")
    if not macros:
        raise ReportError(f"{origin}: no macro found")
    return macros


def read_lefs(paths):
    macros = {}
    for path in paths:
        if not Path(path).exists():
            raise ReportError(f"{path} does not exist")
        macros.update(read_lef(Path(path).read_text(), origin=str(path)))
    return macros


# Structural Verilog, as OpenROAD writes it

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise ReportError(f"netlist: cannot read {gap.strip()[:40]!r}")
        found.append(match[0])
        position = match.end()
    if text[position:].strip():
        raise ReportError(f"netlist: cannot read {text[position:].strip()[:40]!r}")
    return found


def statements(text):
    statement = []
    for token in tokens(text):
        if token == "endmodule":
            if statement:
                raise ReportError(f"netlist: statement not closed before endmodule: {' '.join(statement)}")
            yield ["endmodule"]
        elif token == ";":
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        raise ReportError(f"netlist: statement not closed: {' '.join(statement[:10])}")


def net_name(words):
    """One net from the tokens of a connection: a name, a bit of a bus or a constant."""
    if len(words) == 1:
        return None if "'" in words[0] else words[0]
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{words[0]}[{words[2]}]"
    raise ReportError(f"netlist: cannot read the connection {' '.join(words)}")


def bits(words):
    """Names declared by an input, output or wire statement, one for each bit."""
    width = None
    if words and words[0] == "[":
        if len(words) < 5 or words[2] != ":" or words[4] != "]":
            raise ReportError(f"netlist: cannot read the range in {' '.join(words)}")
        high, low = int(words[1]), int(words[3])
        width = range(min(high, low), max(high, low) + 1)
        words = words[5:]
    names = [word for word in words if word != ","]
    if not names or any(not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", name) for name in names):
        raise ReportError(f"netlist: cannot read the declaration {' '.join(words)}")
    return [f"{name}[{bit}]" for name in names for bit in width] if width else names


def instance(words):
    master, name = words[0], words[1]
    if words[2] != "(" or words[-1] != ")":
        raise ReportError(f"netlist: cannot read the instance {' '.join(words[:6])}")
    pins = {}
    body = words[3:-1]
    while body:
        if body[0] == ",":
            body = body[1:]
            continue
        if len(body) < 4 or body[0] != "." or body[2] != "(" or ")" not in body[3:]:
            raise ReportError(f"netlist: cannot read the pins of {name}: {' '.join(body[:6])}")
        close = body.index(")", 3)
        connection = body[3:close]
        pins[body[1]] = net_name(connection) if connection else None
        body = body[close + 1:]
    return Instance(name=name.lstrip("\\"), master=master, pins=pins)


def read_netlist(text):
    module = None
    ports = {}
    instances = []
    aliases = {}
    for words in statements(text):
        if not words:
            raise ReportError("netlist: empty statement")
        keyword = words[0]
        if keyword == "module":
            module = words[1]
        elif keyword == "endmodule":
            if module is None:
                raise ReportError("netlist: endmodule without module")
            break
        elif module is None:
            raise ReportError(f"netlist: {keyword} outside a module")
        elif keyword in ("input", "output", "inout"):
            for name in bits(words[1:]):
                ports[name] = keyword
        elif keyword == "wire":
            bits(words[1:])
        elif keyword == "assign":
            if "=" not in words:
                raise ReportError(f"netlist: cannot read {' '.join(words)}")
            split = words.index("=")
            target, source = net_name(words[1:split]), net_name(words[split + 1:])
            if target is not None and source is not None:
                aliases[target] = source
        elif len(words) >= 3 and words[2] == "(":
            instances.append(instance(words))
        else:
            raise ReportError(f"netlist: cannot read {' '.join(words[:6])}")
    else:
        raise ReportError("netlist: no complete module")

    # An assign only joins two nets
    def resolve(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    for cell in instances:
        cell.pins = {pin: None if net is None else resolve(net) for pin, net in cell.pins.items()}
    return Netlist(module=module, ports=ports, instances=instances)


# DEF

def read_def_components(text):
    """Masters of the COMPONENTS section of a DEF file, fill and other physical cells included."""
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, flags=re.S | re.M)
    if match is None:
        raise ReportError("DEF: no COMPONENTS section")
    found = Counter()
    for statement in match[2].split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise ReportError(f"DEF: cannot read the component {' '.join(words[:6])}")
        found[words[2]] += 1
    if sum(found.values()) != int(match[1]):
        raise ReportError(f"DEF: {sum(found.values())} components where COMPONENTS says {match[1]}")
    return found


# Cells between the registers

def masters(netlist):
    return Counter(cell.master for cell in netlist.instances)


def directions(cell, macros):
    if cell.master not in macros:
        raise ReportError(f"no LEF for {cell.master} ({cell.name})")
    pins = macros[cell.master].pins
    unknown = set(cell.pins) - set(pins)
    if unknown:
        raise ReportError(f"{cell.name} connects {', '.join(sorted(unknown))}, which {cell.master} does not have")
    return {pin: pins[pin] for pin in cell.pins}


def is_register(cell, macros):
    return CLOCK_PIN in macros[cell.master].pins


def between_registers(netlist, macros):
    """Cells on some path from a register output to a register data input."""
    drivers, loads = {}, {}
    for cell in netlist.instances:
        for pin, direction in directions(cell, macros).items():
            net = cell.pins[pin]
            if net is None:
                continue
            if direction == "OUTPUT":
                if net in drivers:
                    raise ReportError(f"net {net} is driven by both {drivers[net].name} and {cell.name}")
                drivers[net] = cell
            elif direction == "INPUT":
                loads.setdefault(net, []).append(cell)

    def nets(cell, direction, skip=()):
        return [cell.pins[pin] for pin, found in directions(cell, macros).items()
                if found == direction and pin not in skip and cell.pins[pin] is not None]

    def walk(start, neighbours, onward):
        reached, queue = {}, list(start)
        while queue:
            for cell in neighbours(queue.pop()):
                if cell.name in reached or is_register(cell, macros):
                    continue
                reached[cell.name] = cell
                queue.extend(nets(cell, onward))
        return reached

    registers = [cell for cell in netlist.instances if is_register(cell, macros)]
    if not registers:
        raise ReportError("the netlist has no register")
    after = walk([net for cell in registers for net in nets(cell, "OUTPUT")],
                 lambda net: loads.get(net, []), "OUTPUT")
    before = walk([net for cell in registers for net in nets(cell, "INPUT", skip=(CLOCK_PIN,))],
                  lambda net: [drivers[net]] if net in drivers else [], "INPUT")
    return [cell for name, cell in after.items() if name in before]


def area(cells, macros):
    return sum(macros[cell.master].area for cell in cells)


# OpenROAD report

def section(text, name):
    match = re.search(rf"^== {name}\b(.*?)(?=^== )", text, flags=re.S | re.M)
    if match is None:
        raise ReportError(f"the OpenROAD report has no {name} section")
    return match[1]


def read_units(text):
    found = dict(re.findall(r"^\s*(time|capacitance)\s+(\S+)\s*$", text, flags=re.M))
    if found.get("time") != "1ns" or found.get("capacitance") != "1pF":
        raise ReportError(f"the report is not in ns and pF: {found or 'no units printed'}")


NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,3}}{NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
FIGURE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+(clock network delay|library setup time)\b.*$")
TOTAL = re.compile(rf"^\s*({NUMBER})\s+(data arrival time|data required time|slack) ?(\((?:MET|VIOLATED)\))?\s*$")

# Lines of a path that carry nothing we take
OTHER = re.compile("|".join([
    r"^\s*$", r"^\s*\(.*\)\s*$", r"^Path (Group|Type): ", r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$",
    r"^-+$", rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((rise|fall) edge\)\s*$",
    rf"^\s*{NUMBER}\s+{NUMBER}\s+clock reconvergence pessimism\s*$",
    rf"^\s*{NUMBER}\s+[\^v]\s+\S+/{CLOCK_PIN}\s+\(\S+\)\s*$"]))


def read_path(block):
    header = dict(re.findall(r"^(Startpoint|Endpoint): (\S+)", block, flags=re.M))
    if set(header) != {"Startpoint", "Endpoint"}:
        raise ReportError("a path has no startpoint or endpoint")

    stages, figures, totals = [], {}, {}
    for line in block.splitlines():
        row, figure, total = ROW.match(line), FIGURE.match(line), TOTAL.match(line)
        if row:
            numbers = [float(value) for value in row[1].split()]
            cap = numbers.pop(0) if len(numbers) == 4 else None
            slew, delay, arrival = numbers
            instance, pin = row[3].rsplit("/", 1) if "/" in row[3] else (row[3], "")
            if not stages or stages[-1].instance != instance:
                stages.append(Stage(instance=instance, master=row[4]))
            stage = stages[-1]
            if cap is None:
                stage.input_pin, stage.wire_ns = pin, delay
            else:
                stage.output_pin, stage.cell_ns, stage.cap_pf = pin, delay, cap
            stage.slew_ns, stage.arrival_ns = slew, arrival
        elif figure:
            figures.setdefault(figure[3], []).append(float(figure[1]))
        elif total:
            totals.setdefault(total[2], float(total[1]))
        elif not line.startswith(("Startpoint: ", "Endpoint: ")) and not OTHER.match(line):
            raise ReportError(f"cannot read the path line {line.strip()!r}")

    missing = {"data arrival time", "data required time", "slack"} - set(totals)
    if missing or len(figures.get("clock network delay", [])) != 2 or "library setup time" not in figures:
        raise ReportError(f"path to {header['Endpoint']} is incomplete: {sorted(missing) or 'clock or setup'}")
    if len(stages) < 2:
        raise ReportError(f"path to {header['Endpoint']} has no stages")
    return TimingPath(startpoint=header["Startpoint"], endpoint=header["Endpoint"], stages=stages,
                      launch_clock_ns=figures["clock network delay"][0],
                      capture_clock_ns=figures["clock network delay"][1],
                      setup_ns=-figures["library setup time"][0], arrival_ns=totals["data arrival time"],
                      required_ns=totals["data required time"], slack_ns=totals["slack"])


def worst_path(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    paths = [read_path(block) for block in blocks if block.startswith("Startpoint: ")]
    if not paths:
        raise ReportError("the timing report has no path")
    return min(paths, key=lambda path: path.slack_ns)


def read_power(text):
    if "(Watts)" not in text:
        raise ReportError("the power report is not in watts")
    groups = {}
    for name, *values in re.findall(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, flags=re.M):
        try:
            groups[name] = dict(zip(("internal", "switching", "leakage", "total"), map(float, values)))
        except ValueError:
            raise ReportError(f"cannot read the power of {name}: {' '.join(values)}")
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        if name not in groups:
            raise ReportError(f"the power report has no {name} row")
    return groups


OVERLOAD = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \(VIOLATED\)\s*$")


def read_overloads(text):
    """Output pins loaded past their max_capacitance, as (pin, limit, load) in pF, most overloaded first."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.strip() == "max capacitance" or set(line.strip()) == {"-"} or \
                line.split() == ["Pin", "Limit", "Cap", "Slack"]:
            continue
        match = OVERLOAD.match(line)
        if match is None:
            raise ReportError(f"cannot read the capacitance line {line.strip()!r}")
        pin, limit, load, slack = match[1], *map(float, match.groups()[1:])
        if abs(limit - load - slack) > 2e-4:
            raise ReportError(f"the capacitance line of {pin} does not add up")
        found.append((pin, limit, load))
    return sorted(found, key=lambda item: item[1] - item[2])


def read_report(text):
    if "== end" not in text:
        raise ReportError("the OpenROAD report stops early")
    read_units(section(text, "units"))
    period = re.search(r"^== period (\d+(?:\.\d+)?)\s*$", text, flags=re.M)
    if period is None:
        raise ReportError("the OpenROAD report has no clock period")
    path = worst_path(section(text, "timing"))
    period_ns = float(period[1])
    return {"period_ns": period_ns, "path": path, "power": read_power(section(text, "power")),
            "overloads": read_overloads(section(text, "capacitance")),
            "fmax_mhz": 1e3 / (period_ns - path.slack_ns)}


# Blocks

@dataclass
class Block:
    title: str
    work: Path
    liberty: list
    lefs: list

    @property
    def results(self):
        return self.work / RESULTS

    def result(self, suffix):
        path = self.results / f"6_final.{suffix}"
        if not path.exists():
            raise ReportError(f"{path} does not exist; run the block's flow first")
        return path


def blocks(root=ROOT):
    ours = [path for path in sorted((root / "lef").glob(f"{ROW_CELL_PREFIX}*.lef")) if path.stem != "jimco_site"]
    return [Block("row cells", root / "build" / "block", [KIT_LIBERTY, OUR_LIBERTY], [KIT_LEF, *ours]),
            Block("kit cells", root / "build" / "block_kit", [KIT_LIBERTY], [KIT_LEF])]


OPENROAD = ["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_TCL)]


def run_openroad(block):
    environment = dict(os.environ, REPORT_LIBERTY=" ".join(str(path) for path in block.liberty),
                       REPORT_ODB=str(block.result("odb")), REPORT_SDC=str(block.result("sdc")),
                       REPORT_SPEF=str(block.result("spef")))
    run = subprocess.run(OPENROAD, env=environment, capture_output=True, text=True)
    if run.returncode:
        raise ReportError(f"OpenROAD failed on {block.work}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def measure(block):
    macros = read_lefs(block.lefs)
    netlist = read_netlist(block.result("v").read_text())
    between = between_registers(netlist, macros)
    row_cells = [cell for cell in between if cell.master.startswith(ROW_CELL_PREFIX)]
    kit_cells = [cell for cell in between if not cell.master.startswith(ROW_CELL_PREFIX)]
    return {"block": block, "masters": masters(netlist), "between": between, "row_cells": row_cells,
            "kit_cells": kit_cells, "between_area": area(between, macros), "row_area": area(row_cells, macros),
            "kit_area": area(kit_cells, macros),
            **read_report(run_openroad(block))}


# Document

def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode:
        raise ReportError("the commit of this run cannot be read")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def cell_list(cells):
    return ", ".join(f"{count} {master}" for master, count in sorted(Counter(cell.master for cell in cells).items()))


def path_table(path):
    lines = ["| Cell | Master | Pins | Wire (ps) | Cell (ps) | Load (fF) | Slew (ps) | Arrival (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for stage in path.stages:
        pins = " to ".join(pin for pin in (stage.input_pin, stage.output_pin) if pin)
        cell = f"{stage.cell_ns * 1e3:.0f}" if stage.output_pin else ""
        load = f"{stage.cap_pf * 1e3:.1f}" if stage.output_pin else ""
        lines.append(f"| `{stage.instance}` | {stage.master} | {pins} | {stage.wire_ns * 1e3:.0f} | {cell} | {load} "
                     f"| {stage.slew_ns * 1e3:.0f} | {stage.arrival_ns * 1e3:.0f} |")
    return lines


def document(found, revision):
    ours, kit = found
    lines = [
        f"<!-- Written by python -m jimco.block_report (make block-report) at commit {revision}; do not edit. -->",
        "# Routed compressor block", "",
        "The block registers five 2-bit operands, reduces them with a two-bit (5:2) compressor and registers the "
        "4-bit sum. In flow/block the compressor is made of our row cells, instantiated by hand, and the adder "
        "behind it is synthesised from kit cells. flow/block_kit is the same block written behaviourally and "
        "synthesised from kit cells alone, without our Liberty or LEF. Both go through OpenROAD-flow-scripts on "
        "ihp-sg13g2 with the same die (76.8 by 76.44 um), tracks, power grid and 4 ns clock. Every flop is "
        "sg13g2_dfrbp_1.", "",
        "## Area", "",
        "Areas are LEF sizes summed over the masters of each 6_final.v. For our block we count the row cells of "
        "the compressor. The kit block has no such border, so we count every cell on a path from a register output "
        "to a register data input, which is the compressor together with its adder. For a like-for-like view the "
        "same count is given for our block too. Flops, clock tree, port buffers, tie and fill cells are not "
        "counted.", "",
        "| Block | Counted | Cells | Area (um2) |",
        "|---|---|---|---|",
        f"| row cells | row cells of the compressor | {cell_list(ours['row_cells'])} | {ours['row_area']:.1f} |",
        f"| row cells | kit cells of the adder | {cell_list(ours['kit_cells'])} | {ours['kit_area']:.1f} |",
        f"| row cells | every cell between the registers | {len(ours['between'])} | {ours['between_area']:.1f} |",
        f"| kit cells | every cell between the registers | {len(kit['between'])} | {kit['between_area']:.1f} |",
        "",
        "## Timing and power", "",
        "Both are taken from 6_final.odb with its SPEF at the typical corner (sg13g2_stdcell_typ_1p20V_25C.lib, "
        "and jimco_typ_1p20V_25C.lib for our block). fmax is 1 / (period - slack) of the worst path from a "
        "register to a register. Power assumes random operands (each operand bit toggles in half of the cycles, "
        "rst_n held high) and a 250 MHz clock.", "",
        "| Block | Worst path | Slack (ns) | fmax (MHz) | Total power (uW) | Flops (uW) | Logic (uW) | Clock (uW) |",
        "|---|---|---|---|---|---|---|---|"]
    for result in found:
        path, power = result["path"], result["power"]
        lines.append(
            f"| {result['block'].title} | `{path.startpoint}` to `{path.endpoint}` | {path.slack_ns:.3f} "
            f"| {result['fmax_mhz']:.0f} | {power['Total']['total'] * 1e6:.1f} "
            f"| {power['Sequential']['total'] * 1e6:.1f} | {power['Combinational']['total'] * 1e6:.1f} "
            f"| {power['Clock']['total'] * 1e6:.1f} |")
    lines += [
        "", f"Our block reaches {ours['fmax_mhz'] / kit['fmax_mhz']:.2f} times the kit block's fmax, and its cells "
        f"between the registers take {ours['between_area'] / kit['between_area']:.2f} times the area."]
    for result in found:
        overloads = result["overloads"]
        if not overloads:
            lines += ["", f"No output pin of the {result['block'].title} block is loaded past its max_capacitance."]
            continue
        lines += ["", f"{len(overloads)} output pins of the {result['block'].title} block are loaded past their "
                  "max_capacitance, so the delays of those stages are read beyond the last load point of their "
                  "tables:", "", "| Pin | Limit (fF) | Load (fF) |", "|---|---|---|"]
        lines += [f"| `{pin}` | {limit * 1e3:.1f} | {load * 1e3:.1f} |" for pin, limit, load in overloads]
    for result in found:
        path = result["path"]
        lines += [
            "", f"### Worst path of the {result['block'].title} block", "",
            f"The clock reaches the launching flop after {path.launch_clock_ns * 1e3:.0f} ps and the capturing flop "
            f"after {path.capture_clock_ns * 1e3:.0f} ps, whose setup time is {path.setup_ns * 1e3:.0f} ps. Wire is "
            f"the delay from the driving pin to the cell's input, and load and slew are at the cell's output.", "",
            *path_table(path)]
    lines += [
        "", "## How it was made", "",
        "    make block block-kit", "    make block-report", "",
        "The report runs flow/block/report.tcl in OpenROAD on each block (report_checks -path_delay max from the "
        "registers' clock pins to their data pins, -fields {slew cap input_pins}, then report_check_types "
        "-max_capacitance -violators and report_power).", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.block_report")
    parser.add_argument("--out", default=ROOT / "doc" / "results" / "block.md", type=Path)
    args = parser.parse_args(argv)
    try:
        found = [measure(block) for block in blocks()]
    except ReportError as error:
        print(f"block report: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(document(found, commit()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
