"""Inverters from the smallest that the rules allow to four fingers of the kit's inv_1 devices."""

from dataclasses import dataclass

from jimco.drawing import Box, DrawingError, box_at
from jimco.frame import NMOS_BOTTOM, NWELL_BOTTOM, PMOS_TOP, SITE_HEIGHT, row_frame
from jimco.primitives import Diffusion, fingers, stack
from jimco.rules import RULES
from jimco.cells.common import LENGTH, column, join_gates, rows

# The narrowest device that holds a contact on each diffusion
SMALLEST = RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.c")


@dataclass(frozen=True)
class Inverter:
    """Y = !A from fingers of one NMOS and one PMOS width.

    One finger has its output on the left and its supply on the right. More fingers alternate supply and
    output diffusions from a supply at each end, so that every output contact has a gate on both sides."""
    NAME: str
    SITES: int
    nmos_width: int
    pmos_width: int
    fingers: int
    PORTS: str = "A Y VDD VSS"

    @property
    def FUNCTIONS(self):
        return {"Y": "!A"}

    @property
    def LIBERTY(self):
        return {"Y": "!A"}

    def nets(self):
        """Nets of the diffusions from left to right."""
        if self.fingers == 1:
            return ["Y", "S"]
        if self.fingers % 2:
            raise DrawingError(f"{self.NAME}: more than one finger must be an even number, not {self.fingers}")
        return ["S", "Y"] * (self.fingers // 2) + ["S"]

    @property
    def COLUMNS(self):
        """Routing column of each pin's Via1 in a slice: Y on its first output column, A on the far column of
        its Metal1, away from Y."""
        drawing = self.draw(ptap=False)
        found = {}
        for pin, pick in (("Y", min), ("A", max)):
            boxes = drawing.on("Metal1.pin", pin)
            found[pin] = pick(k for k in range(self.SITES) for box in boxes
                              if box.x0 <= column(k) <= box.x1 and (pin == "A" or box.width < box.height))
        return found

    def draw(self, ptap=True):
        cell = row_frame(self.NAME, self.SITES, ptap)
        contact, enclosure, cap = RULES.nm("Cnt.a"), RULES.nm("Cnt.c"), RULES.nm("M1.c1")
        half, spacing = contact // 2, RULES.nm("M1.b")

        # Device rows, contacts stacked up each diffusion
        def contacts(bottom, width):
            first, last = bottom + enclosure + half, bottom + width - enclosure - half
            return tuple(range(first, last + 1, contact + RULES.nm("Cnt.b")))

        p_bottom = PMOS_TOP - self.pmos_width
        n_y, p_y = contacts(NMOS_BOTTOM, self.nmos_width), contacts(p_bottom, self.pmos_width)
        if not n_y or not p_y:
            raise DrawingError(f"{self.NAME}: a device narrower than {SMALLEST} nm cannot hold a contact")
        edge = rows(self.nmos_width, self.pmos_width).edge
        nets = self.nets()
        n_row = fingers(cell, "nmos", self.nmos_width, LENGTH, edge, NMOS_BOTTOM,
                        [Diffusion("VSS" if net == "S" else net, n_y) for net in nets], ["A"] * self.fingers)
        p_row = fingers(cell, "pmos", self.pmos_width, LENGTH, edge, p_bottom,
                        [Diffusion("VDD" if net == "S" else net, p_y) for net in nets], ["A"] * self.fingers)
        if n_row.activ.y1 > NWELL_BOTTOM - RULES.nm("NW.d"):
            raise DrawingError(f"{self.NAME}: the NMOS row comes too near the NWell")
        if n_row.activ.x1 > cell.width - RULES.nm("Act.b") // 2:
            raise DrawingError(f"{self.NAME}: the rows do not fit in {self.SITES} sites")
        for index in range(self.fingers):
            join_gates(cell, p_row.gates[index], n_row.gates[index])

        # Supplies
        for index, net in enumerate(nets):
            if net != "S":
                continue
            x = n_row.diffusion_x(index)
            cell.add("Metal1.drawing", Box(x - half, 0, x + half, n_row.metal[index].y0), "VSS")
            x = p_row.diffusion_x(index)
            cell.add("Metal1.drawing", Box(x - half, p_row.metal[index].y1, x + half, SITE_HEIGHT), "VDD")

        # Y: a Metal1 column on each output diffusion from the NMOS to the PMOS contacts, joined low in the channel
        outputs = [index for index, net in enumerate(nets) if net == "Y"]
        strips = [Box(n_row.diffusion_x(index) - half, n_row.metal[index].y0, n_row.diffusion_x(index) + half,
                      p_row.metal[index].y1) for index in outputs]
        join_y = n_row.metal[outputs[0]].y1 + spacing + half
        for strip in strips:
            cell.pin("Y", "Metal1.drawing", strip)
        if len(strips) > 1:
            cell.pin("Y", "Metal1.drawing", Box(strips[0].x0, join_y - half, strips[-1].x1, join_y + half))

        # A: one poly bar across the gates in the channel, contacted right of the last output column, and Metal1
        # from there across the next two routing columns
        pad = contact + 2 * RULES.nm("Cnt.d")
        a_y = (n_row.activ.y1 + p_bottom) // 2
        a_y -= a_y % RULES.grid
        if a_y - pad // 2 < n_row.activ.y1 + RULES.nm("Gat.d") or a_y + pad // 2 > p_bottom - RULES.nm("Gat.d"):
            raise DrawingError(f"{self.NAME}: the channel cannot hold the gate contact")
        landing_half = half + cap
        pad_x = strips[-1].x1 + spacing + landing_half
        pad_x += -pad_x % RULES.grid
        first = next(k for k in range(self.SITES) if column(k) - RULES.nm("V1.a") // 2 > pad_x - landing_half)
        if first + 1 >= self.SITES:
            raise DrawingError(f"{self.NAME}: A has no two routing columns right of its gate contact")
        bar = RULES.nm("Gat.a1")
        cell.add("GatPoly.drawing", Box(n_row.gates[0].x0, a_y - bar // 2, pad_x, a_y - bar // 2 + bar), "A")
        cell.add("GatPoly.drawing", box_at(pad_x, a_y, pad, pad), "A")
        landing = stack(cell, "GatPoly", "Metal1", pad_x, a_y, "A", endcap="x").landings["Metal1"]
        if len(strips) > 1 and a_y - half - spacing < join_y + half:
            raise DrawingError(f"{self.NAME}: A's Metal1 comes too near the output join")
        cell.pin("A", "Metal1.drawing", Box(landing.x0, a_y - half, column(first + 1) + half, a_y + half))
        return cell


INV_0 = Inverter("jimco_inv_0", 3, SMALLEST, SMALLEST, 1)
INV_1 = Inverter("jimco_inv_1", 3, 740, 1120, 1)
INV_2 = Inverter("jimco_inv_2", 4, 740, 1120, 2)
INV_4 = Inverter("jimco_inv_4", 6, 740, 1120, 4)
INVERTERS = (INV_0, INV_1, INV_2, INV_4)
