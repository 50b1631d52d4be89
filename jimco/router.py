"""Channel router for the Metal2 and Metal3 wiring over a bit slice."""

from dataclasses import astuple, dataclass, field

from jimco.drawing import Box
from jimco.primitives import cut_size, landing, stack
from jimco.rules import RULES

SIDES = ("cell", "top", "bottom", "left", "right")
COLUMN_SIDES = ("cell", "top", "bottom")
EDGE_SIDES = ("left", "right")


class RouteError(Exception):
    pass


def reach(cut, side, endcap):
    """Half width and half height of a cut's landing on the metal below or above it."""
    dx, dy = landing(cut, side, endcap)
    return cut_size(cut) // 2 + dx, cut_size(cut) // 2 + dy


GRID = RULES.grid
SPACE = RULES.nm("Mn.b")
# Mn.d is an area in um2, so RULES.nm would give it in the wrong unit.
AREA = round(RULES["Mn.d"] * 1_000_000)
VIA1_M2 = reach("Via1", "above", "y")
VIA2_M2 = reach("Via2", "below", "y")
VIA2_M3 = reach("Via2", "above", "x")
BRANCH_HALF = max(RULES.nm("Mn.a") // 2, VIA1_M2[0], VIA2_M2[0])
TRUNK_HALF = max(RULES.nm("Mn.a") // 2, VIA2_M3[1])


@dataclass(frozen=True)
class Pin:
    side: str
    x: int
    y0: int
    y1: int
    endcap: str = "x"
    name: str = ""


@dataclass(frozen=True)
class Net:
    name: str
    pins: tuple


@dataclass(frozen=True)
class Blockage:
    layer: str
    box: Box
    net: str | None


@dataclass(frozen=True)
class Channel:
    width: int
    height: int
    columns: tuple
    tracks: tuple
    blockages: tuple = ()


@dataclass
class Routing:
    trunks: list = field(default_factory=list)
    branches: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    doglegs: list = field(default_factory=list)
    tracks_used: dict = field(default_factory=dict)
    endcaps: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Part:
    """A net, or one side of a net split by a dogleg, that takes one trunk."""
    net: str
    pins: tuple

    @property
    def columns(self):
        return sorted({pin.x for pin in self.pins if pin.side in COLUMN_SIDES})

    @property
    def span(self):
        return min(pin.x for pin in self.pins), max(pin.x for pin in self.pins)

    @property
    def key(self):
        return (self.net, *self.span)

    def fixed(self, channel):
        return next((channel.tracks.index(pin.y0) for pin in self.pins if pin.side in EDGE_SIDES), None)

    def halves(self, x):
        return (Part(self.net, tuple(pin for pin in self.pins if pin.x <= x)),
                Part(self.net, tuple(pin for pin in self.pins if pin.x >= x)))


@dataclass
class Layout:
    part: Part
    track: int | None
    trunk: Box | None
    branches: list
    vias: list

    def shapes(self):
        shapes = [("Metal2", self.part.net, box) for _, box in self.branches]
        return shapes + ([("Metal3", self.part.net, self.trunk)] if self.trunk else [])


def label(pin):
    return f"pin {pin.name}" if pin.name else f"{pin.side} pin at ({pin.x}, {pin.y0})"


def near(first, second):
    """True where two boxes overlap or come closer than Mn.b in both x and y."""
    return max(first.x0 - second.x1, second.x0 - first.x1) < SPACE and \
        max(first.y0 - second.y1, second.y0 - first.y1) < SPACE


def clash(first, second, same):
    """Two shapes on one layer that break Mn.b. Shapes of one net may touch, because they merge,
    but the deck knows no nets, so apart they must keep the same space as any other pair."""
    touching = max(first.x0 - second.x1, second.x0 - first.x1) <= 0 and \
        max(first.y0 - second.y1, second.y0 - first.y1) <= 0
    return near(first, second) and not (same and touching)


def filled(low, high, width, limit):
    """A wire's ends, grown equally to meet Mn.d and then moved back inside [0, limit]."""
    least = -(-AREA // width)
    least += -least % GRID
    if high - low >= least:
        return low, high
    grow = -(-(least - (high - low)) // 2)
    grow += -grow % GRID
    low, high = low - grow, high + grow
    shift = max(0, -low) - max(0, high - limit)
    return low + shift, high + shift


def landable(channel, net, pin):
    """Whether a cell pin's Via1 landing fits somewhere in its range clear of Metal2 blockages."""
    blocks = [(block.box, block.net == net) for block in channel.blockages if block.layer == "Metal2"]
    spots = {pin.y0, pin.y1}
    for box, _ in blocks:
        spots |= {box.y0 - VIA1_M2[1] - SPACE, box.y1 + VIA1_M2[1] + SPACE}
    for y in sorted(spot for spot in spots if pin.y0 <= spot <= pin.y1):
        spot = Box(pin.x - BRANCH_HALF, y - VIA1_M2[1], pin.x + BRANCH_HALF, y + VIA1_M2[1])
        if not any(clash(spot, box, same) for box, same in blocks):
            return True
    return False


def check(channel, nets):
    for block in channel.blockages:
        if block.layer not in ("Metal2", "Metal3"):
            raise RouteError(f"blockage {block.box} of net {block.net} is on {block.layer}, not Metal2 or Metal3")
    names, edges = set(), {}
    for net in nets:
        if net.name in names:
            raise RouteError(f"net {net.name} is given more than once")
        names.add(net.name)
        if len(net.pins) < 2:
            raise RouteError(f"net {net.name} has {len(net.pins)} pin, and a net needs at least two")

        for pin in net.pins:
            where = f"net {net.name}: {label(pin)}"
            if pin.side not in SIDES:
                raise RouteError(f"{where} has the unknown side {pin.side!r}")
            if pin.y0 > pin.y1:
                raise RouteError(f"{where} has y0 = {pin.y0} above y1 = {pin.y1}")
            if any(value % GRID for value in (pin.x, pin.y0, pin.y1)):
                raise RouteError(f"{where} is off the {GRID} nm grid")
            if not (0 <= pin.x <= channel.width and 0 <= pin.y0 and pin.y1 <= channel.height):
                raise RouteError(f"{where} lies outside the channel")
            if pin.side in EDGE_SIDES:
                edge = 0 if pin.side == "left" else channel.width
                if pin.x != edge:
                    raise RouteError(f"{where} is off the channel edge at x = {edge}")
                if pin.y0 != pin.y1 or pin.y0 not in channel.tracks:
                    raise RouteError(f"{where} is on no track")
                other = edges.setdefault((pin.side, pin.y0), net.name)
                if other != net.name:
                    raise RouteError(f"nets {other} and {net.name} both have a {pin.side} pin on the track "
                                     f"at y = {pin.y0}")
            elif pin.x not in channel.columns:
                raise RouteError(f"{where} is on no column")
            elif pin.side in ("top", "bottom"):
                edge = channel.height if pin.side == "top" else 0
                if pin.y0 != edge or pin.y1 != edge:
                    raise RouteError(f"{where} is off the channel edge at y = {edge}")
        if len({pin.y0 for pin in net.pins if pin.side in EDGE_SIDES}) > 1:
            raise RouteError(f"net {net.name} has left or right pins on more than one track")

    for net in nets:
        for pin in net.pins:
            if pin.side == "cell" and not landable(channel, net.name, pin):
                raise RouteError(f"net {net.name}: {label(pin)} is on a blocked column, with no room for its Via1 "
                                 f"at x = {pin.x} between y = {pin.y0} and {pin.y1}")


def lay(channel, part, track):
    """Branches, trunk and vias of a part with its trunk on a track, or of a single-column net (track None)."""
    trunk_y = None if track is None else channel.tracks[track]
    branches, vias = [], []
    for x in part.columns:
        pins = [pin for pin in part.pins if pin.x == x and pin.side in COLUMN_SIDES]
        # A single-column net joins its pins over the shortest stretch that meets every pin's range
        if trunk_y is None:
            low, high = sorted((min(pin.y1 for pin in pins), max(pin.y0 for pin in pins)))
            ends = []
        else:
            low = high = trunk_y
            ends = [(trunk_y, VIA2_M2[1])]
            vias.append(("Via2", x, trunk_y, None))
        for pin in pins:
            if pin.side == "cell":
                y = min(max(pin.y0, low), pin.y1)
                vias.append(("Via1", x, y, pin.endcap))
                ends.append((y, VIA1_M2[1]))
            else:
                ends.append((pin.y0, 0))
        bottom, top = filled(min(y - extra for y, extra in ends), max(y + extra for y, extra in ends),
                             2 * BRANCH_HALF, channel.height)
        branches.append((x, Box(x - BRANCH_HALF, bottom, x + BRANCH_HALF, top)))

    trunk = None
    if trunk_y is not None:
        ends = [(x, VIA2_M3[0]) for x in part.columns] + [(pin.x, 0) for pin in part.pins if pin.side in EDGE_SIDES]
        left, right = filled(min(x - extra for x, extra in ends), max(x + extra for x, extra in ends),
                             2 * TRUNK_HALF, channel.width)
        trunk = Box(left, trunk_y - TRUNK_HALF, right, trunk_y + TRUNK_HALF)
    return Layout(part, track, trunk, branches, vias)


def fits(layout, shapes, waiting):
    """Whether a layout clears other nets' shapes and leaves every waiting pin room for its landing."""
    net = layout.part.net
    for layer, _, box in layout.shapes():
        for other_layer, other_net, other in shapes:
            if layer == other_layer and clash(box, other, net == other_net):
                return False

    # Keep room on the column for every waiting pin's landing, so that an early net cannot shut out a later one
    for x, box in layout.branches:
        for other_net, pin in waiting:
            if other_net != net and pin.x == x:
                extra = VIA1_M2[1] if pin.side == "cell" else 0
                if pin.y0 + extra + SPACE > box.y0 and pin.y1 - extra - SPACE < box.y1:
                    return False
    return True


def constraints(parts):
    """For each part, the parts of other nets that must have their trunks above it."""
    pins = [(part, pin) for part in parts for pin in part.pins if pin.side in COLUMN_SIDES]
    above = {part.key: set() for part in parts}
    for part, pin in pins:
        for other, other_pin in pins:
            if other.net != part.net and other_pin.x == pin.x and pin.y1 < other_pin.y0:
                above[part.key].add(other.key)
    return above


def on_cycles(keys, above):
    found = set()
    for start in keys:
        seen, todo = set(), [start]
        while todo:
            for key in above[todo.pop()] & keys:
                if key not in seen:
                    seen.add(key)
                    todo.append(key)
        if start in seen:
            found.add(start)
    return found


def assign(channel, parts, shapes):
    """Left-edge assignment of trunks to tracks, top track first."""
    above = constraints(parts)
    shapes = list(shapes)
    layouts = {}
    order = sorted(parts, key=lambda part: (part.span[0], part.key))

    def attempt(part, track):
        waiting = [(other.net, pin) for other in parts if other.key not in layouts
                   for pin in other.pins if pin.side in COLUMN_SIDES]
        layout = lay(channel, part, track)
        if not fits(layout, shapes, waiting):
            return False
        layouts[part.key] = layout
        shapes.extend(layout.shapes())
        return True

    for part in order:
        if part.fixed(channel) is not None:
            attempt(part, part.fixed(channel))

    progress = True
    while progress and len(layouts) < len(parts):
        progress = False
        for track in reversed(range(len(channel.tracks))):
            for part in order:
                if part.key in layouts or part.fixed(channel) is not None:
                    continue
                if all(key in layouts and layouts[key].track > track for key in above[part.key]):
                    progress = attempt(part, track) or progress
    return layouts


def split(parts, left):
    """The first part on a cycle, by net and then column, whose split at a column takes a half off the cycle."""
    cycle = on_cycles(left, constraints([part for part in parts if part.key in left]))
    for part in sorted((part for part in parts if part.key in cycle), key=lambda part: part.key):
        low, high = part.span
        for x in part.columns:
            if not low < x < high:
                continue
            rest = [other for other in parts if other.key in left and other is not part] + list(part.halves(x))
            still = on_cycles({other.key for other in rest}, constraints(rest))
            if any(half.key not in still for half in part.halves(x)):
                return part, x
    return None


def route(channel, nets):
    nets = list(nets)
    check(channel, nets)
    shapes = [(block.layer, block.net, block.box) for block in channel.blockages]
    parts, single = [], []
    for net in sorted(nets, key=lambda net: net.name):
        part = Part(net.name, tuple(net.pins))
        (single if len(part.columns) == 1 and part.fixed(channel) is None else parts).append(part)

    # Single-column nets
    waiting = [(part.net, pin) for part in parts + single for pin in part.pins if pin.side in COLUMN_SIDES]
    placed = []
    for part in single:
        layout = lay(channel, part, None)
        if not fits(layout, shapes, waiting):
            raise RouteError(f"net {part.net} on its column at x = {part.columns[0]} runs into another net "
                             f"or a blockage")
        shapes.extend(layout.shapes())
        placed.append(layout)

    # Trunks, with a dogleg for each cycle left over
    doglegs = []
    while True:
        layouts = assign(channel, parts, shapes)
        left = {part.key for part in parts if part.key not in layouts}
        if not left:
            break
        found = split(parts, left)
        if found is None:
            names = ", ".join(sorted({key[0] for key in left}))
            raise RouteError(f"no track left for nets {names} in a channel of {len(channel.tracks)} tracks")
        part, x = found
        parts = [other for other in parts if other is not part] + list(part.halves(x))
        doglegs.append((part.net, x))
    return result(placed + list(layouts.values()), doglegs, nets)


def result(layouts, doglegs, nets):
    routing = Routing(doglegs=sorted(doglegs))
    tracks = {net.name: set() for net in nets}
    for layout in layouts:
        net = layout.part.net
        if layout.trunk:
            routing.trunks.append((net, layout.track, layout.trunk))
            tracks[net].add(layout.track)
        routing.branches += [(net, x, box) for x, box in layout.branches]
        for kind, x, y, endcap in layout.vias:
            if (net, kind, x, y) not in routing.vias:
                routing.vias.append((net, kind, x, y))
            if kind == "Via1":
                routing.endcaps[(net, x, y)] = endcap
    routing.trunks.sort(key=lambda trunk: (trunk[0], trunk[1], astuple(trunk[2])))
    routing.branches.sort(key=lambda branch: (branch[0], branch[1], astuple(branch[2])))
    routing.vias.sort()
    routing.tracks_used = {net: sorted(found) for net, found in sorted(tracks.items())}
    return routing


def draw(routing, drawing):
    for net, kind, x, y in routing.vias:
        if kind == "Via1":
            endcap = routing.endcaps[(net, x, y)]
            stack(drawing, "Metal1", "Metal2", x, y, net, endcaps={"Metal1": endcap, "Metal2": "y"})
        else:
            stack(drawing, "Metal2", "Metal3", x, y, net, endcaps={"Metal2": "y", "Metal3": "x"})
    for net, _, box in routing.branches:
        drawing.add("Metal2.drawing", box, net)
    for net, _, box in routing.trunks:
        drawing.add("Metal3.drawing", box, net)
