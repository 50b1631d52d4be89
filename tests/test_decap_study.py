"""The decap study's supply feed against the plain bench and hand calculations, its arithmetic and broken input."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jimco.benches import column, decap_study
from jimco.characterise import spice

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]
PERIOD = column.PERIODS[CORNER.name]
BITS = 4

# Load step of the hand cases
STEP_AT, LOAD = 100e-12, 1e-3


def stated():
    return decap_study.stated_impedance()[0]


def figures_of(vector):
    return (vector.verdict, vector.delay * 1e12 if vector.delay is not None else None, vector.peak * 1e6,
            vector.rms * 1e6, vector.energy * 1e15)


# Against the plain bench
def test_no_impedance_and_no_decap_leave_the_plain_deck():
    steps = column.vectors(3, BITS, 1)
    plain = column.deck("header.spice", column.netlists("slices"), steps, BITS, PERIOD, "column.raw", "slices")
    run = decap_study.Run("slices", 0)
    assert decap_study.deck("header.spice", run, steps, BITS, PERIOD, decap_study.Impedance(0, 0)) == plain


def test_a_milliohm_feed_gives_the_plain_bench_figures(tmp_path):
    """One piece of three vectors through column.py's own deck and through the study's deck with 1 mohm in each
    rail, which puts the feed's resistors in the run but drops less than 2 uV."""
    steps = column.vectors(3, BITS, 1)
    header = decap_study.write_header(CORNER.name, tmp_path)
    run = decap_study.Run("slices", 0)

    def plain():
        return column.piece(header, column.netlists("slices"), steps, BITS, PERIOD, tmp_path / "plain", "slices")

    def fed():
        return decap_study.piece(header, run, steps, BITS, PERIOD, decap_study.Impedance(1e-3, 0), tmp_path / "fed")

    with ThreadPoolExecutor(2) as pool:
        ours, theirs = pool.submit(fed), pool.submit(plain)
        ours, theirs = ours.result(), theirs.result()
    assert "rvdd vdd_ideal vdd 0.001" in (tmp_path / "fed" / "column.sp").read_text()
    assert len(ours) == len(theirs) == 3
    for mine, plain_vector in zip(ours, theirs):
        verdict, delay, peak, rms, energy = figures_of(mine)
        assert (verdict, delay is None) == (plain_vector.verdict, plain_vector.delay is None)
        assert peak == pytest.approx(plain_vector.peak * 1e6, rel=0.01)
        assert rms == pytest.approx(plain_vector.rms * 1e6, rel=0.01)
        assert energy == pytest.approx(plain_vector.energy * 1e15, rel=0.01)
        if delay is not None:
            assert delay == pytest.approx(plain_vector.delay * 1e12, rel=0.01)


# Hand calculations
def hand_run(tmp_path, impedance, capacitance, stop, step):
    """A load of LOAD switched on at STEP_AT between the fed rails, with an ideal capacitor across them."""
    lines = spice.header(CORNER, [], "hand case") + decap_study.feed(impedance) + [
        f"cdecap vdd vss {capacitance:g}", f"iload vdd vss pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-12:g} {LOAD:g})",
        ".control", "set filetype=binary", f"tran {step:g} {stop:g} 0 {step:g}",
        "write hand.raw v(vdd) v(vss) i(vdd)", ".endc", ".end"]
    spice.simulate(lines, tmp_path, "hand")
    return spice.read_raw(tmp_path / "hand.raw")


def at(waves, name, time):
    return float(np.interp(time, waves["time"], waves[name]))


def test_a_load_step_charges_the_decap_through_both_rails_with_tau_2rc(tmp_path):
    """With L = 0 the supply current rises as LOAD (1 - exp(-t / 2RC)), since the decap is fed through R in VDD
    and R in VSS. Over the first time constant that gives a peak of 0.632 LOAD, an RMS of 0.410 LOAD and an
    energy of VDD LOAD tau / e."""
    resistance = stated().resistance
    capacitance = 10e-12
    tau = 2 * resistance * capacitance
    waves = hand_run(tmp_path, decap_study.Impedance(resistance, 0), capacitance, STEP_AT + 12 * tau, 1e-12)
    peak, rms, energy = column.supply(waves["time"], waves["i(vdd)"], CORNER.vdd, STEP_AT, STEP_AT + tau)
    rise = 1 - math.exp(-1)
    assert peak * 1e6 == pytest.approx(rise * LOAD * 1e6, rel=0.02)
    assert rms * 1e6 == pytest.approx(math.sqrt(1 - 2 * rise + (1 - math.exp(-2)) / 2) * LOAD * 1e6, rel=0.02)
    assert energy * 1e15 == pytest.approx(CORNER.vdd * LOAD * tau / math.e * 1e15, rel=0.02)

    # Each rail drops R times the supply current, VDD down and VSS up
    assert (CORNER.vdd - at(waves, "v(vdd)", STEP_AT + tau)) * 1e3 == pytest.approx(resistance * LOAD * rise * 1e3,
                                                                                      rel=0.02)
    assert at(waves, "v(vss)", STEP_AT + tau) * 1e3 == pytest.approx(resistance * LOAD * rise * 1e3, rel=0.02)
    assert -at(waves, "i(vdd)", STEP_AT + 12 * tau) * 1e6 == pytest.approx(LOAD * 1e6, rel=0.01)


def test_the_bond_wires_ring_with_the_decap_as_a_series_rlc(tmp_path):
    """With both rails' R and L the supply current overshoots to LOAD (1 + exp(-alpha pi / omega)) at
    t = pi / omega, where alpha = 2R / 4L and omega = sqrt(1 / 2LC - alpha^2)."""
    impedance = stated()
    capacitance = 1e-12
    alpha = 2 * impedance.resistance / (4 * impedance.inductance)
    omega = math.sqrt(1 / (2 * impedance.inductance * capacitance) - alpha ** 2)
    crest = math.pi / omega
    waves = hand_run(tmp_path, impedance, capacitance, STEP_AT + 2 * crest, 0.5e-12)
    peak, _, _ = column.supply(waves["time"], waves["i(vdd)"], CORNER.vdd, STEP_AT, STEP_AT + 2 * crest)
    inside = (waves["time"] > STEP_AT) & (waves["time"] < STEP_AT + 2 * crest)
    when = waves["time"][inside][np.argmax(-waves["i(vdd)"][inside])] - STEP_AT
    assert peak * 1e6 == pytest.approx(LOAD * (1 + math.exp(-alpha * crest)) * 1e6, rel=0.02)
    assert when * 1e12 == pytest.approx(crest * 1e12, rel=0.03)


# Arithmetic
def test_the_kit_decap_count_comes_from_the_areas():
    assert decap_study.size("jimco_decap_slice") == (3.84, 5.04)
    assert decap_study.size("sg13g2_decap_8") == (3.36, 3.78)
    columns = decap_study.runs()
    assert columns["slices", decap_study.FULL].decaps == 4
    assert columns["kit", decap_study.FULL].decaps == round(4 * 3.84 * 5.04 / (3.36 * 3.78)) == 6
    assert columns["slices", decap_study.PLAIN].decaps == columns["kit", decap_study.PLAIN].decaps == 0


@pytest.mark.parametrize("cells, expected", [(6.5 - 1e-6, 6), (6.5, 7), (6.5 + 1e-6, 7), (5.5, 6), (0.4, 0)])
def test_the_decap_count_rounds_to_the_nearest_cell(cells, expected):
    cell = 3.36 * 3.78
    assert decap_study.cells_for(cells * cell, cell) == expected


def test_the_stated_resistance_by_hand():
    """Rail, single-cut stacks, strap, 2 x 2 Via4 and stripe of the four-slice column, from the tech LEF's 0.135
    and 0.103 ohm per square and 20 ohm a cut."""
    impedance, terms, geometry, _, crossing = decap_study.stated_impedance()
    assert (geometry.stripe_width, geometry.stripe_pitch) == (0.84, 15.12)
    assert crossing == 4
    hand = {"rail": 0.135 * 17.04 / 0.44 / 3 / 2 / 4, "stack": 60 / 4, "strap": 0.103 * 2.52 / 0.8 / 4,
            "crossing": 20 / 4 / 4, "stripe": 0.103 * 68.16 / 0.84 / 3 / 2}
    for name, value in hand.items():
        assert terms[name] * 1e3 == pytest.approx(value * 1e3, rel=1e-6), name
    assert impedance.resistance == pytest.approx(17.942, abs=0.001)
    assert impedance.inductance * 1e9 == pytest.approx(1)


@pytest.mark.parametrize("width, cuts", [(0.699, 1), (0.70, 2), (0.701, 2), (1.109, 2), (1.11, 3)])
def test_via4_cuts_change_exactly_at_the_width_that_fits_one_more(width, cuts):
    """A cut of 0.19 um at 0.22 um spacing inside 0.05 um of enclosure: n cuts need 0.1 + 0.41 n - 0.22 um."""
    table = decap_study.layers(decap_study.tech_lef())
    assert decap_study.cuts_across(width, table, "Via4") == cuts


def test_two_cuts_a_stack_halve_the_stack_term():
    table = decap_study.layers(decap_study.tech_lef())
    single, _ = decap_study.resistance(decap_study.Column(), table)
    double, _ = decap_study.resistance(decap_study.Column(stack_cuts=2), table)
    assert double["stack"] * 1e3 == pytest.approx(single["stack"] / 2 * 1e3)
    assert double["rail"] == single["rail"]


def test_the_feed_puts_r_then_l_in_each_rail():
    assert decap_study.feed(decap_study.Impedance(2.5, 1e-9)) == [
        "vdd vdd_ideal 0 {vdd}", "rvdd vdd_ideal vdd_bond 2.5", "lvdd vdd_bond vdd 1e-09",
        "vss vss_ideal 0 0", "rvss vss_ideal vss_bond 2.5", "lvss vss_bond vss 1e-09"]


def test_the_decap_slice_is_wired_by_port_name():
    run = decap_study.runs()["slices", decap_study.FULL]
    assert run.extra() == ["* 4 jimco_decap_slice"] + [
        f"xdecap_{index} vss vss vdd vss vss jimco_decap_slice" for index in range(4)]
    assert run.netlists()[-1].name == "jimco_decap_slice.spice"


# Broken input
def test_a_missing_decap_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decap_study, "EXTRACTED", tmp_path)
    with pytest.raises(decap_study.StudyError, match="jimco_decap_slice.spice is missing"):
        decap_study.Run("slices", 4).netlists()


def test_a_decap_with_a_port_the_study_cannot_wire_fails(tmp_path, monkeypatch):
    (tmp_path / "sg13g2_decap_8.spice").write_text(".subckt sg13g2_decap_8 VDD VSS EN\nC1 VDD VSS 10f\n.ends\n")
    monkeypatch.setattr(decap_study, "EXTRACTED", tmp_path)
    with pytest.raises(decap_study.StudyError, match="port EN"):
        decap_study.Run("kit", 6).extra()


def test_a_decap_netlist_that_ngspice_cannot_run_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "jimco_decap_slice.spice").write_text(
        ".subckt jimco_decap_slice feed1 feed2 VDD VSS SUB\nX1 VDD VSS no_such_model\n.ends\n")
    monkeypatch.setattr(decap_study, "EXTRACTED", cells)
    header = decap_study.write_header(CORNER.name, tmp_path)
    with pytest.raises(spice.SpiceError, match="ngspice"):
        decap_study.piece(header, decap_study.Run("slices", 4), column.vectors(1, BITS, 1), BITS, PERIOD,
                          stated(), tmp_path / "run")


def test_a_garbled_run_fails(tmp_path):
    (tmp_path / "column.raw").write_bytes(b"Title: nothing\nNo. Variables: 3\n")
    with pytest.raises(spice.SpiceError, match="no binary raw file"):
        decap_study.measured(tmp_path, column.vectors(1, BITS, 1), BITS, PERIOD)


def test_a_run_without_the_supply_current_or_cut_short_fails(tmp_path):
    lines = spice.header(CORNER, [], "no current") + decap_study.feed(stated()) + [
        "rload vdd vss 10k", ".control", "set filetype=binary", "tran 10p 1n", "write column.raw v(vdd)", ".endc",
        ".end"]
    spice.simulate(lines, tmp_path, "column")
    with pytest.raises(decap_study.StudyError, match="wrote no i\\(vdd\\)"):
        decap_study.measured(tmp_path, column.vectors(1, BITS, 1), BITS, PERIOD)
    raw = tmp_path / "column.raw"
    raw.write_bytes(raw.read_bytes()[:-16])
    with pytest.raises(spice.SpiceError, match="cut short"):
        decap_study.measured(tmp_path, column.vectors(1, BITS, 1), BITS, PERIOD)


def test_a_column_deck_without_its_ideal_supply_fails():
    lines = ["* deck", "vdd vdd 0 1.2", "vss vss 0 0", ".control", ".endc", ".end"]
    with pytest.raises(decap_study.StudyError, match="'vdd vdd 0 {vdd}' 0 times"):
        decap_study.supplied(lines, stated())


def test_a_tech_lef_without_resistances_or_a_grid_without_stripes_fails(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text("LAYER Metal1\n  TYPE ROUTING ;\n  WIDTH 0.16 ;\nEND Metal1\n")
    with pytest.raises(decap_study.StudyError, match="no RESISTANCE RPERSQ"):
        decap_study.layers(lef)
    pdn = tmp_path / "pdn.tcl"
    pdn.write_text("add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -pitch {19.2}\n")
    with pytest.raises(decap_study.StudyError, match="no Metal5 stripe"):
        decap_study.stripe(pdn)
    with pytest.raises(decap_study.StudyError, match="cannot read"):
        decap_study.stripe(tmp_path / "absent.tcl")


def test_a_kit_that_cannot_be_found_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(decap_study.StudyError, match="PDK_ROOT is not set"):
        decap_study.tech_lef()
