"""The figures of our own benches against a second simulation or a hand calculation at one point."""

import re
from pathlib import Path

import numpy as np
import pytest

from jimco import golden
from jimco.benches import cascade, column, drive
from jimco.characterise import measure, spice

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make first")
    return path


def cells():
    return [extracted(name) for name in ("jimco_xorxnor2_1", "jimco_xorxnor2_2", "jimco_inv_0", "jimco_mux2_1",
                                         "jimco_xor2_1", "sg13g2_buf_1")]


def meas(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise AssertionError(f"ngspice printed no {name}")
    return float(found[1])


def test_the_slowest_stage_delay_against_ngspice_at_a_1ps_step(cascade_runs, tmp_path):
    """The slowest step of the walk at the typical corner: our measurement on the bench's run, and ngspice's own
    measure on a run at a 1 ps step. The whole walk runs beside the skewed sections' runs."""
    walk = cascade.walk()
    full = cascade_runs["tt", None]
    index, output = full["slowest_at"]
    vectors = walk[index - 1:index + 1]
    drawn = {"cells": cascade.DRAWN_CELLS, "stages": cascade.DRAWN_STAGES}
    ours = cascade.run(CORNER, cells(), tmp_path / "ours", vectors=vectors, **drawn)
    assert ours["slowest_at"] == (1, output)

    before, after = (golden.slice_nets(*vector) for vector in vectors)
    stage = output.rstrip("N")
    moved = [pin for pin in golden.XOR_TREE[stage] if before[pin] != after[pin]]
    assert len(moved) == 1
    cause = "rise" if after[moved[0]] else "fall"
    edge = "rise" if after[output] else "fall"
    half = CORNER.vdd / 2
    title, body = cascade.deck(vectors, step=1e-12, **drawn).split("\n", 1)
    body = re.sub(r"^write .*$", f"meas tran stage trig v({moved[0].lower()}) val={half} {cause}=last "
                                 f"targ v({output.lower()}) val={half} {edge}=last", body, flags=re.M)
    lines = spice.header(CORNER, cells(), title.lstrip("* ")) + body.splitlines()
    second = meas(spice.simulate(lines, tmp_path / "second", "second"), "stage")
    assert ours["slowest_ps"] == pytest.approx(full["slowest_ps"], abs=1)
    assert ours["slowest_ps"] * 1e-12 == pytest.approx(second, rel=0.02, abs=3e-12)


@pytest.fixture(scope="module")
def sweep():
    """The drive sweep at the typical corner, as make ran it for the XOR-XNOR's datasheet."""
    return drive.stored(ROOT / "build" / "drive" / CORNER.name / "drive")


def test_the_lowest_high_against_a_slow_ramp(sweep, tmp_path):
    """A rises over 400 ns on a lone cell: the level at which the cell flips lies within two steps of the sweep's."""
    found = sweep
    step = 0.02 * CORNER.vdd
    for other in (0, 1):
        lines = spice.header(CORNER, [extracted("jimco_xorxnor2_1")], "slow ramp") + [
            "vdd vdd 0 {vdd}", "vss vss 0 0", f"vb b 0 {other * CORNER.vdd}",
            "va a 0 pwl(0 0 400n {vdd})", "x1 a b x xn vdd vss jimco_xorxnor2_1", ".control", "tran 100p 400n",
            f"meas tran flip find v(a) when v(x)={CORNER.vdd / 2} {'rise' if other == 0 else 'fall'}=1",
            ".endc", ".end"]
        flip = meas(spice.simulate(lines, tmp_path / f"ramp{other}", "ramp"), "flip")
        assert found["cases"]["A", other][0] * CORNER.vdd == pytest.approx(flip, abs=2 * step)


def test_the_largest_source_against_a_lone_cell(sweep, tmp_path):
    """The case that sets the largest source flips through it and holds the old state through the next value."""
    found = sweep
    (pin, other), (_, largest) = min(found["cases"].items(), key=lambda item: item[1][1])
    assert largest == found["largest_ohm"]
    following = drive.RESISTANCES[drive.RESISTANCES.index(largest) + 1]
    for resistance, flips in ((largest, True), (following, False)):
        inputs = "in b" if pin == "A" else "b in"
        lines = spice.header(CORNER, [extracted("jimco_xorxnor2_1")], "lone cell") + [
            "vdd vdd 0 {vdd}", "vss vss 0 0", f"vb b 0 {other * CORNER.vdd}", "vs s 0 pwl(0 0 1n 0 1.05n {vdd})",
            f"rs s in {resistance:g}", f"x1 {inputs} x xn vdd vss jimco_xorxnor2_1", ".control", "tran 10p 20n",
            "let final = v(x)[length(v(x)) - 1]", 'echo "final = $&final"', ".endc", ".end"]
        final = meas(spice.simulate(lines, tmp_path / f"r{resistance:g}", "lone"), "final")
        settled_high = final > 0.9 * CORNER.vdd
        assert settled_high == (flips if other == 0 else not flips), resistance


def test_a_column_vector_against_a_1ps_step(tmp_path):
    """The first vector of a one-bit column of our cells at the bench's step and at 1 ps."""
    bits = 1
    steps = column.vectors(1, bits, 1)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header(CORNER, [], "column")[1:]) + "\n")
    found = {}
    for step in (column.MAX_STEP, 1e-12):
        lines = column.deck(header, column.netlists("cells"), steps, bits, column.PERIODS[CORNER.name], "column.raw",
                            "cells")
        lines = [re.sub(r" 0 [\d.e-]+$", f" 0 {step:.3g}", line) if line.startswith("tran ") else line for line in lines]
        spice.simulate(lines, tmp_path / f"{step:g}", "column")
        found[step] = column.measure_vectors(spice.read_raw(tmp_path / f"{step:g}" / "column.raw"), steps, bits,
                                             column.PERIODS[CORNER.name])[0]
    coarse, fine = found[column.MAX_STEP], found[1e-12]
    assert coarse.verdict == fine.verdict == "right"
    assert coarse.delay == pytest.approx(fine.delay, rel=0.02, abs=3e-12)
    assert coarse.peak == pytest.approx(fine.peak, rel=0.02)
    assert coarse.energy * 1e15 == pytest.approx(fine.energy * 1e15, rel=0.02)


def test_the_restore_times_against_ngspice_measures(tmp_path):
    load = 23.4e-15
    found = drive.restore(CORNER, [extracted("jimco_xorxnor2_1")], tmp_path / "ours", load)
    lines = drive.restore_deck(load)
    lines = spice.header(CORNER, [extracted("jimco_xorxnor2_1")], "restore measures") + [
        line for line in lines[1:] if not line.startswith(("write", "set filetype"))]
    half, vdd = CORNER.vdd / 2, CORNER.vdd
    lines.insert(lines.index(".endc"), f"meas tran low trig v(afall) val={half} fall=1 targ v(xlow) val={0.1 * vdd} fall=1")
    lines.insert(lines.index(".endc"), f"meas tran high trig v(arise) val={half} rise=1 targ v(xnhigh) val={0.9 * vdd} rise=1")
    output = spice.simulate(lines, tmp_path / "second", "second")
    assert found["low"] == pytest.approx(meas(output, "low"), rel=0.02, abs=2e-12)
    assert found["high"] == pytest.approx(meas(output, "high"), rel=0.02, abs=2e-12)


# Gate and junction capacitance of the kit's thin-oxide NMOS, from its PSP parameters: oxide 2.24 nm,
# overlap 20.4 nm a side after extraction, bottom junction 0.976 fF/um2, isolation sidewall 0.0253 fF/um
COX = 3.9 * 8.854e-12 / 2.2404e-9
OVERLAP = 20.4e-9
JUNCTION_AREA, JUNCTION_EDGE = 0.97636e-3, 2.5279e-11


def subcircuits(paths):
    """Ports, devices and capacitors of each subcircuit in the extracted netlists."""
    found = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = {"ports": [port.lower() for port in words[2:]], "devices": [], "caps": []}
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0] in "Xx" and len(words) > 5:
                values = dict(word.split("=") for word in words[6:] if "=" in word)
                found[name]["devices"].append((words[5], [node.lower() for node in words[1:5]], values))
            elif name and words[0][0] in "Cc":
                found[name]["caps"].append((words[1].lower(), words[2].lower(), float(words[3])))
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def capacitance_to_ground(deck_lines, cells):
    """By hand: the capacitance of each node that does not sit on VDD, as flat node names."""
    found = {}

    def add(node, value):
        if node not in ("vdd", "0"):
            found[node] = found.get(node, 0.0) + value

    for line in deck_lines:
        words = line.split()
        if not words or not words[0].startswith("x") or words[-1] not in cells:
            continue
        cell = cells[words[-1]]
        nets = dict(zip(cell["ports"], words[1:-1]))
        flat = lambda node: nets.get(node, f"{words[0]}.{node}").lower()
        for first, second, value in cell["caps"]:
            if "vdd" not in (flat(first), flat(second)):
                add(flat(first), value)
                add(flat(second), value)
        for model, (drain, gate, source, _), values in cell["devices"]:
            width, length = number(values["w"]), number(values["l"])
            if model.endswith("nmos"):
                add(flat(gate), COX * width * (length + 2 * OVERLAP))
                for terminal, area, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
                    add(flat(terminal), number(values[area]) * JUNCTION_AREA + number(values[edge]) * JUNCTION_EDGE)
            elif "vdd" not in (flat(drain), flat(source)):
                add(flat(gate), COX * width * (length + 2 * OVERLAP))
    return {node: value for node, value in found.items() if node != "vss"}


def test_one_transitions_charge_against_a_hand_sum_of_c_v(tmp_path):
    """x1 rises on a 1-bit column of our cells: the supply's charge against C times the rise of every node."""
    steps = [(0, 0, 0, 0, 0), (1, 0, 0, 0, 0)]
    period = column.PERIODS[CORNER.name]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header(CORNER, [], "charge")[1:]) + "\n")
    netlists = column.netlists("cells")
    lines = column.deck(header, netlists, steps, 1, period, "charge.raw", "cells")
    lines = [re.sub(r"^write charge\.raw .*$", "write charge.raw", line) for line in lines]
    spice.simulate(lines, tmp_path, "charge")
    waves = spice.read_raw(tmp_path / "charge.raw")
    time, current = waves["time"], waves["i(vdd)"]
    start, stop = period - 20e-12, 2 * period
    leakage = -np.interp(start, time, current) * (stop - start)
    measured = -measure.integral(time, current, start, stop) - leakage

    capacitance = capacitance_to_ground(lines, subcircuits(netlists))
    rises = {node: np.interp(stop, time, waves[f"v({node})"]) - np.interp(start, time, waves[f"v({node})"])
             for node in capacitance if f"v({node})" in waves}
    assert len(rises) == len(capacitance), sorted(set(capacitance) - {n for n in rises})
    by_hand = sum(capacitance[node] * rise for node, rise in rises.items() if rise > 0)
    assert by_hand > 5e-15
    assert measured * 1e15 == pytest.approx(by_hand * 1e15, rel=0.3)
