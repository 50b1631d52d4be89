"""Area, timing and power of the routed compressor blocks: python -m jimco.block_report"""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from jimco.benches.sizing import commit

ROOT = Path(__file__).parents[1]
OUR_LIBERTY = ROOT / "lib" / "jimco_typ_1p20V_25C.lib"
REPORT_TCL = ROOT / "flow" / "block" / "report.tcl"
RESULTS = Path("results") / "ihp-sg13g2" / "block" / "base"

ROW_CELL_PREFIX = "jimco_"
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
    found = read_report(run_openroad(block))
    between = found["between"]
    row_cells = [cell for cell in between if cell.master.startswith(ROW_CELL_PREFIX)]
    kit_cells = [cell for cell in between if not cell.master.startswith(ROW_CELL_PREFIX)]
    return {**found, "block": block, "row_cells": row_cells, "kit_cells": kit_cells,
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
        "are also given alone. Flops, clock tree, port buffers, tie and fill cells are not counted.", "",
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
        "-max_capacitance -violators, get_fanout and get_fanin between the registers, and report_power).", ""]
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
