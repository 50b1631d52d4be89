"""The kit's design rule values, read from its KLayout rule table."""

import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    pass


def table_path(kit=KIT, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported: jimco draws for {KIT} only")
    return Path(root) / kit / TABLE


def load(kit=KIT, pdk_root=None, path=None):
    """Rule values in um by the kit's rule names (Act.b, M1.c1, ...)."""
    path = Path(path) if path else table_path(kit, pdk_root)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the rule table {path}: {error.strerror}") from None
    try:
        values = json.loads(text)["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"the rule table {path} is garbled: {error}") from None
    if not isinstance(values, dict) or "grid" not in values:
        raise RuleError(f"the rule table {path} has no grid entry")

    # The kit writes "No value" for a rule it states without a number (LBE.h).
    rules = {}
    for key, value in values.items():
        if value == "No value":
            rules[key.replace("_", ".")] = None
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            rules[key.replace("_", ".")] = float(value)
        else:
            raise RuleError(f"the rule table {path} gives {key} a value that is not a number: {value!r}")
    return rules


class Rules:
    """The table, with values also in whole nanometres for drawing."""

    def __init__(self, values):
        self.values = values
        self.grid = self.nm("grid")

    def __getitem__(self, name):
        try:
            value = self.values[name]
        except KeyError:
            raise RuleError(f"the kit has no rule named {name}") from None
        if value is None:
            raise RuleError(f"the kit gives rule {name} no value")
        return value

    def nm(self, name):
        return round(self[name] * 1000)


RULES = Rules(load())
