import os
import re
import subprocess
from pathlib import Path

import pytest

from jimco.cells import CELLS

ROOT = Path(__file__).parents[1]
KIT_LIB = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DONT_USE = sorted(name for name, module in CELLS.items() if getattr(module, "DONT_USE", False))


class MappingError(Exception):
    pass


def mapped_cells(design, libraries, run):
    """Cell counts of a design mapped by yosys and abc onto the given Liberty files."""
    for path in [design, *libraries]:
        if not Path(path).is_file():
            raise MappingError(f"{path} is missing")
    netlist = run / "mapped.v"
    reads = "; ".join(f"read_liberty -lib {path}" for path in libraries)
    script = (f"{reads}; read_verilog {design}; synth -flatten -top {Path(design).stem}; "
              f"dfflibmap -liberty {libraries[0]}; "
              + "abc " + " ".join(f"-liberty {path}" for path in libraries)
              + f"; opt_clean; write_verilog -noattr {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    if result.returncode:
        raise MappingError(f"yosys failed: {result.stderr[-400:]}")
    return instances(netlist.read_text())


def instances(text):
    """Counts of cell instances in a flat structural netlist."""
    if not re.search(r"^\s*module\s+\w+", text, re.M) or "endmodule" not in text:
        raise MappingError("not a Verilog module")
    counts = {}
    for master in re.findall(r"^\s*(\w+)\s+\\?[\w$.\[\]]+\s*\(", text, re.M):
        if master not in ("module", "assign"):
            counts[master] = counts.get(master, 0) + 1
    return counts


def libraries():
    return [KIT_LIB, ROOT / "lib" / "jimco_typ_1p20V_25C.lib"]


def test_synthesis_never_picks_the_dont_use_cells(tmp_path):
    found = mapped_cells(ROOT / "tests" / "cases" / "map_parity.v", libraries(), tmp_path)
    assert DONT_USE == ["jimco_mux2_1", "jimco_xorxnor2_1", "jimco_xorxnor2_2"]
    assert not set(found) & set(DONT_USE), found


def test_synthesis_may_pick_the_output_xor(tmp_path):
    found = mapped_cells(ROOT / "tests" / "cases" / "map_parity.v", libraries(), tmp_path)
    assert found.get("jimco_xor2_1", 0) > 0, found


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_every_liberty_marks_the_dont_use_cells(corner):
    text = (ROOT / "lib" / f"jimco_{corner}.lib").read_text()
    for name in CELLS:
        body = text[text.index(f"cell ({name})"):]
        marked = "dont_use : true;" in body[:body.index("pin (")]
        assert marked == (name in DONT_USE), name


def test_instances_counts_each_master():
    text = ("module top (a, y);\n  input a;\n  output y;\n  wire n;\n"
            "  jimco_mux2_1 _1_ (.D0(a), .D1(a), .S(a), .SN(n), .Y(y));\n"
            "  sg13g2_inv_1 _2_ (.A(a), .Y(n));\n  sg13g2_inv_1 \\u$3 (.A(a), .Y(n));\nendmodule\n")
    assert instances(text) == {"jimco_mux2_1": 1, "sg13g2_inv_1": 2}


def test_garbled_netlist_fails():
    with pytest.raises(MappingError):
        instances("jimco_mux2_1 _1_ (.D0(a));\n")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        mapped_cells(ROOT / "tests" / "cases" / "map_parity.v", [tmp_path / "none.lib"], tmp_path)
