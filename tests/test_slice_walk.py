import itertools
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jimco import datasheet, golden
from jimco.benches import levels, slice_walk
from jimco.benches.column import Vector
from jimco.characterise import liberty, spice
from jimco.characterise.measure import MeasureError
from jimco.slices import c52, fa
from tests.waves import stepped

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]
VDD = 1.2
FA, C52 = fa.NAME, c52.NAME
PERIOD = slice_walk.BENCHES[FA].periods["typ_1p20V_25C"]
C52_PERIOD = slice_walk.BENCHES[C52].periods["typ_1p20V_25C"]


def ideal(steps, crossings=None, current=None, name=FA, period=PERIOD):
    """Pin waves that cross half the supply at crossings[(transition, pin)], or 100 ps into it, and a supply
    current (drawn current is negative, as ngspice gives it)."""
    crossings = crossings or {}
    pins = slice_walk.BENCHES[name].inputs + slice_walk.BENCHES[name].outputs
    states = [slice_walk.levels_of(name, vector) for vector in steps]
    waves = stepped(states, pins, period, lambda index, pin: crossings.get((index, pin), 100e-12), VDD)
    waves["i(vdd)"] = np.zeros_like(waves["time"]) if current is None else current(waves["time"])
    return waves


def vector(verdict="right", delay=1e-10, peak=1e-4, energy=1e-14):
    return Vector(verdict, delay, peak, 0.0, energy)


def flipped_pin(first, second):
    moved = [pin for pin, before, after in zip(c52.PORTS.split(), first, second) if before != after]
    return moved[0] if len(moved) == 1 else None


# Walks

def test_the_full_adder_walk_takes_every_ordered_pair_once_and_is_the_same_on_every_call():
    steps, sampled = slice_walk.walk(FA)
    pairs = list(zip(steps, steps[1:]))
    every = [(first, second) for first in itertools.product((0, 1), repeat=3)
             for second in itertools.product((0, 1), repeat=3) if first != second]
    assert len(pairs) == len(every) == sampled == 56
    assert sorted(pairs) == sorted(every)
    assert steps[0] == steps[-1] == (0, 0, 0)
    assert slice_walk.walk(FA) == (steps, sampled)


def test_the_c52_walk_is_random_moves_then_every_flip_of_x1_and_x2_and_is_the_same_on_every_call():
    steps, sampled = slice_walk.walk(C52)
    assert slice_walk.walk(C52) == (steps, sampled)
    assert slice_walk.FLIPPED == ("x1", "x2")

    # 128 random moves, then 2 flips from each of 128 vectors and 31 moves between the 32 groups of x1 and x2
    assert sampled == slice_walk.RANDOM_STEPS == 128
    assert len(steps) - 1 == 128 + 256 + 31 == 415
    assert steps[0] == (0,) * 7

    moves = list(zip(steps, steps[1:]))
    assert steps[:129] == slice_walk.random_walk(7, 128, slice_walk.SEED)
    assert steps[:129] != slice_walk.random_walk(7, 128, slice_walk.SEED + 1)
    assert all(first != second for first, second in moves[:128])
    assert len({second for _, second in moves[:128]}) > 64

    flips = moves[128:]
    pins = [flipped_pin(first, second) for first, second in flips]
    assert None not in pins
    ours = sorted(move for move, pin in zip(flips, pins) if pin in ("x1", "x2"))
    every = sorted((vector, vector[:at] + (1 - vector[at],) + vector[at + 1:])
                   for vector in itertools.product((0, 1), repeat=7) for at in (0, 1))
    assert ours == every
    assert sum(pin not in ("x1", "x2") for pin in pins) == 31


def test_a_walk_whose_edges_are_not_one_circuit_fails():
    with pytest.raises(slice_walk.WalkError, match="one circuit"):
        slice_walk.circuit({0: [1], 1: [0], 2: [3], 3: [2]}, 0)


# Pin levels and wiring

def test_pin_levels_follow_the_equations_of_a_full_adder():
    for vector in itertools.product((0, 1), repeat=3):
        found = slice_walk.levels_of(FA, vector)
        assert {pin: found[pin] for pin in ("S", "CO")} == golden.full_adder(*vector)
        assert (found["A"], found["B"], found["CI"]) == vector


def test_pin_levels_of_the_c52_slice_follow_the_papers_equations():
    for vector in itertools.product((0, 1), repeat=7):
        found = slice_walk.levels_of(C52, vector)
        assert {pin: found[pin] for pin in golden.SLICE_OUTPUTS} == golden.equations(*vector)
        assert tuple(found[pin] for pin in golden.CELLS[C52].inputs) == vector
    assert slice_walk.levels_of(C52, (1, 0, 0, 0, 0, 0, 0))["x1"] == 1


def test_a_vector_of_the_wrong_width_or_not_of_bits_fails():
    for wrong in ((0, 1), (0,) * 8, (0, 2, 0, 0, 0, 0, 0)):
        with pytest.raises(slice_walk.WalkError, match="takes 7 input bits"):
            slice_walk.levels_of(C52, wrong)
    with pytest.raises(slice_walk.WalkError, match="no bench compares jimco_xor2_1"):
        slice_walk.walk("jimco_xor2_1")


def subckt_ports(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make first")
    line = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
    return [port.lower() for port in line.split()[2:]]


def kit_outputs(name, inputs):
    """The nets of the kit composite as wired, evaluated in logic from the kit's own port order."""
    functions = {"sg13g2_xor2_1": lambda pins: pins["a"] ^ pins["b"],
                 "sg13g2_mux2_1": lambda pins: pins["a1"] if pins["s"] else pins["a0"]}
    nets = {pin.lower(): level for pin, level in inputs.items()}
    waiting = [line.split() for line in slice_walk.device_lines(name, "kit")]
    while waiting:
        ready = [words for words in waiting
                 if all(net in nets for port, net in zip(subckt_ports(words[-1]), words[1:-1])
                        if port not in ("x", "vdd", "vss"))]
        assert ready, "the kit composite has a loop or an undriven net"
        for words in ready:
            pins = dict(zip(subckt_ports(words[-1]), words[1:-1]))
            nets[pins["x"]] = functions[words[-1]]({port: nets[net] for port, net in pins.items()
                                                    if port not in ("x", "vdd", "vss")})
            waiting.remove(words)
    return nets


def test_the_kit_composites_as_wired_are_the_golden_functions():
    for vector in itertools.product((0, 1), repeat=3):
        nets = kit_outputs(FA, dict(zip(("A", "B", "CI"), vector)))
        assert {"S": nets["s"], "CO": nets["co"]} == golden.full_adder(*vector)
    for vector in itertools.product((0, 1), repeat=7):
        nets = kit_outputs(C52, dict(zip(golden.CELLS[C52].inputs, vector)))
        assert {pin: nets[pin] for pin in golden.SLICE_OUTPUTS} == golden.equations(*vector)
    counts = [line.split()[-1] for line in slice_walk.device_lines(C52, "kit")]
    assert (counts.count("sg13g2_xor2_1"), counts.count("sg13g2_mux2_1"), len(counts)) == (6, 3, 9)


@pytest.mark.parametrize("module", [fa, c52])
def test_our_slice_takes_its_port_order(module):
    ours = slice_walk.device_lines(module.NAME, "ours")
    assert ours[0].split()[1:-1] == [port.lower() for port in module.PORTS.split()] == subckt_ports(module.NAME)
    assert ours[1] == "vsub sub 0 0"


# Measurement on ideal waves

# A rises, B and CI fall, so S rises and CO falls
BOTH = [(0, 1, 1), (1, 0, 0)]


def test_the_delay_runs_from_the_earliest_input_to_the_latest_changed_output_in_either_order():
    for early, middle, late in (("A", "B", "CI"), ("CI", "B", "A")):
        for first, last in (("S", "CO"), ("CO", "S")):
            crossings = {(1, early): 50e-12, (1, middle): 150e-12, (1, late): 250e-12,
                         (1, first): 500e-12, (1, last): 700e-12}
            found = slice_walk.measure_walk(FA, ideal(BOTH, crossings), BOTH, PERIOD)
            assert [(item.verdict, item.delay) for item in found] == [("right", pytest.approx(650e-12, abs=1e-12))]


def test_a_c52_delay_ends_on_the_output_that_changed_and_not_on_a_glitch_of_another():
    # x1 and x2 rise, so A stays low and only cout1 changes, to x1
    steps = [(0,) * 7, (1, 1, 0, 0, 0, 0, 0)]
    assert [pin for pin in golden.SLICE_OUTPUTS if slice_walk.levels_of(C52, steps[1])[pin]] == ["cout1"]
    for early, late in (("x1", "x2"), ("x2", "x1")):
        waves = ideal(steps, {(1, early): 50e-12, (1, late): 150e-12, (1, "cout1"): 400e-12},
                      name=C52, period=C52_PERIOD)
        time = waves["time"]
        waves["v(sum)"] = np.where((time > C52_PERIOD + 600e-12) & (time < C52_PERIOD + 650e-12), VDD,
                                   waves["v(sum)"])
        found = slice_walk.measure_walk(C52, waves, steps, C52_PERIOD)
        assert [(item.verdict, item.delay) for item in found] == [("right", pytest.approx(350e-12, abs=1e-12))]


def test_an_output_that_keeps_its_level_is_not_timed():
    steps = [(0, 0, 0), (1, 0, 0), (0, 1, 0)]
    waves = ideal(steps, {(1, "S"): 300e-12})
    time = waves["time"]

    # CO keeps its level through both transitions but glitches late in the first
    glitch = (time > PERIOD + 600e-12) & (time < PERIOD + 650e-12)
    waves["v(co)"] = np.where(glitch, VDD, waves["v(co)"])
    found = slice_walk.measure_walk(FA, waves, steps, PERIOD)
    assert found[0].delay == pytest.approx(300e-12 - 100e-12, abs=1e-12)
    assert (found[1].verdict, found[1].delay) == ("right", None)


def test_a_wrong_settled_level_is_counted_and_never_timed_just_past_the_limit():
    steps = [(0, 0, 0), (1, 0, 0)]
    for share, verdict in ((1 - levels.WRONG_SHARE + 0.01, "right"), (1 - levels.WRONG_SHARE - 0.01, "wrong")):
        waves = ideal(steps)
        time = waves["time"]
        waves["v(s)"] = np.where(time > PERIOD + 200e-12, share * VDD, waves["v(s)"])
        found = slice_walk.measure_walk(FA, waves, steps, PERIOD)
        assert found[0].verdict == verdict
        assert (found[0].delay is None) == (verdict == "wrong")
    assert slice_walk.figures(found + [vector()] * 55, slice_walk.walk(FA)[0])["wrong"] == 1


def test_an_output_still_moving_just_inside_the_last_window_is_late():
    steps = [(0, 0, 0), (1, 0, 0)]

    # The ideal edge is 20 ps long, so it ends 10 ps after its crossing
    for crossing, verdict in ((PERIOD - levels.WINDOW - 20e-12, "right"), (PERIOD - levels.WINDOW, "late")):
        found = slice_walk.measure_walk(FA, ideal(steps, {(1, "S"): crossing}), steps, PERIOD)
        assert found[0].verdict == verdict
        assert (found[0].delay is None) == (verdict == "late")


def test_a_slice_that_starts_wrong_fails():
    waves = ideal(BOTH)
    waves["v(co)"] = VDD - waves["v(co)"]
    with pytest.raises(MeasureError, match="starts from"):
        slice_walk.measure_walk(FA, waves, BOTH, PERIOD)


def test_energy_and_peak_land_in_the_transition_that_draws_them():
    """A 200 uA pulse of 0.5 ns in the second transition: V times 100 fC there and nothing in the first."""
    steps = [(0, 0, 0), (1, 0, 0), (1, 1, 0)]
    pulse = lambda time: -np.where((time >= 2 * PERIOD + 0.2e-9) & (time < 2 * PERIOD + 0.7e-9), 200e-6, 0.0)
    found = slice_walk.measure_walk(FA, ideal(steps, current=pulse), steps, PERIOD)
    assert (found[0].energy, found[0].peak) == (0.0, 0.0)
    assert found[1].energy * 1e15 == pytest.approx(VDD * 100, rel=2e-3)
    assert found[1].peak == pytest.approx(200e-6)


def write_raw(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    head = ["Title: * test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {waves['time'].size}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([waves[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_a_garbled_cut_short_or_incomplete_run_fails(tmp_path):
    waves = ideal(BOTH)
    write_raw(tmp_path / "good.raw", waves)
    assert slice_walk.measure_walk(FA, spice.read_raw(tmp_path / "good.raw"), BOTH, PERIOD)[0].verdict == "right"

    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.read_raw(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.read_raw(tmp_path / "garbled.raw")

    short = waves["time"] < 2 * PERIOD - 1e-12
    with pytest.raises(MeasureError, match="stopped"):
        slice_walk.measure_walk(FA, {name: values[short] for name, values in waves.items()}, BOTH, PERIOD)
    with pytest.raises(MeasureError, match="no wave of CO"):
        slice_walk.measure_walk(FA, {name: values for name, values in waves.items() if name != "v(co)"},
                                BOTH, PERIOD)
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        slice_walk.measure_walk(FA, {name: values for name, values in waves.items() if name != "i(vdd)"},
                                BOTH, PERIOD)


def test_a_c52_run_without_one_output_fails():
    steps = [(0,) * 7, (1, 1, 0, 0, 0, 0, 0)]
    waves = ideal(steps, name=C52, period=C52_PERIOD)
    del waves["v(cout2)"]
    with pytest.raises(MeasureError, match="no wave of cout2"):
        slice_walk.measure_walk(C52, waves, steps, C52_PERIOD)


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(slice_walk, "EXTRACTED", tmp_path)
    with pytest.raises(slice_walk.WalkError, match="jimco_c52_slice.spice is missing"):
        slice_walk.netlists(C52, "ours")


def test_stored_figures_read_back_and_a_missing_garbled_or_incomplete_file_fails(tmp_path):
    with pytest.raises(slice_walk.WalkError, match="run make first"):
        slice_walk.stored(tmp_path)
    path = tmp_path / slice_walk.FIGURES
    found = slice_walk.figures([vector() for _ in range(56)], slice_walk.walk(FA)[0])
    for text, message in (('{"ours": ', "garbled"), (json.dumps({"ours": found}), "our slice and the kit's"),
                          (json.dumps({"ours": found, "kit": found | {"extra": 1}}), "the kit figures are not")):
        path.write_text(text)
        with pytest.raises(slice_walk.WalkError, match=message):
            slice_walk.stored(tmp_path)
    path.write_text(json.dumps({"ours": found, "kit": found}))
    assert slice_walk.stored(tmp_path) == {"ours": found, "kit": found}


# Figures of a walk

def test_worst_delay_and_largest_peak_pick_the_largest_in_either_order():
    steps = slice_walk.walk(FA)[0]
    for big, small in ((5, 40), (40, 5)):
        transitions = [vector() for _ in range(56)]
        transitions[big] = vector(delay=3e-10, peak=5e-4)
        transitions[small] = vector(delay=2e-10, peak=4e-4)
        found = slice_walk.figures(transitions, steps)
        where = f"{slice_walk.label(steps[big])}->{slice_walk.label(steps[big + 1])}"
        assert (found["worst_ps"], found["worst_at"]) == (pytest.approx(300), where)
        assert (found["peak_ua"], found["peak_at"]) == (pytest.approx(500), where)
        assert found["median_ps"] == pytest.approx(100)


def test_the_c52_worst_its_peak_and_the_largest_peak_are_picked_apart_in_either_order():
    steps, sampled = slice_walk.walk(C52)
    for slow, loud in ((30, 300), (300, 30)):
        transitions = [vector() for _ in range(415)]
        transitions[slow] = vector(delay=1.3e-9, peak=2e-4)
        transitions[loud] = vector(delay=1.2e-9, peak=6e-4)
        found = slice_walk.figures(transitions, steps, sampled)
        at = lambda index: f"{slice_walk.label(steps[index])}->{slice_walk.label(steps[index + 1])}"
        assert (found["worst_ps"], found["worst_at"], found["worst_index"]) == (pytest.approx(1300), at(slow), slow)
        assert found["worst_peak_ua"] == pytest.approx(200)
        assert (found["peak_ua"], found["peak_at"], found["peak_index"]) == (pytest.approx(600), at(loud), loud)
        assert len(found["worst_at"]) == 2 * 7 + 2


def test_the_median_and_mean_take_the_sample_alone_and_the_extremes_take_the_whole_walk():
    steps, sampled = slice_walk.walk(C52)
    transitions = [vector(delay=2e-10, energy=1e-13)] * sampled + [vector(delay=9e-10, energy=5e-13)] * (415 - sampled)
    found = slice_walk.figures(transitions, steps, sampled)
    assert (found["transitions"], found["sampled"], found["timed"]) == (415, 128, 415)
    assert (found["median_ps"], found["energy_fj"]) == (pytest.approx(200), pytest.approx(100))
    assert (found["worst_ps"], found["worst_index"]) == (pytest.approx(900), sampled)


def test_a_sample_just_past_the_walk_or_empty_or_untimed_fails():
    steps, sampled = slice_walk.walk(C52)
    transitions = [vector()] * 415
    assert slice_walk.figures(transitions, steps, 415)["sampled"] == 415
    for wrong in (416, 0):
        with pytest.raises(slice_walk.WalkError, match="does not fit"):
            slice_walk.figures(transitions, steps, wrong)
    with pytest.raises(slice_walk.WalkError, match="no transition of the sample"):
        slice_walk.figures([vector(delay=None)] * sampled + [vector()] * (415 - sampled), steps, sampled)


def test_figures_count_verdicts_and_average_energy_over_every_transition():
    transitions = [vector()] * 52 + [vector("wrong", None), vector("late", None), vector(delay=None),
                                     vector(energy=57e-14)]
    found = slice_walk.figures(transitions, slice_walk.walk(FA)[0])
    assert (found["transitions"], found["timed"], found["wrong"], found["late"]) == (56, 53, 1, 1)
    assert found["energy_fj"] == pytest.approx((55 * 10 + 570) / 56)


def test_figures_fail_without_a_timed_transition_or_with_one_missing():
    with pytest.raises(slice_walk.WalkError, match="no transition is timed"):
        slice_walk.figures([vector(delay=None)] * 56, slice_walk.walk(FA)[0])
    with pytest.raises(slice_walk.WalkError, match="55 transitions"):
        slice_walk.figures([vector()] * 55, slice_walk.walk(FA)[0])


def test_the_bench_fails_on_an_unknown_corner_or_slice(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jimco.benches.slice_walk", C52, "--corner", "nokit_1p00V"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "no corner" in result.stderr
    result = subprocess.run([sys.executable, "-m", "jimco.benches.slice_walk", "jimco_xor2_1",
                             "--corner", "typ_1p20V_25C"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "invalid choice" in result.stderr
    with pytest.raises(slice_walk.WalkError, match="no vector period"):
        slice_walk.run(spice.Corner("nokit_1p00V", "tt", 1.0, 25), C52, tmp_path)


# Datasheets of the slices

def bench_figures(late=0, wrong=0, name=FA):
    found = {"transitions": 56, "sampled": 56, "timed": 44, "wrong": 0, "late": 0, "worst_ps": 325.0,
             "worst_at": "000->100", "worst_index": 0, "worst_peak_ua": 301.2, "median_ps": 132.0,
             "energy_fj": 55.66, "peak_ua": 384.7, "peak_at": "000->111", "peak_index": 1}
    kit = found | {"worst_ps": 273.0, "worst_at": "111->100", "worst_peak_ua": 247.6, "peak_ua": 447.6,
                   "peak_at": "111->000"}
    if name == C52:
        found |= {"transitions": 415, "sampled": 128, "timed": 380, "worst_at": "0000000->1000000",
                  "peak_at": "1011000->0011000"}
        kit |= {"transitions": 415, "sampled": 128, "timed": 380, "worst_at": "0011000->1011000",
                "peak_at": "1101000->1001000"}
    bench = {corner: {"ours": dict(found), "kit": dict(kit)} for corner in datasheet.CORNERS}
    bench[datasheet.CORNERS[1]]["kit"].update(late=late, wrong=wrong)
    return bench


def test_the_datasheet_refuses_a_bench_with_one_late_or_wrong_transition():
    assert datasheet.checked_bench(FA, bench_figures())
    for counts in ({"late": 1}, {"wrong": 1}):
        with pytest.raises(slice_walk.WalkError, match="kit jimco_fa_slice at slow"):
            datasheet.checked_bench(FA, bench_figures(**counts))


def liberty_table(kind, base):
    """A 5 by 5 table whose value at (i, j) is base + 10 ps i + 1 ps j."""
    rows = ", ".join('"' + ", ".join(f"{base + 0.01 * i + 0.001 * j:g}" for j in range(5)) + '"' for i in range(5))
    return (f'{kind} (delay_5x5) {{ index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074"); '
            f'index_2 ("0.001, 0.039, 0.108, 0.18, 0.3"); values ({rows}); }}')


def slice_liberty(name, inputs, arcs_of, slower_first, capacitances, area, leave_out=None):
    """Two arcs for each related pin of each output; the slower arc has rise 0.5 ns and fall 0.4 ns, the
    other 0.3 and 0.2; transitions are 0.1 ns below the delays."""
    arcs = []
    for when, (rise, fall) in zip(("!w", "w"), ((0.5, 0.4), (0.3, 0.2)) if slower_first else ((0.3, 0.2), (0.5, 0.4))):
        tables = " ".join(liberty_table(kind, value) for kind, value in
                          (("cell_rise", rise), ("cell_fall", fall),
                           ("rise_transition", rise - 0.1), ("fall_transition", fall - 0.1)))
        arcs.append((when, tables))
    pins = [f"pin ({pin}) {{ direction : input; capacitance : {capacitance}; }}"
            for pin, capacitance in zip(inputs, capacitances)]
    for output, related_pins in arcs_of.items():
        timing = " ".join(f'timing () {{ related_pin : "{related}"; when : "{when}"; {tables} }}'
                          for related in related_pins if (related, output) != leave_out for when, tables in arcs)
        pins.append(f"pin ({output}) {{ direction : output; max_capacitance : 0.3; {timing} }}")
    return liberty.parse(f"library (ours) {{ cell ({name}) {{ area : {area}; " + " ".join(pins) + " } }")


# The slow corner's inputs are 1 fF lighter, so that each column of the port table shows its own corner
SLOW_LESS = 0.001


def fa_liberty(slower_first, slow=False):
    capacitances = [value - SLOW_LESS * slow for value in (0.0301, 0.0237, 0.0088)]
    return slice_liberty(FA, ("A", "B", "CI"), {"S": ("A", "B", "CI"), "CO": ("A", "B", "CI")}, slower_first,
                         capacitances, 70.1568)


C52_ARCS = {"sum": golden.CELLS[C52].inputs, "carry": golden.CELLS[C52].inputs, "cout1": ("x1", "x2", "x3"),
            "cout2": ("x1", "x2", "x3", "x4", "cin1")}


def c52_liberty(slower_first, leave_out=None, slow=False):
    capacitances = [value - SLOW_LESS * slow for value in (0.0301, 0.0291, 0.0281, 0.0271, 0.0261, 0.0251, 0.0091)]
    return slice_liberty(C52, golden.CELLS[C52].inputs, C52_ARCS, slower_first, capacitances, 234.6624, leave_out)


KIT_AREAS = liberty.parse("library (kit) { cell (sg13g2_xor2_1) { area : 14.5152; } "
                          "cell (sg13g2_mux2_1) { area : 18.144; } }")


def test_the_full_adder_datasheet_shows_the_slowest_arc_at_its_grid_points_in_either_order():
    for slower_first in (True, False):
        loaded = {corner: (fa_liberty(slower_first, corner == datasheet.CORNERS[1]), KIT_AREAS)
                  for corner in datasheet.CORNERS}
        text = datasheet.slice_sheet(fa, loaded, bench_figures())

        # (1, 1) adds 11 ps and (2, 2) adds 22 ps to the slower arc
        assert "| typ_1p20V_25C | B to CO | 511/411 | 522/422 | 411/311 | 422/322 |" in text
        assert "| A | input | top | 30.10 | 29.10 | addend |" in text
        assert "| CI | input | left | 8.80 | 7.80 | carry in |" in text
        assert "| SUB | supply | | | | NMOS body and the quiet tap line |" in text

        # 13.92 um by 5.04 um is 70.157 um2, and 2 x 14.5152 + 18.144 = 47.174 um2 over a 3.78 um row is 12.48 um
        assert "| jimco_fa_slice | 13.92 | 5.04 | 70.157 |" in text
        assert "| 2 x sg13g2_xor2_1 + sg13g2_mux2_1 | 12.48 | 3.78 | 47.174 |" in text
        assert "| slow_1p08V_125C | kit cells | 273 | 111->100 | 248 | 132 | 55.7 | 448 | 111->000 |" in text
        assert "S = A ^ B ^ CI and CO = (A & B) | (A & CI) | (B & CI)." in text
        assert "each of the 56 ordered pairs" in text and "The 12 transitions that change no output" in text


def test_the_c52_datasheet_shows_the_slowest_arc_of_each_input_an_output_depends_on():
    for slower_first in (True, False):
        loaded = {corner: (c52_liberty(slower_first, slow=corner == datasheet.CORNERS[1]), KIT_AREAS)
                  for corner in datasheet.CORNERS}
        text = datasheet.slice_sheet(c52, loaded, bench_figures(name=C52))

        assert "| slow_1p08V_125C | cin2 to carry | 511/411 | 522/422 | 411/311 | 422/322 |" in text
        arcs = re.findall(r"^\| typ_1p20V_25C \| (\w+) to (\w+) \|", text, re.M)
        assert [arc for arc in arcs if arc[1] == "cout1"] == [("x1", "cout1"), ("x2", "cout1"), ("x3", "cout1")]
        assert [arc[0] for arc in arcs if arc[1] == "cout2"] == ["x1", "x2", "x3", "x4", "cin1"]
        assert len(arcs) == 7 + 7 + 3 + 5

        assert "| x1 | input | top | 30.10 | 29.10 | operand bit |" in text
        assert "| cin2 | input | left | 9.10 | 8.10 | carry in, from cout2 of the next lower bit |" in text
        assert "| carry | output | bottom |  |  | carry to the next higher bit |" in text
        assert "| cout1 | output | right |  |  | carry out to cin1 of the next higher bit |" in text
        assert "| SUB | supply | | | | NMOS body and the quiet tap line |" in text

        # 46.56 um by 5.04 um is 234.662 um2; 6 x 14.5152 + 3 x 18.144 = 141.523 um2, 37.44 um over 3.78 um
        assert "| jimco_c52_slice | 46.56 | 5.04 | 234.662 |" in text
        assert "| 6 x sg13g2_xor2_1 + 3 x sg13g2_mux2_1 | 37.44 | 3.78 | 141.523 |" in text

        assert "A, B, C and F are jimco_xorxnor2_2" in text and "enters through a jimco_inv_0" in text
        assert "walk of 415 transitions" in text and "first 128 go to random vectors (seed 52)" in text
        assert "The 35 transitions that change no output" in text
        assert "Transitions are written as x1 x2 x3 x4 x5 cin1 cin2 before and after." in text
        assert "| typ_1p20V_25C | jimco_c52_slice | 325 | 0000000->1000000 | 301 | 132 | 55.7 | 385 | " \
               "1011000->0011000 |" in text
        assert "Maximum load: sum 300 fF, carry 300 fF, cout1 300 fF, cout2 300 fF." in text


def test_the_c52_datasheet_fails_on_a_missing_arc_or_a_missing_cell(tmp_path, monkeypatch):
    loaded = {corner: (c52_liberty(True, leave_out=("x4", "cout2")), KIT_AREAS) for corner in datasheet.CORNERS}
    with pytest.raises(liberty.LibertyError, match="no arc from x4 to cout2"):
        datasheet.slice_sheet(c52, loaded, bench_figures(name=C52))

    # The full adder's Liberty alone: the page fails before the bench is run
    monkeypatch.setattr(datasheet, "libraries", lambda corner: (fa_liberty(True), KIT_AREAS))
    monkeypatch.setattr(datasheet, "bench_figures", lambda *arguments: pytest.fail("the bench ran"))
    with pytest.raises(liberty.LibertyError, match="has no cell jimco_c52_slice"):
        datasheet.write([c52], tmp_path)


def test_the_arcs_shown_are_the_inputs_each_output_depends_on():
    assert datasheet.support(C52, "cout1") == ["x1", "x2", "x3"]
    assert datasheet.support(C52, "cout2") == ["x1", "x2", "x3", "x4", "cin1"]
    assert datasheet.support(C52, "sum") == datasheet.support(C52, "carry") == list(golden.CELLS[C52].inputs)
    assert datasheet.support(FA, "CO") == ["A", "B", "CI"]


# Runs at the typical corner, as make ran them for the datasheets

@pytest.fixture(scope="module")
def typical_fa():
    return slice_walk.stored(slice_walk.FOLDER / FA / CORNER.name)


@pytest.fixture(scope="module")
def typical_c52():
    return slice_walk.stored(slice_walk.FOLDER / C52 / CORNER.name)


def test_both_full_adders_settle_right_on_every_transition_of_the_walk(typical_fa):
    # 12 of the 56 pairs keep both outputs: the six ordered pairs within {001, 010, 100} and within {011, 101, 110}
    for library in ("ours", "kit"):
        found = typical_fa[library]
        assert (found["transitions"], found["timed"], found["wrong"], found["late"]) == (56, 44, 0, 0)
        assert found["worst_ps"] >= found["median_ps"] > 0
        assert found["energy_fj"] > 0 and found["peak_ua"] >= found["worst_peak_ua"] > 0


def test_both_c52_slices_settle_right_on_every_transition_of_the_walk(typical_c52):
    steps, _ = slice_walk.walk(C52)
    states = [golden.evaluate(C52, **dict(zip(golden.CELLS[C52].inputs, vector))) for vector in steps]
    changing = sum(before != after for before, after in zip(states, states[1:]))
    for library in ("ours", "kit"):
        found = typical_c52[library]
        assert (found["transitions"], found["sampled"], found["timed"], found["wrong"], found["late"]) == \
            (415, 128, changing, 0, 0)
        assert found["worst_ps"] >= found["median_ps"] > 0
        assert found["energy_fj"] > 0 and found["peak_ua"] >= found["worst_peak_ua"] > 0


def meas(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise AssertionError(f"ngspice printed no {name}")
    return float(found[1])


def second_check(name, library, figures, folder):
    """The walk's worst transition with the four vectors before it, at the bench's step and at 1 ps, where
    ngspice's own measures give the crossings, the supply charge and the current extremes.

    The vectors before are kept because some internal nodes settle slowly, so a transition depends on the
    ones before it. With one vector before, the c52 slice's worst came out 1.5 ps slower than in the walk."""
    bench = slice_walk.BENCHES[name]
    period = bench.periods[CORNER.name]
    walk = slice_walk.walk(name)[0]
    index = figures["worst_index"]
    assert f"{slice_walk.label(walk[index])}->{slice_walk.label(walk[index + 1])}" == figures["worst_at"]
    steps = walk[max(index - 4, 0):index + 2]
    start, stop = (len(steps) - 1) * period, len(steps) * period
    coarse = slice_walk.simulate(CORNER, name, library, steps, period, folder / "coarse")[-1]
    assert coarse.delay * 1e12 == pytest.approx(figures["worst_ps"], abs=1)
    assert coarse.peak * 1e6 == pytest.approx(figures["worst_peak_ua"], rel=0.02)

    before, after = (slice_walk.levels_of(name, vector) for vector in steps[-2:])
    moved = [pin for pin in bench.inputs if before[pin] != after[pin]]
    changed = [pin for pin in bench.outputs if before[pin] != after[pin]]
    half = CORNER.vdd / 2
    edge = lambda pin: "rise" if after[pin] else "fall"
    window = f"from={start:.4e} to={stop:.4e}"
    measures = [f"meas tran in_{pin.lower()} when v({pin.lower()})={half} td={start:.4e} {edge(pin)}=1"
                for pin in moved]
    measures += [f"meas tran out_{pin.lower()} when v({pin.lower()})={half} {edge(pin)}=last" for pin in changed]
    measures += [f"meas tran charge integ i(vdd) {window}", f"meas tran lowest min i(vdd) {window}",
                 f"meas tran highest max i(vdd) {window}"]
    lines = spice.header(CORNER, slice_walk.netlists(name, library), "worst transition at 1 ps") + \
        slice_walk.deck(name, library, steps, period, step=1e-12)
    at = lines.index(".endc")
    lines[at:at] = measures
    output = spice.simulate(lines, folder / "fine", "walk")
    fine = slice_walk.measure_walk(name, spice.read_raw(folder / "fine" / slice_walk.RAW), steps, period)[-1]

    delay = max(meas(output, f"out_{pin.lower()}") for pin in changed) - \
        min(meas(output, f"in_{pin.lower()}") for pin in moved)
    assert fine.delay == pytest.approx(delay, abs=0.5e-12)
    assert fine.energy * 1e15 == pytest.approx(-CORNER.vdd * meas(output, "charge") * 1e15, rel=2e-3)
    assert fine.peak == pytest.approx(max(-meas(output, "lowest"), meas(output, "highest")), rel=2e-3)

    assert coarse.delay == pytest.approx(fine.delay, rel=0.02, abs=2e-12)
    assert coarse.energy * 1e15 == pytest.approx(fine.energy * 1e15, rel=0.02)
    assert coarse.peak == pytest.approx(fine.peak, rel=0.1)


@pytest.mark.parametrize("library", ["ours", "kit"])
def test_the_full_adders_worst_transition_against_ngspice_measures_at_a_1ps_step(typical_fa, library, tmp_path):
    second_check(FA, library, typical_fa[library], tmp_path)


def test_the_c52_slices_worst_transition_against_ngspice_measures_at_a_1ps_step(typical_c52, tmp_path):
    second_check(C52, "ours", typical_c52["ours"], tmp_path)
