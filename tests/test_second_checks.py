import os
from pathlib import Path

import pytest

from jimco import verilog
from jimco.cells import CELLS, mux2, xorxnor2
from jimco.slices import SLICES
from jimco.characterise import library, liberty, run, spice

ROOT = Path(__file__).parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = spice.corners()["typ_1p20V_25C"]
MIDDLE = (3, 3)


def ours(name):
    library = liberty.parse((ROOT / "lib" / "jimco_typ_1p20V_25C.lib").read_text())
    return next(cell for cell in library.all("cell") if cell.name == name)


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make first")
    return path


def test_a_kit_figure_against_our_run_of_that_kit_cell(tmp_path):
    """The datasheet's kit column and our measurement agree on the kit's own XOR, edge by edge."""
    library = liberty.parse(KIT.read_text())
    kit = next(cell for cell in library.all("cell") if cell.name == "sg13g2_xor2_1")
    timing = next(timing for timing in kit.first("pin", "X").all("timing") if timing.attributes.get("when") == "!B")
    stated = {edge: liberty.values(timing.first(f"cell_{edge}"))[MIDDLE] * liberty.TIME for edge in ("rise", "fall")}

    cell = run.Cell("sg13g2_xor2_1", "X A B VDD VSS", extracted("sg13g2_xor2_1"), ["A", "B"],
                    lambda A, B: {"X": A ^ B})
    point = run.Point(run.SLEWS[MIDDLE[0]], run.LOADS[MIDDLE[1]])
    result = run.transients(cell, CORNER, ("A",), (("B", 0),), [point], tmp_path)[0]
    for edge in ("rise", "fall"):
        assert result.delays["X", edge] == pytest.approx(stated[edge], rel=0.15)
    assert abs(stated["rise"] / stated["fall"] - 1) > 0.3


def test_supply_energy_of_a_heavy_load_is_its_cv2():
    """Rise plus fall at 300 fF, as the characterisation ran it: the supply gives the load's C V^2 and a little
    more."""
    characterised = library.stored(ROOT / "build" / "characterise" / CORNER.name / "results.json")
    point = run.Point(run.SLEWS[0], run.LOADS[-1])
    result = next(result for (cell, moving, _, at), result in characterised.items()
                  if (cell, moving, at) == (mux2.NAME, ("D0",), point))
    load = point.load * CORNER.vdd ** 2
    drawn = result.supply["rise"] + result.supply["fall"]
    assert load < drawn < 1.1 * load


def test_the_internal_energy_written_is_the_supply_less_the_load():
    """The mux's D0 arc: written rise plus fall at 300 fF lies within the supply's excess over C V^2."""
    cell = ours(mux2.NAME)
    group = next(group for group in cell.first("pin", "Y").all("internal_power")
                 if group.attributes["related_pin"] == "D0")
    total = sum(liberty.values(group.first(f"{edge}_power"))[0, -1] for edge in ("rise", "fall")) * liberty.ENERGY
    assert 0 < total < 0.1 * run.LOADS[-1] * CORNER.vdd ** 2


def test_pass_input_capacitance_range_holds_the_maximum_load():
    """A's largest capacitance is its light-load figure plus the X load it charges through the pass device."""
    pin = ours(xorxnor2.NAME).first("pin", "A")
    light = float(pin.attributes["rise_capacitance"]) * liberty.CAP
    heavy = float(pin.attributes["rise_capacitance_range"][1]) * liberty.CAP
    assert (heavy - light) * 1e15 == pytest.approx(xorxnor2.MAX_CAPACITANCE["X"] * 1e15, rel=0.25)


# The point that jimco/verilog.py states for its path delays, in the Liberty's units (ns, pF)
VERILOG_SLEW, VERILOG_LOAD = 0.174, 0.0234
SLICE_LOAD = 0.039


def entry_at(timing, form, slew, load):
    """A table entry found by the Liberty's own index values, not by position."""
    table = timing.first(form)
    slews = [float(value) for value in table.attributes["index_1"][0].split(",")]
    loads = [float(value) for value in table.attributes["index_2"][0].split(",")]
    rows = [k for k, value in enumerate(slews) if value == pytest.approx(slew)]
    columns = [k for k, value in enumerate(loads) if value == pytest.approx(load)]
    assert len(rows) == 1 and len(columns) == 1, f"{form} has no single entry at {slew} ns and {load} pF"
    return liberty.values(table)[rows[0], columns[0]]


@pytest.mark.parametrize("name", sorted(CELLS) + sorted(SLICES))
def test_verilog_delays_are_the_stated_table_entries(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    for (related, output), (rise, fall) in verilog.delays(name).items():
        assert f"({related} => {output}) = ({rise:.3f}, {fall:.3f});" in text


@pytest.mark.parametrize("name", sorted(CELLS) + sorted(SLICES))
def test_verilog_delay_point_is_the_stated_slew_and_load(name):
    cell = ours(name)
    load = SLICE_LOAD if name in SLICES else VERILOG_LOAD
    paths = verilog.delays(name)
    assert paths, f"{name} has no path delay"
    for (related, output), (rise, fall) in paths.items():
        tables = [timing for timing in cell.first("pin", output).all("timing") if timing.attributes["related_pin"] == related]
        stated = [max(entry_at(timing, form, VERILOG_SLEW, load) for timing in tables)
                  for form in ("cell_rise", "cell_fall")]
        assert (rise, fall) == (stated[0], stated[1]), \
            f"{name} {related} to {output}: the Verilog delays are not the entries at 174 ps and {load * 1000:g} fF"
