"""jimco_xorxnor2_2: the XOR-XNOR core on inner nets Xi and XNi, restored by an inverter pair."""

from jimco.drawing import Box
from jimco.frame import NMOS_BOTTOM, PMOS_TOP, SITE_WIDTH, row_frame
from jimco.primitives import Diffusion, fingers, stack
from jimco.rules import RULES
from jimco.cells.common import CONTACTED, LENGTH, PAD_OFFSET, TRACK_PITCH, column, gate_tap, join_gates, rows

NAME = "jimco_xorxnor2_2"
SITES = 10
PORTS = "A B X XN VDD VSS"
FUNCTIONS = {"X": "A ^ B", "XN": "!(A ^ B)"}
LIBERTY = {"X": "(A^B)", "XN": "!(A^B)"}

# The pass devices now charge only Xi and XNi, and the restoring pair keeps the output load off A and B,
# so the inputs need no capacitance range taken at the outputs' largest load.
PASS_INPUTS = False

# Behind the restoring pair the outputs take any load of the grid.
MAX_CAPACITANCE = {"X": 300e-15, "XN": 300e-15}

# The pass inputs still need a strong driver, which no synthesis or resizing tool models.
DONT_USE = True

# Routing column of each pin's Via1 in a slice
COLUMNS = {"B": 0, "A": 1, "X": 3, "XN": 9}

# Device sizes
NMOS_WIDTH = 300
PASS_PMOS_WIDTH = 390
INVERTER_PMOS_WIDTH = 450
FEEDBACK_LENGTH = 260
FEEDBACK_PMOS_WIDTH = 150


def joint(cell, net, x, lower, upper, low_y, high_y):
    """Metal2 on column x from an NMOS contact's landing to the PMOS one's above it. Each Metal1 piece
    grows away from the channel, towards its rail, until it meets M1.d."""
    vias = [stack(cell, "Metal1", "Metal2", x, y, net, endcap="y") for y in (low_y, high_y)]
    cell.add("Metal2.drawing", vias[0].landings["Metal2"].union(vias[1].landings["Metal2"]), net)
    area = round(RULES["M1.d"] * 1e6)
    pieces = []
    for via, landing in zip(vias, (lower, upper)):
        piece = via.landings["Metal1"].union(landing)
        height = -(-area // piece.width)
        height += -height % RULES.grid
        if piece.height < height:
            piece = Box(piece.x0, piece.y1 - height, piece.x1, piece.y1) if landing is lower else \
                Box(piece.x0, piece.y0, piece.x1, piece.y0 + height)
        pieces.append(cell.add("Metal1.drawing", piece, net))
    return pieces


def draw(ptap=True):
    cell = row_frame(NAME, SITES, ptap)
    contact, enclosure, cap = RULES.nm("Cnt.a"), RULES.nm("Cnt.c"), RULES.nm("M1.c1")
    half, gap = contact // 2, RULES.nm("Gat.d")
    edge = rows().edge
    n_y = NMOS_BOTTOM + NMOS_WIDTH // 2
    p_y = PMOS_TOP - PASS_PMOS_WIDTH // 2
    pass_bottom, inverter_bottom = PMOS_TOP - PASS_PMOS_WIDTH, PMOS_TOP - INVERTER_PMOS_WIDTH

    # Pass block: B and A at the ends, Xi over XNi between the gates
    pass_n = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, edge, NMOS_BOTTOM,
                     [Diffusion("B", (n_y,)), Diffusion("XNi", (n_y,)), Diffusion("A", (n_y,))], ["A", "B"])
    pass_p = fingers(cell, "pmos", PASS_PMOS_WIDTH, LENGTH, edge, pass_bottom,
                     [Diffusion("B", (p_y,)), Diffusion("Xi", (p_y,)), Diffusion("A", (p_y,))], ["A", "B"])

    # Inverter onto X, then the feedback pair, the stacks and the inverter onto XN, on one strip a row.
    # Each diffusion beside a feedback gate holds its contact in a wide part that stops Gat.d short of
    # the gate, so that the feedback PMOS runs on a narrow strip between two wide parts.
    main_x = pass_n.activ.x1 + RULES.nm("Act.b")
    beside = RULES.nm("Cnt.f") + contact + enclosure + gap
    inverter_p = fingers(cell, "pmos", INVERTER_PMOS_WIDTH, LENGTH, main_x, inverter_bottom,
                         [Diffusion("X", (p_y,)), Diffusion("VDD", (p_y,))], ["XNi"])
    inverter_n = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, main_x, NMOS_BOTTOM,
                         [Diffusion("X", (n_y,)),
                          Diffusion("VSS", (n_y,), length=beside, contact_x=inverter_p.diffusion_x(1))], ["XNi"])
    feedback_x = inverter_n.regions[1].x1
    overlap = RULES.nm("Act.c")
    strip_x = feedback_x - overlap
    feedback_n = fingers(cell, "nmos", NMOS_WIDTH, FEEDBACK_LENGTH, strip_x, NMOS_BOTTOM,
                         [Diffusion(None, length=overlap), Diffusion(None, length=overlap)], ["XNi"])
    feedback_p = fingers(cell, "pmos", FEEDBACK_PMOS_WIDTH, FEEDBACK_LENGTH, strip_x, PMOS_TOP - FEEDBACK_PMOS_WIDTH,
                         [Diffusion(None, length=overlap), Diffusion(None, length=overlap)], ["Xi"])
    stack_x = feedback_x + FEEDBACK_LENGTH
    stack_p = fingers(cell, "pmos", PASS_PMOS_WIDTH, LENGTH, stack_x + gap, pass_bottom,
                      [Diffusion("XNi", (p_y,)), Diffusion(None), Diffusion("VDD", (p_y,))], ["A", "B"])
    right = cell.width - edge
    xn_length = right - (stack_x + beside + 3 * LENGTH + RULES.nm("Gat.b") + CONTACTED)
    stack_n = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, stack_x, NMOS_BOTTOM,
                      [Diffusion("Xi", (n_y,), length=beside, contact_x=stack_p.diffusion_x(0)), Diffusion(None),
                       Diffusion("VSS", (n_y,)), Diffusion("XN", (n_y,), length=xn_length)], ["A", "B", "Xi"])

    # The inverter onto XN is wider than the stack, from Gat.d past the stack's last gate
    wide_x = stack_p.gates[1].x1 + gap
    inverter2_p = fingers(cell, "pmos", INVERTER_PMOS_WIDTH, LENGTH, wide_x, inverter_bottom,
                          [Diffusion(None, length=stack_n.gates[2].x0 - wide_x),
                           Diffusion("XN", (p_y,), length=xn_length)], ["Xi"])

    for upper, lower in [*zip(pass_p.gates, pass_n.gates), (inverter_p.gates[0], inverter_n.gates[0]),
                         *zip(stack_p.gates, stack_n.gates), (inverter2_p.gates[0], stack_n.gates[2])]:
        join_gates(cell, upper, lower)

    # Channel tracks: low clears the NMOS landings, high is the highest gate contact under the inverter PMOS
    pitch = RULES.nm("M1.a") + RULES.nm("M1.b")
    low = n_y + half + cap + RULES.nm("M1.b") + half
    high = inverter_bottom - RULES.nm("Cnt.e") - half
    xi_track = high - pitch
    a_track = xi_track - TRACK_PITCH
    b_track = a_track - TRACK_PITCH

    # Gate contacts. Feedback gates take one each: MN5 low, MP5 on the Xi track.
    a_pass = gate_tap(cell, pass_p.gates[0], pass_p.gate_x(0) + PAD_OFFSET, a_track, "A", endcap="y")
    gate_tap(cell, pass_p.gates[1], pass_p.gate_x(1) + PAD_OFFSET, b_track, "B", endcap="x")
    gate_tap(cell, inverter_p.gates[0], inverter_p.gate_x(0), low, "XNi", endcap="x")
    x_gate_high = gate_tap(cell, inverter_p.gates[0], inverter_p.gate_x(0), high, "XNi", endcap="x")
    mn5 = gate_tap(cell, feedback_n.gates[0], feedback_n.gate_x(0), low, "XNi", endcap="y")
    gate_tap(cell, feedback_p.gates[0], feedback_p.gate_x(0), xi_track, "Xi", endcap="x")
    a_stack = gate_tap(cell, stack_p.gates[0], stack_p.gate_x(0) - PAD_OFFSET, a_track, "A", endcap="x")
    b_stack = gate_tap(cell, stack_p.gates[1], stack_p.gate_x(1) + PAD_OFFSET, b_track, "B", endcap="x")
    xn_gate_low = gate_tap(cell, inverter2_p.gates[0], inverter2_p.gate_x(0), low, "Xi", endcap="x")
    xn_gate_high = gate_tap(cell, inverter2_p.gates[0], inverter2_p.gate_x(0), xi_track, "Xi", endcap="x")

    # XNi: the pass output up to the low track, across to the inverter and MN5; the inverter's gate carries
    # it up to the high track and the PMOS stack
    mid_n, mid_p = pass_n.metal[1], pass_p.metal[1]
    cell.add("Metal1.drawing", Box(mid_n.x0, mid_n.y0, mid_n.x1, low + half), "XNi")
    cell.add("Metal1.drawing", Box(mid_n.x0, low - half, mn5.x1, low + half), "XNi")
    stack_top = stack_p.metal[0]
    cell.add("Metal1.drawing", Box(x_gate_high.x0, high - half, stack_top.x1, high + half), "XNi")
    cell.add("Metal1.drawing", Box(stack_top.x0, high - half, stack_top.x1, stack_top.y1), "XNi")

    # Xi: the pass output down to its track, across MP5 to the inverter onto XN, whose gate carries it down
    # to the low track and the NMOS stack
    cell.add("Metal1.drawing", Box(mid_p.x0, xi_track - half, mid_p.x1, mid_p.y1), "Xi")
    cell.add("Metal1.drawing", Box(mid_p.x0, xi_track - half, xn_gate_high.x1, xi_track + half), "Xi")
    stack_bottom = stack_n.metal[0]
    cell.add("Metal1.drawing", Box(stack_bottom.x0, stack_bottom.y0, stack_bottom.x1, low + half), "Xi")
    cell.add("Metal1.drawing", Box(stack_bottom.x0, low - half, xn_gate_low.x1, low + half), "Xi")

    # Metal2 joints on the columns left of the pass A contacts and of the X contacts, clear of the low track
    joint_y = n_y + half + cap - RULES.nm("V1.a") // 2 - RULES.nm("V1.c1")
    a_column = column((pass_n.diffusion_x(2) - column(0)) // SITE_WIDTH)
    joint(cell, "A", a_column, pass_n.metal[2], pass_p.metal[2], joint_y, p_y)
    stack(cell, "Metal1", "Metal2", a_column, a_track, "A", endcaps={"Metal1": "x", "Metal2": "y"})
    x_column = column((inverter_n.diffusion_x(0) - column(0)) // SITE_WIDTH)
    x_low, x_high = joint(cell, "X", x_column, inverter_n.metal[0], inverter_p.metal[0], joint_y, p_y)

    # Pins: B on the wall at the left edge and its track, A on its track, X on its landings, XN on the wall
    # at the right edge
    cell.pin("B", "Metal1.drawing", Box(pass_n.metal[0].x0, pass_n.metal[0].y0, pass_n.metal[0].x1, pass_p.metal[0].y1))
    cell.pin("B", "Metal1.drawing", Box(pass_n.metal[0].x0, b_track - half, b_stack.x1, b_track + half))
    cell.pin("A", "Metal1.drawing", Box(a_pass.x0, a_track - half, a_stack.x1, a_track + half))
    cell.pin("X", "Metal1.drawing", x_low)
    cell.pin("X", "Metal1.drawing", x_high)
    xn_n, xn_p = stack_n.metal[3], inverter2_p.metal[1]
    cell.pin("XN", "Metal1.drawing", Box(xn_n.x0, xn_n.y0, xn_n.x1, xn_p.y1))

    # Supplies
    for metal in (inverter_n.metal[1], stack_n.metal[2]):
        cell.add("Metal1.drawing", Box(metal.x0, 0, metal.x1, metal.y1), "VSS")
    for metal in (inverter_p.metal[1], stack_p.metal[2]):
        cell.add("Metal1.drawing", Box(metal.x0, metal.y0, metal.x1, cell.height), "VDD")
    return cell
