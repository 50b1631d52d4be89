"""Drawing steps shared by the row cells."""

from typing import NamedTuple

from jimco.drawing import Box, box_at
from jimco.frame import IMPLANT_OVERHANG, NMOS_BOTTOM, PMOS_TOP, SITE_WIDTH
from jimco.primitives import stack
from jimco.rules import RULES

# Device sizes shared by the central cells, so that their rows line up
NMOS_WIDTH = 640
PMOS_WIDTH = 820
LENGTH = 130

# Channel tracks leave room for a contact landing with its endcap across the track.
TRACK_PITCH = RULES.nm("M1.a") + RULES.nm("M1.b") + RULES.nm("M1.c1")

# A gate pad that leans to one side: its contact's centre from the gate's centre
PAD_OFFSET = RULES.nm("Cnt.d") + RULES.nm("Cnt.a") // 2 - LENGTH // 2

# A diffusion between two gates with room for a contact
CONTACTED = 2 * RULES.nm("Cnt.f") + RULES.nm("Cnt.a")


def column(k):
    """x of routing column k, the Metal2 track over site k."""
    return SITE_WIDTH // 2 + k * SITE_WIDTH


def gate_tap(cell, gate, x, y, net, endcap):
    """A gate contact at (x, y): its poly pad, the gate stretched to reach it, and its Metal1 landing."""
    pad = box_at(x, y, RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.d"), RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.d"))
    cell.add("GatPoly.drawing", pad, net)
    cell.add("GatPoly.drawing", Box(gate.x0, min(gate.y0, pad.y0), gate.x1, max(gate.y1, pad.y1)), net)
    return stack(cell, "GatPoly", "Metal1", x, y, net, endcap=endcap).landings["Metal1"]


def join_gates(cell, upper, lower):
    """One poly column from a PMOS gate down to the NMOS gate below it."""
    cell.add("GatPoly.drawing", Box(upper.x0, lower.y1, upper.x1, upper.y0))


class Rows(NamedTuple):
    """Left Activ edge, PMOS row bottom and the y centres of the low and high contacts of each row."""
    edge: int
    p_bottom: int
    n_low: int
    n_high: int
    p_low: int
    p_high: int


def rows(nmos_width=NMOS_WIDTH, pmos_width=PMOS_WIDTH):
    enclosure, half = RULES.nm("Cnt.c"), RULES.nm("Cnt.a") // 2
    p_bottom = PMOS_TOP - pmos_width
    return Rows(RULES.nm("pSD.c") - IMPLANT_OVERHANG, p_bottom,
                NMOS_BOTTOM + enclosure + half, NMOS_BOTTOM + nmos_width - enclosure - half,
                p_bottom + enclosure + half, PMOS_TOP - enclosure - half)
