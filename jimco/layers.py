"""The kit's GDS layer and datatype numbers, read from its KLayout layer properties."""

import os
import re
from pathlib import Path

from jimco.rules import KIT, RuleError

PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


def load(pdk_root=None, path=None):
    if path is None:
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
        path = Path(root) / KIT / PROPERTIES
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the layer table {path}: {error.strerror}") from None

    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())
        if match:
            layers[name.strip()] = (int(match[1]), int(match[2]))
    if "Activ.drawing" not in layers:
        raise RuleError(f"the layer table {path} names no Activ.drawing layer")
    return layers


LAYERS = load()


def layer(name):
    """(layer, datatype) of a name such as Metal1.drawing or Metal1.pin."""
    try:
        return LAYERS[name]
    except KeyError:
        raise RuleError(f"the kit has no layer named {name}") from None
