import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jimco import golden
from jimco.benches import column
from jimco.characterise import spice
from jimco.characterise.measure import MeasureError
from tests.waves import stepped

ROOT = Path(__file__).parents[1]
VDD = 1.2
PERIOD = 2e-9
BITS = 2


def test_pin_levels_add_up_to_the_sum_of_the_operands():
    for operands in itertools.product(range(1 << BITS), repeat=column.OPERANDS):
        pins = column.levels_of(operands, BITS)
        total = sum(pins[f"sum_{bit}"] << bit for bit in range(BITS)) + \
            sum(pins[f"carry_{bit}"] << (bit + 1) for bit in range(BITS)) + \
            ((pins[f"cout1_{BITS - 1}"] + pins[f"cout2_{BITS - 1}"]) << BITS)
        assert total == sum(operands) == golden.column(list(operands), BITS)
        assert pins["x3_1"] == (operands[2] >> 1) & 1


def test_vectors_come_from_the_seed():
    assert column.vectors(8, 4, 1) == column.vectors(8, 4, 1)
    assert column.vectors(8, 4, 1) != column.vectors(8, 4, 2)
    assert len(column.vectors(8, 4, 1)) == 9


def test_pieces_take_every_vector_once_after_the_one_they_start_on():
    steps = list(range(33))
    runs = column.pieces(steps)
    assert len(runs) == column.PIECES
    assert [step for run in runs for step in run[1:]] == steps[1:]
    assert all(run[0] == previous[-1] for previous, run in zip(runs, runs[1:]))
    assert column.pieces(list(range(3))) == [[0, 1], [1, 2]]


def ideal(steps, times=None, current=None):
    """Pin waves that cross half the supply at times[(vector, pin)], or 100 ps into the vector, and a supply
    current (drawn current is negative, as ngspice gives it)."""
    times = times or {}
    states = [column.levels_of(operands, BITS) for operands in steps]
    waves = stepped(states, column.inputs(BITS) + column.outputs(BITS), PERIOD,
                    lambda index, pin: times.get((index, pin), 100e-12), VDD)
    waves["i(vdd)"] = np.zeros_like(waves["time"]) if current is None else current(waves["time"])
    return waves


# x1 of both bits rises, so sum_0 and sum_1 rise
STEPS = [(0, 0, 0, 0, 0), (3, 0, 0, 0, 0)]


def changed_pins(steps, kind):
    before, after = (column.levels_of(operands, BITS) for operands in steps)
    pins = column.inputs(BITS) if kind == "input" else column.outputs(BITS)
    return [pin for pin in pins if before[pin] != after[pin]]


def test_the_delay_runs_from_the_earliest_input_to_the_latest_output_in_either_order():
    inputs, outputs = changed_pins(STEPS, "input"), changed_pins(STEPS, "output")
    assert len(inputs) == 2 and len(outputs) == 2
    for early, late in (inputs, inputs[::-1]):
        for first, last in (outputs, outputs[::-1]):
            times = {(1, early): 50e-12, (1, late): 150e-12, (1, first): 500e-12, (1, last): 700e-12}
            found = column.measure_vectors(ideal(STEPS, times), STEPS, BITS, PERIOD)
            assert [(vector.verdict, vector.delay) for vector in found] == [("right", pytest.approx(650e-12, abs=1e-12))]


def test_a_glitch_on_an_output_that_keeps_its_level_counts_in_the_delay():
    waves = ideal(STEPS, {(1, pin): 300e-12 for pin in changed_pins(STEPS, "output")})
    quiet = next(pin for pin in column.outputs(BITS) if pin not in changed_pins(STEPS, "output"))
    time = waves["time"]
    level = waves[f"v({quiet})"][0]
    waves[f"v({quiet})"] = np.where((time > PERIOD + 900e-12) & (time < PERIOD + 1000e-12), VDD - level, level)
    found = column.measure_vectors(waves, STEPS, BITS, PERIOD)
    assert found[0].delay == pytest.approx(1000e-12 - 100e-12, abs=2e-12)


def test_a_wrong_output_is_never_timed_and_a_moving_one_is_late():
    steps = STEPS
    outputs = changed_pins(steps, "output")
    waves = ideal(steps)
    time = waves["time"]
    stuck = dict(waves)
    stuck[f"v({outputs[0]})"] = np.where(time > PERIOD, waves[f"v({outputs[0]})"][0], waves[f"v({outputs[0]})"])
    assert [(vector.verdict, vector.delay) for vector in column.measure_vectors(stuck, steps, BITS, PERIOD)] == \
        [("wrong", None)]
    moving = dict(waves)
    moving[f"v({outputs[0]})"] = np.where(time > 2 * PERIOD - 200e-12, 0.5 * VDD, waves[f"v({outputs[0]})"])
    assert column.measure_vectors(moving, steps, BITS, PERIOD)[0].verdict == "late"


def test_a_column_that_starts_wrong_fails():
    waves = ideal(STEPS)
    pin = column.outputs(BITS)[0]
    waves[f"v({pin})"] = VDD - waves[f"v({pin})"]
    with pytest.raises(MeasureError, match="starts from"):
        column.measure_vectors(waves, STEPS, BITS, PERIOD)


def vector(verdict="right", delay=3e-10, peak=1e-4, rms=5e-5, energy=1e-13):
    return column.Vector(verdict, delay, peak, rms, energy)


def test_figures_count_each_verdict_and_pick_the_worst_in_either_order():
    ours = [vector(delay=3e-10), vector("wrong", None), vector("late", None), vector(delay=5e-10), vector(delay=None)]
    kit = [vector(delay=2e-10)] * 5
    for order in (ours, ours[::-1]):
        found = column.figures(order, kit)
        assert (found["vectors"], found["wrong_vectors"], found["late_vectors"]) == (5, 1, 1)
        assert found["worst_ps"] == pytest.approx(500) and found["median_ps"] == pytest.approx(400)
        assert found["worst_ratio"] == pytest.approx(2.5)


def test_a_current_just_below_the_kit_is_no_miss_and_an_equal_one_is():
    kit = [vector(peak=2e-4, rms=1e-4), vector(peak=1e-4, rms=2e-4)]
    below = [vector(peak=2e-4 * 0.999, rms=1e-4 * 0.999), vector(peak=1e-4 * 0.999, rms=2e-4 * 0.999)]
    assert (column.figures(below, kit)["peak_misses"], column.figures(below, kit)["rms_misses"]) == (0, 0)
    equal = [vector(peak=2e-4, rms=1e-4 * 0.5), vector(peak=1e-4 * 0.5, rms=2e-4)]
    assert column.misses(equal, kit, "peak") == [1] and column.misses(equal, kit, "rms") == [2]
    found = column.figures(equal, kit)
    assert found["peak_ua"] == pytest.approx(200) and found["kit_rms_ua"] == pytest.approx(200)


def test_energy_ratio_is_ours_over_the_kits_mean():
    found = column.figures([vector(energy=1e-13), vector(energy=3e-13)], [vector(energy=4e-13)] * 2)
    assert (found["energy_fj"], found["kit_energy_fj"]) == (pytest.approx(200), pytest.approx(400))
    assert found["energy_ratio"] == pytest.approx(0.5)


def test_figures_fail_without_a_timed_vector_or_on_unequal_runs():
    with pytest.raises(column.ColumnError, match="no vector of the kit column"):
        column.figures([vector()], [vector("wrong", None)])
    with pytest.raises(column.ColumnError, match="ran 2 and 1"):
        column.figures([vector()] * 2, [vector()])


def test_supply_figures_of_a_pulse_against_a_hand_calculation():
    """A 200 uA pulse of 0.5 ns in a 2 ns window: peak 200 uA, RMS 200 uA times the root of a quarter,
    energy V times 100 fC."""
    time = np.linspace(0, 2e-9, 20001)
    current = -np.where((time >= 0.5e-9) & (time < 1e-9), 200e-6, 0.0)
    peak, rms, energy = column.supply(time, current, VDD, 0, 2e-9)
    assert peak == pytest.approx(200e-6)
    assert rms == pytest.approx(100e-6, rel=1e-3)
    assert energy * 1e15 == pytest.approx(VDD * 100, rel=1e-3)


def test_the_peak_is_the_larger_pulse_in_either_order_and_either_sense():
    time = np.linspace(0, 2e-9, 20001)
    first = (time >= 0.2e-9) & (time < 0.4e-9)
    second = (time >= 1.2e-9) & (time < 1.4e-9)
    for big, small in ((first, second), (second, first)):
        assert column.supply(time, -np.where(big, 300e-6, np.where(small, 100e-6, 0.0)), VDD, 0, 2e-9)[0] == \
            pytest.approx(300e-6)
    assert column.supply(time, np.where(first, 250e-6, 0.0), VDD, 0, 2e-9)[0] == pytest.approx(250e-6)
    with pytest.raises(MeasureError, match="not a number"):
        column.supply(time, np.full_like(time, np.nan), VDD, 0, 2e-9)


def test_misses_are_written_with_their_vectors(tmp_path):
    steps = [(0, 0, 0, 0, 0), (1, 0, 0, 0, 0), (1, 1, 0, 0, 0)]
    ours, kit = [vector(peak=3e-4), vector(peak=0.5e-4, rms=1e-4)], [vector(peak=2e-4), vector(rms=2e-4)]
    column.write_misses(tmp_path / "misses.csv", steps, ours, kit)
    lines = (tmp_path / "misses.csv").read_text().splitlines()
    assert lines[1:] == ["1,0 0 0 0 0,1 0 0 0 0,300.0,200.0,50.0,50.0"]


def test_the_bench_fails_without_its_environment_or_a_known_corner(tmp_path):
    command = [sys.executable, "-m", "jimco.benches.column", "--vectors", "1"]
    bare = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={"PATH": ""})
    assert bare.returncode == 2 and "is not set" in bare.stderr
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "nokit_1p00V"}
    unknown = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    assert unknown.returncode == 2 and "no vector period" in unknown.stderr


# Slice column, and the cell column of the study

BENCH_FIGURES = ["vectors", "wrong_vectors", "late_vectors", "worst_ps", "median_ps", "peak_ua", "rms_ua", "energy_fj",
                 "kit_wrong_vectors", "kit_late_vectors", "kit_worst_ps", "kit_median_ps", "kit_peak_ua", "kit_rms_ua",
                 "kit_energy_fj", "worst_ratio", "energy_ratio", "peak_misses", "rms_misses"]
CELL_FIGURES = ["cell_wrong_vectors", "cell_late_vectors", "cell_worst_ps", "cell_median_ps", "cell_peak_ua",
                "cell_rms_ua", "cell_energy_fj", "cell_worst_ratio", "cell_energy_ratio", "cell_peak_misses",
                "cell_rms_misses"]


def instances(lines, cell):
    return [line.split() for line in lines if line.startswith("x") and line.split()[-1] == cell]


def test_the_slice_column_is_one_block_a_bit_with_carries_joined_by_name_and_sub_on_vss():
    steps = [(0, 0, 0, 0, 0), (3, 1, 2, 0, 1)]
    netlists = column.netlists("slices")
    lines = column.deck("header.spice", netlists, steps, BITS, PERIOD, "column.raw", "slices", inner=True)
    assert f".include {netlists[0]}" in lines and netlists[0].name == "jimco_c52_slice.spice"

    slices = instances(lines, "jimco_c52_slice")
    assert [words[0] for words in slices] == ["xslice_0", "xslice_1"]
    for bit, words in enumerate(slices):
        ports = dict(zip(column.SLICE_PORTS, words[1:-1], strict=True))
        assert {port: ports[port] for port in ("x1", "x5", "sum", "carry", "cout1", "cout2")} == \
            {"x1": f"x1_{bit}", "x5": f"x5_{bit}", "sum": f"sum_{bit}", "carry": f"carry_{bit}",
             "cout1": f"cout1_{bit}", "cout2": f"cout2_{bit}"}
        carries = ("vss", "vss") if bit == 0 else (f"cout1_{bit - 1}", f"cout2_{bit - 1}")
        assert (ports["cin1"], ports["cin2"]) == carries
        assert (ports["vdd"], ports["vss"], ports["sub"]) == ("vdd", "vss", "vss")

    # Buffers on every pin and no cell of the other columns
    buffers = {words[0]: words[1:3] for words in instances(lines, "sg13g2_buf_1")}
    assert buffers == {f"xb{pin}": [pin, f"s{pin}"] for pin in column.inputs(BITS)} | \
        {f"xb{pin}": [f"o{pin}", pin] for pin in column.outputs(BITS)}
    assert {line.split()[-1] for line in lines if line.startswith("x")} == {"jimco_c52_slice", "sg13g2_buf_1"}
    assert [line for line in lines if line.startswith("vdd ")] == ["vdd vdd 0 {vdd}"]

    # The tree's nets are saved from inside the block
    saved = next(line for line in lines if line.startswith("write ")).split()
    assert {"v(xslice_1.g)", "v(xslice_0.a)", "v(cout1_0)"} <= set(saved)
    assert column.drivers(BITS, "slices")["xslice_1.c"] == ["xslice_1.a", "xslice_1.b"]


def test_a_slice_netlist_with_other_ports_or_none_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(column, "EXTRACTED", tmp_path)
    with pytest.raises(column.ColumnError, match="jimco_c52_slice.spice is missing"):
        column.netlists("slices")
    (tmp_path / "sg13g2_buf_1.spice").write_text("")
    for case, message in (("c52_slice_swapped_ports.spice", "has ports x1 x2 x3 x4 x5 cin2 cin1"),
                          ("c52_slice_no_subckt.spice", "holds no jimco_c52_slice")):
        (tmp_path / "jimco_c52_slice.spice").write_text((ROOT / "tests" / "cases" / case).read_text())
        with pytest.raises(column.ColumnError, match=message):
            column.netlists("slices")


def test_the_bench_figures_are_the_slice_columns_and_the_cell_ones_follow_in_the_study():
    slices = [vector(delay=3e-10, peak=1e-4), vector(delay=5e-10, energy=2e-13)]
    kit = [vector(delay=2e-10, peak=2e-4), vector(delay=4e-10, rms=1e-5)]
    cells = [vector(delay=6e-10, peak=3e-4, energy=3e-13), vector("late", None)]
    bench, study = column.figures(slices, kit), column.figures(slices, kit, cells)
    assert list(bench) == BENCH_FIGURES
    assert list(study) == BENCH_FIGURES + CELL_FIGURES
    assert {name: study[name] for name in BENCH_FIGURES} == bench
    assert bench["worst_ps"] == pytest.approx(500) and bench["worst_ratio"] == pytest.approx(1.25)
    assert study["cell_worst_ps"] == pytest.approx(600) and study["cell_worst_ratio"] == pytest.approx(1.5)
    assert study["cell_late_vectors"] == 1 and study["cell_peak_ua"] == pytest.approx(300)
    assert study["cell_energy_fj"] == pytest.approx(200) and study["cell_energy_ratio"] == pytest.approx(2)


def test_the_bench_runs_the_slice_and_kit_columns_alone():
    assert column.BENCH == ("slices", "kit")
    assert column.PREFIXES["slices"] == "" and column.CELLS["slices"][0] == "jimco_c52_slice"


def test_signoffs_netlist_stands_for_the_slice_alone(tmp_path):
    own = tmp_path / "signoff.spice"
    own.write_text((column.EXTRACTED / "jimco_c52_slice.spice").read_text())
    assert column.netlists("slices", own)[0] == own
    assert column.netlists("kit", own) == column.netlists("kit")


def test_cell_misses_count_against_the_kit_in_either_order():
    slices = [vector(peak=9e-4, rms=9e-4)]
    for mine, theirs, missed in ((2.5e-4, 2e-4, [1]), (2e-4, 2.5e-4, []), (2e-4 * 0.999, 2e-4, []), (2e-4, 2e-4, [1])):
        cells, kit = [vector(peak=mine, rms=mine)], [vector(peak=theirs, rms=theirs)]
        found = column.figures(slices, kit, cells)
        assert column.misses(cells, kit, "peak") == column.misses(cells, kit, "rms") == missed
        assert (found["cell_peak_misses"], found["cell_rms_misses"]) == (len(missed), len(missed))
        assert (found["peak_misses"], found["rms_misses"]) == (1, 1)

    # Peak and RMS counted apart, each way round
    kit = [vector(peak=2e-4, rms=2e-4)]
    for peak, rms, counts in ((3e-4, 1e-4, (1, 0)), (1e-4, 3e-4, (0, 1))):
        found = column.figures(slices, kit, [vector(peak=peak, rms=rms)])
        assert (found["cell_peak_misses"], found["cell_rms_misses"]) == counts


def test_the_cell_columns_loudest_vector_is_picked_in_either_order():
    quiet, loud = vector(peak=1e-4, rms=0.5e-4), vector(peak=3e-4, rms=2e-4)
    for cells in ([quiet, loud], [loud, quiet]):
        found = column.figures([vector()] * 2, [vector()] * 2, cells)
        assert (found["cell_peak_ua"], found["cell_rms_ua"]) == (pytest.approx(300), pytest.approx(200))


def test_cell_figures_fail_without_a_timed_vector_or_on_unequal_runs():
    with pytest.raises(column.ColumnError, match="no vector of the cell column"):
        column.figures([vector()], [vector()], [vector("wrong", None)])
    with pytest.raises(column.ColumnError, match="ran 2 and 2 and 1"):
        column.figures([vector()] * 2, [vector()] * 2, [vector()])


def test_cell_misses_are_written_under_their_own_names(tmp_path):
    steps = [(0, 0, 0, 0, 0), (1, 0, 0, 0, 0), (1, 1, 0, 0, 0)]
    cells, kit = [vector(peak=0.5e-4, rms=0.4e-4), vector(peak=3e-4)], [vector(peak=2e-4), vector(peak=2e-4)]
    column.write_misses(tmp_path / "cell_misses.csv", steps, cells, kit, "cell_")
    assert (tmp_path / "cell_misses.csv").read_text().splitlines() == [
        "vector,operands_before,operands_after,cell_peak_ua,kit_peak_ua,cell_rms_ua,kit_rms_ua",
        "2,1 0 0 0 0,1 1 0 0 0,300.0,200.0,50.0,50.0"]


def test_a_slice_column_vector_against_ngspice_measures_at_a_1ps_step(tmp_path):
    """The first vector of a one-bit slice column as the bench measures it, against ngspice's own measures of the
    same vector on a run with a 1 ps step."""
    corner = spice.corners()["typ_1p20V_25C"]
    period, bits, half = column.PERIODS[corner.name], 1, corner.vdd / 2
    steps = column.vectors(1, bits, 1)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header(corner, [], "slice column")[1:]) + "\n")
    lines = column.deck(header, column.netlists("slices"), steps, bits, period, "column.raw", "slices")
    spice.simulate(lines, tmp_path / "bench", "column")
    bench = column.measure_vectors(spice.read_raw(tmp_path / "bench" / "column.raw"), steps, bits, period)[0]

    # Every pin's first (input) or last (output) half-supply crossing in the vector, where it crosses at all
    window = f"from={period:.4e} to={2 * period:.4e}"
    measures = [f"meas tran low min i(vdd) {window}", f"meas tran high max i(vdd) {window}",
                f"meas tran rms rms i(vdd) {window}", f"meas tran charge integ i(vdd) {window}"]
    for pin in column.inputs(bits) + column.outputs(bits):
        which = "cross=1" if pin in column.inputs(bits) else "cross=last"
        measures += [f"meas tran top_{pin} max v({pin}) {window}", f"meas tran bottom_{pin} min v({pin}) {window}",
                     f"if top_{pin} gt {half} and bottom_{pin} lt {half}",
                     f"meas tran at_{pin} when v({pin})={half} {which} {window}", "end"]
    lines = [re.sub(r" 0 [\d.e-]+$", " 0 1e-12", line) if line.startswith("tran ") else line
             for line in lines if not line.startswith(("write ", "set filetype"))]
    lines[lines.index(".endc"):lines.index(".endc")] = measures
    output = spice.simulate(lines, tmp_path / "second", "second")
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)}

    before, after = (column.levels_of(operands, bits) for operands in steps)
    crossed = {pin for pin in column.inputs(bits) + column.outputs(bits) if f"at_{pin}" in found}
    assert {pin for pin in column.inputs(bits) if pin in crossed} == \
        {pin for pin in column.inputs(bits) if before[pin] != after[pin]}
    assert {pin for pin in column.outputs(bits) if before[pin] != after[pin]} <= crossed
    delay = max(found[f"at_{pin}"] for pin in column.outputs(bits) if pin in crossed) - \
        min(found[f"at_{pin}"] for pin in column.inputs(bits) if pin in crossed)

    assert bench.verdict == "right"
    assert bench.delay == pytest.approx(delay, rel=0.02, abs=3e-12)
    assert bench.peak == pytest.approx(max(-found["low"], found["high"]), rel=0.02)
    assert bench.rms == pytest.approx(found["rms"], rel=0.02)
    assert bench.energy * 1e15 == pytest.approx(-corner.vdd * found["charge"] * 1e15, rel=0.02)
