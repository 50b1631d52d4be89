"""The decap bench against hand calculations, the kit's decap cells and broken input."""

from pathlib import Path

import pytest

from jimco import datasheet
from jimco.benches import decap
from jimco.characterise import spice

ROOT = Path(__file__).parents[1]
IDEAL = ROOT / "tests" / "cases" / "decap_ideal.spice"
CORNERS = spice.corners()
TYPICAL = CORNERS["typ_1p20V_25C"]

# Kit cells and their LEF widths in um
KIT = {"sg13g2_decap_4": 1.92, "sg13g2_decap_8": 3.36}


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make extract, which writes it once {name} is in KIT_CELLS "
                    f"of the Makefile")
    return path


# Hand calculations
def test_an_ideal_10_fF_capacitor_measures_10_fF(tmp_path):
    found = decap.measure(IDEAL, "decap_ideal", 2.0, TYPICAL, tmp_path)
    assert found["capacitance"] * 1e15 == pytest.approx(10, rel=0.01)
    assert found["capacitance_per_um"] * 1e15 == pytest.approx(5, rel=0.01)
    assert abs(found["leakage"]) < 1e-12


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_a_1_Mohm_resistor_leaks_vdd_over_r(tmp_path, corner):
    vdd = CORNERS[corner].vdd
    found = decap.measure(IDEAL, "decap_leaky", 2.0, corner, tmp_path)
    assert found["capacitance"] * 1e15 == pytest.approx(10, rel=0.01)
    assert found["leakage"] * 1e9 == pytest.approx(vdd / 1e6 * 1e9, rel=0.01)
    assert found["leakage_per_um"] * 1e9 == pytest.approx(vdd / 1e6 / 2 * 1e9, rel=0.01)
    assert found["power_per_um"] * 1e9 == pytest.approx(vdd ** 2 / 1e6 / 2 * 1e9, rel=0.01)


def test_a_slice_is_wired_by_port_name_with_sub_at_0_V(tmp_path):
    found = decap.measure(IDEAL, "decap_ideal_slice", 1.0, TYPICAL, tmp_path)
    assert found["capacitance"] * 1e15 == pytest.approx(10, rel=0.01)
    assert found["leakage"] * 1e9 == pytest.approx(TYPICAL.vdd / 2e6 * 1e9, rel=0.01)


def test_a_feed_through_counts_its_coupling_to_vdd(tmp_path):
    found = decap.measure(IDEAL, "decap_ideal_feed", 1.0, TYPICAL, tmp_path)
    assert found["capacitance"] * 1e15 == pytest.approx(15, rel=0.01)


def test_capacitance_that_moves_between_the_two_frequencies_fails(tmp_path):
    with pytest.raises(decap.DecapError, match="does not dominate"):
        decap.measure(IDEAL, "decap_series", 1.0, TYPICAL, tmp_path)


# Kit cells
def test_the_kit_decap_8_holds_twice_the_devices_of_decap_4(tmp_path):
    """decap_8 is decap_4's two devices with two fingers each in 3.36 um, so its capacitance is twice decap_4's
    less a little wiring, and its capacitance per um is 8/7 of decap_4's."""
    found = {name: decap.measure(extracted(name), name, width, TYPICAL, tmp_path / name)
             for name, width in KIT.items()}
    four, eight = found["sg13g2_decap_4"], found["sg13g2_decap_8"]
    assert four["capacitance"] > 0
    assert eight["capacitance"] * 1e15 == pytest.approx(2 * four["capacitance"] * 1e15, rel=0.03)
    assert eight["capacitance_per_um"] * 1e15 == pytest.approx(four["capacitance_per_um"] * 1e15 * 1.92 / 1.68,
                                                                rel=0.03)


# Broken input
def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(decap.DecapError, match="cannot read netlist"):
        decap.measure(tmp_path / "absent.spice", "decap_ideal", 1.0, TYPICAL, tmp_path)


def test_a_netlist_without_the_subckt_fails(tmp_path):
    with pytest.raises(decap.DecapError, match="defines no subcircuit decap_absent"):
        decap.measure(IDEAL, "decap_absent", 1.0, TYPICAL, tmp_path)


def test_a_subckt_without_vdd_and_vss_fails(tmp_path):
    with pytest.raises(decap.DecapError, match="has no port VDD or VSS"):
        decap.measure(IDEAL, "decap_no_supplies", 1.0, TYPICAL, tmp_path)


def test_a_failed_run_fails(tmp_path):
    with pytest.raises(decap.DecapError, match="decap_broken: ngspice"):
        decap.measure(IDEAL, "decap_broken", 1.0, TYPICAL, tmp_path)


GOOD = "leakage = 1E-09\ncapacitance_low = 1E-14\ncapacitance_high = 1E-14\n"


@pytest.mark.parametrize("text, message", [
    ("", "printed leakage 0 times"),
    (GOOD.replace("capacitance_high = 1E-14", "capacitance_high = "), "capacitance_high is no number: empty"),
    (GOOD.replace("1E-09", "1E-0x"), "leakage is no number"),
    (GOOD.replace("capacitance_low = 1E-14", "capacitance_low = nan"), "capacitance_low is nan"),
    (GOOD + "leakage = 2E-09\n", "printed leakage 2 times"),
    (GOOD.replace("1E-14", "0"), "no positive capacitance"),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(spice, "simulate", lambda *args, **keywords: text)
    with pytest.raises(decap.DecapError, match=message):
        decap.measure(IDEAL, "decap_ideal", 1.0, TYPICAL, tmp_path)


def test_garbled_output_is_read_once_it_is_whole():
    assert decap.parse(GOOD) == {"leakage": 1e-9, "capacitance_low": 1e-14, "capacitance_high": 1e-14}


# MIM over the decap slice
def vdd_wiring(netlist):
    """Extracted capacitance from VDD to every other net, all of which the bench holds at 0 V."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and "VDD" in fields[1:3] and fields[1] != fields[2]:
            total += float(fields[3])
    return total


def test_the_mim_adds_its_area_and_edge_capacitance_from_the_kits_model(tmp_path):
    """cap_cmim is cap_carea (1.5 fF/um2 at cap_typ) over its area plus 40 aF/um over its edge, by the kit's
    capacitors_mod.lib; the two slices differ by that and by their extracted wiring on VDD."""
    plain, mim = (extracted(name) for name in ("jimco_decap_slice", "jimco_decap_slice_mim"))
    width, length = 2.04, 1.54
    expected = 1.5e-15 * width * length + 40e-18 * 2 * (width + length) + vdd_wiring(mim) - vdd_wiring(plain)
    found = [decap.measure(path, path.stem, 3.84, TYPICAL, tmp_path / path.stem)["capacitance"] for path in (plain, mim)]
    assert (found[1] - found[0]) * 1e15 == pytest.approx(expected * 1e15, rel=0.01)


def test_the_datasheets_measure_a_cell_that_two_sheets_show_once(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(datasheet.decap, "measure",
                        lambda netlist, name, width, corner, folder: calls.append((name, corner.name)) or {"name": name})
    widths = {"jimco_decap_slice": 3.84, **KIT}
    found = {}
    datasheet.decap_figures(["jimco_decap_slice", *KIT], widths, tmp_path, found)
    datasheet.decap_figures(["jimco_decap_slice_mim", "jimco_decap_slice", *KIT], widths | {"jimco_decap_slice_mim": 3.84},
                            tmp_path, found)
    assert sorted(calls) == sorted(set(calls)) and len(calls) == 4 * len(datasheet.CORNERS)
    assert found["jimco_decap_slice_mim", "typ_1p20V_25C"] == {"name": "jimco_decap_slice_mim"}
