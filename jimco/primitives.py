"""Device primitives: MOS fingers, tap strips and contact and via stacks."""

from dataclasses import dataclass, field

from jimco.drawing import Box, DrawingError, box_at, on_grid
from jimco.rules import RULES

MOS_KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# cut: (size, space, lower enclosure, lower endcap, upper enclosure, upper endcap)
# The table has no M2.c1 to Mn.c1 entries; the deck states 0.05 for each, the value of V1.c1.
CUTS = {
    "Cont": ("Cnt.a", "Cnt.b", None, None, "M1.c", "M1.c1"),
    "Via1": ("V1.a", "V1.b", "V1.c", "V1.c1", "Mn.c", "V1.c1"),
    "Via2": ("Vn.a", "Vn.b", "Mn.c", "Vn.c1", "Mn.c", "V1.c1"),
    "Via3": ("Vn.a", "Vn.b", "Mn.c", "Vn.c1", "Mn.c", "V1.c1"),
    "Via4": ("Vn.a", "Vn.b", "Mn.c", "Vn.c1", "Mn.c", "V1.c1"),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT_ABOVE = {"Activ": "Cont", "GatPoly": "Cont", "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
BASE_ENCLOSURE = {"Activ": "Cnt.c", "GatPoly": "Cnt.d"}


def cut_size(cut):
    return RULES.nm(CUTS[cut][0])


def landing(cut, side, endcap):
    """Enclosure of a cut by the layer below or above, as (x, y) for an endcap along 'x' or 'y'."""
    _, _, lower, lower_cap, upper, upper_cap = CUTS[cut]
    enclosure, cap = (lower, lower_cap) if side == "below" else (upper, upper_cap)
    plain, capped = RULES.nm(enclosure), RULES.nm(cap)
    if endcap == "x":
        return capped, plain
    if endcap == "y":
        return plain, capped
    raise DrawingError(f"endcap must be 'x' or 'y', not {endcap!r}")


@dataclass
class Stack:
    """What a contact or via stack drew, by layer."""
    cuts: dict = field(default_factory=dict)
    landings: dict = field(default_factory=dict)


def stack(drawing, bottom, top, x, y, net=None, endcap="y", columns=1, rows=1, endcaps=None):
    """Cuts from layer bottom up to metal top, centred on (x, y), each metal with its enclosures.

    endcap names the axis along which each landing takes its endcap; endcaps overrides it by metal."""
    on_grid(x, "stack x")
    on_grid(y, "stack y")
    layers = [bottom] + METALS[:METALS.index(top) + 1] if bottom not in METALS else \
        METALS[METALS.index(bottom):METALS.index(top) + 1]
    if len(layers) < 2:
        raise DrawingError(f"a stack from {bottom} to {top} has no cut")
    if columns < 1 or rows < 1:
        raise DrawingError("a stack needs at least one row and one column of cuts")

    result = Stack()
    for lower, upper in zip(layers, layers[1:]):
        cut = CUT_ABOVE[lower]
        size, pitch = cut_size(cut), cut_size(cut) + RULES.nm(CUTS[cut][1])
        array_width, array_height = size + (columns - 1) * pitch, size + (rows - 1) * pitch
        left, bottom_edge = x - array_width // 2, y - array_height // 2
        on_grid(left, f"{cut} array edge")
        on_grid(bottom_edge, f"{cut} array edge")
        cuts = []
        for column in range(columns):
            for row in range(rows):
                cut_box = Box(left + column * pitch, bottom_edge + row * pitch,
                              left + column * pitch + size, bottom_edge + row * pitch + size)
                drawing.add(f"{cut}.drawing", cut_box)
                cuts.append(cut_box)
        result.cuts[cut] = cuts
        array = Box(left, bottom_edge, left + array_width, bottom_edge + array_height)

        for side, metal in (("below", lower), ("above", upper)):
            if side == "below" and lower in BASE_ENCLOSURE:
                continue
            dx, dy = landing(cut, side, (endcaps or {}).get(metal, endcap))
            shape = array.grown(dx, dy)
            if metal in result.landings:
                shape = shape.union(result.landings[metal])
            result.landings[metal] = shape
    for metal, shape in result.landings.items():
        drawing.add(f"{metal}.drawing", shape, net)
    return result


@dataclass
class Diffusion:
    """A source or drain region of a finger row: its net and the y centres of its contacts."""
    net: str | None
    contacts: tuple = ()
    length: int | None = None
    contact_x: int | None = None


@dataclass
class Fingers:
    """What a finger row drew: its Activ, gate poly and diffusion regions, contacts and Metal1."""
    kind: str
    model: str
    w: int
    l: int
    activ: Box
    gates: list
    regions: list
    contacts: dict
    metal: dict

    def gate_x(self, index):
        return self.gates[index].centre[0]

    def diffusion_x(self, index):
        if index in self.contacts:
            return self.contacts[index][0].centre[0]
        return self.regions[index].centre[0]


def check_device(kind, w, l):
    if kind not in MOS_KINDS:
        raise DrawingError(f"unknown device kind {kind!r}: use one of {', '.join(MOS_KINDS)}")
    on_grid(w, "device width")
    on_grid(l, "device length")
    if w < RULES.nm("Act.a"):
        raise DrawingError(f"device width {w} nm is under Act.a ({RULES.nm('Act.a')} nm)")
    gate_rule = "Gat.a1" if kind == "nmos" else "Gat.a2"
    if l < RULES.nm(gate_rule):
        raise DrawingError(f"device length {l} nm is under {gate_rule} ({RULES.nm(gate_rule)} nm)")


def fingers(drawing, kind, w, l, x, y, diffusions, gate_nets, gate_extension=None):
    """A row of gates on one Activ strip: diffusion, gate, diffusion, ... from x, bottom edge at y.

    Each diffusion's contacts sit at the y centres it lists; a diffusion without contacts
    between two gates is drawn at the poly space. Returns the drawn regions as ports."""
    check_device(kind, w, l)
    on_grid(x, "finger row x")
    on_grid(y, "finger row y")
    if len(diffusions) != len(gate_nets) + 1:
        raise DrawingError(f"{len(gate_nets)} gates need {len(gate_nets) + 1} diffusions, not {len(diffusions)}")
    contact, enclosure = RULES.nm("Cnt.a"), RULES.nm("Cnt.c")
    contacted = 2 * RULES.nm("Cnt.f") + contact
    end_contacted = enclosure + contact + RULES.nm("Cnt.f")
    cap = RULES.nm("Gat.c") if gate_extension is None else gate_extension
    if cap < RULES.nm("Gat.c"):
        raise DrawingError(f"gate extension {cap} nm is under Gat.c ({RULES.nm('Gat.c')} nm)")

    lengths = []
    for index, diffusion in enumerate(diffusions):
        end = index in (0, len(diffusions) - 1)
        if diffusion.contacts and w < contact + 2 * enclosure:
            raise DrawingError(f"device width {w} nm cannot hold a contact (needs {contact + 2 * enclosure} nm)")
        least = (end_contacted if end else contacted) if diffusion.contacts else \
            (RULES.nm("Act.c") if end else RULES.nm("Gat.b"))
        length = diffusion.length if diffusion.length is not None else least
        if length < least:
            raise DrawingError(f"diffusion {index} is {length} nm long, under the {least} nm it needs")
        lengths.append(on_grid(length, "diffusion length"))

    regions, gates, contacts, metal = [], [], {}, {}
    left = x
    for index, diffusion in enumerate(diffusions):
        region = Box(left, y, left + lengths[index], y + w)
        regions.append(region)
        if index < len(gate_nets):
            gate = Box(region.x1, y - cap, region.x1 + l, y + w + cap)
            drawing.add("GatPoly.drawing", gate, gate_nets[index])
            gates.append(gate)
            left = gate.x1
    activ = Box(x, y, regions[-1].x1, y + w)
    drawing.add("Activ.drawing", activ)

    for index, (diffusion, region) in enumerate(zip(diffusions, regions)):
        if not diffusion.contacts:
            continue
        if diffusion.contact_x is not None:
            centre = on_grid(diffusion.contact_x, "contact x")
        elif index == 0:
            centre = region.x0 + enclosure + contact // 2
        elif index == len(diffusions) - 1:
            centre = region.x1 - enclosure - contact // 2
        else:
            centre = (region.x0 + region.x1) // 2
        if centre - contact // 2 < region.x0 + (enclosure if index == 0 else RULES.nm("Cnt.f")) or \
                centre + contact // 2 > region.x1 - (enclosure if index == len(diffusions) - 1 else RULES.nm("Cnt.f")):
            raise DrawingError(f"contact of diffusion {index} at x = {centre} nm is too near a gate or the Activ edge")
        boxes = []
        for contact_y in diffusion.contacts:
            cut = box_at(centre, contact_y, contact, contact)
            if cut.y0 < y + enclosure or cut.y1 > y + w - enclosure:
                raise DrawingError(f"contact at y = {contact_y} nm is not enclosed by the Activ by Cnt.c")
            drawing.add("Cont.drawing", cut)
            boxes.append(cut)
        contacts[index] = boxes
        lowest, highest = min(b.y0 for b in boxes), max(b.y1 for b in boxes)
        cap_m1 = RULES.nm("M1.c1")
        metal[index] = drawing.add("Metal1.drawing", Box(centre - contact // 2, lowest - cap_m1,
                                                         centre + contact // 2, highest + cap_m1), diffusion.net)

    if kind == "pmos":
        drawing.add("pSD.drawing", activ.grown(RULES.nm("pSD.c"), RULES.nm("pSD.i")))

    return Fingers(kind, MOS_KINDS[kind], w, l, activ, gates, regions, contacts, metal)


def tap_strip(drawing, kind, x0, x1, y, height, net, contact_x):
    """An ntap1 (in NWell) or ptap1 (in pSD) strip centred on y, contacted at each x of contact_x."""
    if kind not in ("ntap1", "ptap1"):
        raise DrawingError(f"unknown tap kind {kind!r}: use ntap1 or ptap1")
    for value, what in ((x0, "tap x0"), (x1, "tap x1"), (y, "tap y"), (height, "tap height")):
        on_grid(value, what)
    contact, enclosure = RULES.nm("Cnt.a"), RULES.nm("Cnt.c")
    if height < contact + 2 * enclosure:
        raise DrawingError(f"tap height {height} nm cannot hold a contact (needs {contact + 2 * enclosure} nm)")
    activ = drawing.add("Activ.drawing", Box(x0, y - height // 2, x1, y - height // 2 + height))
    if kind == "ptap1":
        drawing.add("pSD.drawing", activ.grown(RULES.nm("pSD.c1")))
    cuts = []
    for x in contact_x:
        cut = box_at(x, y, contact, contact)
        if cut.x0 < x0 + enclosure or cut.x1 > x1 - enclosure:
            raise DrawingError(f"tap contact at x = {x} nm is not enclosed by the strip")
        cuts.append(drawing.add("Cont.drawing", cut))
    return activ, cuts
