"""jimco_xor2_1: static CMOS XOR for slice outputs, a NOR2 into an AOI21."""

from jimco.drawing import Box
from jimco.frame import NMOS_BOTTOM, row_frame
from jimco.primitives import Diffusion, fingers, stack
from jimco.rules import RULES
from jimco.cells.common import (CONTACTED, LENGTH, NMOS_WIDTH, PAD_OFFSET,
                                PMOS_WIDTH, TRACK_PITCH, column, gate_tap, join_gates, rows)

NAME = "jimco_xor2_1"
SITES = 7
PORTS = "A B Y VDD VSS"
FUNCTIONS = {"Y": "A ^ B"}
LIBERTY = {"Y": "(A^B)"}


def draw(ptap=True):
    cell = row_frame(NAME, SITES, ptap)
    contact, cap = RULES.nm("Cnt.a"), RULES.nm("M1.c1")
    half = contact // 2

    # Device rows: NOR2 on n1, then Y = !(A B + n1)
    edge, p_bottom, n_low, n_high, p_low, p_high = rows()
    both_n, both_p = (n_low, n_high), (p_low, p_high)

    p_row = fingers(cell, "pmos", PMOS_WIDTH, LENGTH, edge, p_bottom,
                    [Diffusion("n1", both_p), Diffusion(None, length=CONTACTED), Diffusion("VDD", both_p),
                     Diffusion("u", (p_high,)), Diffusion("Y", (p_low,)), Diffusion("u", (p_high,))],
                    ["A", "B", "n1", "A", "B"])
    n_row = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, edge, NMOS_BOTTOM,
                    [Diffusion("VSS", both_n), Diffusion("n1", both_n), Diffusion("VSS", both_n),
                     Diffusion("Y", both_n), Diffusion(None, length=CONTACTED), Diffusion("VSS", both_n)],
                    ["A", "B", "n1", "A", "B"])
    for index in range(5):
        join_gates(cell, p_row.gates[index], n_row.gates[index])

    # Channel tracks as in the XOR-XNOR: n1 and Y share the low one
    track1 = n_high + cap + TRACK_PITCH
    track2, track3 = track1 + TRACK_PITCH, track1 + 2 * TRACK_PITCH

    # n1: the NOR output joins the AOI21's n1 gate on the low track
    d0, d1 = p_row.diffusion_x(0), n_row.diffusion_x(1)
    n1_tap = gate_tap(cell, p_row.gates[2], p_row.gate_x(2) - PAD_OFFSET, track1, "n1", endcap="y")
    cell.add("Metal1.drawing", Box(d0 - half, track1 - half, n1_tap.x1, track1 + half), "n1")
    cell.add("Metal1.drawing", Box(d0 - half, track1 - half, d0 + half, p_row.metal[0].y0), "n1")
    cell.add("Metal1.drawing", Box(d1 - half, n_row.metal[1].y1, d1 + half, track1 + half), "n1")

    # Y: NMOS output up to the low track, Metal2 on column 4 up to the PMOS output
    # The low-track piece is as tall as the via landing, to leave no notch under M1.b.
    d3, d4 = n_row.diffusion_x(3), p_row.diffusion_x(4)
    lower = stack(cell, "Metal1", "Metal2", column(4), track1, "Y", endcaps={"Metal1": "x", "Metal2": "y"})
    upper = stack(cell, "Metal1", "Metal2", column(4), p_low, "Y", endcap="y")
    cell.add("Metal2.drawing", lower.landings["Metal2"].union(upper.landings["Metal2"]), "Y")
    landing = lower.landings["Metal1"]
    cell.pin("Y", "Metal1.drawing", Box(d3 - half, landing.y0, landing.x1, landing.y1))
    cell.add("Metal1.drawing", Box(d3 - half, n_row.metal[3].y1, d3 + half, track1 + half), "Y")
    cell.add("Metal1.drawing", Box(upper.landings["Metal1"].x0, p_low - half, d4 + half, p_low + half), "Y")

    # The PMOS output carries only its via, so its Metal1 is widened up to the u join to keep M1.d.
    top = p_high - half - RULES.nm("M1.b")
    width = -(-round(RULES["M1.d"] * 1e6) // (top - p_row.metal[4].y0))
    width += -width % (2 * RULES.grid)
    cell.add("Metal1.drawing", Box(d4 - width // 2, p_row.metal[4].y0, d4 + width // 2, top), "Y")

    # Inputs: A on the middle track, out past the Y jumper to column 5, B on the high one
    a_left = gate_tap(cell, p_row.gates[0], p_row.gate_x(0) + PAD_OFFSET, track2, "A", endcap="y")
    gate_tap(cell, p_row.gates[3], p_row.gate_x(3), track2, "A", endcap="x")
    cell.pin("A", "Metal1.drawing", Box(a_left.x0, track2 - half, column(5) + half, track2 + half))
    b_left = gate_tap(cell, p_row.gates[1], p_row.gate_x(1) + PAD_OFFSET, track3, "B", endcap="x")
    b_right = gate_tap(cell, p_row.gates[4], p_row.gate_x(4), track3, "B", endcap="x")
    cell.pin("B", "Metal1.drawing", Box(b_left.x0, track3 - half, b_right.x1, track3 + half))

    # u: the AOI21's PMOS node, joined along the top of the PMOS row over the output contact
    d3_top, d5_top = p_row.diffusion_x(3), p_row.diffusion_x(5)
    cell.add("Metal1.drawing", Box(d3_top - half, p_high - half, d5_top + half, p_high + half), "u")

    # Supplies
    vdd = p_row.diffusion_x(2)
    cell.add("Metal1.drawing", Box(vdd - half, p_row.metal[2].y1, vdd + half, cell.height), "VDD")
    for index in (0, 2, 5):
        x = n_row.diffusion_x(index)
        cell.add("Metal1.drawing", Box(x - half, 0, x + half, n_row.metal[index].y0), "VSS")
    return cell
