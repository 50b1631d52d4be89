"""LEF abstracts written from the drawn shapes."""

from jimco.frame import SITE_HEIGHT, SITE_WIDTH

METALS = ("Metal1", "Metal2")


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def direction(net, functions):
    if net in ("VDD", "VSS"):
        return ["DIRECTION INOUT ;", f"USE {'POWER' if net == 'VDD' else 'GROUND'} ;", "SHAPE ABUTMENT ;"]
    if net in functions:
        return ["DIRECTION OUTPUT ;", "USE SIGNAL ;"]
    return ["DIRECTION INPUT ;", "USE SIGNAL ;"]


def rects(cell, metal, keep):
    boxes = sorted({shape.box for shape in cell.shapes
                    if shape.layer == f"{metal}.drawing" and keep(shape.net)},
                   key=lambda box: (box.y0, box.x0, box.y1, box.x1))
    return [f"        RECT {microns(b.x0)} {microns(b.y0)} {microns(b.x1)} {microns(b.y1)} ;" for b in boxes]


def macro(cell, ports, functions, command):
    lines = [f"# Written by {command} from the drawn shapes; do not edit.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {microns(cell.width)} BY {microns(SITE_HEIGHT)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for net in ports:
        lines += [f"  PIN {net}"] + [f"    {line}" for line in direction(net, functions)] + ["    PORT"]
        for metal in METALS:
            shapes = rects(cell, metal, lambda name: name == net)
            if shapes:
                lines += [f"      LAYER {metal} ;"] + shapes
        lines += ["    END", f"  END {net}"]

    obstructions = []
    for metal in METALS:
        shapes = rects(cell, metal, lambda name: name not in ports)
        if shapes:
            obstructions += [f"    LAYER {metal} ;"] + [line[2:] for line in shapes]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site(command):
    """The kit's CoreSite, so that each cell LEF's SITE resolves on its own."""
    return "\n".join([f"# Written by {command}; do not edit.",
                      "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                      "SITE CoreSite", "  CLASS CORE ;", "  SYMMETRY Y ;",
                      f"  SIZE {microns(SITE_WIDTH)} BY {microns(SITE_HEIGHT)} ;", "END CoreSite", "",
                      "END LIBRARY", ""])
