import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jimco.cells import xorxnor2
from jimco.characterise import measure, run, spice

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
LOAD = xorxnor2.MAX_CAPACITANCE["X"]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{CORNER}.lib"


def timing_analysis(folder):
    """Arrival at x by edge, for late (max) and early (min) analysis."""
    if shutil.which("sta") is None:
        raise AssertionError("sta is not on PATH")
    script = [f"read_liberty {KIT}", f"read_liberty {ROOT / 'lib' / f'jimco_{CORNER}.lib'}",
              f"read_verilog {CASES / 'flop_path.v'}", "link_design path",
              "create_clock -name clk -period 10 [get_ports clk]",
              f"set_input_transition {run.SLEWS[0] * 1e9:g} [get_ports clk]",
              "set_output_delay 0 -clock clk [get_ports {x xn}]",
              f"set_load {LOAD * 1e12:g} [get_ports {{x xn}}]"]
    for edge in ("rise", "fall"):
        for delay in ("max", "min"):
            script += [f'puts "== {edge} {delay}"',
                       f"report_checks -{edge}_to [get_ports x] -path_delay {delay} -digits 4"]
    (folder / "path.tcl").write_text("\n".join(script) + "\n")
    text = subprocess.run(["sta", "-no_init", "-exit", "path.tcl"], cwd=folder, capture_output=True,
                          text=True).stdout
    found = {}
    for edge, delay, body in re.findall(r"^== (\w+) (\w+)\n(.*?)(?=^==|\Z)", text, re.M | re.S):
        arrival = re.search(r"^\s+([\d.]+)\s+data arrival time", body, re.M)
        if not arrival:
            raise AssertionError(f"sta reported no {delay} path to a {edge} of x")
        found[edge, delay] = float(arrival[1]) * 1e-9
    if len(found) != 4:
        raise AssertionError("sta did not report all four paths")
    return found


def simulation(folder):
    """Clock to x by edge: the flop first raises q, then lowers it."""
    corner = spice.corners()[CORNER]
    vdd, ramp = corner.vdd, run.ramp(run.SLEWS[0])
    netlists = [ROOT / "build" / "extracted" / f"{name}.spice" for name in ("sg13g2_dfrbp_1", xorxnor2.NAME)]
    for path in netlists:
        if not path.exists():
            raise AssertionError(f"{path} is missing: run make first")
    lines = spice.header(corner, netlists, "flop path")
    lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vb b 0 0", f"vrst rst 0 pwl(0 0 1n 0 1.1n {vdd})",
              f"vd d 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)",
              f"vclk clk 0 pwl(0 0 5n 0 {5e-9 + ramp:.6e} {vdd} 10n {vdd} {10e-9 + ramp:.6e} 0 15n 0 "
              f"{15e-9 + ramp:.6e} {vdd})",
              "xflop q qn clk d rst vdd vss sg13g2_dfrbp_1", f"xcell q b x xn vdd vss {xorxnor2.NAME}",
              f"cx x 0 {LOAD:.4e}", f"cxn xn 0 {LOAD:.4e}",
              ".control", "set filetype=binary", "tran 1p 20n 0 10p", "write path.raw v(clk) v(x)", "quit",
              ".endc", ".end"]
    spice.simulate(lines, folder, "path")
    waves = spice.read_raw(folder / "path.raw")
    return {edge: measure.delay(waves["time"], waves["v(clk)"], waves["v(x)"], vdd, "rise", edge, start, stop)
            for edge, start, stop in (("rise", 4e-9, 9e-9), ("fall", 14e-9, 20e-9))}


@pytest.fixture(scope="module")
def analysis(tmp_path_factory):
    return timing_analysis(tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulation(tmp_path_factory.mktemp("path"))


def test_late_analysis_covers_the_load_that_the_flop_drives_through_the_cell(analysis, simulated):
    for edge in ("rise", "fall"):
        assert simulated[edge] <= analysis[edge, "max"] <= 1.25 * simulated[edge]


def test_the_light_capacitance_alone_would_read_the_rise_short(analysis, simulated):
    assert analysis["rise", "min"] < 0.8 * simulated["rise"]
