"""OpenSTA against ngspice on a path through the full-adder slice whose side inputs kit buffers hold."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from jimco import golden
from jimco.characterise import measure, run, spice
from jimco.slices import fa

ROOT = Path(__file__).parents[2]
EXTRACTED = ROOT / "build" / "extracted"
BUFFER = "sg13g2_buf_1"
INPUTS = ("A", "B", "CI")
OUTPUTS = ("S", "CO")

# The path of the arcs: a 100 ps ramp into the buffer that drives the moving pin, 5 fF after S's buffer. OpenSTA
# takes the ramp as its 20% to 80% transition, 60 ps.
RAMP = 100e-12
S_LOAD = 5e-15

# OpenSTA may be this much earlier than ngspice
EARLY_LIMIT = 0.05

START = 1e-9
STOP = 6e-9


class PathError(Exception):
    pass


class Case(NamedTuple):
    pin: str
    edge: str
    held: dict

    @property
    def label(self):
        others = ", ".join(f"{pin} = {level}" for pin, level in self.held.items())
        return f"{self.pin} {self.edge}s, {others}"


# Each pin of the pass network moves with the other at the level that makes CO follow it or hold, CI low
CASES = (Case("A", "fall", {"B": 1, "CI": 0}), Case("A", "rise", {"B": 0, "CI": 0}),
         Case("B", "fall", {"A": 1, "CI": 0}), Case("B", "rise", {"A": 0, "CI": 0}))


def levels(case, level):
    return dict(case.held, **{case.pin: level})


def output_edges(case):
    """Each output that the case moves, with its edge, from the golden model."""
    before = golden.evaluate(fa.NAME, **levels(case, 1 if case.edge == "fall" else 0))
    after = golden.evaluate(fa.NAME, **levels(case, 0 if case.edge == "fall" else 1))
    return {output: "rise" if after[output] else "fall" for output in fa.FUNCTIONS if before[output] != after[output]}


def netlist():
    """Verilog of the path: a buffer on every slice input and on each output."""
    inputs = [f"{pin.lower()}_in" for pin in INPUTS]
    outputs = [f"{pin.lower()}_out" for pin in OUTPUTS]
    lines = [f"module held_path ({', '.join(inputs + outputs)});", f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};", f"  wire {', '.join(pin.lower() for pin in INPUTS + OUTPUTS)};"]
    lines += [f"  {BUFFER} drive_{pin.lower()} (.A({pin.lower()}_in), .X({pin.lower()}));" for pin in INPUTS]
    lines.append(f"  {fa.NAME} adder ({', '.join(f'.{pin}({pin.lower()})' for pin in INPUTS + OUTPUTS)});")
    lines += [f"  {BUFFER} load_{pin.lower()} (.A({pin.lower()}), .X({pin.lower()}_out));" for pin in OUTPUTS]
    return "\n".join(lines + ["endmodule"]) + "\n"


def kit_liberty(corner):
    if "PDK_ROOT" not in os.environ:
        raise PathError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner}.lib"


def sta_script(corner, liberty):
    script = [f"read_liberty {kit_liberty(corner)}", f"read_liberty {Path(liberty).resolve()}",
              "read_verilog held_path.v", "link_design held_path",
              "create_clock -name virtual -period 20",
              "set_input_delay 0 -clock virtual [all_inputs]",
              "set_output_delay 0 -clock virtual [all_outputs]",
              f"set_input_transition {RAMP * run.SLEW_SPAN * 1e9:g} [all_inputs]",
              f"set_load {S_LOAD * 1e12:g} [get_ports s_out]",
              "set_load 0 [get_ports co_out]"]
    for case in CASES:
        held = " ".join(f"{pin.lower()}_in" for pin in case.held)
        script += [f"set_case_analysis {level} [get_ports {pin.lower()}_in]" for pin, level in case.held.items()]
        for output, edge in output_edges(case).items():
            script += [f'puts "== {case.pin} {case.edge} {output} {edge}"',
                       f"report_checks -{case.edge}_from [get_ports {case.pin.lower()}_in] "
                       f"-{edge}_to [get_ports {output.lower()}_out] -path_delay max -digits 4"]
        script.append(f"unset_case_analysis [get_ports {{{held}}}]")
    return "\n".join(script) + "\n"


def arrivals(text):
    """Arrival at each output by case, from report_checks, keyed (pin, edge, output)."""
    found = {}
    sections = re.findall(r"^== (\w+) (\w+) (\w+) (\w+)\n(.*?)(?=^==|\Z)", text, re.M | re.S)
    for pin, edge, output, _, body in sections:
        arrival = re.search(r"^\s+(-?[\d.]+)\s+data arrival time", body, re.M)
        if not arrival:
            raise PathError(f"sta reported no path from {pin} {edge} to {output}")
        found[pin, edge, output] = float(arrival[1]) * 1e-9
    wanted = {(case.pin, case.edge, output) for case in CASES for output in output_edges(case)}
    if set(found) != wanted:
        missing = ", ".join(" ".join(key) for key in sorted(wanted - set(found)))
        raise PathError(f"sta reported no section for {missing or 'an unknown path'}")
    return found


def timing_analysis(corner, liberty, folder):
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held_path.v").write_text(netlist())
    (folder / "held_path.tcl").write_text(sta_script(corner, liberty))
    result = subprocess.run(["sta", "-no_init", "-exit", "held_path.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "held_path.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise PathError(f"sta failed; see {folder / 'held_path.log'}")
    return arrivals(result.stdout)


def deck(corner, case, netlists):
    vdd = corner.vdd
    lines = spice.header(corner, netlists, f"held path, {case.label}")
    lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vsub sub 0 0"]
    start, end = (vdd, 0) if case.edge == "fall" else (0, vdd)
    lines.append(f"v{case.pin.lower()} {case.pin.lower()}_in 0 pwl(0 {start} {START:.6e} {start} "
                 f"{START + RAMP:.6e} {end})")
    lines += [f"v{pin.lower()} {pin.lower()}_in 0 {level * vdd}" for pin, level in case.held.items()]
    lines += [f"xdrive_{pin.lower()} {pin.lower()} {pin.lower()}_in vdd vss {BUFFER}" for pin in INPUTS]
    lines.append(f"xadder {' '.join(port.lower() for port in fa.PORTS.split())} {fa.NAME}")
    lines += [f"xload_{pin.lower()} {pin.lower()}_out {pin.lower()} vdd vss {BUFFER}" for pin in OUTPUTS]
    lines += [f"cs s_out 0 {S_LOAD:.4e}",
              ".control", "set filetype=binary", f"tran 1p {STOP:.6e} 0 10p",
              f"write path.raw v({case.pin.lower()}_in) v(s_out) v(co_out)", "quit", ".endc", ".end"]
    return lines


def simulation(corner, folder):
    """Delay from the moving input's 50% crossing to each moving output buffer's, keyed as arrivals."""
    netlists = [EXTRACTED / f"{name}.spice" for name in (BUFFER, fa.NAME)]
    for path in netlists:
        if not path.exists():
            raise PathError(f"{path} is missing: run make extract first")
    found = {}
    for case in CASES:
        where = Path(folder) / f"{case.pin}_{case.edge}"
        spice.simulate(deck(corner, case, netlists), where, "path")
        waves = spice.read_raw(where / "path.raw")
        for output, edge in output_edges(case).items():
            found[case.pin, case.edge, output] = measure.delay(
                waves["time"], waves[f"v({case.pin.lower()}_in)"], waves[f"v({output.lower()}_out)"], corner.vdd,
                case.edge, edge, START - 0.1e-9, STOP)
    return found


def early(analysis, simulated):
    """How much earlier OpenSTA is than ngspice on each path, as a share of ngspice's delay."""
    if set(analysis) != set(simulated):
        raise PathError("the analysis and the simulation hold different paths")
    for key, value in list(analysis.items()) + list(simulated.items()):
        if not value > 0:
            raise PathError(f"{' '.join(key)}: a delay of {value * 1e12:.1f} ps is not a delay")
    return {key: 1 - analysis[key] / simulated[key] for key in simulated}


def misses(shares, limit=EARLY_LIMIT):
    return sorted(key for key, share in shares.items() if share > limit)


def compare(corner_name, liberty, folder):
    corner = spice.corners()[corner_name]
    analysis = timing_analysis(corner_name, liberty, Path(folder) / "sta")
    simulated = simulation(corner, Path(folder) / "spice")
    return analysis, simulated, early(analysis, simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--liberty", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "held_path")
    args = parser.parse_args(argv)
    liberty = args.liberty or ROOT / "lib" / f"jimco_{args.corner}.lib"
    analysis, simulated, shares = compare(args.corner, liberty, args.work / args.corner)
    for key in sorted(shares):
        print(f"{' '.join(key):<12} sta {analysis[key] * 1e12:7.1f} ps  ngspice {simulated[key] * 1e12:7.1f} ps  "
              f"early {shares[key] * 100:5.1f}%")
    return 1 if misses(shares) else 0


if __name__ == "__main__":
    sys.exit(main())
