import pytest

from jimco.benches import slice_netlist, slice_orders
from jimco.benches.slice_orders import Layout, OrderError
from jimco.cells import inv
from jimco.slices import c52


# Orders

def test_the_first_order_keeps_the_first_slices_columns():
    first = c52.FIRST
    assert first.ACCESS["A", "A"] == 50 and first.ACCESS["cout1", "Y"] == 70 and first.ACCESS["F", "X"] == 0
    assert first.EDGES["x1"] == ("top", 50) and first.EDGES["x5"] == ("top", 3) and first.EDGES["carry"] == ("bottom", 22)
    assert first.STRAPS == {"VSS": 24, "VDD": 45}


def test_an_inverters_pins_take_their_vias_apart():
    assert inv.INV_0.COLUMNS == inv.INV_1.COLUMNS == {"Y": 0, "A": 2}
    assert inv.INV_2.COLUMNS == {"Y": 1, "A": 3} and inv.INV_4.COLUMNS == {"Y": 1, "A": 5}


def test_a_stage_puts_the_xorxnor_pins_on_the_inverted_input_and_leaves_the_mux_data():
    module = Layout("drawn", "f", "jimco_inv_0").module()
    cells = {name: nets for name, _, nets in module.CELLS}
    assert [name for name, _, _ in module.CELLS][:3] == ["stage_x5", "stage_cin1", "F"]
    assert cells["F"]["A"] == "x5b" and cells["F"]["B"] == "cin1b" and cells["stage_x5"] == {"A": "x5", "Y": "x5b"}
    assert cells["carry"]["D0"] == "x5" and cells["cout2"]["D1"] == "cin1" and cells["A"]["A"] == "x1"
    assert module.EDGES["x5"] == ("top", module.ACCESS["stage_x5", "A"])


def test_one_input_of_a_pair_alone_or_a_wrong_order_fails():
    with pytest.raises(ValueError, match="together"):
        c52.arranged("t", ("stage_x5",) + c52.FIRST_ORDER, {"x5": inv.INV_0})
    with pytest.raises(ValueError, match="each of"):
        c52.arranged("t", c52.FIRST_ORDER[1:])
    with pytest.raises(ValueError, match="each of"):
        c52.arranged("t", c52.FIRST_ORDER + ("F",))
    with pytest.raises(OrderError, match="no order"):
        Layout("drawn", "f", "jimco_inv_3").stages()
    with pytest.raises(OrderError, match="no order"):
        Layout("sideways", "f", "jimco_inv_0").stages()


def test_the_schematic_comes_from_the_connections():
    text = slice_orders.schematic(Layout("tree", "all", "jimco_inv_1"))
    lines = text.splitlines()
    assert "Xstage_x1 x1 x1b VDD VSS SUB c52_inv_1" in lines and "XA x1b x2b A AN VDD VSS SUB c52_xorxnor" in lines
    assert "Xcout1 x1 x3 A AN cout1 VDD VSS SUB c52_mux" in lines and "XB x3b x4b B BN VDD VSS SUB c52_xorxnor" in lines
    assert "MN1 Y A VSS SUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" in lines


def test_a_missing_cell_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(slice_orders, "ROOT", tmp_path)
    with pytest.raises(OrderError, match="cannot read"):
        slice_orders.schematic(Layout("tree", "all", "jimco_inv_1"))
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "jimco_c52_slice.cdl").write_text("* nothing here\n")
    with pytest.raises(OrderError, match="no subcircuit"):
        slice_orders.schematic(Layout("tree", "all", "jimco_inv_1"))


def test_an_order_extracts_with_its_stages_in_place():
    """signoff extract matches the drawn order against its schematic; the sizing netlist takes its stages."""
    layout = Layout("ends", "f", "jimco_inv_0")
    path = slice_orders.build([layout])[layout]
    drawn = slice_netlist.layout(layout.name)
    inverters = [nets for nets, model, values in drawn.devices if nets[1] in ("x5", "cin1") and nets[2] in ("x5b", "cin1b")
                 or nets[1] in ("x5", "cin1") and nets[0] in ("x5b", "cin1b")]
    assert len(inverters) == 4 and path.exists()
    text = slice_netlist.write(slice_netlist.Point("staged", order=layout))
    assert sum(line.startswith("Xstage_") for line in text.splitlines()) == 4
