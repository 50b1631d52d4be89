import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jimco import golden
from jimco.benches import cascade
from jimco.characterise.measure import MeasureError
from jimco.slices import c52, fa
from tests.waves import stepped

ROOT = Path(__file__).parents[1]
VDD = 1.2
STEPS = [(0, 0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 0, 0, 0), (1, 0, 0, 0, 1, 0, 0)]


def ideal(vectors, delays=None):
    """Waves of every net for a walk: each net crosses half the supply its delay after the step starts."""
    delays = delays or {}
    states = [golden.slice_nets(*vector) for vector in vectors]
    return stepped(states, cascade.INPUTS + cascade.CHECKED, cascade.PERIOD,
                   lambda index, net: delays.get(net, 50e-12), VDD, edge=40e-12)


def test_an_ideal_walk_has_no_error_and_no_late_net():
    found = cascade.measure(ideal(STEPS), STEPS)
    assert (found["errors"], found["late"]) == (0, 0)


def test_a_latched_net_is_an_error_and_a_creeping_net_is_late():
    waves = ideal(STEPS)
    end = len(STEPS) * cascade.PERIOD
    time = waves["time"]
    waves["v(g)"] = np.where(time > 2 * cascade.PERIOD + 1e-9, 0.3 * VDD, waves["v(g)"])
    waves["v(c)"] = np.where(time > end - 300e-12, waves["v(c)"] - (time - (end - 300e-12)) * 1e8, waves["v(c)"])
    found = cascade.measure(waves, STEPS)
    assert found["wrong_at"] == [(2, "G")]
    assert found["late_at"] == [(2, "C")]


def test_the_slowest_stage_is_picked_in_either_order():
    # x1 flips, so A, C and G move in turn; the slower of A and C comes first in one case and last in the other.
    steps = STEPS[:2]
    for crossings, slowest in (({"A": 450e-12, "C": 550e-12}, (1, "A")), ({"A": 150e-12, "C": 550e-12}, (1, "C"))):
        delays = {"x1": 50e-12, "G": 650e-12, "GN": 650e-12, **crossings, "AN": crossings["A"] - 10e-12,
                  "CN": crossings["C"] - 10e-12}
        found = cascade.measure(ideal(steps, delays), steps)
        assert found["slowest_ps"] == pytest.approx(400, abs=1)
        assert found["slowest_at"] == slowest


def test_xn_slower_than_x_is_the_slowest():
    delays = {"x1": 50e-12, "A": 150e-12, "AN": 350e-12, "C": 400e-12, "CN": 400e-12, "G": 450e-12, "GN": 450e-12}
    found = cascade.measure(ideal(STEPS[:2], delays), STEPS[:2])
    assert found["slowest_ps"] == pytest.approx(300, abs=1)
    assert found["slowest_at"] == (1, "AN")


def test_a_run_cut_short_or_a_missing_net_fails():
    waves = ideal(STEPS)
    short = {name: wave[: len(wave) // 2] for name, wave in waves.items()}
    with pytest.raises(MeasureError, match="stopped"):
        cascade.measure(short, STEPS)
    del waves["v(gn)"]
    with pytest.raises(KeyError):
        cascade.measure(waves, STEPS)


def test_the_walk_takes_every_event_and_starts_all_low():
    path = cascade.walk()
    vectors = list(itertools.product((0, 1), repeat=len(cascade.INPUTS)))
    nets = {vector: golden.slice_nets(*vector) for vector in vectors}
    wanted = set().union(*(cascade.events(nets[a], nets[b]) for a in vectors for b in vectors if a != b))
    taken = set().union(*(cascade.events(nets[a], nets[b]) for a, b in zip(path, path[1:])))
    assert path[0] == (0,) * len(cascade.INPUTS)
    assert taken == wanted
    assert cascade.walk() == path


def test_the_walk_has_weak_zeros_under_a_rising_passed_high():
    """C and G each see an input rise while the other input is a low held by its feedback NMOS alone."""
    events = set().union(*(cascade.events(golden.slice_nets(*a), golden.slice_nets(*b))
                           for a, b in zip(cascade.walk(), cascade.walk()[1:])))
    for cell in ("C", "G"):
        assert any(event[0] == cell and event[3] == ("weak",) and sum(event[2]) > sum(event[1])
                   for event in events), cell


def test_the_committed_deck_is_the_generated_one():
    path = cascade.walk()
    assert (ROOT / "benches" / "xorxnor_cascade.sp").read_text() == cascade.deck(path, cells=cascade.DRAWN_CELLS,
                                                                                 stages=cascade.DRAWN_STAGES)


def test_measure_fails_on_a_missing_or_garbled_raw_file(tmp_path):
    command = [sys.executable, "-m", "jimco.benches.cascade", "measure", str(tmp_path)]
    missing = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read" in missing.stderr
    (tmp_path / cascade.RAW).write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n\x00\x01")
    garbled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert garbled.returncode == 1 and "garbled" in garbled.stderr


def routed(slice_module, net, extracted):
    """Wiring on a slice net less what its cells' own extractions hold on the pins it joins."""
    total = cascade.wiring(extracted / f"{slice_module.NAME}.spice")[net.lower()]
    for _, module, nets in slice_module.CELLS:
        own = cascade.wiring(extracted / f"{module.NAME}.spice")
        total -= sum(own.get(pin, 0.0) for pin, joined in nets.items() if joined == net)
    return total


@pytest.mark.parametrize("module, net", [(fa, "P"), (fa, "PN")] + [(c52, name + suffix) for name in golden.XOR_TREE
                                                                      for suffix in ("", "N") if name + suffix in
                                                                      ("A", "AN", "B", "C", "CN", "F", "G", "GN")])
def test_the_allowance_covers_the_slices_wiring_on_xorxnor_outputs(module, net):
    """The bench's XOR-XNOR outputs carry cwire besides their cells, which must be no less than what the
    router laid on the same outputs in the slices."""
    extracted = Path(__file__).parents[1] / "build" / "extracted"
    found = routed(module, net, extracted)
    assert 0.5e-15 < found <= cascade.WIRE


def test_wiring_sums_coupling_on_both_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n"
                    "Cw0 A Y 1e-15\nCw1 A VSS 2.5e-15\nCw2 Y VDD 0.5e-15\n.ends\n")
    found = cascade.wiring(path)
    assert found["A"] * 1e15 == pytest.approx(3.5)
    assert found["Y"] * 1e15 == pytest.approx(1.5)


def test_wiring_fails_on_a_garbled_capacitor_or_a_missing_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y\nCw0 A Y one\n.ends\n")
    with pytest.raises(MeasureError, match="cannot read the capacitor"):
        cascade.wiring(path)
    path.write_text(".subckt cell A Y\n.ends\n")
    with pytest.raises(MeasureError, match="holds no capacitor"):
        cascade.wiring(path)
    with pytest.raises(MeasureError, match="cannot read"):
        cascade.wiring(tmp_path / "missing.spice")
