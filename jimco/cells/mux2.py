"""jimco_mux2_1: complementary CMOS multiplexer with both select polarities."""

from jimco.drawing import Box
from jimco.frame import NMOS_BOTTOM, row_frame
from jimco.primitives import Diffusion, fingers, stack
from jimco.rules import RULES
from jimco.cells.common import (CONTACTED, LENGTH, NMOS_WIDTH, PAD_OFFSET,
                                PMOS_WIDTH, gate_tap, join_gates, rows)

NAME = "jimco_mux2_1"
SITES = 6
PORTS = "D0 D1 S SN Y VDD VSS"
FUNCTIONS = {"Y": "S ? D1 : D0"}
LIBERTY = {"Y": "(S&D1) | (!S&D0)"}
LEGAL = "S ^ SN"


def draw(ptap=True):
    cell = row_frame(NAME, SITES, ptap)
    contact, cap = RULES.nm("Cnt.a"), RULES.nm("M1.c1")
    half = contact // 2

    # Device rows: two tri-state inverters on the shared node n, then the output inverter
    edge, p_bottom, n_low, n_high, p_low, p_high = rows()
    both_n, both_p = (n_low, n_high), (p_low, p_high)

    # The stack nodes beside the select gates are drawn contact-wide to leave room for the SN pad.
    p_row = fingers(cell, "pmos", PMOS_WIDTH, LENGTH, edge, p_bottom,
                    [Diffusion("VDD", both_p), Diffusion(None, length=CONTACTED), Diffusion("n", (p_low,)),
                     Diffusion(None), Diffusion("VDD", (p_high,)), Diffusion("Y", both_p)],
                    ["D1", "SN", "S", "D0", "n"])
    n_row = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, edge, NMOS_BOTTOM,
                    [Diffusion("VSS", both_n), Diffusion(None, length=CONTACTED), Diffusion("n", both_n),
                     Diffusion(None), Diffusion("VSS", both_n), Diffusion("Y", both_n)],
                    ["D1", "S", "SN", "D0", "n"])
    for index in (0, 3, 4):
        join_gates(cell, p_row.gates[index], n_row.gates[index])

    # Channel tracks: S low on the N-side gate, S high on the P-side gate, data between
    track1 = n_high + half + cap + RULES.nm("M1.b") + half
    track3 = p_low - half - cap - RULES.nm("M1.b") - cap - half
    track2 = (track1 + track3) // 2

    # SN crosses under S: one poly from the PMOS gate at g2 down to the NMOS gate at g3
    left, right = p_row.gates[1], n_row.gates[2]
    pad = contact + 2 * RULES.nm("Cnt.d")
    jog_bottom = track1 + pad // 2 + RULES.nm("Gat.b")
    jog = Box(left.x0, jog_bottom, right.x1, jog_bottom + LENGTH)
    cell.add("GatPoly.drawing", jog, "SN")
    cell.add("GatPoly.drawing", Box(left.x0, jog.y0, left.x1, left.y0), "SN")
    cell.add("GatPoly.drawing", Box(right.x0, right.y1, right.x1, jog.y1), "SN")

    # S: NMOS gate at g2 on the low track, PMOS gate at g3 on the high track, joined over the SN jog
    s_low = gate_tap(cell, n_row.gates[1], n_row.gate_x(1), track1, "S", endcap="x")
    s_high = gate_tap(cell, p_row.gates[2], p_row.gate_x(2) - PAD_OFFSET, track3, "S", endcap="x")
    c2 = p_row.diffusion_x(2)
    cell.pin("S", "Metal1.drawing", Box(s_low.x0, track1 - half, c2 + half, track1 + half))
    cell.add("Metal1.drawing", Box(c2 - half, track1 - half, c2 + half, track3 + half), "S")
    cell.add("Metal1.drawing", Box(c2 - half, track3 - half, s_high.x1, track3 + half), "S")

    # Pads lean away from their neighbours' pads and from the stubs beside them.
    sn_tap = gate_tap(cell, left, p_row.gate_x(1) - PAD_OFFSET, track3, "SN", endcap="y")
    cell.pin("SN", "Metal1.drawing", Box(sn_tap.x0, s_low.y1 + RULES.nm("M1.b"), sn_tap.x1, sn_tap.y1))

    # Data inputs
    d1 = gate_tap(cell, p_row.gates[0], p_row.gate_x(0) - PAD_OFFSET, track2, "D1", endcap="y")
    cell.pin("D1", "Metal1.drawing", Box(d1.x0, s_low.y0, d1.x1, d1.y1))
    d0 = gate_tap(cell, p_row.gates[3], p_row.gate_x(3) + PAD_OFFSET, track1, "D0", endcap="x")
    cell.pin("D0", "Metal1.drawing", Box(d0.x0 + cap, d0.y0, d0.x1 - cap, track2 + half + cap))

    # n: a Metal1 join along the PMOS row to the output gate, Metal2 down to the NMOS side
    c4 = p_row.diffusion_x(4)
    cell.add("Metal1.drawing", Box(c2 - half, p_low - half, c4 + half, p_low + half), "n")
    n_tap = gate_tap(cell, p_row.gates[4], c4 + contact, track3, "n", endcap="y")
    cell.add("Metal1.drawing", Box(c4 - half, track3 - half, c4 + half, p_low + half), "n")
    cell.add("Metal1.drawing", Box(c4 - half, track3 - half, n_tap.x1, track3 + half), "n")
    top = stack(cell, "Metal1", "Metal2", c2, p_low, "n", endcap="y")
    bottom = stack(cell, "Metal1", "Metal2", c2, (n_low + n_high) // 2, "n", endcap="y")
    cell.add("Metal2.drawing", top.landings["Metal2"].union(bottom.landings["Metal2"]), "n")

    # Output and supplies
    c5 = p_row.diffusion_x(5)
    cell.pin("Y", "Metal1.drawing", Box(c5 - half, n_row.metal[5].y0, c5 + half, p_row.metal[5].y1))
    for index in (0, 4):
        x = n_row.diffusion_x(index)
        cell.add("Metal1.drawing", Box(x - half, 0, x + half, n_row.metal[index].y1), "VSS")
        cell.add("Metal1.drawing", Box(x - half, p_row.metal[index].y0, x + half, cell.height), "VDD")
    return cell
