import json

import numpy as np
import pytest

from jimco.benches import drive, sizing
from jimco.characterise import spice
from jimco.characterise.measure import MeasureError


def test_lowest_is_the_bottom_of_the_working_run_from_the_top():
    values = [0.5, 0.6, 0.7, 0.8]
    assert drive.lowest(values, [False, True, True, True]) == 0.6
    assert drive.lowest(values[::-1], [True, True, True, False]) == 0.6
    assert drive.lowest(values, [True, False, True, True]) == 0.7
    assert drive.lowest(values, [True, True, True, False]) is None


def test_largest_is_the_top_of_the_working_run_from_the_bottom():
    values = [1e3, 2e3, 4e3, 8e3]
    assert drive.largest(values, [True, True, False, False]) == 2e3
    assert drive.largest(values[::-1], [False, False, True, True]) == 2e3
    assert drive.largest(values, [True, False, True, True]) == 1e3
    assert drive.largest(values, [False, True, True, True]) is None


def printed(kind, other, states, vdd=1.2):
    """What a drive run prints when each lone cell settles as states says (True: flipped)."""
    lines = [f"vdd = {vdd}"]
    values = drive.SHARES if kind == "level" else drive.RESISTANCES
    for index, (value, state) in enumerate(zip(values, states)):
        high = value * vdd if kind == "level" else vdd
        x, xn = (0.0, vdd) if other else (high, 0.0)
        if not state:
            x, xn = xn, x
        lines += [f"x{index} = {x}", f"xn{index} = {xn}"]
    return "\n".join(lines)


@pytest.mark.parametrize("other", [0, 1])
def test_flips_reads_each_cell_by_the_state_its_inputs_ask_for(other):
    states = [index > 5 for index in range(len(drive.SHARES))]
    assert drive.flips(spice.figures(printed("level", other, states)), other, "level") == states


def test_a_high_just_under_90_percent_of_its_level_has_not_flipped():
    found = spice.figures(printed("level", 0, [True] * len(drive.SHARES)))
    found["x3"] = 0.899 * drive.SHARES[3] * 1.2
    assert drive.flips(found, 0, "level")[3] is False
    found["x3"] = 0.901 * drive.SHARES[3] * 1.2
    assert drive.flips(found, 0, "level")[3] is True


def test_a_missing_or_garbled_drive_output_fails():
    with pytest.raises(MeasureError, match="no supply"):
        drive.flips(spice.figures("x0 = 1.2"), 0, "level")
    text = printed("resistance", 1, [True] * len(drive.RESISTANCES)).replace("xn4 = ", "skipped = ")
    with pytest.raises(MeasureError, match="printed no xn4"):
        drive.flips(spice.figures(text), 1, "resistance")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figures("x0 = 1.2V3")


NETLIST = """* a cell
.subckt jimco_xorxnor2_1 A B X XN VDD VSS
X0 X A B VDD sg13_lv_pmos ad=0.1558p pd=1.2u as=0.2788p ps=2.32u w=0.82u l=0.13u pre_layout=0
X1 XN X VDD VDD sg13_lv_pmos ad=0.2p pd=1.315u as=0.4p ps=2.55u w=0.8u l=0.13u pre_layout=0
X8 X XN VSS VSS sg13_lv_nmos ad=0.2p pd=1.96u as=0.1p ps=1.02u w=0.64u l=0.13u pre_layout=0
.ends jimco_xorxnor2_1
"""


def test_stored_figures_read_back_and_a_missing_garbled_or_incomplete_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="run make first"):
        drive.stored(tmp_path)
    path = tmp_path / drive.FIGURES
    cases = [["A", 0, 0.42, 3160.0], ["A", 1, 0.5, 2510.0], ["B", 0, 0.44, 3980.0], ["B", 1, None, 1000.0]]
    written = {"lowest_high_v": None, "largest_ohm": 1000.0, "cases": cases}
    for text, message in (("{", "garbled"), (json.dumps(written | {"cases": cases[:3] + [["B", "one", 1, 1]]}),
                                              "garbled figures"),
                          (json.dumps(written | {"cases": cases[:3]}), "does not hold the cases")):
        path.write_text(text)
        with pytest.raises(MeasureError, match=message):
            drive.stored(tmp_path)
    path.write_text(json.dumps(written))
    found = drive.stored(tmp_path)
    assert found["cases"]["B", 0] == (0.44, 3980.0) and found["cases"]["B", 1] == (None, 1000.0)
    assert (found["lowest_high_v"], found["largest_ohm"]) == (None, 1000.0)


def test_resize_changes_the_feedback_pair_alone():
    text = sizing.resize(NETLIST, {"nmos": (0.32, 0.26), "pmos": (0.4, 0.5)})
    lines = text.splitlines()
    assert lines[2] == NETLIST.splitlines()[2]
    assert "w=0.4u l=0.5u" in lines[3] and "ad=0.1p" in lines[3] and "as=0.2p" in lines[3]
    assert "w=0.32u l=0.26u" in lines[4] and "ad=0.1p" in lines[4] and "as=0.05p" in lines[4]


def test_resize_fails_without_a_feedback_device():
    with pytest.raises(sizing.SizingError, match="feedback nmos"):
        sizing.resize(NETLIST.replace("X8 X XN", "X8 X A"), {"nmos": (0.3, 0.26), "pmos": (0.3, 0.26)})


def restore_waves(low_at, high_at):
    """A falls and rises at 1 ns; X comes within 10% of low at low_at, XN within 10% of high at high_at."""
    time = np.linspace(0, 20e-9, 20001)
    vdd = 1.2
    return {"time": time, "v(vdd)": np.full_like(time, vdd),
            "v(afall)": np.interp(time, [0, 0.99e-9, 1.01e-9, 20e-9], [vdd, vdd, 0, 0]),
            "v(arise)": np.interp(time, [0, 0.99e-9, 1.01e-9, 20e-9], [0, 0, vdd, vdd]),
            "v(xlow)": np.interp(time, [0, 1e-9, low_at, 20e-9], [vdd, vdd, 0.1 * vdd, 0]),
            "v(xnhigh)": np.interp(time, [0, 1e-9, high_at, 20e-9], [0, 0, 0.9 * vdd, vdd])}


def test_restore_times_run_from_a_to_each_weak_level_in_either_order():
    for low_at, high_at in ((1.3e-9, 2e-9), (2e-9, 1.3e-9)):
        found = drive.restore_times(restore_waves(low_at, high_at))
        assert found["low"] == pytest.approx(low_at - 1e-9, abs=2e-12)
        assert found["high"] == pytest.approx(high_at - 1e-9, abs=2e-12)


def test_a_weak_level_that_never_arrives_fails():
    waves = restore_waves(1.3e-9, 2e-9)
    waves["v(xnhigh)"] = np.minimum(waves["v(xnhigh)"], 0.89 * 1.2)
    with pytest.raises(MeasureError, match="no rise"):
        drive.restore_times(waves)
    del waves["v(xlow)"]
    with pytest.raises(KeyError):
        drive.restore_times(waves)
