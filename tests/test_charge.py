from pathlib import Path

import numpy as np
import pytest

from jimco.benches import charge
from jimco.characterise import library, run, spice
from jimco.characterise.measure import MeasureError

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]
EXTRACTED = ROOT / "build" / "extracted" / "jimco_c52_slice.spice"
RESULTS = ROOT / "build" / "characterise" / "typ_1p20V_25C" / "results.json"
WALKS = ROOT / "build" / "characterise" / "typ_1p20V_25C" / "charge.json"
VDD = 1.2

# Trapezoid current pulse: 10 ps edges and a 50 ps top, so it carries its height times 60 ps
PULSE = (0.0, 10e-12, 60e-12, 70e-12)


def ideal(pin="x1", pulses=()):
    """Waves of an ideal walk of pin, with a current that is zero but for pulses of (start, amps)."""
    times, levels = zip(*charge.sources(pin)[pin])
    edges = [edge for window in charge.windows(pin) for edge in window[2:]]
    shapes = [start + offset for start, _ in pulses for offset in PULSE]
    time = np.unique(np.concatenate([np.linspace(0, charge.end(pin), 20001), times, edges, shapes]))
    current = np.zeros_like(time)
    for start, amps in pulses:
        current += np.interp(time, [start + offset for offset in PULSE], [0, amps, amps, 0], left=0, right=0)
    return {"time": time, f"v({pin})": np.interp(time, times, levels) * VDD, f"i(v{pin})": current}


def window(pin, number, edge):
    return next(found for found in charge.windows(pin) if found[0] == charge.states(pin)[number] and found[1] == edge)


def raw_file(path, waves, names, points=None):
    """An ngspice binary raw file of the waves; a header that claims more points than they have makes it cut short."""
    count = len(waves["time"])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tnone" for index, name in enumerate(names)]
    values = np.stack([waves[name] for name in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


# Walk

def test_the_walk_takes_every_side_state_once_with_one_side_input_changing_between_neighbours():
    for pin in charge.INPUTS:
        found = charge.states(pin)
        assert len(found) == len(set(found)) == 64
        assert all([name for name, _ in state] == [name for name in charge.INPUTS if name != pin] for state in found)
        assert all(sum(a != b for a, b in zip(first, second)) == 1 for first, second in zip(found, found[1:]))
    assert charge.states("x1")[0] == (("x2", 0), ("x3", 0), ("x4", 0), ("x5", 0), ("cin1", 0), ("cin2", 0))
    assert charge.states("cin1")[0] == (("x1", 0), ("x2", 0), ("x3", 0), ("x4", 0), ("x5", 0), ("cin2", 0))


def test_no_side_input_changes_inside_a_window_and_the_pin_changes_once_in_each():
    for pin in ("x1", "x4", "cin2"):
        sources, windows = charge.sources(pin), charge.windows(pin)
        assert len(windows) == 128
        for other in charge.INPUTS:
            if other == pin:
                continue
            changes = [time for time, _ in sources[other][1:]]
            assert changes and not any(start <= at <= stop for at in changes for _, _, start, stop in windows)
        starts = [time for time, _ in sources[pin][1::2]]
        assert [sum(start < at < stop for at in starts) for _, _, start, stop in windows] == [1] * 128


def test_side_inputs_are_set_as_the_state_asks_while_the_pin_moves():
    pin = "x3"
    sources = charge.sources(pin)
    for state, edge, start, stop in charge.windows(pin)[::7]:
        for other, level in state:
            times, levels = zip(*sources[other])
            assert np.interp([start, stop], times, levels).tolist() == [level, level]
        times, levels = zip(*sources[pin])
        assert np.interp(stop, times, levels) == (edge == "rise")


def test_the_settling_time_is_the_characterisers_at_the_lightest_point():
    point = run.Point(18.6e-12, 1e-15)
    first, second, _ = run.timing(point, run.SLICE_SETTLE_PER_FARAD, run.SLICE_SETTLE_BASE)
    assert charge.SETTLE * 1e9 == pytest.approx((second - first - run.ramp(point.slew)) * 1e9, rel=1e-12)
    assert charge.SETTLE * 1e9 == pytest.approx(3.091, rel=1e-9)
    assert charge.RAMP * 1e12 == pytest.approx(31, rel=1e-9)


def test_the_deck_loads_every_output_with_1_ff_and_saves_the_pin_in_binary():
    lines = charge.deck(CORNER, EXTRACTED, "x2")
    assert [line for line in lines if line.startswith("c")] == [f"c{output} {output} 0 1.000000e-15"
                                                                 for output in ("sum", "carry", "cout1", "cout2")]
    assert "vsub sub 0 0" in lines and "vvss vss 0 0" in lines and "vvdd vdd 0 1.2" in lines
    assert "set filetype=binary" in lines and f"write {charge.RAW} v(x2) i(vx2)" in lines
    transient = next(line for line in lines if line.startswith("tran "))
    assert float(transient.split()[-1]) == pytest.approx(run.SLICE_STEP.at(run.Point(charge.SLEW, charge.LOAD)))
    assert "trtol=1" in next(line for line in lines if line.startswith(".option"))
    assert float(transient.split()[2]) == charge.end("x2") > charge.span("x2")


# Measurement

def test_a_current_pulse_in_a_window_gives_its_charge_over_swing():
    # 20 uA drawn for 60 ps is 1.2 fC, or 1 fF at 1.2 V; 10 uA returned for 60 ps is 0.5 fF
    rise, fall = window("x1", 5, "rise"), window("x1", 9, "fall")
    waves = ideal(pulses=[(rise[2] + 1e-9, -20e-6), (fall[2] + 2e-9, 10e-6)])
    found = charge.measure_walk(waves, "x1", VDD)
    assert len(found) == 64
    assert found[rise[0]]["rise"] * 1e15 == pytest.approx(1, rel=1e-9)
    assert found[fall[0]]["fall"] * 1e15 == pytest.approx(0.5, rel=1e-9)
    others = [value for state, edges in found.items() for edge, value in edges.items()
              if (state, edge) not in ((rise[0], "rise"), (fall[0], "fall"))]
    assert len(others) == 126 and max(others) == 0


def test_current_while_the_side_inputs_change_counts_in_no_window():
    rise = window("x1", 6, "rise")
    found = charge.measure_walk(ideal(pulses=[(rise[2] - charge.PHASE + charge.LEAD, -20e-6)]), "x1", VDD)
    assert max(value for edges in found.values() for value in edges.values()) == 0


@pytest.mark.parametrize("share, completes", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_pin_more_than_one_percent_from_its_rail_at_the_window_end_fails(edge, share, completes):
    waves = ideal()
    _, _, start, stop = window("x1", 20, edge)
    late = (waves["time"] > stop - 1e-9) & (waves["time"] <= stop)
    waves["v(x1)"][late] = (1 - share) * VDD if edge == "rise" else share * VDD
    if completes:
        assert len(charge.measure_walk(waves, "x1", VDD)) == 64
    else:
        with pytest.raises(MeasureError, match="not completed its " + edge):
            charge.measure_walk(waves, "x1", VDD)


@pytest.mark.parametrize("name", ["time", "v(x1)", "i(vx1)"])
def test_a_missing_wave_fails(name):
    waves = ideal()
    del waves[name]
    with pytest.raises(MeasureError, match="holds no"):
        charge.measure_walk(waves, "x1", VDD)


def test_a_wave_of_the_wrong_pin_fails():
    with pytest.raises(MeasureError, match="holds no"):
        charge.measure_walk(ideal("x2"), "x1", VDD)


def test_a_run_that_stops_after_the_last_window_but_before_its_end_fails():
    waves = ideal()
    kept = waves["time"] <= charge.windows("x1")[-1][3]
    with pytest.raises(MeasureError, match="stopped"):
        charge.measure_walk({name: wave[kept] for name, wave in waves.items()}, "x1", VDD)


def test_a_current_that_is_not_a_number_fails():
    waves = ideal()
    waves["i(vx1)"][1000] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        charge.measure_walk(waves, "x1", VDD)


def test_a_raw_file_of_the_walk_reads_back_as_its_waves(tmp_path):
    rise = window("x1", 3, "rise")
    waves = ideal(pulses=[(rise[2] + 1e-9, -20e-6)])
    raw_file(tmp_path / charge.RAW, waves, ["time", "v(x1)", "i(vx1)"])
    assert charge.results(tmp_path, "x1", VDD) == charge.measure_walk(waves, "x1", VDD)


def test_a_garbled_or_cut_short_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        charge.results(tmp_path, "x1", VDD)
    (tmp_path / charge.RAW).write_bytes(b"ngspice stopped\n")
    with pytest.raises(spice.SpiceError, match="no binary raw file"):
        charge.results(tmp_path, "x1", VDD)
    waves = ideal()
    raw_file(tmp_path / charge.RAW, waves, ["time", "v(x1)", "i(vx1)"], points=len(waves["time"]) + 1)
    with pytest.raises(spice.SpiceError, match="cut short"):
        charge.results(tmp_path, "x1", VDD)


# Least and most

def test_least_and_most_are_picked_over_states_and_edges_in_either_order():
    first, second = charge.states("x1")[:2]
    for low, high in ((first, second), (second, first)):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            found = {low: {edge: 1e-15, other: 3e-15}, high: {edge: 2e-15, other: 5e-15}}
            for ordered in (found, dict(reversed(found.items()))):
                assert charge.extremes(ordered) == {"least": 1e-15, "most": 5e-15, "ratio": pytest.approx(5)}


def test_no_charge_to_pick_from_or_an_edge_that_drew_none_fails():
    state = charge.states("x1")[0]
    with pytest.raises(MeasureError, match="no charge"):
        charge.extremes({})
    with pytest.raises(MeasureError, match="no charge"):
        charge.extremes({state: {"rise": 2e-15, "fall": 0.0}})


# Netlists

def test_a_missing_netlist_fails_before_ngspice_runs(tmp_path):
    with pytest.raises(MeasureError, match="cannot read netlist"):
        charge.walk(CORNER, tmp_path / "missing.spice", "x1", tmp_path / "run")
    with pytest.raises(MeasureError, match="cannot read netlist"):
        charge.spread(CORNER, tmp_path / "missing.spice", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_a_netlist_without_the_slice_or_with_other_ports_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt jimco_fa_slice A B CI S CO VDD VSS SUB\n.ends\n")
    with pytest.raises(MeasureError, match="defines no subcircuit jimco_c52_slice"):
        charge.walk(CORNER, other, "x1", tmp_path / "run")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt jimco_c52_slice x2 x1 x3 x4 x5 cin1 cin2 sum carry cout1 cout2 VDD VSS SUB\n.ends\n")
    with pytest.raises(MeasureError, match="has ports"):
        charge.walk(CORNER, swapped, "x1", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_a_schematic_netlist_with_continued_ports_and_parameters_passes_the_check(tmp_path):
    netlist = tmp_path / "schematic.spice"
    netlist.write_text("** sch\n.SUBCKT jimco_c52_slice x1 x2 x3 x4 x5 cin1\n+ cin2 sum carry cout1 cout2 VDD VSS\n"
                       "+ SUB w_pass=0.3u\nM1 sum x1 VSS SUB sg13_lv_nmos w=w_pass l=0.13u\n.ENDS\n")
    charge.check(netlist)


def test_a_pin_that_is_no_input_fails():
    with pytest.raises(MeasureError, match="no input"):
        charge.states("sum")


# Simulation

def test_x1_walk_agrees_with_the_characterised_charges_at_typ():
    """x1's charge over swing from the characteriser's walk of the extracted slice at typ against its separate
    sweep runs at 18.6 ps and 1 fF (every state they hold, both edges), within 2%, which still fails a factor of
    2 or rise and fall swapped."""
    point = run.Point(18.6e-12, 1e-15)
    stored = {state: result for (cell, moving, state, at), result in library.stored(RESULTS).items()
              if cell == charge.CELL and moving == ("x1",) and at == point}
    assert stored, f"{RESULTS} holds no run of x1 at {point}"

    found = library.stored_walks(WALKS)[charge.CELL]["x1"]
    assert len(found) == 64
    for state, result in stored.items():
        for edge in ("rise", "fall"):
            expected = abs(result.charges["x1", edge]) / CORNER.vdd
            assert found[state][edge] * 1e15 == pytest.approx(expected * 1e15, rel=0.02), (state, edge)
