"""One-page datasheets of the row cells and slices beside the kit's cells of the same function."""

import os
from pathlib import Path

import numpy as np

from jimco import golden
from jimco.benches import decap, drive, levels, slice_walk
from jimco.characterise import liberty, spice
from jimco.characterise.run import LOADS, SLEWS, SLICE_LOADS, SLICE_SLEWS
from jimco.frame import SITE_HEIGHT, SITE_WIDTH
from jimco.slices import SLICES, SUPPORT

ROOT = Path(__file__).parents[1]
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# Grid points shown: (input transition index, load index) of the shared 7 by 7 grid
POINTS = ((1, 1), (3, 3))

# Arcs shown beside the kit's: (our related pin, our output, kit cell, kit related pin, kit output)
COMPARED = {
    "jimco_xorxnor2_1": [("A", "X", "sg13g2_xor2_1", "A", "X"), ("A", "XN", "sg13g2_xnor2_1", "A", "Y")],
    "jimco_xorxnor2_2": [("A", "X", "sg13g2_xor2_1", "A", "X"), ("A", "XN", "sg13g2_xnor2_1", "A", "Y")],
    "jimco_mux2_1": [("D0", "Y", "sg13g2_mux2_1", "A0", "X"), ("S", "Y", "sg13g2_mux2_1", "S", "X")],
    "jimco_xor2_1": [("A", "Y", "sg13g2_xor2_1", "A", "X")],
    # The smallest inverter stands beside the kit's smallest
    "jimco_inv_0": [("A", "Y", "sg13g2_inv_1", "A", "Y")],
    "jimco_inv_1": [("A", "Y", "sg13g2_inv_1", "A", "Y")],
    "jimco_inv_2": [("A", "Y", "sg13g2_inv_2", "A", "Y")],
    "jimco_inv_4": [("A", "Y", "sg13g2_inv_4", "A", "Y")],
}
KIT_AREA = {"jimco_xorxnor2_1": ["sg13g2_xor2_1", "sg13g2_xnor2_1"],
            "jimco_xorxnor2_2": ["sg13g2_xor2_1", "sg13g2_xnor2_1"], "jimco_mux2_1": ["sg13g2_mux2_1"],
            "jimco_xor2_1": ["sg13g2_xor2_1"], "jimco_fa_slice": ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_mux2_1"],
            "jimco_c52_slice": ["sg13g2_xor2_1"] * 6 + ["sg13g2_mux2_1"] * 3,
            "jimco_inv_0": ["sg13g2_inv_1"], "jimco_inv_1": ["sg13g2_inv_1"], "jimco_inv_2": ["sg13g2_inv_2"],
            "jimco_inv_4": ["sg13g2_inv_4"]}

# Slice grid points shown, indices of the 5 by 5 slice grid
SLICE_POINTS = ((1, 1), (2, 2))

# Slice pins
SLICE_PINS = {
    "jimco_fa_slice": {"A": "addend", "B": "addend", "CI": "carry in", "S": "sum", "CO": "carry out"},
    "jimco_c52_slice": {"x1": "operand bit", "x2": "operand bit", "x3": "operand bit", "x4": "operand bit",
                        "x5": "operand bit", "cin1": "carry in, from cout1 of the next lower bit",
                        "cin2": "carry in, from cout2 of the next lower bit", "sum": "sum",
                        "carry": "carry to the next higher bit", "cout1": "carry out to cin1 of the next higher bit",
                        "cout2": "carry out to cin2 of the next higher bit"},
}
SUPPLY_PINS = {"VDD": "power", "VSS": "ground", "SUB": "NMOS body and the quiet tap line"}
SLICE_TEXT = {
    "jimco_fa_slice": "The slice contains a jimco_inv_1 on A and on B, a jimco_xorxnor2_1 on their outputs "
                      "(P = A ^ B and its complement PN), a jimco_xor2_1 (S = P ^ CI) and a jimco_mux2_1 "
                      "(CO = P ? CI : A), routed over the cells as one block. The inverters drive the XOR-XNOR's "
                      "pass devices, so every pin sees only gates, and the multiplexer takes its data from A "
                      "itself.",
    "jimco_c52_slice": "The slice contains five XOR-XNOR cells for the XOR tree (A = x1 ^ x2, B = x3 ^ x4, "
                       "C = A ^ B, F = x5 ^ cin1 and G = C ^ F), a jimco_xor2_1 (sum = G ^ cin2) and three "
                       "jimco_mux2_1 (cout1 = A ? x3 : x1, cout2 = C ? cin1 : x4 and carry = G ? cin2 : x5), routed "
                       "over the cells as one block. A, B, C and F are jimco_xorxnor2_2, whose restoring pair drives "
                       "the next XOR-XNOR, and G is jimco_xorxnor2_1.\n\n"
                       "Each input that reaches a pass device (x1 to x5 and cin1) enters through a jimco_inv_0 inside "
                       "the slice, and the XOR tree takes the inverted inputs, whose XORs are those of the inputs. "
                       "The muxes take their data from the pins themselves, so a pin sees the inverter's gate and "
                       "mux data gates, whose charge hardly moves with the other inputs. cin2 reaches only gates "
                       "and has no stage.\n\n"
                       "cout1 and cout2 leave on the right edge on the tracks on which cin1 and cin2 enter, so slices "
                       "abut into a column. cout1 depends on x1 to x3 alone and cout2 does not depend on cin2, so a "
                       "carry that enters on cin1 goes no further than the sum and carry of the next higher bit.",
}

# How each slice's bench walks its inputs and what stands in for it from the kit
WALK_TEXT = {
    "jimco_fa_slice": "The bench steps the slice through a fixed walk that takes each of the {transitions} ordered "
                      "pairs of distinct (A, B, CI) vectors exactly once.",
    "jimco_c52_slice": "The bench steps the slice through a fixed walk of {transitions} transitions from 0000000. The "
                       "first {sampled} go to random vectors (seed {seed}), each to a vector other than the one "
                       "before. The rest flip x1 or x2 alone from every vector, once each way. They are taken in "
                       "groups with the other five inputs fixed, and a single flip of one of those five moves the "
                       "walk on to the next group. x1 and x2 reach the outputs through A, which also drives the "
                       "select of the cout1 multiplexer, and in a trial on the flips of x1 to x4 with x5, cin1 and "
                       "cin2 low theirs were the slowest in our slice and in the kit's.",
}
KIT_TEXT = {
    "jimco_fa_slice": "two sg13g2_xor2_1 (P = A ^ B and S = P ^ CI) and one sg13g2_mux2_1 (CO = P ? CI : A)",
    "jimco_c52_slice": "six sg13g2_xor2_1 (A, B, C, F and G of the tree and sum = G ^ cin2) and three "
                       "sg13g2_mux2_1 (cout1, cout2 and carry, selected by A, C and G)",
}


def cell_group(library, name):
    for cell in library.all("cell"):
        if cell.name == name:
            return cell
    raise liberty.LibertyError(f"{library.name} has no cell {name}")


def worst(cell, related, output, form, point):
    """The slowest table entry over the arcs from related to output."""
    values = [liberty.values(timing.first(form))[point] for timing in cell.first("pin", output).all("timing")
              if timing.attributes["related_pin"] == related]
    if not values:
        raise liberty.LibertyError(f"{cell.name} has no arc from {related} to {output}")
    return max(values)


def energy(cell, related, output, point):
    """Mean over the when conditions of rise plus fall internal energy."""
    found = [liberty.values(group.first("rise_power"))[point] + liberty.values(group.first("fall_power"))[point]
             for group in cell.first("pin", output).all("internal_power")
             if group.attributes.get("related_pin") == related]
    if not found:
        raise liberty.LibertyError(f"{cell.name} has no internal power from {related} to {output}")
    return float(np.mean(found))


def libraries(corner):
    ours = liberty.parse((ROOT / "lib" / f"jimco_{corner}.lib").read_text())
    kit = liberty.parse((Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(corner=corner)).read_text())
    return ours, kit


def drive_figures(module, folder):
    """The drive that a pass-input cell needs and the feedback pair's restore times, by corner."""
    netlist = ROOT / "build" / "extracted" / f"{module.NAME}.spice"
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist} is missing: run make first")
    found = {}
    for corner in CORNERS:
        conditions = spice.corners()[corner]
        found[corner] = drive.run(conditions, [netlist], Path(folder) / corner / "drive")
        found[corner].update(drive.restore(conditions, [netlist], Path(folder) / corner / "restore",
                                           max(module.MAX_CAPACITANCE.values())))
    return found


def drive_lines(module, driving):
    load = max(module.MAX_CAPACITANCE.values()) * 1e15
    lines = ["## Driving A and B", "",
             "A and B drive X and XN through the pass devices, and the feedback pair holds the old state until the "
             "passed level wins. Drive A and B from a cell output or from another XOR-XNOR's output, never through a "
             "resistor or a long weak wire. The lowest high is the smallest level on the moving input that still "
             "flips the cell. The largest source is the largest resistance from the supply through which it still "
             "flips. Both are taken in the worst case of A and B with the other input low or high.", "",
             "The feedback pair alone finishes two levels: X low with A = B = 0, which the pass devices leave near a "
             "PMOS threshold, and XN high with A = B = 1, which they leave near the supply less an NMOS threshold. "
             "Its restore time runs from A's half-supply crossing until that output is within 10% of its rail, with "
             f"{load:g} fF on it.", "",
             "| Corner | Lowest high (V) | Largest source (kohm) | X low restored (ps) | XN high restored (ps) |",
             "|---|---|---|---|---|"]
    for corner, found in driving.items():
        high = "none" if found["lowest_high_v"] is None else f"{found['lowest_high_v']:.2f}"
        ohm = "none" if found["largest_ohm"] is None else f"{found['largest_ohm'] / 1e3:.3g}"
        lines.append(f"| {corner} | {high} | {ohm} | {found['low'] * 1e12:.0f} | {found['high'] * 1e12:.0f} |")
    return lines + [""]


def sheet(module, loaded, driving=None):
    name = module.NAME
    width = module.SITES * SITE_WIDTH / 1000
    area = width * SITE_HEIGHT / 1000
    typical_ours, typical_kit = loaded[CORNERS[0]]
    ours_cell = cell_group(typical_ours, name)
    kit_area = sum(float(cell_group(typical_kit, kit).attributes["area"]) for kit in KIT_AREA[name])
    source = "lib/jimco_*.lib, the kit's Liberty and the drive bench" if driving else "lib/jimco_*.lib and the kit's Liberty"
    lines = [f"<!-- Written by python -m jimco datasheet from {source}; do not edit. -->",
             f"# {name}", "",
             " and ".join(f"{output} = {function}" for output, function in module.FUNCTIONS.items()) + ".", ""]
    if getattr(module, "LEGAL", None):
        lines += [f"Inputs are legal only with {module.LEGAL.replace('^', 'differing from')}.", ""]
    if ours_cell.attributes.get("dont_use") == "true":
        lines += ["Its Liberty marks it dont_use, so synthesis and resizing never pick it. It is used only where a "
                  "netlist instantiates it by name.", ""]

    lines += ["## Ports", "", "| Pin | Direction | Capacitance, typical (fF) |", "|---|---|---|"]
    for pin in module.PORTS.split():
        if pin in ("VDD", "VSS"):
            lines.append(f"| {pin} | supply | |")
            continue
        group = ours_cell.first("pin", pin)
        value = f"{float(group.attributes['capacitance']) * 1000:.2f}" if "capacitance" in group.attributes else ""
        ranges = [group.attributes[key] for key in ("rise_capacitance_range", "fall_capacitance_range") if key in group.attributes]
        if ranges:
            value += f" (up to {max(float(item[1]) for item in ranges) * 1000:.1f} with the outputs at their maximum load)"
        lines.append(f"| {pin} | {group.attributes['direction']} | {value} |")

    lines += ["", "## Size", "", "| | Width (um) | Area (um2) |", "|---|---|---|",
              f"| {name} | {width:.2f} | {area:.3f} |",
              f"| {' + '.join(KIT_AREA[name])} | {kit_area / (SITE_HEIGHT / 1000):.2f} | {kit_area:.3f} |", ""]

    lines += ["## Timing and energy", "",
              "Delay and transition are the slowest arc between the pins. Energy is rise plus fall internal "
              "energy, the mean over the when conditions.", ""]
    header = "| Corner | Arc | Slew (ps) | Load (fF) | Delay rise/fall (ps) | Kit (ps) | Transition rise/fall (ps) | Kit (ps) | Energy (fJ) | Kit (fJ) |"
    lines += [header, "|" + "---|" * (header.count("|") - 1)]
    for corner in CORNERS:
        ours, kit = loaded[corner]
        mine = cell_group(ours, name)
        for related, output, kit_name, kit_related, kit_output in COMPARED[name]:
            theirs = cell_group(kit, kit_name)
            for point in POINTS:
                slew, load = SLEWS[point[0]] * 1e12, LOADS[point[1]] * 1e15
                figures = []
                for forms in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                    figures.append("/".join(f"{worst(mine, related, output, form, point) * 1000:.0f}" for form in forms))
                    figures.append("/".join(f"{worst(theirs, kit_related, kit_output, form, point) * 1000:.0f}"
                                            for form in forms))
                figures.append(f"{energy(mine, related, output, point) * 1000:.2f}")
                figures.append(f"{energy(theirs, kit_related, kit_output, point) * 1000:.2f}")
                lines.append(f"| {corner} | {related} to {output} (kit {kit_name} {kit_related} to {kit_output}) | "
                             f"{slew:g} | {load:g} | " + " | ".join(figures) + " |")
    limits = [f"{output} {float(ours_cell.first('pin', output).attributes['max_capacitance']) * 1000:g} fF"
              for output in module.FUNCTIONS]
    lines += ["", f"Maximum load: {', '.join(limits)}.", ""]
    lines += load_lines(name, loaded)
    if driving:
        lines += drive_lines(module, driving)
    if getattr(module, "PASS_INPUTS", False):
        lines += ["The inputs charge the outputs through the pass devices, so the supplies give less than the "
                  "load's C V^2 and the internal energy is negative. What the inputs give shows in their "
                  "capacitance ranges, which timing analysis takes for its late paths.", ""]
    lines += [
              "Our figures come from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by "
              "`python -m jimco.characterise` on the netlists of `signoff extract`. The kit's come from its Liberty "
              "files of the same corners." + (" The drive figures come from jimco/benches/drive.py, run by "
                                             "`python -m jimco datasheet` on the same netlist." if driving else ""), ""]
    return "\n".join(lines)


def load_lines(name, loaded):
    """Each compared input's capacitance and the cell's leakage beside the kit's, at both corners."""
    pins = list(dict.fromkeys((related, kit_name, kit_related) for related, _, kit_name, kit_related, _ in COMPARED[name]))
    lines = ["## Capacitance and leakage", "",
             "The kit's leakage is that of the kit cells in the size table together.", "",
             "| Corner | Pin | Capacitance (fF) | Kit pin | Kit (fF) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        ours, kit = loaded[corner]
        mine = cell_group(ours, name)
        for related, kit_name, kit_related in pins:
            theirs = cell_group(kit, kit_name).first("pin", kit_related)
            lines.append(f"| {corner} | {related} | {float(mine.first('pin', related).attributes['capacitance']) * 1000:.2f} "
                         f"| {kit_name} {kit_related} | {float(theirs.attributes['capacitance']) * 1000:.2f} |")
    lines += ["", "| Corner | Leakage (pW) | Kit (pW) |", "|---|---|---|"]
    for corner in CORNERS:
        ours, kit = loaded[corner]
        leakage = float(cell_group(ours, name).attributes["cell_leakage_power"])
        kits = sum(float(cell_group(kit, other).attributes["cell_leakage_power"]) for other in KIT_AREA[name])
        lines.append(f"| {corner} | {leakage:.1f} | {kits:.1f} |")
    return lines + [""]


def bench_figures(module, folder):
    """The slice bench at each corner, ours and the kit's."""
    return {corner: slice_walk.run(spice.corners()[corner], module.NAME, Path(folder) / corner) for corner in CORNERS}


def checked_bench(name, bench):
    """The bench figures, refused where a transition settled wrong or late."""
    for corner in CORNERS:
        for library, found in bench[corner].items():
            if found["wrong"] or found["late"]:
                raise slice_walk.WalkError(f"{library} {name} at {corner}: {found['wrong']} transitions wrong and "
                                           f"{found['late']} late; the datasheet takes none")
    return bench


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def bench_lines(name, bench):
    typical = bench[CORNERS[0]]["ours"]
    inputs = slice_walk.bench(name).inputs
    periods = listed(f"{slice_walk.bench(name).periods[corner] * 1e9:g} ns at {corner}" for corner in CORNERS)
    untimed = typical["transitions"] - typical["timed"]
    walk = WALK_TEXT[name].format(transitions=typical["transitions"], sampled=typical["sampled"],
                                  seed=slice_walk.SEED)
    timing = ["Delay runs from the earliest input pin crossing half the supply to the last crossing of the latest "
              "output that changed."]
    if untimed:
        timing.append(f"The {untimed} transitions that change no output are not timed." if untimed > 1 else
                      "The one transition that changes no output is not timed.")
    if typical["sampled"] == typical["transitions"]:
        timing.append("Energy is what the supply gives over the transition's period, as the mean over the walk.")
    else:
        timing.append("Energy is what the supply gives over the transition's period, as the mean over the first "
                      f"{typical['sampled']} transitions. The median delay is taken over the same transitions, "
                      "because the flips that follow move one input at a time.")
    timing += ["The peak current is the largest in one period, given for the worst transition's period and as the "
               "largest of the walk.", f"Transitions are written as {' '.join(inputs)} before and after.",
               "Every output settled to the golden model's level and was quiet in the last "
               f"{levels.WINDOW * 1e12:g} ps of every period."]
    lines = ["## Bench against the kit", "",
             f"{walk} Every pin goes through a sg13g2_buf_1, ideal 50 ps steps drive the input buffers, and one "
             "supply feeds the slice and all buffers, so energy and current include the buffers. The vector period "
             f"is {periods}.", "", " ".join(timing), "",
             f"The kit figures come from the same bench with {KIT_TEXT[name]} in place of the slice. The kit cells "
             "are joined by ideal wires while our slice carries its own extracted routing, which favours the kit.", "",
             "| Corner | Slice | Worst delay (ps) | Worst transition | Peak at worst (uA) | Median delay (ps) | "
             "Mean energy (fJ) | Largest peak (uA) | Peak transition |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for library, shown in (("ours", name), ("kit", "kit cells")):
            found = bench[corner][library]
            lines.append(f"| {corner} | {shown} | {found['worst_ps']:.0f} | {found['worst_at']} | "
                         f"{found['worst_peak_ua']:.0f} | {found['median_ps']:.0f} | {found['energy_fj']:.1f} | "
                         f"{found['peak_ua']:.0f} | {found['peak_at']} |")
    return lines + [""]


def support(name, output):
    """The inputs on which an output of a slice depends, in the order of the golden model."""
    inputs = golden.CELLS[name].inputs
    found = []
    for at, pin in enumerate(inputs):
        for number in range(1 << len(inputs)):
            vector = [(number >> bit) & 1 for bit in range(len(inputs))]
            flipped = vector[:at] + [1 - vector[at]] + vector[at + 1:]
            if golden.evaluate(name, **dict(zip(inputs, vector)))[output] != \
                    golden.evaluate(name, **dict(zip(inputs, flipped)))[output]:
                found.append(pin)
                break
    return found


def slice_sheet(module, loaded, bench):
    name = module.NAME
    drawing = module.draw()
    width, height = drawing.width / 1000, drawing.height / 1000
    typical_ours, typical_kit = loaded[CORNERS[0]]
    ours_cell = cell_group(typical_ours, name)
    kit_area = sum(float(cell_group(typical_kit, kit).attributes["area"]) for kit in KIT_AREA[name])
    lines = ["<!-- Written by python -m jimco datasheet from lib/jimco_*.lib, the kit's Liberty and the slice "
             "bench; do not edit. -->", f"# {name}", "",
             listed(f"{output} = {function}" for output, function in module.FUNCTIONS.items()) + ".", "",
             SLICE_TEXT[name], ""]

    lines += ["## Ports", "", "| Pin | Direction | Edge | Capacitance, typical (fF) | Capacitance, slow (fF) | "
              "Description |", "|---|---|---|---|---|---|"]
    cells = [cell_group(loaded[corner][0], name) for corner in CORNERS]
    for pin in module.PORTS.split():
        if pin in SUPPLY_PINS:
            lines.append(f"| {pin} | supply | | | | {SUPPLY_PINS[pin]} |")
            continue
        groups = [cell.first("pin", pin) for cell in cells]
        values = [f"{float(group.attributes['capacitance']) * 1000:.2f}" if "capacitance" in group.attributes else ""
                  for group in groups]
        lines.append(f"| {pin} | {groups[0].attributes['direction']} | {module.EDGES[pin][0]} | {' | '.join(values)} | "
                     f"{SLICE_PINS[name][pin]} |")
    lines += ["", "An input's capacitance is the geometric mean of its least and most charge over swing over all "
              f"of its side states, at {SLICE_SLEWS[0] * 1e12:g} ps and {SLICE_LOADS[0] * 1e15:g} fF on every output."]
    if "SUB" in module.PORTS.split():
        lines += ["", "SUB carries the NMOS body on a tap line of its own, apart from VSS, so that the body stays "
                  "quiet while the cells switch. It must be tied to 0 V.", ""]

    kit_names = " + ".join(f"{KIT_AREA[name].count(kit)} x {kit}" if KIT_AREA[name].count(kit) > 1 else kit
                           for kit in dict.fromkeys(KIT_AREA[name]))
    lines += ["## Size", "", "| | Width (um) | Height (um) | Area (um2) |", "|---|---|---|---|",
              f"| {name} | {width:.2f} | {height:.2f} | {width * height:.3f} |",
              f"| {kit_names} | {kit_area / (SITE_HEIGHT / 1000):.2f} | {SITE_HEIGHT / 1000:.2f} | {kit_area:.3f} |",
              "", "The kit's width is its summed Liberty area over its row height.", ""]

    lines += ["## Timing", "",
              "Delay and transition are the slowest arc from the input to the output, over the when conditions.", ""]
    header = ["| Corner | Arc"]
    for form in ("Delay", "Transition"):
        header += [f"{form} rise/fall (ps) at {SLICE_SLEWS[slew] * 1e12:g} ps, {SLICE_LOADS[load] * 1e15:g} fF"
                   for slew, load in SLICE_POINTS]
    lines += [" | ".join(header) + " |", "|" + "---|" * (len(header) + 1)]
    for corner in CORNERS:
        mine = cell_group(loaded[corner][0], name)
        for output in module.FUNCTIONS:
            for related in support(name, output):
                figures = ["/".join(f"{worst(mine, related, output, form, point) * 1000:.0f}" for form in forms)
                           for forms in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))
                           for point in SLICE_POINTS]
                lines.append(f"| {corner} | {related} to {output} | " + " | ".join(figures) + " |")
    limits = [f"{output} {float(ours_cell.first('pin', output).attributes['max_capacitance']) * 1000:g} fF"
              for output in module.FUNCTIONS]
    lines += ["", f"Maximum load: {', '.join(limits)}.", ""]

    lines += bench_lines(name, checked_bench(name, bench))
    lines += ["Our timing comes from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by "
              "`python -m jimco.characterise` on the netlist of `signoff extract`. The kit's areas come from its "
              "Liberty. The bench figures come from jimco/benches/slice_walk.py, run by `python -m jimco datasheet` "
              "on the extracted netlists of the slice and the kit cells.", ""]
    return "\n".join(lines)


# Support slices beside the kit's cells of the same job
SUPPORT_KIT = {"jimco_fill_slice_1": ["sg13g2_fill_1"], "jimco_fill_slice_2": ["sg13g2_fill_2"],
               "jimco_fill_slice_4": ["sg13g2_fill_4"], "jimco_tap_slice": [], "jimco_c52_end": [],
               "jimco_c52_tie": ["sg13g2_tielo"],
               "jimco_decap_slice": ["sg13g2_decap_4", "sg13g2_decap_8"],
               "jimco_decap_slice_mim": ["jimco_decap_slice", "sg13g2_decap_4", "sg13g2_decap_8"]}
FEED_PINS = {"feed1": "carry feed-through on track 2, from cout1 on the left to cin1 on the right",
             "feed2": "carry feed-through on track 3, from cout2 on the left to cin2 on the right",
             "cout1": "cout1 of the column's last bit, in on track 2 and out on Metal2",
             "cout2": "cout2 of the column's last bit, in on track 3 and out on Metal2",
             "cin1": "low, to cin1 of bit 0 on track 2", "cin2": "low, to cin2 of bit 0 on track 3"}
SUPPORT_TEXT = {
    "jimco_fill_slice": "The slice is a spacer of {columns} with the frame of every slice (rails, NWell, ntap1 under "
                        "VDD and the quiet tap line) and no device. It has no supply straps.",
    "jimco_tap_slice": "The slice adds a ptap1 strip on SUB above the VSS rail, joined to the tap line on Metal2, and "
                       "an ntap1 block on VDD under the rail's ntap1, for a column that needs more substrate and well "
                       "contacts than its slices hold. It carries one VSS and one VDD strap on Metal4.",
    "jimco_decap_slice": "The slice holds two NMOS with their gates on VDD and two PMOS with their gates on VSS, "
                         "each 1 um long, as the kit's decap cells are drawn. It carries one VSS and one VDD strap "
                         "on Metal4.",
    "jimco_c52_end": "The slice closes a (5:2) column on the right. cout1 and cout2 of the last bit enter on the "
                     "carry tracks and leave on Metal2 at the bottom edge, beside the column's sum and carry pins. "
                     "It holds no device, so it has no Liberty and no arcs, and it carries the column's SUB strap on "
                     "Metal4 beside one VSS and one VDD strap.",
    "jimco_c52_tie": "The slice opens a (5:2) column on the left and ties cin1 and cin2 of bit 0 low. A "
                     "diode-connected PMOS holds an NMOS on, whose drain holds a second PMOS on, whose drain holds "
                     "the two output NMOS on, so no gate sits on a rail. It carries the column's SUB strap on Metal4 "
                     "beside one VSS and one VDD strap.",
    "jimco_decap_slice_mim": "The slice is jimco_decap_slice with a cap_cmim between VDD and VSS over it. The MIM's "
                             "top plate is TopMetal1 on VDD and its bottom plate Metal5 on VSS, joined to the Metal4 "
                             "straps by Via4. The slice takes Metal5 and TopMetal1 over its whole area, so the block's "
                             "power grid must not run Metal5 or TopMetal1 stripes across it. TopMetal1 keeps 0.82 um "
                             "from every edge, so that two such slices may abut.",
}


def decap_figures(names, widths, folder, found):
    """Capacitance and leakage between VDD and VSS of each cell at each corner, from its extracted netlist, added
    to found. A cell that found already holds is not run again, since both decap sheets show the kit's cells."""
    for name in names:
        if all((name, corner) in found for corner in CORNERS):
            continue
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        if not netlist.exists():
            raise FileNotFoundError(f"{netlist} is missing: run make first")
        for corner in CORNERS:
            found[name, corner] = decap.measure(netlist, name, widths[name], spice.corners()[corner],
                                                Path(folder) / name / corner)
    return found


def support_sheet(module, loaded, folder, decaps):
    name = module.NAME
    drawing = module.draw()
    width, height = drawing.width / 1000, drawing.height / 1000
    typical_kit = loaded[CORNERS[0]][1]
    family = "jimco_fill_slice" if name.startswith("jimco_fill_slice") else name
    columns = f"{module.sites} column{'s' if module.sites > 1 else ''} (0.48 um each)"
    lines = ["<!-- Written by python -m jimco datasheet from the drawn slice, the kit's Liberty and the extracted "
             "netlists; do not edit. -->", f"# {name}", "", SUPPORT_TEXT[family].format(columns=columns), ""]
    if module.FEEDS:
        lines += ["The carry tracks run through on Metal3, so the slice can stand between two (5:2) slices or between "
                  "a slice and an end slice of a column.", ""]

    lines += ["## Ports", "", "| Pin | Direction | Edge | Description |", "|---|---|---|---|"]
    for pin in module.PORTS.split():
        if pin in SUPPLY_PINS:
            lines.append(f"| {pin} | supply | | {SUPPLY_PINS[pin]} |")
        elif pin in module.FUNCTIONS:
            lines.append(f"| {pin} | output | right | {FEED_PINS[pin]} |")
        else:
            edges = "left and right" if pin in module.FEEDS else "left and bottom"
            lines.append(f"| {pin} | inout | {edges} | {FEED_PINS[pin]} |")
    lines += ["", "SUB must be tied to 0 V.", ""]

    others = SUPPORT_KIT[name]
    kits = [other for other in others if other not in SUPPORT]
    widths = {kit: float(cell_group(typical_kit, kit).attributes["area"]) / (SITE_HEIGHT / 1000) for kit in kits}
    lines += ["## Size", "", "| | Width (um) | Height (um) | Area (um2) |", "|---|---|---|---|",
              f"| {name} | {width:.2f} | {height:.2f} | {width * height:.3f} |"]
    lines += [f"| {kit} | {widths[kit]:.2f} | {SITE_HEIGHT / 1000:.2f} | {widths[kit] * SITE_HEIGHT / 1000:.3f} |"
              for kit in kits]
    lines.append("")
    if kits:
        lines += ["The kit's width is its Liberty area over its row height.", ""]

    if module.FUNCTIONS:
        lines += ["## Leakage", "", "| Corner | " + " | ".join(f"{cell} (pW)" for cell in [name] + kits) + " |",
                  "|---|" + "---|" * (1 + len(kits))]
        for corner in CORNERS:
            ours, kit = loaded[corner]
            figures = [float(cell_group(ours, name).attributes["cell_leakage_power"])]
            figures += [float(cell_group(kit, other).attributes["cell_leakage_power"]) for other in kits]
            lines.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in figures) + " |")
        lines += ["", "Our leakage comes from lib/jimco_typ_1p20V_25C.lib and lib/jimco_slow_1p08V_125C.lib, written by "
                  "`python -m jimco.characterise`, and the kit's from its Liberty.", ""]

    if name.startswith("jimco_decap_slice"):
        widths[name] = width
        widths.update({other: SUPPORT[other].draw().width / 1000 for other in others if other in SUPPORT})
        kits = others
        found = decap_figures([name] + kits, widths, folder, decaps)
        lines += ["## Decoupling", "",
                  "Capacitance is taken between VDD and VSS at the corner's supply from a small-signal AC run at "
                  "1 MHz, with SUB and the feed-throughs at 0 V. Leakage is the DC current from VDD.", "",
                  "| Cell | Corner | Capacitance (fF) | Capacitance per um (fF/um) | Leakage per um (pA/um) |",
                  "|---|---|---|---|---|"]
        for cell in [name] + kits:
            for corner in CORNERS:
                figures = found[cell, corner]
                lines.append(f"| {cell} | {corner} | {figures['capacitance'] * 1e15:.2f} | "
                             f"{figures['capacitance_per_um'] * 1e15:.2f} | {figures['leakage_per_um'] * 1e12:.1f} |")
        lines += ["", "The figures come from jimco/benches/decap.py, run by `python -m jimco datasheet` on the netlists "
                  "of `signoff extract`.", ""]
    return "\n".join(lines)


def write(modules, folder):
    loaded = {corner: libraries(corner) for corner in CORNERS}
    decaps = {}
    Path(folder).mkdir(parents=True, exist_ok=True)
    for module in modules:
        if module.NAME in SUPPORT:
            (Path(folder) / f"{module.NAME}.md").write_text(support_sheet(module, loaded, Path(folder).parent / "decap",
                                                                        decaps))
            continue
        if module.NAME in SLICES:
            # Find a missing cell before the bench, which takes minutes
            for corner in CORNERS:
                cell_group(loaded[corner][0], module.NAME)
            bench = bench_figures(module, Path(folder).parent / "slice_walk" / module.NAME)
            (Path(folder) / f"{module.NAME}.md").write_text(slice_sheet(module, loaded, bench))
            continue
        driving = drive_figures(module, Path(folder).parent / "drive") if getattr(module, "PASS_INPUTS", False) else None
        (Path(folder) / f"{module.NAME}.md").write_text(sheet(module, loaded, driving))
