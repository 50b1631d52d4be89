"""The figures of our own benches against a second simulation of the same point."""

import re
from pathlib import Path

import pytest

from jimco import golden
from jimco.benches import cascade, column, drive
from jimco.characterise import spice

ROOT = Path(__file__).parents[1]
CORNER = spice.corners()["typ_1p20V_25C"]


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make first")
    return path


def cells():
    return [extracted(name) for name in ("jimco_xorxnor2_1", "jimco_mux2_1", "jimco_xor2_1", "sg13g2_buf_1")]


def meas(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise AssertionError(f"ngspice printed no {name}")
    return float(found[1])


def test_the_slowest_stage_delay_against_ngspice_at_a_1ps_step(tmp_path):
    """The slowest step of the walk at the typical corner: our measurement on the bench's run, and ngspice's own
    measure on a run with a tenth of the step."""
    walk = cascade.walk()
    full = cascade.run(CORNER, cells(), tmp_path / "walk", vectors=walk)
    index, output = full["slowest_at"]
    vectors = walk[index - 1:index + 1]
    ours = cascade.run(CORNER, cells(), tmp_path / "ours", vectors=vectors)
    assert ours["slowest_at"] == (1, output)

    before, after = (golden.slice_nets(*vector) for vector in vectors)
    stage = output.rstrip("N")
    moved = [pin for pin in golden.XOR_TREE[stage] if before[pin] != after[pin]]
    assert len(moved) == 1
    cause = "rise" if after[moved[0]] else "fall"
    edge = "rise" if after[output] else "fall"
    half = CORNER.vdd / 2
    title, body = cascade.deck(vectors, step=1e-12).split("\n", 1)
    body = re.sub(r"^write .*$", f"meas tran stage trig v({moved[0].lower()}) val={half} {cause}=last "
                                 f"targ v({output.lower()}) val={half} {edge}=last", body, flags=re.M)
    lines = spice.header(CORNER, cells(), title.lstrip("* ")) + body.splitlines()
    second = meas(spice.simulate(lines, tmp_path / "second", "second"), "stage")
    assert ours["slowest_ps"] == pytest.approx(full["slowest_ps"], abs=1)
    assert ours["slowest_ps"] * 1e-12 == pytest.approx(second, rel=0.02, abs=3e-12)


def test_the_lowest_high_against_a_slow_ramp(tmp_path):
    """A rises over 400 ns on a lone cell: the level at which the cell flips lies within two steps of the sweep's."""
    found = drive.run(CORNER, [extracted("jimco_xorxnor2_1")], tmp_path / "sweep")
    step = 0.02 * CORNER.vdd
    for other in (0, 1):
        lines = spice.header(CORNER, [extracted("jimco_xorxnor2_1")], "slow ramp") + [
            "vdd vdd 0 {vdd}", "vss vss 0 0", f"vb b 0 {other * CORNER.vdd}",
            "va a 0 pwl(0 0 400n {vdd})", "x1 a b x xn vdd vss jimco_xorxnor2_1", ".control", "tran 100p 400n",
            f"meas tran flip find v(a) when v(x)={CORNER.vdd / 2} {'rise' if other == 0 else 'fall'}=1",
            ".endc", ".end"]
        flip = meas(spice.simulate(lines, tmp_path / f"ramp{other}", "ramp"), "flip")
        assert found["cases"]["A", other][0] * CORNER.vdd == pytest.approx(flip, abs=2 * step)


def test_the_largest_source_against_a_lone_cell(tmp_path):
    """The case that sets the largest source flips through it and holds the old state through the next value."""
    found = drive.run(CORNER, [extracted("jimco_xorxnor2_1")], tmp_path / "sweep")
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
    """The first vector of the column bench at the bench's step and at a tenth of it."""
    steps = column.vectors(1, 4, 1)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header(CORNER, [], "column")[1:]) + "\n")
    netlists = cells()
    found = {}
    for step in (column.MAX_STEP, 1e-12):
        lines = column.deck(header, netlists, steps, 4, column.PERIODS[CORNER.name], "column.raw")
        lines = [re.sub(r" 0 [\d.e-]+$", f" 0 {step:.3g}", line) if line.startswith("tran ") else line for line in lines]
        spice.simulate(lines, tmp_path / f"{step:g}", "column")
        found[step] = column.measure(spice.read_raw(tmp_path / f"{step:g}" / "column.raw"), steps, 4,
                                     column.PERIODS[CORNER.name])
    (verdict, delay), (verdict_fine, delay_fine) = found[column.MAX_STEP][0], found[1e-12][0]
    assert verdict == verdict_fine == "right"
    assert delay == pytest.approx(delay_fine, rel=0.02, abs=3e-12)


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
