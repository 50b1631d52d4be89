"""jimco_xorxnor2_1: composite XOR-XNOR with its feedback pair."""

from jimco.drawing import Box, DrawingError
from jimco.frame import NMOS_BOTTOM, PMOS_TOP, row_frame
from jimco.primitives import Diffusion, fingers, stack
from jimco.rules import RULES
from jimco.cells.common import LENGTH, NMOS_WIDTH, PMOS_WIDTH, TRACK_PITCH, gate_tap, join_gates, rows

NAME = "jimco_xorxnor2_1"
SITES = 8
PORTS = "A B X XN VDD VSS"
FUNCTIONS = {"X": "A ^ B", "XN": "!(A ^ B)"}
LIBERTY = {"X": "(A^B)", "XN": "!(A^B)"}

# A and B drive X and XN through the pass devices, so their loads stay small (a grid point)
# and the inputs' capacitance ranges are written with that load attached.
PASS_INPUTS = True
MAX_CAPACITANCE = {"X": 23.4e-15, "XN": 23.4e-15}

# Its inputs drive its outputs through pass devices, which no synthesis or resizing tool models,
# so it is used only where a netlist instantiates it by name.
DONT_USE = True

# The feedback PMOS (MP5) is weak, so that XN can fall through an NMOS pass device whose passed level has
# sagged; its size is chosen on the cascade bench (doc/results/xorxnor_sizing.md).
FEEDBACK_WIDTH = 300
FEEDBACK_LENGTH = 260

# XN high with A = B = 1 is finished by the weak feedback PMOS alone, which takes about 90 ps a
# femtofarad at the slow corner to come within 1% of the supply, so transients wait that long.
SETTLE_PER_FARAD = 100e-9 / 1e-12


def draw(ptap=True):
    cell = row_frame(NAME, SITES, ptap)
    contact, enclosure, cap = RULES.nm("Cnt.a"), RULES.nm("Cnt.c"), RULES.nm("M1.c1")

    # Device rows
    edge, p_bottom, n_low, n_high, p_low, p_high = rows()
    both_n, both_p = (n_low, n_high), (p_low, p_high)

    # X side: PMOS pass pair over the NMOS stack and feedback NMOS
    pass_p = fingers(cell, "pmos", PMOS_WIDTH, LENGTH, edge, p_bottom,
                     [Diffusion("B", both_p), Diffusion("X", both_p), Diffusion("A", both_p)], ["A", "B"])
    stack_n = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, edge, NMOS_BOTTOM,
                      [Diffusion("X", both_n), Diffusion(None, length=pass_p.regions[1].width),
                       Diffusion("VSS", (n_low,)), Diffusion("X", both_n)], ["A", "B", "XN"])

    # The NMOS gap under the feedback PMOS holds that gate's contact, Cnt.e clear of both sides.
    gap = 2 * RULES.nm("Cnt.e") + contact
    n_right_x = stack_n.activ.x1 + gap
    pass_n = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, n_right_x, NMOS_BOTTOM,
                     [Diffusion("B", both_n), Diffusion("XN", both_n), Diffusion("A", both_n)], ["A", "B"])

    # XN side: the feedback PMOS over the gap, then the PMOS stack with its contacts in line with the NMOS below
    feedback_x = (stack_n.activ.x1 + n_right_x) // 2
    p_right_x = pass_p.activ.x1 + RULES.nm("Act.b")
    stack_x = pass_n.activ.x0
    stack_p = fingers(cell, "pmos", PMOS_WIDTH, LENGTH, stack_x, p_bottom,
                      [Diffusion("XN", both_p, length=pass_n.gates[0].x0 - stack_x, contact_x=pass_n.diffusion_x(0)),
                       Diffusion(None, length=pass_n.regions[1].width), Diffusion("VDD", both_p)],
                      ["A", "B"])

    # The feedback PMOS is narrow and long, on a strip along the top of the row that runs into the stack's
    # XN diffusion. The stack widens Gat.d past its gate, so the gate's endcap clears the wide part.
    gate_x0 = feedback_x - FEEDBACK_LENGTH // 2
    if stack_x - (gate_x0 + FEEDBACK_LENGTH) < RULES.nm("Gat.d"):
        raise DrawingError("the feedback PMOS gate is too near the wide XN diffusion")
    feedback_p = fingers(cell, "pmos", FEEDBACK_WIDTH, FEEDBACK_LENGTH, p_right_x, PMOS_TOP - FEEDBACK_WIDTH,
                         [Diffusion("VDD", (p_high,), length=gate_x0 - p_right_x),
                          Diffusion(None, length=stack_x - gate_x0 - FEEDBACK_LENGTH + RULES.nm("Act.c"))], ["X"])

    # Channel tracks: T0 runs on the NMOS contacts, the others are one padded M1 pitch apart
    track0 = n_high + cap
    track1, track2, track3 = (track0 + k * TRACK_PITCH for k in (1, 2, 3))
    half = contact // 2

    # Shared gate columns
    for index in (0, 1):
        join_gates(cell, pass_p.gates[index], stack_n.gates[index])
        join_gates(cell, stack_p.gates[index], pass_n.gates[index])

    # X: T0 over the NMOS stack, the pass output through Metal2, the feedback PMOS gate in the gap
    cell.pin("X", "Metal1.drawing", Box(stack_n.metal[0].x0, track0 - half,
                                                 feedback_x + half, track0 + half))
    gate_tap(cell, feedback_p.gates[0], feedback_x, track0, "X", endcap="y")
    d1 = pass_p.diffusion_x(1)
    lower = stack(cell, "Metal1", "Metal2", d1, track0, "X", endcaps={"Metal1": "x", "Metal2": "y"})
    upper_y = (p_low + p_high) // 2
    upper = stack(cell, "Metal1", "Metal2", d1, upper_y, "X", endcap="y")
    cell.add("Metal2.drawing", lower.landings["Metal2"].union(upper.landings["Metal2"]), "X")

    # XN: T3 from the feedback NMOS gate to the PMOS stack output, Metal2 down to the NMOS pass output
    d5 = pass_n.diffusion_x(1)
    feedback_n_x = stack_n.gates[2].x0 + half + enclosure
    gate_tap(cell, stack_n.gates[2], feedback_n_x, track3, "XN", endcap="y")
    top = stack(cell, "Metal1", "Metal2", d5, track3, "XN", endcaps={"Metal1": "x", "Metal2": "y"})
    bottom = stack(cell, "Metal1", "Metal2", d5, (n_low + n_high) // 2, "XN", endcap="y")
    cell.add("Metal2.drawing", top.landings["Metal2"].union(bottom.landings["Metal2"]), "XN")
    cell.pin("XN", "Metal1.drawing", Box(feedback_n_x - half, track3 - half,
                                         top.landings["Metal1"].x1, track3 + half))
    d4 = stack_p.diffusion_x(0)
    cell.add("Metal1.drawing", Box(d4 - half, track3 - half, d4 + half, stack_p.metal[0].y0), "XN")

    # A: T2 from the pass PMOS gate to the NMOS pass input at the right edge
    # Pads on neighbouring gates one track apart lean away from each other to keep Gat.b.
    a_tap = gate_tap(cell, pass_p.gates[0], pass_p.gates[0].x1 - half - enclosure, track2, "A", endcap="y")
    gate_tap(cell, stack_p.gates[0], stack_p.gates[0].x1 - half - enclosure, track2, "A", endcap="x")
    d6 = pass_n.diffusion_x(2)
    cell.pin("A", "Metal1.drawing", Box(a_tap.x0, track2 - half, d6 + half, track2 + half))
    d2 = pass_p.diffusion_x(2)
    cell.add("Metal1.drawing", Box(d2 - half, track2 - half, d2 + half, pass_p.metal[2].y0), "A")
    cell.add("Metal1.drawing", Box(d6 - half, pass_n.metal[2].y1, d6 + half, track2 + half), "A")

    # B: T3 from the PMOS pass input to its gate, which carries it down to T1
    gate_b = pass_p.gates[1]
    left_tap = gate_tap(cell, gate_b, gate_b.x1 - half - enclosure, track3, "B", endcap="y")
    d0 = pass_p.diffusion_x(0)
    cell.add("Metal1.drawing", Box(d0 - half, track3 - half, left_tap.x1, track3 + half), "B")
    cell.add("Metal1.drawing", Box(d0 - half, track3 - half, d0 + half, pass_p.metal[0].y0), "B")
    right_tap = gate_tap(cell, gate_b, gate_b.x0 + half + enclosure, track1, "B", endcap="y")
    gate_b6 = stack_p.gates[1]
    far_tap = gate_tap(cell, gate_b6, gate_b6.x1 - half - enclosure, track1, "B", endcap="y")
    cell.pin("B", "Metal1.drawing", Box(right_tap.x0, track1 - half, far_tap.x1, track1 + half))
    d4_low = pass_n.diffusion_x(0)
    cell.add("Metal1.drawing", Box(d4_low - half, pass_n.metal[0].y1, d4_low + half, track1 + half), "B")

    # Supplies
    vss = stack_n.diffusion_x(2)
    cell.add("Metal1.drawing", Box(vss - half, 0, vss + half, stack_n.metal[2].y1), "VSS")
    for row, index in ((feedback_p, 0), (stack_p, 2)):
        vdd = row.diffusion_x(index)
        cell.add("Metal1.drawing", Box(vdd - half, row.metal[index].y1, vdd + half, cell.height), "VDD")
    return cell
