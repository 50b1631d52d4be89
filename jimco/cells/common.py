"""Drawing steps shared by the row cells."""

from jimco.drawing import Box, box_at
from jimco.primitives import stack
from jimco.rules import RULES

# Channel tracks leave room for a contact landing with its endcap across the track.
TRACK_PITCH = RULES.nm("M1.a") + RULES.nm("M1.b") + RULES.nm("M1.c1")


def gate_tap(cell, gate, x, y, net, endcap):
    """A gate contact at (x, y): its poly pad, the gate stretched to reach it, and its Metal1 landing."""
    pad = box_at(x, y, RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.d"), RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.d"))
    cell.add("GatPoly.drawing", pad, net)
    cell.add("GatPoly.drawing", Box(gate.x0, min(gate.y0, pad.y0), gate.x1, max(gate.y1, pad.y1)), net)
    return stack(cell, "GatPoly", "Metal1", x, y, net, endcap=endcap).landings["Metal1"]


def join_gates(cell, upper, lower):
    """One poly column from a PMOS gate down to the NMOS gate below it."""
    cell.add("GatPoly.drawing", Box(upper.x0, lower.y1, upper.x1, upper.y0))
