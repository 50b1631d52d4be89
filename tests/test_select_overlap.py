from pathlib import Path

import pytest

from jimco.characterise import spice
from jimco.characterise.spice import SpiceError, figures

ROOT = Path(__file__).parents[1]
DECK = (ROOT / "benches" / "select_overlap.sp").read_text()
EXTRACTED = ROOT / "build" / "extracted"

# AOI22 with an output inverter: drives Y low whenever S and SN are both low.
# The kit's devices are subcircuits, so their instances start with x.
AOI22_MUX = """
.subckt aoi22_mux D0 D1 S SN Y VDD VSS
xp1 u S VDD VDD sg13_lv_pmos w=0.82u l=0.13u
xp2 u D1 VDD VDD sg13_lv_pmos w=0.82u l=0.13u
xp3 m SN u VDD sg13_lv_pmos w=0.82u l=0.13u
xp4 m D0 u VDD sg13_lv_pmos w=0.82u l=0.13u
xn1 m S k1 VSS sg13_lv_nmos w=0.64u l=0.13u
xn2 k1 D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
xn3 m SN k0 VSS sg13_lv_nmos w=0.64u l=0.13u
xn4 k0 D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
xp5 Y m VDD VDD sg13_lv_pmos w=0.82u l=0.13u
xn5 Y m VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
"""


def run(deck, folder, corner, netlists):
    """The bench deck at a corner, with the kit's models and the given netlists."""
    title, body = deck.split("\n", 1)
    lines = spice.header(spice.corners()[corner], netlists, title.lstrip("* ")) + body.splitlines()
    return figures(spice.simulate(lines, folder, "bench"))


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.exists():
        raise AssertionError(f"{path} is missing: run make first")
    return path


def test_our_mux_holds_y_through_the_select_overlap(tmp_path):
    result = run(DECK, tmp_path, "slow_1p08V_125C",
                 [extracted("jimco_xorxnor2_1"), extracted("jimco_mux2_1")])
    assert result["y_min_pct"] >= 90


def with_aoi22(deck):
    deck = deck.replace(" jimco_mux2_1\n", " aoi22_mux\n").replace(".control", AOI22_MUX + ".control")
    assert deck.count("aoi22_mux") == 2
    return deck


def with_late_select(deck):
    """S reaches the multiplexer through a 1 ns RC, so both selects are low for about a nanosecond."""
    late = deck.replace("xselect x1 x2 s sn", "xselect x1 x2 early sn")
    assert late != deck
    return late.replace(".control", "rlate early s 20k\nclate s 0 50f\n.control")


# Listed miss: our XOR-XNOR's selects overlap only about 50 ps at half supply, so even the AOI22
# form holds Y above 90% of VDD on this bench (signoff/pending, plan:miss:select_overlap_aoi22).
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the XOR-XNOR's select overlap is too short to glitch an AOI22")
def test_the_bench_sees_the_aoi22_glitch(tmp_path):
    result = run(with_aoi22(DECK), tmp_path, "slow_1p08V_125C", [extracted("jimco_xorxnor2_1")])
    assert result["y_min_pct"] < 90


def test_a_late_select_glitches_the_aoi22_but_not_our_mux(tmp_path):
    cells = [extracted("jimco_xorxnor2_1"), extracted("jimco_mux2_1")]
    ours = run(with_late_select(DECK), tmp_path / "ours", "slow_1p08V_125C", cells)
    aoi22 = run(with_aoi22(with_late_select(DECK)), tmp_path / "aoi22", "slow_1p08V_125C", cells[:1])
    assert ours["overlap_ps"] > 500 and aoi22["overlap_ps"] > 500
    assert ours["y_min_pct"] >= 90
    assert aoi22["y_min_pct"] < 90


def test_figures_need_numbers():
    assert figures("y_min_pct = 99.5\nother text") == {"y_min_pct": 99.5}
    with pytest.raises(SpiceError, match="not a number"):
        figures("y_min_pct = nan%")
    with pytest.raises(SpiceError, match="no figure"):
        figures("nothing here")
