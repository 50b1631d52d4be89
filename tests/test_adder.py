import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jimco import datasheet, golden
from jimco.benches import adder, levels
from jimco.benches.column import Vector
from jimco.characterise import liberty, spice
from jimco.characterise.measure import MeasureError
from jimco.slices import fa
from tests.waves import stepped

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]
VDD = 1.2
PERIOD = adder.PERIODS["typ_1p20V_25C"]
PINS = adder.INPUTS + adder.OUTPUTS


def ideal(steps, crossings=None, current=None):
    """Pin waves that cross half the supply at crossings[(transition, pin)], or 100 ps into it, and a supply
    current (drawn current is negative, as ngspice gives it)."""
    crossings = crossings or {}
    states = [adder.levels_of(vector) for vector in steps]
    waves = stepped(states, PINS, PERIOD, lambda index, pin: crossings.get((index, pin), 100e-12), VDD)
    waves["i(vdd)"] = np.zeros_like(waves["time"]) if current is None else current(waves["time"])
    return waves


def vector(verdict="right", delay=1e-10, peak=1e-4, energy=1e-14):
    return Vector(verdict, delay, peak, 0.0, energy)


# Walk and wiring

def test_the_walk_takes_every_ordered_pair_once_and_is_the_same_on_every_call():
    steps = adder.walk()
    pairs = list(zip(steps, steps[1:]))
    every = [(first, second) for first in itertools.product((0, 1), repeat=3)
             for second in itertools.product((0, 1), repeat=3) if first != second]
    assert len(pairs) == len(every) == 56
    assert sorted(pairs) == sorted(every)
    assert steps[0] == steps[-1] == (0, 0, 0)
    assert adder.walk() == steps


def test_pin_levels_follow_the_equations_of_a_full_adder():
    for vector in itertools.product((0, 1), repeat=3):
        found = adder.levels_of(vector)
        assert {pin: found[pin] for pin in adder.OUTPUTS} == golden.full_adder(*vector)
        assert (found["A"], found["B"], found["CI"]) == vector


def subckt_ports(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make first")
    line = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt"))
    return [port.lower() for port in line.split()[2:]]


def test_the_kit_trio_as_wired_is_a_full_adder_and_our_slice_takes_its_port_order():
    functions = {"sg13g2_xor2_1": lambda pins: {"x": pins["a"] ^ pins["b"]},
                 "sg13g2_mux2_1": lambda pins: {"x": pins["a1"] if pins["s"] else pins["a0"]}}
    instances = [line.split() for line in adder.device_lines("kit")]
    for vector in itertools.product((0, 1), repeat=3):
        nets = dict(zip(("a", "b", "ci"), vector))
        for words in instances:
            pins = dict(zip(subckt_ports(words[-1]), words[1:-1]))
            result = functions[words[-1]]({pin: nets[net] for pin, net in pins.items() if pin not in ("x", "vdd", "vss")})
            nets[pins["x"]] = result["x"]
        assert {"S": nets["s"], "CO": nets["co"]} == golden.full_adder(*vector)

    ours = adder.device_lines("ours")[0].split()
    assert ours[1:-1] == [port.lower() for port in fa.PORTS.split()] == subckt_ports(fa.NAME)


# Measurement on ideal waves

# A rises, B and CI fall, so S rises and CO falls
BOTH = [(0, 1, 1), (1, 0, 0)]


def test_the_delay_runs_from_the_earliest_input_to_the_latest_changed_output_in_either_order():
    for early, middle, late in (("A", "B", "CI"), ("CI", "B", "A")):
        for first, last in (("S", "CO"), ("CO", "S")):
            crossings = {(1, early): 50e-12, (1, middle): 150e-12, (1, late): 250e-12,
                         (1, first): 500e-12, (1, last): 700e-12}
            found = adder.measure_walk(ideal(BOTH, crossings), BOTH, PERIOD)
            assert [(item.verdict, item.delay) for item in found] == [("right", pytest.approx(650e-12, abs=1e-12))]


def test_an_output_that_keeps_its_level_is_not_timed():
    steps = [(0, 0, 0), (1, 0, 0), (0, 1, 0)]
    waves = ideal(steps, {(1, "S"): 300e-12})
    time = waves["time"]

    # CO keeps its level through both transitions but glitches late in the first
    glitch = (time > PERIOD + 600e-12) & (time < PERIOD + 650e-12)
    waves["v(co)"] = np.where(glitch, VDD, waves["v(co)"])
    found = adder.measure_walk(waves, steps, PERIOD)
    assert found[0].delay == pytest.approx(300e-12 - 100e-12, abs=1e-12)
    assert (found[1].verdict, found[1].delay) == ("right", None)


def test_a_wrong_settled_level_is_counted_and_never_timed_just_past_the_limit():
    steps = [(0, 0, 0), (1, 0, 0)]
    for share, verdict in ((1 - levels.WRONG_SHARE + 0.01, "right"), (1 - levels.WRONG_SHARE - 0.01, "wrong")):
        waves = ideal(steps)
        time = waves["time"]
        waves["v(s)"] = np.where(time > PERIOD + 200e-12, share * VDD, waves["v(s)"])
        found = adder.measure_walk(waves, steps, PERIOD)
        assert found[0].verdict == verdict
        assert (found[0].delay is None) == (verdict == "wrong")
    assert adder.figures(found + [vector()] * 55, adder.walk())["wrong"] == 1


def test_an_output_still_moving_just_inside_the_last_window_is_late():
    steps = [(0, 0, 0), (1, 0, 0)]

    # The ideal edge is 20 ps long, so it ends 10 ps after its crossing
    for crossing, verdict in ((PERIOD - levels.WINDOW - 20e-12, "right"), (PERIOD - levels.WINDOW, "late")):
        found = adder.measure_walk(ideal(steps, {(1, "S"): crossing}), steps, PERIOD)
        assert found[0].verdict == verdict
        assert (found[0].delay is None) == (verdict == "late")


def test_an_adder_that_starts_wrong_fails():
    waves = ideal(BOTH)
    waves["v(co)"] = VDD - waves["v(co)"]
    with pytest.raises(MeasureError, match="starts from"):
        adder.measure_walk(waves, BOTH, PERIOD)


def test_energy_and_peak_land_in_the_transition_that_draws_them():
    """A 200 uA pulse of 0.5 ns in the second transition: V times 100 fC there and nothing in the first."""
    steps = [(0, 0, 0), (1, 0, 0), (1, 1, 0)]
    pulse = lambda time: -np.where((time >= 2 * PERIOD + 0.2e-9) & (time < 2 * PERIOD + 0.7e-9), 200e-6, 0.0)
    found = adder.measure_walk(ideal(steps, current=pulse), steps, PERIOD)
    assert (found[0].energy, found[0].peak) == (0.0, 0.0)
    assert found[1].energy == pytest.approx(VDD * 100e-15, rel=2e-3)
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
    assert adder.measure_walk(spice.read_raw(tmp_path / "good.raw"), BOTH, PERIOD)[0].verdict == "right"

    data = (tmp_path / "good.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.read_raw(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_bytes(data.replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.read_raw(tmp_path / "garbled.raw")

    short = waves["time"] < 2 * PERIOD - 1e-12
    with pytest.raises(MeasureError, match="stopped"):
        adder.measure_walk({name: values[short] for name, values in waves.items()}, BOTH, PERIOD)
    with pytest.raises(MeasureError, match="no wave of CO"):
        adder.measure_walk({name: values for name, values in waves.items() if name != "v(co)"}, BOTH, PERIOD)
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        adder.measure_walk({name: values for name, values in waves.items() if name != "i(vdd)"}, BOTH, PERIOD)


# Figures of a walk

def test_worst_delay_and_largest_peak_pick_the_largest_in_either_order():
    steps = adder.walk()
    for big, small in ((5, 40), (40, 5)):
        transitions = [vector() for _ in range(56)]
        transitions[big] = vector(delay=3e-10, peak=5e-4)
        transitions[small] = vector(delay=2e-10, peak=4e-4)
        found = adder.figures(transitions, steps)
        where = f"{adder.label(steps[big])}->{adder.label(steps[big + 1])}"
        assert (found["worst_ps"], found["worst_at"]) == (pytest.approx(300), where)
        assert (found["peak_ua"], found["peak_at"]) == (pytest.approx(500), where)
        assert found["median_ps"] == pytest.approx(100)


def test_figures_count_verdicts_and_average_energy_over_every_transition():
    transitions = [vector()] * 52 + [vector("wrong", None), vector("late", None), vector(delay=None),
                                     vector(energy=57e-14)]
    found = adder.figures(transitions, adder.walk())
    assert (found["transitions"], found["timed"], found["wrong"], found["late"]) == (56, 53, 1, 1)
    assert found["energy_fj"] == pytest.approx((55 * 10 + 570) / 56)


def test_figures_fail_without_a_timed_transition_or_with_one_missing():
    with pytest.raises(adder.AdderError, match="no transition is timed"):
        adder.figures([vector(delay=None)] * 56, adder.walk())
    with pytest.raises(adder.AdderError, match="55 transitions"):
        adder.figures([vector()] * 55, adder.walk())


def test_the_bench_fails_on_an_unknown_corner(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jimco.benches.adder", "--corner", "nokit_1p00V"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "no corner" in result.stderr
    with pytest.raises(adder.AdderError, match="no vector period"):
        adder.run(spice.Corner("nokit_1p00V", "tt", 1.0, 25), tmp_path)


# Datasheet of the slice

def bench_figures(late=0, wrong=0):
    found = {"transitions": 56, "timed": 44, "wrong": 0, "late": 0, "worst_ps": 325.0, "worst_at": "000->100",
             "median_ps": 132.0, "energy_fj": 55.66, "peak_ua": 384.7, "peak_at": "000->111"}
    kit = found | {"worst_ps": 273.0, "worst_at": "111->100", "peak_ua": 447.6, "peak_at": "111->000"}
    bench = {corner: {"ours": dict(found), "kit": dict(kit)} for corner in datasheet.CORNERS}
    bench[datasheet.CORNERS[1]]["kit"].update(late=late, wrong=wrong)
    return bench


def test_the_datasheet_refuses_a_bench_with_one_late_or_wrong_transition():
    assert datasheet.checked_bench(bench_figures())
    for counts in ({"late": 1}, {"wrong": 1}):
        with pytest.raises(adder.AdderError, match="kit adder at slow"):
            datasheet.checked_bench(bench_figures(**counts))


def liberty_table(kind, base):
    """A 5 by 5 table whose value at (i, j) is base + 10 ps i + 1 ps j."""
    rows = ", ".join('"' + ", ".join(f"{base + 0.01 * i + 0.001 * j:g}" for j in range(5)) + '"' for i in range(5))
    return (f'{kind} (delay_5x5) {{ index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074"); '
            f'index_2 ("0.001, 0.039, 0.108, 0.18, 0.3"); values ({rows}); }}')


def slice_liberty(slower_first):
    """Two arcs from each input to each output; the slower arc has rise 0.5 ns and fall 0.4 ns, the other
    0.3 and 0.2; transitions are 0.1 ns below the delays."""
    arcs = []
    for when, (rise, fall) in zip(("!B", "B"), ((0.5, 0.4), (0.3, 0.2)) if slower_first else ((0.3, 0.2), (0.5, 0.4))):
        tables = " ".join(liberty_table(kind, value) for kind, value in
                          (("cell_rise", rise), ("cell_fall", fall),
                           ("rise_transition", rise - 0.1), ("fall_transition", fall - 0.1)))
        arcs.append((when, tables))
    pins = [f"pin ({pin}) {{ direction : input; capacitance : {capacitance}; }}"
            for pin, capacitance in (("A", 0.0301), ("B", 0.0237), ("CI", 0.0088))]
    for output in ("S", "CO"):
        timing = " ".join(f'timing () {{ related_pin : "{related}"; when : "{when}"; {tables} }}'
                          for related in ("A", "B", "CI") for when, tables in arcs)
        pins.append(f"pin ({output}) {{ direction : output; max_capacitance : 0.3; {timing} }}")
    return liberty.parse("library (ours) { cell (jimco_fa_slice) { area : 55.6416; " + " ".join(pins) + " } }")


KIT_AREAS = liberty.parse("library (kit) { cell (sg13g2_xor2_1) { area : 14.5152; } "
                          "cell (sg13g2_mux2_1) { area : 18.144; } }")


def test_the_slice_datasheet_shows_the_slowest_arc_at_its_grid_points_in_either_order():
    for slower_first in (True, False):
        loaded = {corner: (slice_liberty(slower_first), KIT_AREAS) for corner in datasheet.CORNERS}
        text = datasheet.slice_sheet(fa, loaded, bench_figures())

        # (1, 1) adds 11 ps and (2, 2) adds 22 ps to the slower arc
        assert "| typ_1p20V_25C | B to CO | 511/411 | 522/422 | 411/311 | 422/322 |" in text
        assert "| A | input | 30.10 | addend |" in text
        assert "| SUB | supply | | NMOS body and the quiet tap line |" in text

        # 11.04 um by 5.04 um is 55.642 um2, and 2 x 14.5152 + 18.144 = 47.174 um2 over a 3.78 um row is 12.48 um
        assert "| jimco_fa_slice | 11.04 | 5.04 | 55.642 |" in text
        assert "| 2 x sg13g2_xor2_1 + sg13g2_mux2_1 | 12.48 | 3.78 | 47.174 |" in text
        assert "| slow_1p08V_125C | kit cells | 273 | 111->100 | 132 | 55.7 | 448 | 111->000 |" in text


# Runs at the typical corner

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return adder.run(CORNER, tmp_path_factory.mktemp("walk"))


def test_both_adders_settle_right_on_every_transition_of_the_walk(typical):
    # 12 of the 56 pairs keep both outputs: the six ordered pairs within {001, 010, 100} and within {011, 101, 110}
    for library in adder.CELLS:
        found = typical[library]
        assert (found["transitions"], found["timed"], found["wrong"], found["late"]) == (56, 44, 0, 0)
        assert found["worst_ps"] >= found["median_ps"] > 0
        assert found["energy_fj"] > 0 and found["peak_ua"] > 0


def meas(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise AssertionError(f"ngspice printed no {name}")
    return float(found[1])


@pytest.mark.parametrize("library", list(adder.CELLS))
def test_the_worst_transition_against_ngspice_measures_at_a_1ps_step(typical, library, tmp_path):
    """The walk's worst transition with the vector before it, at the bench's step and at 1 ps, where ngspice's
    own measures give the crossings, the supply charge and the current extremes.

    The vector before is kept because the adders come out of a transition a few ps slower or faster than out
    of their operating point, as some internal nodes settle slowly."""
    walk = adder.walk()
    worst = tuple(tuple(int(bit) for bit in text) for text in typical[library]["worst_at"].split("->"))
    index = list(zip(walk, walk[1:])).index(worst)
    steps = walk[max(index - 1, 0):index + 2]
    start, stop = (len(steps) - 1) * PERIOD, len(steps) * PERIOD
    coarse = adder.simulate(CORNER, library, steps, PERIOD, tmp_path / "coarse")[-1]
    assert coarse.delay * 1e12 == pytest.approx(typical[library]["worst_ps"], abs=1)

    before, after = (adder.levels_of(vector) for vector in steps[-2:])
    moved = [pin for pin in adder.INPUTS if before[pin] != after[pin]]
    changed = [pin for pin in adder.OUTPUTS if before[pin] != after[pin]]
    half = CORNER.vdd / 2
    edge = lambda pin: "rise" if after[pin] else "fall"
    window = f"from={start:.4e} to={stop:.4e}"
    measures = [f"meas tran in_{pin.lower()} when v({pin.lower()})={half} td={start:.4e} {edge(pin)}=1"
                for pin in moved]
    measures += [f"meas tran out_{pin.lower()} when v({pin.lower()})={half} {edge(pin)}=last" for pin in changed]
    measures += [f"meas tran charge integ i(vdd) {window}", f"meas tran lowest min i(vdd) {window}",
                 f"meas tran highest max i(vdd) {window}"]
    lines = spice.header(CORNER, adder.netlists(library), "worst transition at 1 ps") + \
        adder.deck(library, steps, PERIOD, step=1e-12)
    at = lines.index(".endc")
    lines[at:at] = measures
    output = spice.simulate(lines, tmp_path / "fine", "adder")
    fine = adder.measure_walk(spice.read_raw(tmp_path / "fine" / adder.RAW), steps, PERIOD)[-1]

    delay = max(meas(output, f"out_{pin.lower()}") for pin in changed) - \
        min(meas(output, f"in_{pin.lower()}") for pin in moved)
    assert fine.delay == pytest.approx(delay, abs=0.5e-12)
    assert fine.energy == pytest.approx(-CORNER.vdd * meas(output, "charge"), rel=2e-3)
    assert fine.peak == pytest.approx(max(-meas(output, "lowest"), meas(output, "highest")), rel=2e-3)

    assert coarse.delay == pytest.approx(fine.delay, rel=0.02, abs=2e-12)
    assert coarse.energy == pytest.approx(fine.energy, rel=0.02)
    assert coarse.peak == pytest.approx(fine.peak, rel=0.1)
