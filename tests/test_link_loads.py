"""Loads of the XOR-XNOR links of the routed block, and the readers behind them."""

from pathlib import Path

import pytest

from jimco import block_report
from jimco.block_report import (Block, Link, ReportError, find_links, overloaded, read_liberties, read_liberty,
                                read_net_checks, read_netlist, read_spef)

CASES = Path(__file__).parent / "cases"
LIBERTY = (CASES / "link_loads.lib").read_text()
NETLIST = (CASES / "link_loads.v").read_text()
SPEF = (CASES / "link_loads_spef.txt").read_text()
OPENSTA = (CASES / "link_loads_opensta.txt").read_text()

# The restored cell drives A, B, C and F of each bit, and G takes C and F
BLOCK_LINKS = {f"slice[{bit}].{net}": f"slice[{bit}].tree_{net}/X" for bit in (0, 1) for net in "abcf"}


def links(liberty=LIBERTY, netlist=NETLIST, spef=SPEF):
    return find_links(read_netlist(netlist), read_spef(spef), read_liberties([("case", liberty)]))


def by_net(found):
    return {link.net: link for link in found}


# Loads of the case

def test_link_loads_by_hand():
    found = by_net(links())
    assert set(found) == {"t[0].a", "t[0].b", "t[0].c"}

    # a: tree_c's A falls heavier than it rises, and the mux's S adds its larger value
    a = found["t[0].a"]
    assert (a.rise_pf, a.fall_pf) == pytest.approx((0.00921564 + 0.00305335, 0.0105279 + 0.00305282))
    assert a.load_pf == pytest.approx(0.0105279 + 0.00305282 + 0.00175377)
    assert a.loads == ["t[0].cout1_mux/S", "t[0].tree_c/A"]

    # b: tree_g's B rises heavier at the top of its range, with tree_c's one value and the flop's D
    b = found["t[0].b"]
    assert b.load_pf == pytest.approx(0.00985218 + 0.0365771 + 0.00141663 + 0.000282485)
    assert (b.driver, b.master, b.limit_pf) == ("t[0].tree_b/X", "jimco_xorxnor2_1", pytest.approx(0.0234))

    # c: the top of tree_g's rising range on A
    c = found["t[0].c"]
    assert c.load_pf == pytest.approx(0.0370765 + 0.0012)
    assert c.limit_pf == pytest.approx(0.3)


def test_links_come_least_margin_first_in_either_order():
    statements = NETLIST.split(" jimco_")
    reversed_netlist = " jimco_".join([statements[0], *reversed(statements[1:])])
    for netlist in (NETLIST, reversed_netlist):
        assert [link.net for link in links(netlist=netlist)] == ["t[0].b", "t[0].c", "t[0].a"]

    # 30 fF more wire on a puts it ahead of c
    heavier = SPEF.replace("*D_NET *1 0.00175377", "*D_NET *1 0.03175377").replace(
        "4 *1:11 0.000732444", "4 *1:11 0.030732444")
    assert [link.net for link in links(spef=heavier)] == ["t[0].b", "t[0].a", "t[0].c"]


def test_only_the_unrestored_driver_is_overloaded():
    assert [link.net for link in overloaded(links())] == ["t[0].b"]


@pytest.mark.parametrize("rise, fall", [(0.02, 0.019), (0.019, 0.02)])
def test_overload_starts_just_past_the_limit(rise, fall):
    def link(wire):
        return Link("n", "u/X", "jimco_xorxnor2_1", 0.0234, rise, fall, wire, [])
    assert overloaded([link(0.0034 + 1e-7)]) and not overloaded([link(0.0034 - 1e-7)])


def test_femtofarad_spef_is_scaled():
    femto = read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert femto["t[0].c"].total_pf == pytest.approx(0.0012e-3)
    assert femto["t[0].c"].pins == {"t[0].tree_g/A", "t[0].tree_c/X"}


def test_femtofarad_liberty_is_scaled():
    cells = read_liberty(LIBERTY.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)"))
    assert cells["jimco_xorxnor2_1"]["A"].load_pf("rise") == pytest.approx(0.0370765e-3)


def test_liberty_pins_take_the_range_top_then_the_edge_then_the_one_value():
    cells = read_liberty(LIBERTY)
    assert cells["jimco_xorxnor2_1"]["B"].load_pf("fall") == pytest.approx(0.0349642)
    assert cells["jimco_xorxnor2_2"]["A"].load_pf("rise") == pytest.approx(0.00921564)
    assert cells["jimco_xorxnor2_2"]["B"].load_pf("fall") == pytest.approx(0.00985218)
    assert cells["jimco_xorxnor2_2"]["X"].max_capacitance_pf == pytest.approx(0.3)

    # The flop's test_cell has a pin D of its own with no capacitance
    assert cells["sg13g2_dfrbp_1"]["D"].load_pf("fall") == pytest.approx(0.00168246)
    assert cells["sg13g2_dfrbp_1"]["D"].direction == "input"


# Inputs that must not pass

@pytest.mark.parametrize("text, message", [
    (LIBERTY.replace("capacitive_load_unit (1,pf);", ""), "no capacitive_load_unit"),
    (LIBERTY.replace("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,nf)"), "capacitive_load_unit"),
    (LIBERTY.replace("0.00699244, 0.0370765", "0.00699244, 0.03707?5"), "cannot read"),
    (LIBERTY.replace("capacitance : 0.00985218;", "capacitance : 0.00985218"), "cannot read line"),
    (LIBERTY.rsplit("}", 1)[0], "ends inside library"),
    (LIBERTY + "}\n", "closed twice"),
])
def test_liberty_reader_refuses_a_garbled_file(text, message):
    with pytest.raises(ReportError, match=message):
        read_liberty(text)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".B(\\t[0].b ),\n    .X(\\t[0].c )", ".B({\\t[0].b , x1}),\n    .X(\\t[0].c )"), "cannot read"),
    (NETLIST.replace(" sg13g2_fill_1 FILLER_0_0 ();\n", " sg13g2_fill_1 FILLER_0_0 (\n"), "stops early|endmodule"),
    (NETLIST.replace("endmodule", "endmodule\nmodule other ();\nendmodule"), "2 modules"),
    (NETLIST.replace(".D0(x1)", ".D0(x1 @)"), "cannot read line"),
    (NETLIST.replace(".SN(\\t[0].a_n )", ".S(\\t[0].a_n )"), "connected twice"),
])
def test_netlist_reader_refuses_a_garbled_file(text, message):
    with pytest.raises(ReportError, match=message):
        read_netlist(text)


@pytest.mark.parametrize("text, message", [
    (SPEF.replace("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 KF"), "capacitance unit"),
    (SPEF.replace("*D_NET *3 0.0012", "*D_NET *3 0.0024"), "add up to"),
    (SPEF.replace("2 *7:X 0.0005", "2 *7:X 0.0O05"), "cannot read"),
    (SPEF.rsplit("*END", 1)[0], "no \\*END"),
    (SPEF.replace("*3 t\\[0\\]\\.c\n", ""), "not in the name map"),
    (SPEF.replace("*CONN", "*CONN\n*I"), "cannot read"),
])
def test_spef_reader_refuses_a_garbled_file(text, message):
    with pytest.raises(ReportError, match=message):
        read_spef(text)


@pytest.mark.parametrize("change, message", [
    (lambda case: {**case, "spef": case["spef"].split("*D_NET *2")[0] + "*D_NET *3" +
                   case["spef"].split("*D_NET *3")[1]}, "t\\[0\\].b has no \\*D_NET"),
    (lambda case: {**case, "spef": case["spef"].replace("*I *10:D I *D sg13g2_dfrbp_1\n", "")}, "in the SPEF"),
    (lambda case: {**case, "liberty": case["liberty"].replace("cell (jimco_mux2_1)", "cell (jimco_mux2_9)")},
     "no Liberty for jimco_mux2_1"),
    (lambda case: {**case, "liberty": case["liberty"].replace("pin (SN)", "pin (SM)")}, "no pin SN"),
    (lambda case: {**case, "liberty": case["liberty"].replace("max_capacitance : 0.0234;\n      timing", "timing")},
     "no max_capacitance"),
    (lambda case: {**case, "liberty": case["liberty"].replace(
        "capacitance : 0.00985218;", "max_transition : 2.5;")}, "no input with a capacitance"),
    (lambda case: {**case, "netlist": case["netlist"].replace("endmodule", " assign g = \\t[0].c ;\nendmodule")},
     "port or an assign"),
    (lambda case: {**case, "netlist": case["netlist"].replace(".Q(held)", ".Q(\\t[0].b )")}, "2 drivers"),
])
def test_links_refuse_a_load_that_cannot_be_read_in_full(change, message):
    case = change({"liberty": LIBERTY, "netlist": NETLIST, "spef": SPEF})
    with pytest.raises(ReportError, match=message):
        links(**case)


def test_links_need_the_routed_files(tmp_path):
    with pytest.raises(ReportError, match="does not exist"):
        block_report.link_loads(Block("missing", tmp_path, [CASES / "link_loads.lib"]))
    with pytest.raises(ReportError, match="does not exist"):
        block_report.link_loads(Block("missing", tmp_path, [tmp_path / "none.lib"]))


# OpenSTA's report

def test_opensta_checks_are_read_by_net():
    found = read_net_checks(OPENSTA)
    assert set(found) == {"slice[0].a", "slice[0].b"}
    assert (found["slice[0].a"].pin, found["slice[0].a"].limit_pf, found["slice[0].a"].load_pf) == \
        ("slice[0].tree_a/X", 0.3, 0.016004)
    assert found["slice[0].b"].load_pf == 0.010092


@pytest.mark.parametrize("text, message", [
    (OPENSTA.replace("== end\n", ""), "stops early"),
    (OPENSTA.replace("capacitance 1pF", "capacitance 1fF"), "not in ns and pF"),
    (OPENSTA.replace("0.283996", "0.284996"), "does not add up"),
    (OPENSTA.replace("capacitance        0.010092", "capacitance        n/a"), "slice\\[0\\].b"),
    (OPENSTA.replace("== end", "Error: net not found\n== end"), "slice\\[0\\].b"),
])
def test_opensta_reader_refuses_a_garbled_report(text, message):
    with pytest.raises(ReportError, match=message):
        read_net_checks(text)


# The routed block

@pytest.fixture(scope="module")
def routed():
    block = block_report.blocks()[0]
    for suffix in ("v", "spef", "odb", "sdc"):
        if not (block.results / f"6_final.{suffix}").exists():
            pytest.fail(f"{block.results / f'6_final.{suffix}'} does not exist; make block builds it")
    return block, block_report.link_loads(block)


def test_routed_block_links_are_the_slice_links(routed):
    _, found = routed
    assert {link.net: link.driver for link in found} == BLOCK_LINKS
    assert {link.master for link in found} == {"jimco_xorxnor2_2"}


def test_routed_block_links_are_within_max_capacitance(routed):
    _, found = routed
    past = overloaded(found)
    assert not past, "\n".join(f"{link.driver} carries {link.load_pf * 1e3:.1f} fF against {link.limit_pf * 1e3:.1f} fF"
                               for link in past)


def test_routed_block_link_loads_are_opensta_loads(routed):
    block, found = routed
    checks = block_report.opensta_loads(block, [link.net for link in found])
    for link in found:
        check = checks[link.net]
        assert check.pin == link.driver
        assert check.limit_pf == pytest.approx(link.limit_pf, abs=1e-6)

        # OpenSTA prints six decimals of a pF
        assert check.load_pf == pytest.approx(link.load_pf, abs=1e-6), link.net
