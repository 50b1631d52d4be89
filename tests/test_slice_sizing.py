import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jimco import golden
from jimco.benches import cascade, charge, column, slice_netlist, slice_orders, slice_sizing
from jimco.benches.slice_netlist import NetlistError, Point
from jimco.benches.slice_orders import Layout as Order
from jimco.cells import xorxnor2
from jimco.characterise import liberty, measure, run, spice

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]


# Netlists

def devices(text):
    return {words[0]: words for words in (line.split() for line in text.splitlines()) if words and words[0][0] == "X"}


def parameters(text):
    return dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))


def test_the_drawn_point_takes_every_size_from_the_cells_cdl():
    """The drawn slice: restored A to F from jimco_xorxnor2_2's schematic, G from jimco_xorxnor2_1's, and its
    input stages as extracted."""
    text = slice_netlist.write(Point("drawn"))
    sizes = parameters(text)
    assert sizes["a_pass_n_w"] == "0.3u" and sizes["a_pass_p_w"] == "0.39u"
    assert (sizes["f_feedback_p_w"], sizes["f_feedback_p_l"]) == ("0.15u", "0.26u")
    assert (sizes["c_restore_n_w"], sizes["c_restore_p_w"]) == ("0.3u", "0.45u")
    assert (sizes["g_feedback_p_w"], sizes["g_feedback_p_l"]) == ("0.3u", "0.26u")
    assert sizes["carry_out_n_w"] == "0.64u" and sizes["sum_aoi_p_w"] == "0.82u"
    found = devices(text)
    assert found["Xa_mn6"][1:3] == ["a", "xa_XNi"] and found["Xa_mp1"][1:4] == ["xa_Xi", "x1b", "x2b"]
    assert len(found) == 118 and sum(name.startswith("Xstage_") for name in found) == 12
    assert text.count("\ncw") == len(slice_netlist.layout("jimco_c52_slice").capacitors)


def test_a_restoring_pair_drives_the_stage_nets_from_the_inner_outputs():
    order = Order("drawn", "all", "jimco_inv_1")
    slice_orders.build([order])
    text = slice_netlist.write(Point("a", {("A", "pass_n"): (0.3, 0.13)}, frozenset({"A"}), order))
    found = devices(text)
    assert found["Xa_mn6"][1:4] == ["a", "xa_XNi", "VSS"] and found["Xa_mp7"][1:4] == ["an", "xa_Xi", "VDD"]
    assert found["Xa_mn1"][1] == "xa_XNi" and found["Xa_mp5"][1:3] == ["xa_XNi", "xa_Xi"]
    assert found["Xc_mp1"][2:4] == ["a", "b"]
    assert parameters(text)["a_pass_n_w"] == "0.3u" and parameters(text)["b_pass_n_w"] == "0.64u"
    assert len(found) == 106


def test_a_staged_point_takes_its_stages_and_wiring_from_its_drawn_order():
    order = Order("drawn", "all", "jimco_inv_1")
    slice_orders.build([order])
    text = slice_netlist.write(Point("staged", order=order))
    found = devices(text)
    assert found["Xf_mp1"][2:4] == ["x5b", "cin1b"] and found["Xcarry_mp4"][2] == "x5"
    assert found["Xa_mp1"][2:4] == ["x1b", "x2b"] and found["Xcout1_mp4"][2] == "x1"
    stages = [words for name, words in found.items() if name.startswith("Xstage_")]
    assert len(stages) == 12 and len(found) == 102
    assert text.count("\ncw") == len(slice_netlist.layout(order.name).capacitors)


def test_a_staged_layout_without_its_stage_fails():
    order = Order("drawn", "f", "jimco_inv_0")
    slice_orders.build([order])
    drawn = slice_netlist.layout(order.name)
    kept = [index for index, (nets, _, _) in enumerate(drawn.devices) if "x5b" not in (nets[0], nets[2])]
    drawn.devices, drawn.lines = [drawn.devices[k] for k in kept], [drawn.lines[k] for k in kept]
    with pytest.raises(NetlistError, match="no extracted device drives x5b"):
        slice_netlist.stage_devices(Point("staged", order=order), drawn)


def test_a_restoring_pair_behind_anything_but_an_xorxnor_fails():
    with pytest.raises(NetlistError, match="not sum"):
        slice_netlist.write(Point("bad", restored=frozenset({"sum"})))


def test_a_missing_or_garbled_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(slice_netlist, "EXTRACTED", tmp_path)
    with pytest.raises(NetlistError, match="run make first"):
        slice_netlist.write(Point("drawn"))
    (tmp_path / "jimco_c52_slice.spice").write_text(".subckt jimco_c52_slice a\nCw0 a b one\n.ends\n")
    with pytest.raises(NetlistError, match="cannot read the capacitor"):
        slice_netlist.layout("jimco_c52_slice")
    (tmp_path / "jimco_c52_slice.spice").write_text(".subckt jimco_c52_slice a\nCw0 a b 1e-15\n.ends\n")
    with pytest.raises(NetlistError, match="no transistor"):
        slice_netlist.layout("jimco_c52_slice")


def test_a_device_that_extraction_does_not_hold_fails():
    drawn = slice_netlist.layout("jimco_c52_slice")
    drawn.devices = [device for device in drawn.devices if device[0][1] != "x5"]
    with pytest.raises(NetlistError, match="0 extracted devices"):
        slice_netlist.junctions(slice_netlist.slice_placements(), drawn)


def test_the_sizing_netlist_at_the_drawn_sizes_runs_as_the_extracted_slice(tmp_path):
    """The CI's 32 vectors at the typical corner on the extracted slice and on the sizing netlist at the drawn
    sizes: worst delay, peak current and energy within 5%."""
    netlist = tmp_path / "sized.spice"
    netlist.write_text(slice_netlist.write(Point("drawn")))
    header = slice_sizing.header(CORNER, tmp_path)
    steps = column.vectors(slice_sizing.VECTORS, slice_sizing.BITS, slice_sizing.SEED)
    buffer = ROOT / "build" / "extracted" / "sg13g2_buf_1.spice"
    jobs = [(name, index, piece) for name, netlists in (("extracted", column.netlists("slices")),
                                                        ("sized", [netlist, buffer]))
            for index, piece in enumerate(column.pieces(steps))]
    netlists = {"extracted": column.netlists("slices"), "sized": [netlist, buffer]}

    def one(job):
        name, index, piece = job
        return column.piece(header, netlists[name], piece, slice_sizing.BITS, column.PERIODS[CORNER.name],
                            tmp_path / name / str(index), "slices")

    with ThreadPoolExecutor(spice.cores()) as pool:
        found = list(pool.map(one, jobs))
    half = len(jobs) // 2
    extracted = column.column_figures("", "extracted", [vector for piece in found[:half] for vector in piece])
    sized = column.column_figures("", "sized", [vector for piece in found[half:] for vector in piece])
    assert sized["wrong_vectors"] == extracted["wrong_vectors"] == 0
    for figure in ("worst_ps", "peak_ua", "energy_fj"):
        assert sized[figure] == pytest.approx(extracted[figure], rel=0.05), figure


def test_a_drawn_xorxnor_pins_upper_capacitance_is_the_liberty_range(tmp_path):
    """The lone-cell runs of the study against the characterised range of jimco_xorxnor2_1's A."""
    point = Point("drawn")
    cells = tmp_path / "cells.spice"
    cells.write_text(slice_netlist.write_cells(point))
    jobs = [job for job in slice_sizing.pin_jobs(point, cells, tmp_path) if job[0] == "C" and job[2] == ("A",)]
    assert len(jobs) == 2
    results = [(stage, moving, run.transients(cell, CORNER, moving, state, points, where))
               for stage, cell, moving, state, points, where in jobs]
    upper = slice_sizing.pin_ranges(results, CORNER)["C", "A"]
    library = liberty.parse((ROOT / "lib" / "jimco_typ_1p20V_25C.lib").read_text())
    pin = next(cell for cell in library.all("cell") if cell.name == xorxnor2.NAME).first("pin", "A")
    stated = max(float(pin.attributes[f"{edge}_capacitance_range"][1]) for edge in ("rise", "fall")) * liberty.CAP
    assert upper * 1e15 == pytest.approx(stated * 1e15, rel=0.03)


# Figures and choice

def figures(wrong=0, late=0, spread=1.3, load=20e-15, limit=23.4e-15, peak=5, rms=3, delay=1.2, energy=1.0):
    corner = {"column": {"wrong_vectors": wrong, "late_vectors": late, "peak_misses": peak, "rms_misses": rms,
                         "worst_ratio": delay, "energy_ratio": energy},
              "charge": {"x1": {"least": 10e-15, "most": 10e-15 * spread, "ratio": spread}},
              "loads": {"A": {"driver": "A", "load": load, "limit": limit}}}
    return {"typ_1p20V_25C": corner, "slow_1p08V_125C": corner}


def test_a_point_just_past_each_limit_does_not_fit():
    assert slice_sizing.verdict(figures())["fit"]
    assert slice_sizing.verdict(figures(spread=1.6))["fit"]
    assert not slice_sizing.verdict(figures(spread=1.601))["fit"]
    assert slice_sizing.verdict(figures(load=23.4e-15))["fit"]
    assert not slice_sizing.verdict(figures(load=23.41e-15))["fit"]
    assert not slice_sizing.verdict(figures(wrong=1))["fit"]
    assert not slice_sizing.verdict(figures(late=1))["fit"]
    failed = figures() | {"slow_1p08V_125C": {"error": "did not settle"}}
    assert slice_sizing.verdict(failed) == {"right": False, "fit": False}


def test_points_rank_by_noise_then_delay_in_either_order():
    found = {"quiet_slow": figures(peak=1, rms=0, delay=1.4), "quiet_fast": figures(peak=0, rms=1, delay=1.1),
             "loud": figures(peak=4, delay=0.9), "broken": figures(wrong=1, peak=0, rms=0)}
    for order in (list(found), list(found)[::-1]):
        assert slice_sizing.ranked({name: found[name] for name in order}) == ["quiet_fast", "quiet_slow", "loud"]


def test_the_upper_capacitance_is_the_largest_in_either_order():
    small = run.Result(None, charges={("A", "rise"): 12e-15 * CORNER.vdd, ("A", "fall"): -14e-15 * CORNER.vdd})
    large = run.Result(None, charges={("A", "rise"): -40e-15 * CORNER.vdd, ("A", "fall"): 30e-15 * CORNER.vdd})
    for results in ([small, large], [large, small]):
        assert slice_sizing.pin_ranges([("C", ("A",), results)], CORNER)["C", "A"] * 1e15 == pytest.approx(40)


def test_a_load_is_its_driven_pins_and_its_wire_against_the_drivers_limit():
    """C drives G's A and cout2's S: 30 + 3 fF of pins and 4 fF of wire, against 23.4 fF unrestored and the
    grid's largest load behind a restoring pair."""
    ranges = {key: 1e-15 for net, _ in slice_sizing.tree_outputs() for key in slice_sizing.driven(net)}
    ranges |= {("G", "A"): 30e-15, ("cout2", "S"): 3e-15}
    wiring = {net: 4e-15 for net, _ in slice_sizing.tree_outputs()}
    found = slice_sizing.loads(Point("drawn"), ranges, wiring)["C"]
    assert (found["driver"], found["load"] * 1e15, found["limit"]) == ("C", pytest.approx(37), 23.4e-15)
    assert slice_sizing.loads(Point("c", restored=frozenset({"C"})), ranges, wiring)["C"]["limit"] == run.LOADS[-1]
    with pytest.raises(slice_sizing.MeasureError, match="no capacitance"):
        slice_sizing.loads(Point("drawn"), {}, wiring)


def test_the_choice_takes_the_best_fit_whose_samples_are_all_clean():
    found = {"first": figures(peak=0, rms=0), "second": figures(peak=1), "third": figures(peak=2)}
    clean = {(process, seed): (0, 0) for process in slice_sizing.SKEWED for seed in (1, 2)}
    late = clean | {("ss", 2): (0, 1)}
    assert slice_sizing.choose(found, {"first": late, "second": clean, "third": clean})[0] == "second"
    assert slice_sizing.choose(found, {"first": clean, "second": clean, "third": clean})[0] == "first"
    name, text = slice_sizing.choose(found, {"first": late, "second": late, "third": late})
    assert name is None and "none is chosen" in text
    name, text = slice_sizing.choose({"broken": figures(wrong=1)}, {})
    assert name is None and "No design point" in text


def test_the_design_points_are_at_most_40_each_with_an_input_stage():
    found = slice_sizing.points()
    assert len(found) <= 40 and len({point.name for point in found}) == len(found)
    assert all(point.order and point.order.stages() for point in found)
    assert all(point.restored <= set(slice_sizing.TREE) for point in found)
    assert {point.order.inverter for point in found} == set(slice_sizing.STAGE_INVERTERS)
    assert {point.order.order for point in found} == {"drawn", "tree", "ends"}


# Input stage

def stage_deck(netlists, inverter, mux, levels, stage_wire):
    """cin1 into its stage inverter and cout2's data gate alone, the stage output with its wire to ground; the
    side levels are x4 on D0 and C on the selects."""
    x4, select = levels
    vdd = CORNER.vdd
    rise = charge.LEAD
    points = [(0.0, 0), (rise, 0), (rise + charge.RAMP, 1), (rise + charge.PHASE, 1),
              (rise + charge.PHASE + charge.RAMP, 0)]
    stop = rise + 3 * charge.PHASE
    lines = spice.header(CORNER, netlists, "cin1 stage alone")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vcin1 cin1 0 pwl({run.pwl([(t, v * vdd) for t, v in points])})",
              f"vd0 d0 0 {x4 * vdd:g}", f"vs s 0 {select * vdd:g}", f"vsn sn 0 {(1 - select) * vdd:g}",
              f"xstage cin1 cin1b vdd vss {inverter}", f"xmux d0 cin1 s sn y vdd vss {mux}",
              f"cstage cin1b 0 {stage_wire:.6e}", f"cy y 0 {charge.LOAD:.6e}",
              ".control", "set filetype=binary", "save i(vcin1)",
              f"tran {run.PRINT_STEP:.3e} {stop:.6e} 0 {run.SLICE_STEP.at(run.Point(charge.SLEW, charge.LOAD)):.3e}",
              "write stage.raw i(vcin1)", "quit", ".endc", ".end"]
    return lines, [("rise", 0.0, charge.PHASE), ("fall", charge.PHASE, 2 * charge.PHASE)]


def wire_charge(capacitors, side, edge):
    """Charge over swing that cin1's routing draws on one edge, by hand: each capacitor to a net that holds
    counts once, to a net that moves the same way not at all, and to one that moves the other way twice.
    A cell's inner node counts as holding."""
    before, after = ({"cin1": level} | side for level in ((0, 1) if edge == "rise" else (1, 0)))
    nets = [{name.lower(): level for name, level in golden.slice_nets(**vector).items()} for vector in (before, after)]
    for found in nets:
        found.update({f"{pin}b": 1 - found[pin] for pin in ("x1", "x2", "x3", "x4", "x5", "cin1")})
    swing = nets[1]["cin1"] - nets[0]["cin1"]
    total = 0.0
    for first, second, farads in capacitors:
        if "cin1" not in (first, second) or first == second:
            continue
        other = second if first == "cin1" else first
        moved = nets[1][other] - nets[0][other] if other in nets[0] else 0
        total += farads * (1 - moved / swing)
    return total


def test_a_staged_pins_charge_is_its_inverter_and_mux_data_gates(tmp_path, monkeypatch):
    """cin1 of a staged point against the same inverter and cout2's data gate in a deck of their own, one for
    each level of x4 and C, and the charge of cin1's routing by hand: within 5%. The walk takes eight of its
    side states, every pair of x4 and C with x5 and cin2 both low and both high, so that the nets coupled to
    cin1 move each way."""
    point = next(point for point in slice_sizing.points() if point.name == "drawn_f_inv_0_abcf_pass47_small_weak")
    slice_orders.build([point.order])
    netlist, cells = tmp_path / "slice.spice", tmp_path / "cells.spice"
    netlist.write_text(slice_netlist.write(point))
    cells.write_text(slice_netlist.write_cells(point))
    chosen = [(("x1", select ^ x4), ("x2", 0), ("x3", 0), ("x4", x4), ("x5", high), ("cin2", high))
              for x4 in (0, 1) for select in (0, 1) for high in (0, 1)]
    monkeypatch.setattr(charge, "states", lambda pin: chosen)
    walked = charge.walk(CORNER, netlist, "cin1", tmp_path / "walk")
    assert len(walked) == 8

    # The lone cells hold their own pins' wiring, so the slice's capacitors on cin1 lose theirs
    extracted = ROOT / "build" / "extracted"
    inverter = extracted / f"{point.order.inverter}.spice"
    own, mux = cascade.wiring(inverter), cascade.wiring(extracted / "jimco_mux2_1.spice")
    drawn = slice_netlist.layout(point.layout)
    capacitors = drawn.capacitors + [("cin1", "VSS", -own["A"] - mux["D1"])]
    stage_wire = cascade.wiring(extracted / f"{point.layout}.spice")["cin1b"] - own["Y"]

    alone = {}
    for levels in ((0, 0), (0, 1), (1, 0), (1, 1)):
        folder = tmp_path / "alone" / f"{levels[0]}{levels[1]}"
        deck, windows = stage_deck([inverter, cells], point.order.inverter,
                                   slice_netlist.cell_name(point, "cout2"), levels, stage_wire)
        spice.simulate(deck, folder, "stage")
        waves = spice.read_raw(folder / "stage.raw")
        alone[levels] = {edge: abs(measure.integral(waves["time"], -waves["i(vcin1)"], start, stop)) / CORNER.vdd
                         for edge, start, stop in windows}

    for state, edges in walked.items():
        side = dict(state)
        levels = (side["x4"], side["x1"] ^ side["x2"] ^ side["x3"] ^ side["x4"])
        for edge, value in edges.items():
            expected = alone[levels][edge] + wire_charge(capacitors, side, edge)
            assert value * 1e15 == pytest.approx(expected * 1e15, rel=0.05), (state, edge)


def test_the_cascade_takes_the_staged_inputs_through_their_inverters():
    text = cascade.deck(cascade.walk()[:3], stages={"x5": "jimco_inv_0", "cin1": "jimco_inv_0"})
    lines = text.splitlines()
    assert "xstage_x5 x5 x5b vdd vss jimco_inv_0" in lines and "xstage_cin1 cin1 cin1b vdd vss jimco_inv_0" in lines
    assert "xf x5b cin1b f fn vdd vss jimco_xorxnor2_1" in lines and "xa x1 x2 a an vdd vss jimco_xorxnor2_1" in lines
    assert "xcarry x5 cin2 g gn carry vdd vss jimco_mux2_1" in lines and "cwx5b x5b 0 {cwire}" in lines


def test_the_choice_names_the_cells_its_point_needs():
    point = Point("p", slice_sizing.restore({"A"}, 0.3, 0.45) | slice_sizing.drive(("carry",), ("out_n",), 1.5),
                  frozenset({"A"}), Order("drawn", "f", "jimco_inv_0"))
    text = slice_sizing.needs(point)
    assert text == ("jimco_inv_0 on x5, cin1 in the order drawn; a restored XOR-XNOR at A with restore_n 0.3/0.13 um, "
                    "restore_p 0.45/0.13 um; carry at out_n 0.96/0.13 um")
    name, choice = slice_sizing.choose({"p": figures(peak=0, rms=0)}, {"p": {("ss", 1): (0, 0)}}, [point])
    assert name == "p" and choice.endswith(f"It needs {text}.")


def test_the_wire_table_has_the_drawn_slice_and_each_order_once():
    chosen = [point for point in slice_sizing.points() if point.name.startswith("tree_f_inv_0")] * 2
    slice_orders.build(slice_sizing.layouts(chosen))
    rows = slice_sizing.wire_table(chosen)[2:]
    assert [row.split(" | ")[0] for row in rows] == ["| jimco_c52_slice", "| c52_tree_f_inv_0"]
    assert rows[0].endswith("| 1.00 |")
    drawn = slice_sizing.tree_wires("jimco_c52_slice")
    assert set(drawn) == {"A", "AN", "B", "C", "CN", "F", "G", "GN"}


def test_kept_mismatch_samples_are_read_only_for_the_same_cells(tmp_path, monkeypatch):
    point = next(point for point in slice_sizing.points() if point.name == "drawn_f_inv_0_abcf_pass47_small_weak")
    folder = tmp_path / point.name
    folder.mkdir()
    (folder / "cells.spice").write_text(slice_netlist.write_cells(point))
    calls = []
    monkeypatch.setattr(slice_sizing.cascade, "run", lambda *args, **keys: calls.append(args[3]) or {"errors": 0, "late": 1})
    first = slice_sizing.mismatch(point, tmp_path, 2)
    assert len(calls) == 2 * slice_sizing.SAMPLES and set(first.values()) == {(0, 1)}
    assert slice_sizing.mismatch(point, tmp_path, 2) == first and len(calls) == 2 * slice_sizing.SAMPLES
    (folder / "cells.spice").write_text(slice_netlist.write_cells(point) + "* changed\n")
    slice_sizing.mismatch(point, tmp_path, 2)
    assert len(calls) == 4 * slice_sizing.SAMPLES
