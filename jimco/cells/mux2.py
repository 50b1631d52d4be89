"""jimco_mux2_1: complementary CMOS multiplexer with both select polarities."""

from jimco.drawing import Box
from jimco.frame import NMOS_BOTTOM, SITE_WIDTH, row_frame
from jimco.primitives import Diffusion, fingers, stack
from jimco.rules import RULES
from jimco.cells.common import (CONTACTED, LENGTH, NMOS_WIDTH, PAD_OFFSET,
                                PMOS_WIDTH, column, gate_tap, join_gates, rows)

NAME = "jimco_mux2_1"
SITES = 8
PORTS = "D0 D1 S SN Y VDD VSS"
FUNCTIONS = {"Y": "S ? D1 : D0"}
LIBERTY = {"Y": "(S&D1) | (!S&D0)"}
LEGAL = "S ^ SN"

# Legal only with SN = !S, which the Liberty function cannot say, so no tool may pick it on its own.
DONT_USE = True

# Both stack nodes are a site longer than they need, so that every input has a Metal1 stub of its own
# on a routing column, clear of the others and of the n jumper, across both channel tracks.
SPARE = SITE_WIDTH


def draw(ptap=True):
    cell = row_frame(NAME, SITES, ptap)
    contact, cap = RULES.nm("Cnt.a"), RULES.nm("M1.c1")
    half = contact // 2

    # Device rows: two tri-state inverters on the shared node n, then the output inverter
    edge, p_bottom, n_low, n_high, p_low, p_high = rows()
    both_n, both_p = (n_low, n_high), (p_low, p_high)
    p_row = fingers(cell, "pmos", PMOS_WIDTH, LENGTH, edge, p_bottom,
                    [Diffusion("VDD", both_p), Diffusion(None, length=CONTACTED + SPARE), Diffusion("n", (p_low,)),
                     Diffusion(None, length=RULES.nm("Gat.b") + SPARE), Diffusion("VDD", (p_high,)),
                     Diffusion("Y", both_p)],
                    ["D1", "SN", "S", "D0", "n"])
    n_row = fingers(cell, "nmos", NMOS_WIDTH, LENGTH, edge, NMOS_BOTTOM,
                    [Diffusion("VSS", both_n), Diffusion(None, length=CONTACTED + SPARE), Diffusion("n", both_n),
                     Diffusion(None, length=RULES.nm("Gat.b") + SPARE), Diffusion("VSS", both_n),
                     Diffusion("Y", both_n)],
                    ["D1", "S", "SN", "D0", "n"])
    for index in (0, 3, 4):
        join_gates(cell, p_row.gates[index], n_row.gates[index])

    # Channel tracks: gate pads on the low and high ones, data pads between
    low = n_high + half + cap + RULES.nm("M1.b") + half
    high = p_low - half - cap - RULES.nm("M1.b") - cap - half
    middle = (low + high) // 2

    def stub(net, x, link):
        """An input's pin: a stub on column x across the channel and the link to its pad."""
        cell.pin(net, "Metal1.drawing", Box(x - half, low - half, x + half, high + half))
        cell.pin(net, "Metal1.drawing", link)

    # SN crosses under S: one poly from the PMOS gate at g1 down to the NMOS gate at g2
    left, right = p_row.gates[1], n_row.gates[2]
    pad = contact + 2 * RULES.nm("Cnt.d")
    jog_bottom = low + pad // 2 + RULES.nm("Gat.b")
    jog = Box(left.x0, jog_bottom, right.x1, jog_bottom + LENGTH)
    cell.add("GatPoly.drawing", jog, "SN")
    cell.add("GatPoly.drawing", Box(left.x0, jog.y0, left.x1, left.y0), "SN")
    cell.add("GatPoly.drawing", Box(right.x0, right.y1, right.x1, jog.y1), "SN")

    # SN on column 2, from its pad on the PMOS gate at g1
    sn_pad = gate_tap(cell, left, p_row.gate_x(1) - PAD_OFFSET, high, "SN", endcap="x")
    stub("SN", column(2), Box(column(2), high - half, sn_pad.x1, high + half))

    # S on column 4: NMOS gate at g1 on the low track, PMOS gate at g2 on the high one
    s_low = gate_tap(cell, n_row.gates[1], n_row.gate_x(1) + PAD_OFFSET, low, "S", endcap="x")
    s_high = gate_tap(cell, p_row.gates[2], p_row.gate_x(2) + PAD_OFFSET, high, "S", endcap="x")
    stub("S", column(4), Box(s_low.x0, low - half, column(4), low + half))
    cell.pin("S", "Metal1.drawing", Box(column(4), high - half, s_high.x1, high + half))

    # Data inputs on columns 1 and 5
    d1 = gate_tap(cell, p_row.gates[0], p_row.gate_x(0) + PAD_OFFSET, middle, "D1", endcap="y")
    stub("D1", column(1), Box(d1.x0, d1.y0, column(1), d1.y1))
    d0 = gate_tap(cell, p_row.gates[3], p_row.gate_x(3) - PAD_OFFSET, middle, "D0", endcap="y")
    stub("D0", column(5), Box(column(5), d0.y0, d0.x1, d0.y1))

    # n: Metal2 on column 3 from the NMOS to the PMOS contact, then Metal1 along the PMOS row to the output gate
    c2, c4 = p_row.diffusion_x(2), p_row.diffusion_x(4)
    top = stack(cell, "Metal1", "Metal2", column(3), p_low, "n", endcap="y")
    bottom = stack(cell, "Metal1", "Metal2", column(3), (n_low + n_high) // 2, "n", endcap="y")
    cell.add("Metal2.drawing", top.landings["Metal2"].union(bottom.landings["Metal2"]), "n")
    cell.add("Metal1.drawing", Box(c2 - half, p_low - half, c4 + half, p_low + half), "n")
    n_tap = gate_tap(cell, p_row.gates[4], c4 + contact, high, "n", endcap="y")
    cell.add("Metal1.drawing", Box(c4 - half, high - half, c4 + half, p_low + half), "n")
    cell.add("Metal1.drawing", Box(c4 - half, high - half, n_tap.x1, high + half), "n")

    # Output and supplies
    c5 = p_row.diffusion_x(5)
    cell.pin("Y", "Metal1.drawing", Box(c5 - half, n_row.metal[5].y0, c5 + half, p_row.metal[5].y1))
    for index in (0, 4):
        x = n_row.diffusion_x(index)
        cell.add("Metal1.drawing", Box(x - half, 0, x + half, n_row.metal[index].y1), "VSS")
        cell.add("Metal1.drawing", Box(x - half, p_row.metal[index].y0, x + half, cell.height), "VDD")
    return cell
