"""Support slices without logic: spacers, taps and decap, each with the carry tracks fed through."""

from dataclasses import dataclass, field

from jimco import slice as frame
from jimco.drawing import Box, Drawing, DrawingError
from jimco.cells.common import LENGTH, NMOS_WIDTH, PAD_OFFSET, PMOS_WIDTH, gate_tap, join_gates, rows
from jimco.frame import NMOS_BOTTOM, NWELL_BOTTOM, PMOS_TOP, PSD_BOTTOM, SITE_HEIGHT, row_frame
from jimco.primitives import Diffusion, fingers, stack, tap_strip
from jimco.rules import RULES

# Feed-through nets on the carry tracks: cout1 and cout2 of the slice on the left reach cin1 and cin2 of the
# slice on the right through them.
FEEDS = {"feed1": frame.CARRY_TRACKS[0], "feed2": frame.CARRY_TRACKS[1]}
PORTS = "feed1 feed2 VDD VSS SUB"


@dataclass
class Spacer:
    """The row frame of a given number of sites, placed as the slice's only cell."""
    sites: int
    PORTS: str = "VDD VSS"

    def draw(self, ptap=True):
        return row_frame(f"spacer_{self.sites}", self.sites, ptap)


def feed_wire(drawing, net, track, width):
    """A Metal3 wire on the track from edge to edge, which is the pin on both sides.

    A wire too short for M3.d alone grows away from the other carry track in its middle, clear of the edges,
    so that it keeps the track spacing to a neighbour's wire that ends near the shared edge."""
    half = RULES.nm("Mn.a") // 2
    y = frame.TRACKS[track]
    drawing.pin(net, "Metal3.drawing", Box(0, y - half, width, y + half))
    shortfall = round(RULES["Mn.d"] * 1e6) - width * 2 * half
    if shortfall <= 0:
        return
    inset = RULES.nm("Mn.b") // 2
    length = width - 2 * inset
    if length <= 0:
        raise DrawingError(f"a {width} nm slice is too narrow for a feed wire of Mn.d")
    grow = -(-shortfall // length)
    grow += -grow % RULES.grid
    outward = -1 if track == min(FEEDS.values()) else 1
    edge = y + outward * half
    drawing.pin(net, "Metal3.drawing", Box(inset, min(edge, edge + outward * grow), width - inset,
                                           max(edge, edge + outward * grow)))


def tap_line_implant(drawing):
    """The tap line's pSD, grown upwards where the slice is too narrow for pSD.k; nothing of a neighbour's comes
    that low."""
    implant = max((shape.box for shape in drawing.shapes if shape.layer == "pSD.drawing" and shape.box.y0 < frame.VSS_Y),
                  key=lambda box: box.width)
    area = round(RULES["pSD.k"] * 1e6)
    if implant.width * implant.height >= area:
        return
    height = -(-area // implant.width)
    height += -height % RULES.grid
    drawing.add("pSD.drawing", Box(implant.x0, implant.y0, implant.x1, implant.y0 + height))


# Decap devices: two long gates a row, as in the kit's decap cells. The NMOS gate sits on VDD and the PMOS
# gate on VSS, each reached by a Metal1 strap that runs over the other row's gate to the far rail.
DECAP_LENGTH = 1000
DECAP_NMOS = 800
DECAP_PMOS = 1000
PAD_SHIFT = 250


@dataclass
class Decap:
    """MOS capacitance between VDD and VSS in the row frame of a given number of sites."""
    sites: int
    PORTS: str = "VDD VSS"

    def draw(self, ptap=True):
        cell = row_frame(f"decap_{self.sites}", self.sites, ptap)
        contact, enclosure, spacing = RULES.nm("Cnt.a"), RULES.nm("Cnt.c"), RULES.nm("Cnt.b")
        half = contact // 2
        end = enclosure + contact + RULES.nm("Cnt.f")
        middle = 2 * RULES.nm("Cnt.f") + contact
        length = 2 * end + middle + 2 * DECAP_LENGTH
        left = (cell.width - length) // 2
        left -= left % RULES.grid

        # Device rows
        def contacts(bottom, width):
            first, last = bottom + enclosure + half, bottom + width - enclosure - half
            return tuple(range(first, last + 1, contact + spacing))

        n_y = contacts(NMOS_BOTTOM, DECAP_NMOS)
        p_bottom = PMOS_TOP - DECAP_PMOS
        p_y = contacts(p_bottom, DECAP_PMOS)
        n_row = fingers(cell, "nmos", DECAP_NMOS, DECAP_LENGTH, left, NMOS_BOTTOM,
                        [Diffusion("VSS", n_y), Diffusion("VSS", n_y), Diffusion("VSS", n_y)], ["VDD", "VDD"])
        p_row = fingers(cell, "pmos", DECAP_PMOS, DECAP_LENGTH, left, p_bottom,
                        [Diffusion("VDD", p_y), Diffusion("VDD", p_y), Diffusion("VDD", p_y)], ["VSS", "VSS"])
        if n_row.activ.y1 > NWELL_BOTTOM - RULES.nm("NW.d") or p_bottom < NWELL_BOTTOM + RULES.nm("NW.c"):
            raise DrawingError("the decap rows come too near the NWell edge")

        # Diffusions to their rails
        for index in range(3):
            x = n_row.diffusion_x(index)
            cell.add("Metal1.drawing", Box(x - half, 0, x + half, n_row.metal[index].y0), "VSS")
            x = p_row.diffusion_x(index)
            cell.add("Metal1.drawing", Box(x - half, p_row.metal[index].y1, x + half, SITE_HEIGHT), "VDD")

        # Gate pads between the rows, each strapped to the far rail
        pad = contact + 2 * RULES.nm("Cnt.d")
        n_pad = n_row.activ.y1 + RULES.nm("Gat.d") + pad // 2
        p_pad = p_bottom - RULES.nm("Gat.d") - pad // 2
        n_pad += -n_pad % RULES.grid
        p_pad -= p_pad % RULES.grid
        for index in range(2):
            centre = n_row.gate_x(index)
            landing = gate_tap(cell, n_row.gates[index], centre - PAD_SHIFT, n_pad, "VDD", endcap="y")
            cell.add("Metal1.drawing", Box(landing.x0, landing.y0, landing.x1, SITE_HEIGHT), "VDD")
            landing = gate_tap(cell, p_row.gates[index], centre + PAD_SHIFT, p_pad, "VSS", endcap="y")
            cell.add("Metal1.drawing", Box(landing.x0, 0, landing.x1, landing.y1), "VSS")
        return cell


@dataclass
class Tie:
    """Two tie-low outputs in the row frame: a diode-connected PMOS holds an NMOS on, whose drain holds a PMOS
    on, whose drain holds the two output NMOS on. No gate sits on a rail."""
    sites: int
    PORTS: str = "VDD VSS"

    def draw(self, ptap=True):
        cell = row_frame(f"tie_{self.sites}", self.sites, ptap)
        contact, cap = RULES.nm("Cnt.a"), RULES.nm("M1.c1")
        half = contact // 2
        edge, p_bottom, n_low, n_high, p_low, p_high = rows()
        both_n, both_p = (n_low, n_high), (p_low, p_high)

        # Device rows: MP1 and MP2 share VDD, MN1 stands under MP1, MN2 and MN3 share VSS
        p_row = fingers(cell, "pmos", PMOS_WIDTH, LENGTH, edge, p_bottom,
                        [Diffusion("na", both_p), Diffusion("VDD", both_p), Diffusion("nc", both_p)], ["na", "nb"])
        first = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, edge, NMOS_BOTTOM,
                        [Diffusion("nb", both_n), Diffusion("VSS", both_n)], ["na"])
        outputs = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, first.activ.x1 + RULES.nm("Act.b"), NMOS_BOTTOM,
                          [Diffusion("cin1", both_n), Diffusion("VSS", both_n), Diffusion("cin2", both_n)], ["nc", "nc"])
        join_gates(cell, p_row.gates[0], first.gates[0])

        # Pads between the rows: nb low, then nc above it to the right and na high on the left
        n_top, p_foot = first.activ.y1, p_row.activ.y0
        low = n_top + RULES.nm("Gat.c") + 3 * half
        middle = low + RULES.nm("M1.a") + RULES.nm("M1.b")
        high = p_foot - RULES.nm("Gat.c") - 3 * half - 2 * RULES.grid * 10
        if high < low + RULES.nm("M1.a") + RULES.nm("M1.b"):
            raise DrawingError("the tie's gate pads do not fit between its rows")

        # na: MP1's gate and drain, and MN1's gate
        x = p_row.diffusion_x(0)
        landing = gate_tap(cell, p_row.gates[0], p_row.gate_x(0) - PAD_OFFSET, high, "na", endcap="x")
        cell.add("Metal1.drawing", Box(x - half, landing.y0, landing.x1, landing.y1), "na")
        cell.add("Metal1.drawing", Box(x - half, landing.y0, x + half, p_row.metal[0].y0), "na")

        # nb: MN1's drain to MP2's gate
        x = first.diffusion_x(0)
        landing = gate_tap(cell, p_row.gates[1], p_row.gate_x(1), low, "nb", endcap="x")
        cell.add("Metal1.drawing", Box(x - half, first.metal[0].y1, x + half, landing.y1), "nb")
        cell.add("Metal1.drawing", Box(x - half, landing.y0, landing.x1, landing.y1), "nb")

        # nc: MP2's drain to the output gates
        x = p_row.diffusion_x(2)
        pads = [gate_tap(cell, gate, (gate.x0 + gate.x1) // 2, middle, "nc", endcap="x") for gate in outputs.gates]
        cell.add("Metal1.drawing", Box(x - half, pads[0].y0, pads[-1].x1, pads[0].y1), "nc")
        cell.add("Metal1.drawing", Box(x - half, pads[0].y0, x + half, p_row.metal[2].y0), "nc")

        # Supplies
        for row, index in ((first, 1), (outputs, 1)):
            x = row.diffusion_x(index)
            cell.add("Metal1.drawing", Box(x - half, 0, x + half, row.metal[index].y0), "VSS")
        x = p_row.diffusion_x(1)
        cell.add("Metal1.drawing", Box(x - half, p_row.metal[1].y1, x + half, SITE_HEIGHT), "VDD")
        self.outputs = {"cin1": (outputs.diffusion_x(0), outputs.metal[0]), "cin2": (outputs.diffusion_x(2), outputs.metal[2])}
        return cell


def draw_rise(drawing, net, track, x, metal):
    """An output from its Metal1 at x, up on Metal2 to its track and out on Metal3 to the right edge."""
    half = RULES.nm("Mn.a") // 2
    y = frame.TRACKS[track]
    start = frame.CELL_Y + (metal.y0 + metal.y1) // 2
    start -= start % RULES.grid
    lower = stack(drawing, "Metal1", "Metal2", x, start, net, endcap="y")
    upper = stack(drawing, "Metal2", "Metal3", x, y, net, endcaps={"Metal2": "y", "Metal3": "x"})
    metal2 = lower.landings["Metal2"].union(upper.landings["Metal2"])
    short = frame.minimum_length(metal2.width) - metal2.height
    if short > 0:
        metal2 = Box(metal2.x0, metal2.y0, metal2.x1, metal2.y1 + short) if y < start else \
            Box(metal2.x0, metal2.y0 - short, metal2.x1, metal2.y1)
    drawing.add("Metal2.drawing", metal2, net)
    drawing.pin(net, "Metal3.drawing", Box(upper.landings["Metal3"].x0, y - half, drawing.width, y + half))


# MIM over the decap. TopMetal1 keeps half its space from every edge, so that two such slices may abut
# side by side or above each other; the MIM lies inside the TopMetal1 and the Metal5 plate.
MIM_INSET = RULES.nm("TM1.b") // 2


def draw_mim(drawing, width, straps):
    """A cap_cmim from VDD (TopMetal1, the top plate) to VSS (the Metal5 plate), joined to the Metal4 straps.

    Returns the MIM's width and length in nm."""
    via, via_space = RULES.nm("TV1.a"), RULES.nm("TV1.b")
    top_enclosure, metal5_enclosure = RULES.nm("TV1.d"), RULES.nm("TV1.c")
    top = Box(MIM_INSET, MIM_INSET, width - MIM_INSET, frame.HEIGHT - MIM_INSET)

    # VDD island on Metal5: the top plate's TopVia1, and Via4 down onto the VDD strap
    strap = frame.column_x(straps["VDD"])
    island_via = Box(top.x1 - top_enclosure - via - frame.COLUMN_PITCH, top.y1 - top_enclosure - via,
                     top.x1 - top_enclosure - frame.COLUMN_PITCH, top.y1 - top_enclosure)
    island = Box(island_via.x0 - metal5_enclosure, island_via.y0 - metal5_enclosure,
                 max(island_via.x1 + metal5_enclosure, strap + frame.STRAP_WIDTH // 2), island_via.y1 + metal5_enclosure)
    drawing.add("TopVia1.drawing", island_via)
    drawing.add("Metal5.drawing", island, "VDD")
    stack(drawing, "Metal4", "Metal5", strap, island.centre[1], "VDD", endcap="x", rows=2)

    # VSS plate, Via4 onto the VSS strap below the MIM. The plate and the island are both wider than Mn.e's
    # width and run side by side for longer than its run, so they keep Mn.e apart; the plate keeps half of
    # Mn.e from every edge for the plate of an abutted slice.
    wide_space = RULES.nm("Mn.e")
    plate = Box(wide_space // 2, wide_space // 2, width - wide_space // 2, island.y0 - wide_space)
    drawing.add("Metal5.drawing", plate, "VSS")
    vss = frame.column_x(straps["VSS"])
    stack(drawing, "Metal4", "Metal5", vss, plate.y0 + RULES.nm("Mim.c") // 2, "VSS", endcap="x")

    # MIM inside the plate by Mim.c and inside the TopMetal1
    enclosure = RULES.nm("Mim.c")
    mim = Box(max(plate.x0 + enclosure, top.x0 + RULES.grid * 16), max(plate.y0 + enclosure, top.y0 + RULES.grid * 16),
              min(plate.x1 - enclosure, top.x1 - RULES.grid * 16), plate.y1 - enclosure)
    if mim.width < RULES.nm("Mim.a") or mim.height < RULES.nm("Mim.a") or \
            mim.width * mim.height < round(RULES["Mim.f"] * 1e6):
        raise DrawingError(f"a {width} nm slice has no room for a MIM of Mim.a and Mim.f")
    drawing.add("MIM.drawing", mim)

    # Top plate vias inside the MIM by Mim.d, in as many columns and rows as fit
    inner = mim.grown(-RULES.nm("Mim.d"))
    pitch = via + via_space
    columns, rows = (inner.width - via) // pitch + 1, (inner.height - via) // pitch + 1
    x0 = inner.x0 + (inner.width - via - (columns - 1) * pitch) // 2
    y0 = inner.y0 + (inner.height - via - (rows - 1) * pitch) // 2
    x0 -= x0 % RULES.grid
    y0 -= y0 % RULES.grid
    for column in range(columns):
        for row in range(rows):
            drawing.add("TopVia1.drawing", Box(x0 + column * pitch, y0 + row * pitch,
                                               x0 + column * pitch + via, y0 + row * pitch + via))
    drawing.add("TopMetal1.drawing", top, "VDD")
    return mim.width, mim.height


def draw_drop(drawing, net, track, column):
    """A carry that enters on the left edge on its track and leaves on Metal2 at the bottom edge on the column."""
    x, y = frame.column_x(column), frame.TRACKS[track]
    half = RULES.nm("Mn.a") // 2
    joint = stack(drawing, "Metal2", "Metal3", x, y, net, endcaps={"Metal2": "y", "Metal3": "x"})
    drawing.pin(net, "Metal3.drawing", Box(0, y - half, joint.landings["Metal3"].x1, y + half))
    drawing.add("Metal2.drawing", Box(x - half, 0, x + half, joint.landings["Metal2"].y1), net)
    drawing.pin(net, "Metal2.drawing", Box(x - half, 0, x + half, frame.PIN_LENGTH))


@dataclass
class Support:
    NAME: str
    sites: int
    straps: dict = field(default_factory=dict)
    taps: bool = False
    body: object = None
    mim: bool = False
    drops: dict = field(default_factory=dict)
    rises: dict = field(default_factory=dict)
    PORTS: str = PORTS
    FUNCTIONS: dict = field(default_factory=dict)
    LIBERTY: dict = field(default_factory=dict)
    FEEDS: dict = field(default_factory=lambda: dict(FEEDS))

    @property
    def PASSIVE(self):
        """Ports that are wires through the slice, inout in its LEF and Verilog."""
        return tuple(self.FEEDS) + tuple(self.drops)

    @property
    def width(self):
        return self.sites * frame.SITE_WIDTH

    def draw(self):
        slice_ = frame.Slice(self.NAME, self.PORTS.split())
        slice_.place("frame", self.body or Spacer(self.sites), {})
        drawing = Drawing(self.NAME, slice_.width, frame.HEIGHT)
        frame.draw_frame(slice_, drawing)
        tap_line_implant(drawing)
        for net, column in self.straps.items():
            frame.draw_strap(drawing, net, column)
        if self.taps:
            draw_taps(drawing, self.width, self.straps)
        if self.mim:
            draw_mim(drawing, self.width, self.straps)
        for net, track in self.FEEDS.items():
            feed_wire(drawing, net, track, self.width)
        for net, (track, column) in self.drops.items():
            draw_drop(drawing, net, track, column)
        for net, track in self.rises.items():
            x, metal = self.body.outputs[net]
            draw_rise(drawing, net, track, x, metal)
        return drawing


PMOS_IMPLANT = frame.CELL_Y + PSD_BOTTOM

# Extra taps keep this far from the slice's sides, so that their implants clear the devices of a neighbour
TAP_INSET = 480


def draw_taps(drawing, width, straps):
    """A ptap1 strip on SUB above the VSS rail and an ntap1 block on VDD below the ntap1 under the VDD rail.

    The ptap1 reaches the tap line on Metal2 columns clear of the strap stacks, over the VSS rail."""
    x0, x1 = TAP_INSET, width - TAP_INSET
    columns = [k for k in range(width // frame.COLUMN_PITCH)
               if x0 + RULES.nm("Cnt.c") + RULES.nm("Cnt.a") // 2 <= frame.column_x(k)
               <= x1 - RULES.nm("Cnt.c") - RULES.nm("Cnt.a") // 2]
    contacts = [frame.column_x(k) for k in columns]
    if not contacts:
        raise DrawingError(f"a {width} nm slice has no room for extra taps")
    height = frame.TAP_WIDTH

    # ptap1 on SUB
    ptap_y = frame.VSS_Y + 2 * height
    tap_strip(drawing, "ptap1", x0, x1, ptap_y, height, "SUB", contacts)
    drawing.add("Metal1.drawing", Box(x0, ptap_y - height // 2, x1, ptap_y + height // 2), "SUB")
    near = {straps.get("VSS", -2) + step for step in (-1, 0, 1)} | set(straps.values())
    jumpers = [k for k in columns if k not in near]
    if not jumpers:
        raise DrawingError(f"a {width} nm slice has no column for the ptap1's jumper to the tap line")
    for k in jumpers:
        x = frame.column_x(k)
        low = stack(drawing, "Metal1", "Metal2", x, frame.TAP_Y, "SUB", endcap="y")
        high = stack(drawing, "Metal1", "Metal2", x, ptap_y, "SUB", endcap="y")
        drawing.add("Metal2.drawing", low.landings["Metal2"].union(high.landings["Metal2"]), "SUB")

    # ntap1 on VDD, joined to the rail's ntap1 and covered by the rail's Metal1
    top = frame.VDD_Y - frame.TAP_WIDTH // 2
    ntap = Box(x0, top - 3 * height, x1, top)
    drawing.add("Activ.drawing", ntap)
    drawing.add("Metal1.drawing", Box(x0, ntap.y0, x1, frame.VDD_Y), "VDD")
    margin = RULES.nm("Cnt.c") + RULES.nm("Cnt.a") // 2
    rows = range(ntap.y0 + margin, ntap.y1 - margin + 1, RULES.nm("Cnt.a") + RULES.nm("Cnt.b"))
    for x in contacts:
        for y in rows:
            stack(drawing, "Activ", "Metal1", x, y, "VDD")

    # The row frame's PMOS implant would make the ntap1 p+, so it keeps pSD.d1 from it
    implant = [shape for shape in drawing.shapes if shape.layer == "pSD.drawing" and shape.box.y0 == PMOS_IMPLANT]
    if len(implant) != 1:
        raise DrawingError("the row frame's PMOS implant is not where the tap slice expects it")
    drawing.shapes.remove(implant[0])
    for part in frame.outside(implant[0].box, ntap.grown(RULES.nm("pSD.d1"))):
        drawing.add("pSD.drawing", part)


FILLS = [Support(f"jimco_fill_slice_{sites}", sites) for sites in (1, 2, 4)]
TAP = Support("jimco_tap_slice", 6, {"VSS": 1, "VDD": 4}, taps=True)
DECAP = Support("jimco_decap_slice", 8, {"VSS": 1, "VDD": 6}, body=Decap(8))
DECAP_MIM = Support("jimco_decap_slice_mim", 8, {"VSS": 1, "VDD": 6}, body=Decap(8), mim=True)
END = Support("jimco_c52_end", 9, {"VSS": 1, "SUB": 4, "VDD": 7}, PORTS="cout1 cout2 VDD VSS SUB", FEEDS={},
              drops={"cout1": (frame.CARRY_TRACKS[0], 2), "cout2": (frame.CARRY_TRACKS[1], 3)})
TIE = Support("jimco_c52_tie", 9, {"VDD": 1, "SUB": 4, "VSS": 7}, PORTS="cin1 cin2 VDD VSS SUB", FEEDS={},
              FUNCTIONS={"cin1": "0", "cin2": "0"}, LIBERTY={"cin1": "0", "cin2": "0"}, body=Tie(9),
              rises={"cin1": frame.CARRY_TRACKS[0], "cin2": frame.CARRY_TRACKS[1]})
SLICES = {support.NAME: support for support in FILLS + [TAP, DECAP, DECAP_MIM, END, TIE]}
