"""The slice frame: row cells without their ptap1, a quiet tap line, straps and routing over the cells."""

from dataclasses import dataclass, field

from jimco import router
from jimco.drawing import Box, Drawing, DrawingError, box_at
from jimco.frame import IMPLANT_OVERHANG, RAIL_WIDTH, SITE_HEIGHT, SITE_WIDTH, TAP_HEIGHT, tap_contacts
from jimco.primitives import stack, tap_strip
from jimco.rules import RULES

HEIGHT = 5040
WIDTH_GRID = SITE_WIDTH

# Cells sit with their VSS rail centre on y = 0.84 um, which leaves room for the tap line below it.
CELL_Y = 840
VSS_Y = CELL_Y
VDD_Y = CELL_Y + SITE_HEIGHT

# Quiet tap line (net SUB), on a ptap1 strip of its own
TAP_Y = 250
TAP_WIDTH = TAP_HEIGHT

COLUMNS_START, COLUMN_PITCH = SITE_WIDTH // 2, SITE_WIDTH
TRACKS = tuple(210 + 420 * k for k in range(12))
CARRY_TRACKS = (2, 3)

# Data and carry pins: the part of the edge wire that the LEF calls the pin
PIN_LENGTH = 500

# Supply straps on Metal4. Each stack turns its Via2 and Via3 onto the outermost track,
# so that only that track's end is blocked and the carry tracks stay free.
STRAP_WIDTH = 800
STRAP_TRACKS = {"VSS": 0, "VDD": 11, "SUB": 0}
RAILS = {"VSS": VSS_Y, "VDD": VDD_Y, "SUB": TAP_Y}

SUPPLIES = ("VDD", "VSS", "SUB")


def column_x(k):
    return COLUMNS_START + k * COLUMN_PITCH


def column_of(x):
    k, rest = divmod(x - COLUMNS_START, COLUMN_PITCH)
    if rest:
        raise DrawingError(f"x = {x} nm is on no routing column")
    return k


def gap(first, second):
    """Spacing between two boxes: the larger of the x and y gaps, negative where they overlap."""
    return max(second.x0 - first.x1, first.x0 - second.x1, second.y0 - first.y1, first.y0 - second.y1)


def distance(first, second):
    """Euclidean distance between two boxes, zero where they touch or overlap."""
    dx = max(second.x0 - first.x1, first.x0 - second.x1, 0)
    dy = max(second.y0 - first.y1, first.y0 - second.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def outside(box, hole):
    """The parts of a box outside another, as up to four boxes."""
    if gap(box, hole) >= 0:
        return [box]
    parts = []
    if box.y0 < hole.y0:
        parts.append(Box(box.x0, box.y0, box.x1, hole.y0))
    if box.y1 > hole.y1:
        parts.append(Box(box.x0, hole.y1, box.x1, box.y1))
    low, high = max(box.y0, hole.y0), min(box.y1, hole.y1)
    if box.x0 < hole.x0:
        parts.append(Box(box.x0, low, hole.x0, high))
    if box.x1 > hole.x1:
        parts.append(Box(hole.x1, low, box.x1, high))
    return parts


def between(first, second):
    """The box that spans the gap between two boxes that do not touch."""
    x0, x1 = sorted((first.x1, second.x0) if first.x1 <= second.x0 else (second.x1, first.x0)) \
        if first.x1 <= second.x0 or second.x1 <= first.x0 else (max(first.x0, second.x0), min(first.x1, second.x1))
    y0, y1 = sorted((first.y1, second.y0) if first.y1 <= second.y0 else (second.y1, first.y0)) \
        if first.y1 <= second.y0 or second.y1 <= first.y0 else (max(first.y0, second.y0), min(first.y1, second.y1))
    return x0, y0, x1, y1


def contains(box, area):
    x0, y0, x1, y1 = area
    return box.x0 <= x0 and box.y0 <= y0 and box.x1 >= x1 and box.y1 >= y1


def minimum_length(width):
    """Length of a wire of the given width that meets Mn.d, on the grid."""
    area = round(RULES["Mn.d"] * 1e6)
    length = -(-area // width)
    return length + -length % RULES.grid


@dataclass
class Instance:
    name: str
    module: object
    x: int
    drawing: Drawing
    nets: dict


@dataclass
class Slice:
    """A slice under construction: cells left to right, then its frame, straps and routing."""
    name: str
    ports: list
    instances: list = field(default_factory=list)
    width: int = 0

    def place(self, name, module, nets):
        """A row cell at the right end, its ports joined to slice nets; its other nets, and ports
        given as None, stay its own."""
        cell = module.draw(ptap=False)
        missing = [port for port in module.PORTS.split() if port not in SUPPLIES and port not in nets]
        if missing:
            raise DrawingError(f"{self.name}: {name} leaves {', '.join(missing)} unconnected")
        self.instances.append(Instance(name, module, self.width, cell, dict(nets)))
        self.width += cell.width

    def net(self, instance, net):
        if net is None or net in ("VDD", "VSS"):
            return net
        return instance.nets.get(net) or f"{instance.name}.{net}"

    def shapes(self):
        """Every cell shape moved into the slice and named by slice net; pin layers and boundaries left out."""
        for instance in self.instances:
            for shape in instance.drawing.shapes:
                if shape.layer.endswith(".pin") or shape.layer.startswith("prBoundary"):
                    continue
                box = shape.box
                yield shape.layer, Box(box.x0 + instance.x, box.y0 + CELL_Y, box.x1 + instance.x, box.y1 + CELL_Y), \
                    self.net(instance, shape.net)

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise DrawingError(f"{self.name} has no cell {name}")


def access(slice_, name, pin, column):
    """A router pin for a cell pin: where a Via1 on its Metal1 at the column clears other nets' Metal1.

    On a vertical stub the router may pick the via's height anywhere in the longest clear stretch.
    On a horizontal wire the via may move up to the landing's overhang off the wire's centre line,
    because the landing is taller than the wire and may otherwise come too near a neighbour."""
    instance = slice_.instance(name)
    net = slice_.net(instance, pin)
    x = column_x(column)
    cut, enclosure, endcap = RULES.nm("V1.a"), RULES.nm("V1.c"), RULES.nm("V1.c1")
    half = cut // 2
    others = [(layer, box, other == net) for layer, box, other in slice_.shapes()
              if layer in ("Metal1.drawing", "Via1.drawing")]

    # Where the landing overhangs its wire, it must touch its own net's Metal1 or keep M1.b from it,
    # because a smaller gap is a notch in the merged shape.
    def clear(y, landing, wire):
        via = box_at(x, y, cut, cut)
        overhangs = outside(landing, wire)
        for layer, box, same in others:
            if layer == "Via1.drawing":
                if box != via and gap(via, box) < RULES.nm("V1.b"):
                    return False
            elif not same and gap(landing, box) < RULES.nm("M1.b"):
                return False
            elif same and any(0 < distance(part, piece) < RULES.nm("M1.b")
                              and not contains(wire, between(part, piece)) and not contains(landing, between(part, piece))
                              for part in overhangs for piece in outside(box, wire)):
                return False
        return True

    wires = [Box(box.x0 + instance.x, box.y0 + CELL_Y, box.x1 + instance.x, box.y1 + CELL_Y)
             for box in instance.drawing.on("Metal1.pin", pin)]
    for wire in sorted((wire for wire in wires if wire.x0 <= x <= wire.x1), key=lambda box: box.width > box.height):
        if wire.width < wire.height:
            heights = range(wire.y0 + half + endcap, wire.y1 - half - endcap + 1, RULES.grid)
            fits = [y for y in heights if clear(y, box_at(x, y, cut + 2 * enclosure, cut + 2 * endcap), wire)]
            runs = []
            for y in fits:
                if runs and y == runs[-1][-1] + RULES.grid:
                    runs[-1].append(y)
                else:
                    runs.append([y])
            if runs:
                longest = max(runs, key=len)
                return router.Pin("cell", x, longest[0], longest[-1], "y", f"{name}.{pin}")
        else:
            overhang = enclosure + half - wire.height // 2
            centre = wire.centre[1]
            for offset in sorted(range(-overhang, overhang + 1, RULES.grid), key=abs):
                y = centre + offset
                if clear(y, box_at(x, y, cut + 2 * endcap, cut + 2 * enclosure), wire):
                    return router.Pin("cell", x, y, y, "x", f"{name}.{pin}")
    raise DrawingError(f"{slice_.name}: {name}.{pin} has no Metal1 on column {column} that takes a Via1 "
                       f"clear of its neighbours")


def draw_frame(slice_, drawing):
    """Cells, tap line, rails as pins, and the boundary."""
    width = slice_.width
    if width % WIDTH_GRID:
        raise DrawingError(f"{slice_.name} is {width} nm wide, off the {WIDTH_GRID} nm width grid")
    for layer, box, net in slice_.shapes():
        drawing.add(layer, box, net)

    tap_strip(drawing, "ptap1", 0, width, TAP_Y, TAP_WIDTH, "SUB", tap_contacts(width))
    implant = TAP_WIDTH // 2 + RULES.nm("pSD.c1")
    drawing.add("pSD.drawing", Box(-IMPLANT_OVERHANG, TAP_Y - implant, width + IMPLANT_OVERHANG, TAP_Y + implant))
    drawing.pin("SUB", "Metal1.drawing", Box(0, TAP_Y - TAP_WIDTH // 2, width, TAP_Y + TAP_WIDTH // 2))
    half = RAIL_WIDTH // 2
    drawing.pin("VSS", "Metal1.drawing", Box(0, VSS_Y - half, width, VSS_Y + half))
    drawing.pin("VDD", "Metal1.drawing", Box(0, VDD_Y - half, width, VDD_Y + half))
    drawing.add("prBoundary.drawing", Box(0, 0, width, HEIGHT))


def draw_strap(drawing, net, column):
    """A Metal4 strap over the slice, joined to its rail (the tap line for SUB) by a stack on the column; returns
    the router's blockages."""
    x, rail = column_x(column), RAILS[net]
    track = TRACKS[STRAP_TRACKS[net]]
    lower = stack(drawing, "Metal1", "Metal2", x, rail, net, endcap="y")
    upper = stack(drawing, "Metal2", "Metal4", x, track, net, endcaps={"Metal2": "y", "Metal3": "x", "Metal4": "y"})

    # Metal2 and Metal3 at the stack are grown to Mn.d, into the slice and along the track
    metal2 = lower.landings["Metal2"].union(upper.landings["Metal2"])
    short = max(0, minimum_length(metal2.width) - metal2.height)
    metal2 = Box(metal2.x0, metal2.y0 - (short if net == "VDD" else 0), metal2.x1,
                 metal2.y1 + (0 if net == "VDD" else short))
    metal3 = upper.landings["Metal3"]
    length = minimum_length(metal3.height)
    metal3 = box_at(x, track, length, metal3.height)
    drawing.add("Metal2.drawing", metal2, net)
    drawing.add("Metal3.drawing", metal3, net)
    drawing.pin(net, "Metal4.drawing", Box(x - STRAP_WIDTH // 2, 0, x + STRAP_WIDTH // 2, HEIGHT))
    return [router.Blockage("Metal2", metal2, net), router.Blockage("Metal3", metal3, net)]


def edge_pin(slice_, net, side, place):
    """A router pin on the slice edge: place is a column for top and bottom, a track for left and right."""
    if side in ("top", "bottom"):
        y = HEIGHT if side == "top" else 0
        return router.Pin(side, column_x(place), y, y, name=f"{net} {side}")
    y = TRACKS[place]
    return router.Pin(side, 0 if side == "left" else slice_.width, y, y, name=f"{net} {side}")


def draw_edge_pin(drawing, net, pin):
    half = RULES.nm("Mn.a") // 2
    if pin.side == "top":
        drawing.pin(net, "Metal2.drawing", Box(pin.x - half, HEIGHT - PIN_LENGTH, pin.x + half, HEIGHT))
    elif pin.side == "bottom":
        drawing.pin(net, "Metal2.drawing", Box(pin.x - half, 0, pin.x + half, PIN_LENGTH))
    elif pin.side == "left":
        drawing.pin(net, "Metal3.drawing", Box(0, pin.y0 - half, PIN_LENGTH, pin.y0 + half))
    else:
        drawing.pin(net, "Metal3.drawing", Box(pin.x - PIN_LENGTH, pin.y0 - half, pin.x, pin.y0 + half))


def build(module):
    """Draws a slice from its module's cells, connections, access columns, edge pins and strap columns."""
    slice_ = Slice(module.NAME, module.PORTS.split())
    for name, cell, nets in module.CELLS:
        slice_.place(name, cell, nets)
    drawing = Drawing(module.NAME, slice_.width, HEIGHT)
    draw_frame(slice_, drawing)
    blockages = [router.Blockage(layer.split(".")[0], box, net) for layer, box, net in slice_.shapes()
                 if layer in ("Metal2.drawing", "Metal3.drawing")]
    for net, column in module.STRAPS.items():
        blockages += draw_strap(drawing, net, column)

    pins = {}
    for (name, pin), column in module.ACCESS.items():
        net = slice_.net(slice_.instance(name), pin)
        pins.setdefault(net, []).append(access(slice_, name, pin, column))
    edges = {}
    for net, (side, place) in module.EDGES.items():
        edges[net] = edge_pin(slice_, net, side, place)
        pins.setdefault(net, []).append(edges[net])

    channel = router.Channel(slice_.width, HEIGHT, tuple(column_x(k) for k in range(slice_.width // COLUMN_PITCH)),
                             TRACKS, tuple(blockages))
    routing = router.route(channel, [router.Net(net, tuple(found)) for net, found in pins.items()])
    router.draw(routing, drawing)
    for net, pin in edges.items():
        draw_edge_pin(drawing, net, pin)
    return drawing
