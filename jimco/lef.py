"""LEF abstracts written from the drawn shapes."""

from jimco.frame import SITE_HEIGHT, SITE_WIDTH

METALS = ("Metal1", "Metal2")
BLOCK_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def direction(net, functions, feeds=()):
    if net in ("VDD", "VSS", "SUB"):
        return ["DIRECTION INOUT ;", f"USE {'POWER' if net == 'VDD' else 'GROUND'} ;", "SHAPE ABUTMENT ;"]
    if net in functions:
        return ["DIRECTION OUTPUT ;", "USE SIGNAL ;"]
    if net in feeds:
        return ["DIRECTION INOUT ;", "USE SIGNAL ;"]
    return ["DIRECTION INPUT ;", "USE SIGNAL ;"]


def order(box):
    return box.y0, box.x0, box.y1, box.x1


def rects(cell, metal, keep):
    boxes = sorted({shape.box for shape in cell.shapes
                    if shape.layer == f"{metal}.drawing" and keep(shape.net)}, key=order)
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


def inside(box, boxes):
    return any(box.x0 >= other.x0 and box.y0 >= other.y0 and box.x1 <= other.x1 and box.y1 <= other.y1
               for other in boxes)


def block(drawing, ports, functions, command, feeds=()):
    """A slice as a block: pins where its pin shapes are, every other metal shape as an obstruction."""
    pins = {net: {metal: drawing.on(f"{metal}.pin", net) for metal in BLOCK_METALS} for net in ports}
    lines = [f"# Written by {command} from the drawn shapes; do not edit.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {drawing.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {drawing.name} 0 0 ;",
             f"  SIZE {microns(drawing.width)} BY {microns(drawing.height)} ;", "  SYMMETRY X Y ;"]
    for net in ports:
        lines += [f"  PIN {net}"] + [f"    {line}" for line in direction(net, functions, feeds)] + ["    PORT"]
        for metal in BLOCK_METALS:
            if pins[net][metal]:
                lines += [f"      LAYER {metal} ;"] + [f"        RECT {microns(b.x0)} {microns(b.y0)} {microns(b.x1)} "
                                                      f"{microns(b.y1)} ;" for b in sorted(set(pins[net][metal]), key=order)]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for metal in BLOCK_METALS:
        boxes = sorted({shape.box for shape in drawing.shapes if shape.layer == f"{metal}.drawing"
                        and not inside(shape.box, pins.get(shape.net, {}).get(metal, []))}, key=order)
        if boxes:
            lines += [f"    LAYER {metal} ;"] + [f"      RECT {microns(b.x0)} {microns(b.y0)} {microns(b.x1)} "
                                                 f"{microns(b.y1)} ;" for b in boxes]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site(command):
    """The kit's CoreSite, so that each cell LEF's SITE resolves on its own."""
    return "\n".join([f"# Written by {command}; do not edit.",
                      "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                      "SITE CoreSite", "  CLASS CORE ;", "  SYMMETRY Y ;",
                      f"  SIZE {microns(SITE_WIDTH)} BY {microns(SITE_HEIGHT)} ;", "END CoreSite", "",
                      "END LIBRARY", ""])
