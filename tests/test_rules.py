import json
import os
from pathlib import Path

import pytest

from jimco import layers, rules

CASES = Path(__file__).parent / "cases"


def kit_table():
    return json.loads(rules.table_path().read_text())["drc_rules"]


def test_rule_values_are_the_kit_table():
    table = kit_table()
    assert rules.RULES["Act.b"] == table["Act_b"] == 0.21
    assert rules.RULES["M1.c1"] == table["M1_c1"]
    assert rules.RULES.nm("Gat.a") == round(table["Gat_a"] * 1000) == 130
    assert rules.RULES.grid == 5
    numeric = {key for key, value in table.items() if isinstance(value, float)}
    assert len(numeric) > 300
    assert all(rules.RULES[key.replace("_", ".")] == table[key] for key in numeric)


def test_rule_without_value_fails():
    with pytest.raises(rules.RuleError, match="LBE.h no value"):
        rules.RULES["LBE.h"]


def test_unknown_rule_fails():
    with pytest.raises(rules.RuleError, match="no rule named Act.zz"):
        rules.RULES.nm("Act.zz")


def test_missing_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read the rule table"):
        rules.load(path=tmp_path / "sg13g2_tech_default.json")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.load()


def test_truncated_table_fails():
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.load(path=CASES / "rules_truncated.json")


def test_table_without_grid_fails():
    with pytest.raises(rules.RuleError, match="no grid"):
        rules.load(path=CASES / "rules_without_grid.json")


def test_text_value_fails():
    with pytest.raises(rules.RuleError, match="Act_a .* not a number"):
        rules.load(path=CASES / "rules_text_value.json")


def test_wrong_kit_fails():
    with pytest.raises(rules.RuleError, match="kit 'nokit' is not supported"):
        rules.load(kit="nokit")


def test_layer_numbers_are_the_kit_table():
    assert layers.layer("Activ.drawing") == (1, 0)
    assert layers.layer("GatPoly.drawing") == (5, 0)
    assert layers.layer("Metal1.pin") == (8, 2)
    assert layers.layer("Metal1.text") == (8, 25)
    assert layers.layer("pSD.drawing") == (14, 0)
    assert layers.layer("NWell.drawing") == (31, 0)
    assert layers.layer("prBoundary.drawing") == (189, 0)


def test_unknown_layer_fails():
    with pytest.raises(rules.RuleError, match="no layer named Metal9.drawing"):
        layers.layer("Metal9.drawing")


def test_missing_layer_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read the layer table"):
        layers.load(path=tmp_path / "sg13g2.lyp")


def test_layer_table_without_activ_fails():
    with pytest.raises(rules.RuleError, match="no Activ.drawing"):
        layers.load(path=CASES / "layers_without_activ.lyp")


def test_pdk_root_is_the_machine_kit():
    assert Path(os.environ["PDK_ROOT"], rules.KIT).is_dir()
