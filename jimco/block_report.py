"""Area, timing and power of the routed compressor blocks: python -m jimco.block_report"""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from jimco.benches.sizing import commit

ROOT = Path(__file__).parents[1]
OUR_LIBERTY = ROOT / "lib" / "jimco_typ_1p20V_25C.lib"
REPORT_TCL = ROOT / "flow" / "block" / "report.tcl"
NET_LOAD_TCL = ROOT / "flow" / "block" / "net_load.tcl"
RESULTS = Path("results") / "ihp-sg13g2" / "block" / "base"

ROW_CELL_PREFIX = "jimco_"
XORXNOR_PREFIX = "jimco_xorxnor"
CLOCK_PIN = "CLK"


class ReportError(Exception):
    pass


@dataclass
class Cell:
    name: str
    master: str
    area: float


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


def read_between(text):
    """Cells on some path from a register output to a register data input, with their masters' areas."""
    cells = []
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        try:
            name, master, area = words
            cells.append(Cell(name, master, float(area)))
        except ValueError:
            raise ReportError(f"cannot read the cell line {line.strip()!r}")
    if not cells:
        raise ReportError("no cell lies between the registers")
    return cells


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
            "overloads": read_overloads(section(text, "capacitance")), "between": read_between(section(text, "between")),
            "fmax_mhz": 1e3 / (period_ns - path.slack_ns)}


# Liberty pins

@dataclass
class LibertyPin:
    direction: str
    attributes: dict

    def load_pf(self, transition):
        """What the pin adds to its net's load on a rising or falling transition, as OpenSTA takes it for a max
        check: the upper end of the range, else the transition's own value, else the pin's capacitance."""
        for name in (f"{transition}_capacitance_range", f"{transition}_capacitance", "capacitance"):
            if name in self.attributes:
                return self.attributes[name]
        return None

    @property
    def max_capacitance_pf(self):
        return self.attributes.get("max_capacitance")


LIBERTY_TOKEN = re.compile(r"""\s*(?:
      (?P<group>\w+)\s*\((?P<group_args>(?:"[^"]*"|[^(){};"])*)\)\s*\{
    | (?P<close>\})
    | (?P<simple>\w+)\s*:\s*(?P<value>"[^"]*"|[^";{}]+?)\s*;
    | (?P<complex>\w+)\s*\((?P<complex_args>(?:"[^"]*"|[^(){};"])*)\)\s*;
    )""", re.X)
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0}
PIN_VALUES = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"}
PIN_RANGES = {"rise_capacitance_range", "fall_capacitance_range"}


def words(arguments):
    return [word.strip().strip('"') for word in arguments.split(",") if word.strip()]


def read_liberty(text, source="Liberty"):
    """Pins of each cell of a Liberty file, with their capacitances in pF. Pins of a test_cell are skipped."""
    text = re.sub(r"\\\r?\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    cells, pins, stack = {}, [], []
    unit = None
    position = 0
    while True:
        token = LIBERTY_TOKEN.match(text, position)
        if token is None:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise ReportError(f"{source}: cannot read line {line}: {text[position:].strip().splitlines()[0]!r}")
            break
        position = token.end()

        # Groups
        if token["group"]:
            group, names = token["group"], words(token["group_args"])
            parent = stack[-1][0] if stack else None
            members = []
            if group == "cell":
                if len(names) != 1:
                    raise ReportError(f"{source}: a cell is named {token['group_args']!r}")
                cell = cells.setdefault(names[0], {})
            elif group == "pin" and parent in ("cell", "bus", "bundle") and "cell" in [kind for kind, *_ in stack]:
                members = [LibertyPin("", {}) for _ in names]
                cell.update(zip(names, members))
                pins.extend(members)
            stack.append((group, names, members))
            continue
        if token["close"]:
            if not stack:
                raise ReportError(f"{source}: a group is closed twice")
            stack.pop()
            continue

        # Attributes of the library and of a cell's pins
        kind, names, members = stack[-1] if stack else (None, [], [])
        name = token["simple"] or token["complex"]
        try:
            if name == "capacitive_load_unit" and kind == "library":
                scale, symbol = words(token["complex_args"])
                unit = float(scale) * CAPACITANCE_UNITS[symbol.lower()]
            elif kind != "pin" or not members:
                continue
            elif name == "direction":
                for pin in members:
                    pin.direction = token["value"].strip('"')
            elif name in PIN_VALUES and token["simple"]:
                for pin in members:
                    pin.attributes[name] = float(token["value"].strip('"'))
            elif name in PIN_RANGES and token["complex"]:
                least, most = map(float, words(token["complex_args"]))
                for pin in members:
                    pin.attributes[name] = most
        except (ValueError, KeyError, TypeError):
            line = text.count("\n", 0, position) + 1
            raise ReportError(f"{source}: cannot read {name} at line {line}")

    if stack:
        raise ReportError(f"{source}: ends inside {stack[-1][0]} {' '.join(stack[-1][1])}")
    if not cells:
        raise ReportError(f"{source}: no cell")
    if unit is None:
        raise ReportError(f"{source}: no capacitive_load_unit")
    for pin in pins:
        pin.attributes = {name: value * unit for name, value in pin.attributes.items()}
    return cells


def read_liberties(texts):
    cells = {}
    for source, text in texts:
        for name, pins in read_liberty(text, source).items():
            if name in cells:
                raise ReportError(f"{source}: the cell {name} is already in another Liberty file")
            cells[name] = pins
    return cells


# Gate-level netlist

@dataclass
class Netlist:
    instances: dict
    ports: set
    assigned: set


VERILOG_TOKEN = re.compile(r"""\s*(?:
      (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][\w$]*)
    | (?P<number>\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
    | (?P<mark>[()\[\]{},;.:=\#])
    )""", re.X | re.S)
DECLARATIONS = {"input", "output", "inout", "wire"}


def verilog_tokens(text):
    position, tokens = 0, []
    while True:
        token = VERILOG_TOKEN.match(text, position)
        if token is None:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise ReportError(f"Verilog: cannot read line {line}: {text[position:].strip().splitlines()[0]!r}")
            return tokens
        position = token.end()
        if token["comment"] is None:
            kind = token.lastgroup
            tokens.append((kind, token[kind][1:] if kind == "escaped" else token[kind]))


def net_reference(tokens, start):
    """A net and the index after it, from a name, an escaped name, a bit of a bus or a constant (None)."""
    kind, value = tokens[start] if start < len(tokens) else ("", "")
    if kind == "number":
        return None, start + 1
    if kind not in ("name", "escaped"):
        raise ReportError(f"Verilog: cannot read the net at {value!r}")
    if tokens[start + 1:start + 2] == [("mark", "[")]:
        if tokens[start + 2][0] != "number" or tokens[start + 3] != ("mark", "]"):
            raise ReportError(f"Verilog: cannot read the bit of {value}")
        return f"{value}[{tokens[start + 2][1]}]", start + 4
    return value, start + 1


def read_instance(statement):
    """Master, instance and pin connections of a statement master name (.PIN(net), ...)."""
    text = " ".join(value for _, value in statement)
    if len(statement) < 4 or statement[0][0] != "name" or statement[1][0] not in ("name", "escaped") or \
            statement[2] != ("mark", "(") or statement[-1] != ("mark", ")"):
        raise ReportError(f"Verilog: cannot read the statement {text[:80]!r}")
    pins, index = {}, 3
    try:
        while index < len(statement) - 1:
            if statement[index] != ("mark", ".") or statement[index + 1][0] != "name" or \
                    statement[index + 2] != ("mark", "("):
                raise ReportError(f"Verilog: cannot read the connections of {statement[1][1]}")
            pin, index = statement[index + 1][1], index + 3
            net = None
            if statement[index] != ("mark", ")"):
                net, index = net_reference(statement, index)
            if statement[index] != ("mark", ")"):
                raise ReportError(f"Verilog: cannot read pin {pin} of {statement[1][1]}")
            if pin in pins:
                raise ReportError(f"Verilog: pin {pin} of {statement[1][1]} is connected twice")
            pins[pin] = net
            index += 1
            if statement[index] == ("mark", ","):
                index += 1
    except IndexError:
        raise ReportError(f"Verilog: the statement {text[:80]!r} stops early")
    return statement[0][1], statement[1][1], pins


def read_netlist(text):
    """Instances of the one module of a flat gate-level netlist, its ports and the nets joined by assign."""
    tokens = verilog_tokens(text)
    instances, ports, assigned = {}, set(), set()
    modules, statement = 0, []
    for token in tokens:
        if token == ("name", "endmodule"):
            if statement:
                raise ReportError("Verilog: a statement runs into endmodule")
            continue
        if token != ("mark", ";"):
            statement.append(token)
            continue
        if not statement:
            continue
        keyword = statement[0][1]
        if keyword == "module":
            modules += 1
        elif keyword in DECLARATIONS:
            names = [value for kind, value in statement[1:] if kind in ("name", "escaped")]
            if keyword != "wire":
                ports.update(names)
        elif keyword == "assign":
            assigned.update(value for kind, value in statement[1:] if kind in ("name", "escaped"))
        else:
            master, name, pins = read_instance(statement)
            if name in instances:
                raise ReportError(f"Verilog: the instance {name} appears twice")
            instances[name] = (master, pins)
        statement = []
    if statement:
        raise ReportError("Verilog: the netlist stops inside a statement")
    if modules != 1:
        raise ReportError(f"Verilog: {modules} modules where one flat module was expected")
    return Netlist(instances, ports, assigned)


# SPEF

@dataclass
class SpefNet:
    total_pf: float
    pins: set
    ports: set


SPEF_UNIT = re.compile(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", flags=re.M)


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(text):
    """Total capacitance in pF, pins and ports of each *D_NET of a SPEF file."""
    unit = SPEF_UNIT.search(text)
    if unit is None:
        raise ReportError("SPEF: no *C_UNIT")
    try:
        scale = float(unit[1]) * CAPACITANCE_UNITS[unit[2].lower()]
    except (ValueError, KeyError):
        raise ReportError(f"SPEF: cannot use the capacitance unit {unit[1]} {unit[2]}")
    delimiter = re.search(r"^\*DELIMITER\s+(\S)\s*$", text, flags=re.M)
    delimiter = delimiter[1] if delimiter else ":"

    names = {}

    def name(reference):
        if reference.startswith("*"):
            if reference not in names:
                raise ReportError(f"SPEF: {reference} is not in the name map")
            reference = names[reference]
        return unescape(reference)

    def node(reference):
        instance, _, pin = reference.rpartition(delimiter)
        return f"{name(instance)}/{pin}" if instance else name(reference)

    nets, current, section, in_map = {}, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        if fields[0] == "*NAME_MAP":
            in_map = True
            continue
        if in_map and len(fields) == 2 and re.fullmatch(r"\*\d+", fields[0]):
            names[fields[0]] = fields[1]
            continue
        in_map = False

        if fields[0] == "*D_NET":
            if current is not None:
                raise ReportError(f"SPEF line {number}: *D_NET inside the net {net}")
            try:
                net, total = name(fields[1]), float(fields[2]) * scale
            except (IndexError, ValueError):
                raise ReportError(f"SPEF line {number}: cannot read {line.strip()!r}")
            if net in nets:
                raise ReportError(f"SPEF: the net {net} appears twice")
            current = nets[net] = SpefNet(total, set(), set())
            caps, section = 0.0, None
        elif current is None:
            continue
        elif fields[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
            section = fields[0]
        elif fields[0] == "*END":
            if abs(caps - current.total_pf) > 1e-4 * current.total_pf + 1e-9:
                raise ReportError(f"SPEF: the capacitances of {net} add up to {caps:.6g} pF, "
                                  f"not its total {current.total_pf:.6g} pF")
            current = None
        elif section == "*CONN" and fields[0] in ("*I", "*P") and len(fields) >= 3:
            (current.pins if fields[0] == "*I" else current.ports).add(node(fields[1]))
        elif section == "*CAP" and len(fields) in (3, 4):
            try:
                caps += float(fields[-1]) * scale
            except ValueError:
                raise ReportError(f"SPEF line {number}: cannot read {line.strip()!r}")
        elif section not in ("*RES", "*INDUC"):
            raise ReportError(f"SPEF line {number}: cannot read {line.strip()!r}")
    if current is not None:
        raise ReportError(f"SPEF: the net {net} has no *END")
    if not nets:
        raise ReportError("SPEF: no *D_NET")
    return nets


# Loads of XOR-XNOR links

@dataclass
class Link:
    net: str
    driver: str
    master: str
    limit_pf: float
    rise_pf: float
    fall_pf: float
    wire_pf: float
    loads: list

    @property
    def load_pf(self):
        """OpenSTA checks the rising and the falling load, and the larger one decides."""
        return max(self.rise_pf, self.fall_pf) + self.wire_pf

    @property
    def margin_pf(self):
        return self.limit_pf - self.load_pf


def is_xorxnor(master):
    return master.startswith(XORXNOR_PREFIX)


def find_links(netlist, spef, cells):
    """Every net from an output of an XOR-XNOR cell to an input of another, with its load, the least margin
    to max_capacitance first."""
    on_net = defaultdict(list)
    for instance, (master, pins) in netlist.instances.items():
        for pin, net in pins.items():
            if net is not None:
                on_net[net].append((instance, master, pin))

    def liberty_pin(instance, master, pin):
        if master not in cells:
            raise ReportError(f"no Liberty for {master} of {instance}")
        if pin not in cells[master]:
            raise ReportError(f"{master} has no pin {pin} in its Liberty")
        return cells[master][pin]

    links = []
    for net, pins in sorted(on_net.items()):
        if not any(is_xorxnor(master) for _, master, _ in pins):
            continue
        outputs = [place for place in pins if liberty_pin(*place).direction == "output"]
        inputs = [place for place in pins if place not in outputs]
        driven = {instance for instance, master, _ in outputs if is_xorxnor(master)}
        if not driven or not any(is_xorxnor(master) and {instance} != driven for instance, master, _ in inputs):
            continue

        # A link's load must be read in full
        if len(outputs) > 1:
            raise ReportError(f"the link {net} has {len(outputs)} drivers")
        if net in netlist.ports or net in netlist.assigned or net.split("[")[0] in netlist.ports:
            raise ReportError(f"the link {net} reaches a port or an assign, whose load is not in the Liberty")
        if net not in spef:
            raise ReportError(f"the link {net} has no *D_NET in the SPEF")
        named = {f"{instance}/{pin}" for instance, _, pin in pins}
        if spef[net].pins != named or spef[net].ports:
            raise ReportError(f"the link {net} joins {sorted(named)} in the netlist and "
                              f"{sorted(spef[net].pins | spef[net].ports)} in the SPEF")

        instance, master, pin = outputs[0]
        limit = liberty_pin(*outputs[0]).max_capacitance_pf
        if limit is None:
            raise ReportError(f"{master} pin {pin} has no max_capacitance")
        totals = {}
        for transition in ("rise", "fall"):
            total = 0.0
            for place in inputs:
                found = liberty_pin(*place)
                if found.direction != "input" or found.load_pf(transition) is None:
                    raise ReportError(f"{place[1]} pin {place[2]} on the link {net} is no input with a capacitance")
                total += found.load_pf(transition)
            totals[transition] = total
        links.append(Link(net=net, driver=f"{instance}/{pin}", master=master, limit_pf=limit,
                          rise_pf=totals["rise"], fall_pf=totals["fall"], wire_pf=spef[net].total_pf,
                          loads=sorted(f"{place[0]}/{place[2]}" for place in inputs)))
    return sorted(links, key=lambda link: (link.margin_pf, link.net))


def overloaded(links):
    return [link for link in links if link.load_pf > link.limit_pf]


def link_loads(block):
    cells = read_liberties([(path, readable(path).read_text()) for path in block.liberty])
    netlist = read_netlist(block.result("v").read_text())
    return find_links(netlist, read_spef(block.result("spef").read_text()), cells)


def readable(path):
    if not Path(path).exists():
        raise ReportError(f"{path} does not exist")
    return Path(path)


# OpenSTA's figures for named nets

NET_CHECK = re.compile(rf"^Pin (\S+) [\^v]\s*\nmax capacitance\s+({NUMBER})\s*\ncapacitance\s+({NUMBER})\s*\n-+\s*\n"
                       rf"Slack\s+({NUMBER}) \((?:MET|VIOLATED)\)\s*$", flags=re.M)


@dataclass
class NetCheck:
    pin: str
    limit_pf: float
    load_pf: float


def read_net_checks(text):
    """OpenSTA's max-capacitance check of the driver of each net in its report."""
    if "== end" not in text:
        raise ReportError("the OpenSTA net report stops early")
    read_units(section(text, "units"))
    found = {}
    for part in re.split(r"^(?=== net )", text, flags=re.M)[1:]:
        header, _, body = part.partition("\n")
        net = header.removeprefix("== net ").strip()
        body = body.split("== end")[0]
        checks = NET_CHECK.findall(body)
        rest = NET_CHECK.sub("", body).replace("max capacitance", "")
        if not checks or rest.strip():
            raise ReportError(f"cannot read OpenSTA's check of the net {net}")
        if len(checks) > 1:
            raise ReportError(f"OpenSTA checks {len(checks)} pins on the net {net}")
        pin, limit, load, slack = checks[0]
        if abs(float(limit) - float(load) - float(slack)) > 2e-6:
            raise ReportError(f"OpenSTA's check of {pin} does not add up")
        found[net] = NetCheck(pin, float(limit), float(load))
    return found


def opensta_loads(block, nets):
    text = run_openroad(block, NET_LOAD_TCL, REPORT_NETS=" ".join("{" + net + "}" for net in nets))
    found = read_net_checks(text)
    missing = set(nets) - set(found)
    if missing:
        raise ReportError(f"OpenSTA reports no check for {', '.join(sorted(missing))}")
    return found


# Blocks

@dataclass
class Block:
    title: str
    work: Path
    liberty: list

    @property
    def results(self):
        return self.work / RESULTS

    def result(self, suffix):
        path = self.results / f"6_final.{suffix}"
        if not path.exists():
            raise ReportError(f"{path} does not exist; run the block's flow first")
        return path


def blocks(root=ROOT):
    if "FLOW_HOME" not in os.environ:
        raise ReportError("FLOW_HOME is not set, so the platform's Liberty cannot be found")
    kit = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    return [Block("row cells", root / "build" / "block", [kit, OUR_LIBERTY]),
            Block("kit cells", root / "build" / "block_kit", [kit])]


OPENROAD = ["openroad", "-no_init", "-no_splash", "-exit"]


def run_openroad(block, script=REPORT_TCL, **settings):
    environment = dict(os.environ, REPORT_LIBERTY=" ".join(str(path) for path in block.liberty),
                       REPORT_ODB=str(block.result("odb")), REPORT_SDC=str(block.result("sdc")),
                       REPORT_SPEF=str(block.result("spef")), **settings)
    run = subprocess.run([*OPENROAD, str(script)], env=environment, capture_output=True, text=True)
    if run.returncode:
        raise ReportError(f"OpenROAD failed on {block.work}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def measure(block):
    found = read_report(run_openroad(block))
    between = found["between"]
    row_cells = [cell for cell in between if cell.master.startswith(ROW_CELL_PREFIX)]
    kit_cells = [cell for cell in between if not cell.master.startswith(ROW_CELL_PREFIX)]
    return {**found, "block": block, "row_cells": row_cells, "kit_cells": kit_cells, "links": link_loads(block),
            "between_area": sum(cell.area for cell in between), "row_area": sum(cell.area for cell in row_cells),
            "kit_area": sum(cell.area for cell in kit_cells)}


# Document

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


def link_table(links):
    if not links:
        return ["No XOR-XNOR output of the row cells block drives another XOR-XNOR."]
    lines = [
        "An XOR-XNOR output that drives another XOR-XNOR's input carries that input's pass devices, so these nets "
        "are listed with their loads as OpenSTA takes them for the max_capacitance check. The pins' figure is the "
        "larger of the rising and falling sums over the driven pins, each at the upper end of its capacitance range "
        "in the Liberty where it has one, and the wire is the net's total in 6_final.spef, coupling included.", "",
        "| Net | Driver | Driven pins | Pins (fF) | Wire (fF) | Load (fF) | Limit (fF) |",
        "|---|---|---|---|---|---|---|"]
    for link in links:
        pins, driven = max(link.rise_pf, link.fall_pf), ", ".join(f"`{pin}`" for pin in link.loads)
        lines.append(f"| `{link.net}` | `{link.driver}` ({link.master}) | {driven} "
                     f"| {pins * 1e3:.2f} | {link.wire_pf * 1e3:.2f} | {link.load_pf * 1e3:.2f} "
                     f"| {link.limit_pf * 1e3:.1f} |")
    past = overloaded(links)
    if past:
        lines += ["", f"{len(past)} of the {len(links)} links are loaded past their driver's max_capacitance."]
    else:
        lines += ["", f"Each of the {len(links)} links is within its driver's max_capacitance."]
    return lines


def document(found, revision):
    ours, kit = found
    lines = [
        f"<!-- Written by python -m jimco.block_report (make block-report) at commit {revision}; do not edit. -->",
        "# Routed compressor block", "",
        "The block registers five 2-bit operands, reduces them with a two-bit (5:2) compressor and registers the "
        "4-bit sum. In flow/block the compressor is made of our row cells, instantiated by name in its Verilog, "
        "and the adder "
        "behind it is synthesised from kit cells. flow/block_kit is the same block written behaviourally and "
        "synthesised from kit cells alone, without our Liberty or LEF. Both go through OpenROAD-flow-scripts on "
        "ihp-sg13g2 with the same die (76.8 by 76.44 um), tracks, power grid and 4 ns clock. Every flop is "
        "sg13g2_dfrbp_1.", "",
        "## Area", "",
        "Areas are the sizes of the masters in each 6_final.odb, summed over the cells between the registers, "
        "which OpenSTA finds both in the fanout of a register output and in the fanin of a register data input. "
        "In both blocks these are the compressor with its adder. For our block the row cells of the compressor "
        "are also given alone. Flops, clock tree, port buffers, tie and fill cells are not counted, and neither is "
        "bit 0's cin1 stage, which only a tie cell drives.", "",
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
    lines += ["", "### XOR-XNOR links", "", *link_table(ours["links"])]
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
        "-max_capacitance -violators, get_fanout and get_fanin between the registers, and report_power). The link "
        "loads are added up by the report from the Liberty files, 6_final.v and 6_final.spef, and "
        "tests/test_link_loads.py compares them with report_check_types -max_capacitance -verbose -net in "
        "OpenSTA (flow/block/net_load.tcl).", ""]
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
