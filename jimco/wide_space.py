"""Wide-line space (M1.e, M1.f, Mn.e and Mn.f) between two wide lines of a drawn cell.

The kit's KLayout deck checks these rules as a shielded separation between a metal layer and its own wide
part. Where both lines are wide, each line's wide copy lies on its own edge and shields the pair, so the deck
reports nothing. This check measures that case only: each wide part of a layer against the layer's other wide
parts, where a line whose wide parts a narrow neck joins counts as two.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jimco.layers import layer
from jimco.rules import RULES

# Rule, the metal it holds on
CHECKED = [("M1.e", "Metal1"), ("M1.f", "Metal1")] + \
    [(f"Mn.{kind}", f"Metal{number}") for number in range(2, 6) for kind in ("e", "f")]


class WideSpaceError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    x: float
    y: float
    space: float

    def __str__(self):
        return f"{self.rule}: {self.space:.3f} um at ({self.x:.3f}, {self.y:.3f})"


def rule_name(rule, metal):
    """The name that the deck reports, such as M5.e for Mn.e on Metal5."""
    return rule.replace("n", metal.removeprefix("Metal"), 1) if rule.startswith("Mn.") else rule


def read(path):
    """The layout's top cell; a missing, unreadable or many-topped file fails."""
    path = Path(path)
    if not path.is_file():
        raise WideSpaceError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"{path} cannot be read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise WideSpaceError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def check(path):
    """Every pair of wide lines closer than their rule's space, as Violations in the cell's um."""
    layout, top = read(path)
    found = []
    for rule, metal in CHECKED:
        index = layout.find_layer(*layer(f"{metal}.drawing"))
        if index is None:
            continue
        space = round(RULES[rule] / layout.dbu)
        half = round(RULES[f"{rule}.w"] / layout.dbu) // 2
        run = round(RULES[f"{rule}.cr"] / layout.dbu) + 1

        # Each wide part against the others
        every = db.Region(top.begin_shapes_rec(index)).merged().sized(-half).sized(half)
        for polygon in every.each():
            own = db.Region(polygon)
            others = every - own
            if others.is_empty():
                continue
            pairs = own.separation_check(others, space, False, db.Metrics.Euclidian, None, run, None, False)
            for pair in pairs.each():
                centre = pair.bbox().center()
                found.append(Violation(rule_name(rule, metal), round(centre.x * layout.dbu, 4),
                                       round(centre.y * layout.dbu, 4), round(pair.distance() * layout.dbu, 4)))
    return sorted(set(found), key=lambda violation: (violation.rule, violation.x, violation.y))


def main(argv=None):
    paths = argv if argv is not None else sys.argv[1:]
    if not paths:
        print("usage: python -m jimco.wide_space CELL.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            violations = check(path)
        except WideSpaceError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 2
        for violation in violations:
            print(f"{Path(path).stem}: {violation}")
        status = status or (1 if violations else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
