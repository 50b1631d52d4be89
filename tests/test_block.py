"""The routed compressor blocks and the readers of jimco.block_report."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from jimco import golden
from jimco import block_report
from jimco.block_report import (Cell, ReportError, read_between, read_def_components, read_overloads, read_power,
                                read_report, worst_path)

ROOT = Path(__file__).parents[1]
RESULTS = Path("results") / "ihp-sg13g2" / "block" / "base"
BLOCK = ROOT / "build" / "block" / RESULTS
KIT_BLOCK = ROOT / "build" / "block_kit" / RESULTS
KIT_VERILOG = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
TESTBENCH = ROOT / "tests" / "cases" / "block_testbench.v"

# Per bit four restored XOR-XNOR cells and a plain one, one output XOR, three muxes and six input stages, then
# two inverter pairs on the top couts; ten operand flops and four result flops
ROW_CELLS = {"jimco_xorxnor2_2": 8, "jimco_xorxnor2_1": 2, "jimco_mux2_1": 6, "jimco_xor2_1": 2,
             "jimco_inv_0": 12, "jimco_inv_1": 1, "jimco_inv_2": 2, "jimco_inv_4": 1}
FLOPS = {"sg13g2_dfrbp_1": 14}

# Bit 0's cin1 stage is driven by a tie cell, so no register reaches it
ROW_CELLS_BETWEEN = {**ROW_CELLS, "jimco_inv_0": ROW_CELLS["jimco_inv_0"] - 1}


def final(folder, suffix):
    path = folder / f"6_final.{suffix}"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} does not exist; make block and make block-kit build it")
    return path


# Gate-level simulation

def operands(index):
    return [(index >> (2 * position)) & 3 for position in range(5)]


def read_sums(text):
    """Result of each operand set, from the testbench's lines of index and binary result."""
    sums = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].isdigit():
            if not set(words[1]) <= {"0", "1"} or len(words[1]) != 4:
                raise ValueError(f"set {words[0]} gives {words[1]}")
            if int(words[0]) in sums:
                raise ValueError(f"set {words[0]} is printed twice")
            sums[int(words[0])] = int(words[1], 2)
        elif "$finish" not in line and line.strip():
            raise ValueError(f"cannot read {line!r}")
    missing = set(range(1024)) - set(sums)
    if missing:
        raise ValueError(f"{len(missing)} operand sets are not printed, the first is {min(missing)}")
    return sums


def simulate(netlist, tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; Icarus Verilog runs the gate-level simulation")
    models = [*sorted((ROOT / "verilog").glob("*.v")), KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    for model in models:
        if not model.exists():
            pytest.fail(f"{model} does not exist")

    executable = tmp_path / "block.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(TESTBENCH), str(netlist),
                               *map(str, models)], capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stderr}"
    run = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed:\n{run.stderr}"
    return read_sums(run.stdout)


@pytest.mark.parametrize("folder", [BLOCK, KIT_BLOCK], ids=["row_cells", "kit_cells"])
def test_routed_block_adds_all_1024_operand_sets(folder, tmp_path):
    sums = simulate(final(folder, "v"), tmp_path)
    for index, observed in sorted(sums.items()):
        values = operands(index)
        assert golden.column(values, 2) == sum(values), values
        assert observed == sum(values), f"operands {values} give {observed}"


def test_sum_reader_takes_a_full_run():
    text = "".join(f"{index} {sum(operands(index)):04b}\n" for index in range(1024)) + "bench.v:24: $finish called\n"
    assert read_sums(text)[1023] == 15


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "not printed"),
    (lambda lines: lines + [lines[0]], "printed twice"),
    (lambda lines: ["0 00x0"] + lines[1:], "gives"),
    (lambda lines: ["0 000"] + lines[1:], "gives"),
    (lambda lines: lines + ["ERROR: timing violation"], "cannot read"),
])
def test_sum_reader_refuses_a_short_or_garbled_run(change, message):
    lines = [f"{index} {sum(operands(index)):04b}" for index in range(1024)]
    with pytest.raises(ValueError, match=message):
        read_sums("\n".join(change(lines)))


# Masters

def test_routed_block_holds_every_row_cell_and_its_flops():
    found = read_def_components(final(BLOCK, "def").read_text())
    for master, count in {**ROW_CELLS, **FLOPS}.items():
        assert found[master] == count, f"{found[master]} of {master}, not {count}"
    stray = {master for master in found if master.startswith("jimco_")} - set(ROW_CELLS)
    assert not stray, f"unexpected row cells {stray}"


def test_kit_block_holds_no_row_cell():
    found = read_def_components(final(KIT_BLOCK, "def").read_text())
    assert not [master for master in found if master.startswith("jimco_")]
    assert found["sg13g2_dfrbp_1"] == FLOPS["sg13g2_dfrbp_1"]


# Cells between the registers

def test_row_cell_area_is_the_drawn_sizes():
    final(BLOCK, "odb")
    ours = block_report.measure(block_report.blocks()[0])
    assert sorted(cell.master for cell in ours["row_cells"]) == sorted(
        master for master, count in ROW_CELLS_BETWEEN.items() for _ in range(count))
    assert "slice[0].stage_cin1" not in {cell.name for cell in ours["row_cells"]}

    # 10 sites of 0.48 um for the restored XOR-XNOR, 8 for the plain one and the mux, 7 for the output XOR, and 3,
    # 3, 4 and 6 for the inverters, on a 3.78 um row
    by_hand = (8 * 10 + (2 + 6) * 8 + 2 * 7 + 11 * 3 + 1 * 3 + 2 * 4 + 1 * 6) * 0.48 * 3.78
    assert ours["row_area"] == pytest.approx(by_hand, rel=1e-4)


def test_between_reader_takes_each_cell():
    cells = read_between("\nslice[0].tree_a jimco_xorxnor2_1 14.5152\n_11_ sg13g2_nand3_1 7.2576\n")
    assert cells == [Cell("slice[0].tree_a", "jimco_xorxnor2_1", 14.5152), Cell("_11_", "sg13g2_nand3_1", 7.2576)]


@pytest.mark.parametrize("text, message", [
    ("", "no cell"),
    ("slice[0].tree_a jimco_xorxnor2_1\n", "cannot read"),
    ("slice[0].tree_a jimco_xorxnor2_1 14.5 extra\n", "cannot read"),
    ("slice[0].tree_a jimco_xorxnor2_1 wide\n", "cannot read"),
])
def test_between_reader_refuses_a_missing_or_garbled_list(text, message):
    with pytest.raises(ReportError, match=message):
        read_between(text)


def test_blocks_need_the_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ReportError, match="FLOW_HOME"):
        block_report.blocks()


# DEF reader

DEF = """DESIGN top ;
COMPONENTS 3 ;
    - first flop + PLACED ( 0 0 ) N ;
    - FILLER_0 fill
      + SOURCE DIST + PLACED ( 100 0 ) FS ;
    - second flop + PLACED ( 200 0 ) N ;
END COMPONENTS
"""


def test_def_reader_counts_every_component():
    assert read_def_components(DEF) == {"flop": 2, "fill": 1}


@pytest.mark.parametrize("text, message", [
    (DEF.replace("COMPONENTS 3", "COMPONENTS 4"), "where COMPONENTS says 4"),
    (DEF.replace("END COMPONENTS", ""), "no COMPONENTS"),
    (DEF.replace("- second flop", "second flop"), "cannot read"),
])
def test_def_reader_refuses_a_short_or_garbled_section(text, message):
    with pytest.raises(ReportError, match=message):
        read_def_components(text)


# OpenROAD report

def path_text(start, end, slack):
    required = 4.060
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by core_clock)
Path Group: core_clock
Path Type: max

     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
                     0.000    0.000   clock core_clock (rise edge)
                     0.161    0.161   clock network delay (propagated)
            0.061    0.000    0.161 ^ {start}/CLK (sg13g2_dfrbp_1)
   0.028    0.091    0.253    0.414 v {start}/Q (sg13g2_dfrbp_1)
            0.091    0.001    0.415 v gate/A (sg13g2_xor2_1)
   0.002    0.047    0.101    0.516 v gate/X (sg13g2_xor2_1)
            0.047    0.000    0.516 v {end}/D (sg13g2_dfrbp_1)
                              0.516   data arrival time

                     4.000    4.000   clock core_clock (rise edge)
                     0.171    4.171   clock network delay (propagated)
                     0.000    4.171   clock reconvergence pessimism
                              4.171 ^ {end}/CLK (sg13g2_dfrbp_1)
                    -0.111    4.060   library setup time
                              4.060   data required time
---------------------------------------------------------------------------
                              {required:.3f}   data required time
                             -0.516   data arrival time
---------------------------------------------------------------------------
                              {slack:.3f}   slack (MET)

"""


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.058639e-04 5.600494e-06 7.952909e-09 2.114724e-04  71.1%
Combinational        2.456308e-05 2.210800e-05 1.131278e-08 4.668240e-05  15.7%
Clock                1.504368e-05 2.407679e-05 7.808173e-08 3.919855e-05  13.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.454707e-04 5.178528e-05 9.734738e-08 2.973534e-04 100.0%
                            82.6%        17.4%         0.0%
"""


OVERLOADS = """max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
slice[1].tree_f/X                       0.0234    0.0372   -0.0138 (VIOLATED)

slice[1].tree_a/X                       0.0234    0.0423   -0.0189 (VIOLATED)

"""


BETWEEN = "gate sg13g2_xor2_1 9.072\n"


def report_text(period="4.000000", time_unit="1ns", paths=None, power=POWER, overloads=OVERLOADS, between=BETWEEN):
    paths = paths if paths is not None else path_text("first", "last", 3.544)
    return (f"== units\n time {time_unit}\n capacitance 1pF\n resistance 1kohm\n== period {period}\n"
            f"== timing\n{paths}\n== capacitance\n{overloads}== between\n{between}== power\n{power}== end\n")


def test_overloads_are_listed_most_overloaded_first_in_either_order():
    lines = OVERLOADS.splitlines()
    swapped = "\n".join(lines[:4] + lines[6:8] + lines[4:6]) + "\n"
    for text in (OVERLOADS, swapped):
        assert read_overloads(text) == [("slice[1].tree_a/X", 0.0234, 0.0423), ("slice[1].tree_f/X", 0.0234, 0.0372)]
    assert read_overloads("") == []
    assert read_report(report_text())["overloads"][0][0] == "slice[1].tree_a/X"


@pytest.mark.parametrize("text, message", [
    (OVERLOADS.replace("(VIOLATED)", "(MET)"), "cannot read"),
    (OVERLOADS.replace("-0.0138", "-0.0150"), "does not add up"),
    (OVERLOADS.replace("0.0372", "0.03?2"), "cannot read"),
])
def test_overload_reader_refuses_a_garbled_line(text, message):
    with pytest.raises(ReportError, match=message):
        read_overloads(text)


def test_path_reader_takes_each_stage():
    path = worst_path(path_text("first", "last", 3.544))
    assert [(stage.instance, stage.input_pin, stage.output_pin) for stage in path.stages] == \
        [("first", "CLK", "Q"), ("gate", "A", "X"), ("last", "D", "")]
    assert path.stages[1].wire_ns == pytest.approx(0.001)
    assert path.stages[1].cell_ns == pytest.approx(0.101)
    assert path.stages[1].cap_pf == pytest.approx(0.002)
    assert (path.launch_clock_ns, path.capture_clock_ns, path.setup_ns) == pytest.approx((0.161, 0.171, 0.111))
    assert (path.arrival_ns, path.required_ns, path.slack_ns) == pytest.approx((0.516, 4.060, 3.544))


def test_worst_path_is_the_least_slack_in_either_order():
    slow, fast = path_text("a", "b", 0.250), path_text("c", "d", 0.251)
    for text in (slow + fast, fast + slow):
        assert worst_path(text).endpoint == "b"


@pytest.mark.parametrize("text, message", [
    ("No paths found.\n", "no path"),
    (path_text("a", "b", 1.0).replace("slack (MET)", "margin"), "cannot read"),
    (path_text("a", "b", 1.0).replace("   0.002    0.047    0.101", "   0.002    0.047    n/a"), "cannot read"),
    (path_text("a", "b", 1.0).replace("library setup time", "library hold time"), "cannot read"),
    (path_text("a", "b", 1.0).split("                              0.516   data arrival time")[0], "incomplete"),
])
def test_path_reader_refuses_a_missing_or_garbled_path(text, message):
    with pytest.raises(ReportError, match=message):
        worst_path(text)


def test_power_reader_takes_each_group():
    power = read_power(POWER)
    assert power["Total"]["total"] == pytest.approx(2.973534e-04)
    assert power["Clock"]["switching"] == pytest.approx(2.407679e-05)


@pytest.mark.parametrize("text, message", [
    (POWER.replace("(Watts)", "(mW)"), "not in watts"),
    (POWER.replace("Total                2.454707e-04", "Total                2.45470?e-04"), "cannot read"),
    ("\n".join(line for line in POWER.splitlines() if not line.startswith("Total")), "no Total"),
])
def test_power_reader_refuses_a_missing_or_garbled_report(text, message):
    with pytest.raises(ReportError, match=message):
        read_power(text)


def test_fmax_is_one_over_period_less_slack():
    found = read_report(report_text())
    assert found["fmax_mhz"] == pytest.approx(1e3 / (4.0 - 3.544))

    # A negative slack is past the period and lowers fmax below the clock's 250 MHz
    slow = read_report(report_text(paths=path_text("first", "last", -0.001)))
    assert slow["fmax_mhz"] == pytest.approx(1e3 / 4.001)
    assert slow["fmax_mhz"] < 250


@pytest.mark.parametrize("text, message", [
    (report_text(time_unit="1ps"), "not in ns and pF"),
    (report_text().replace("== end\n", ""), "stops early"),
    (report_text().replace("== period 4.000000\n", ""), "no clock period"),
    (report_text(power=""), "power report"),
    (report_text().replace("== capacitance\n" + OVERLOADS, ""), "no capacitance"),
    (report_text().replace("== between\n" + BETWEEN, ""), "no between"),
    (report_text(between=""), "no cell"),
])
def test_report_reader_refuses_a_short_or_foreign_report(text, message):
    with pytest.raises(ReportError, match=message):
        read_report(text)
