"""One-page datasheets of the row cells beside the kit's cells of the same function."""

import os
from pathlib import Path

import numpy as np

from jimco.benches import drive
from jimco.characterise import liberty, spice
from jimco.characterise.run import LOADS, SLEWS
from jimco.frame import SITE_HEIGHT, SITE_WIDTH

ROOT = Path(__file__).parents[1]
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# Grid points shown: (input transition index, load index) of the shared 7 by 7 grid
POINTS = ((1, 1), (3, 3))

# Arcs shown beside the kit's: (our related pin, our output, kit cell, kit related pin, kit output)
COMPARED = {
    "jimco_xorxnor2_1": [("A", "X", "sg13g2_xor2_1", "A", "X"), ("A", "XN", "sg13g2_xnor2_1", "A", "Y")],
    "jimco_mux2_1": [("D0", "Y", "sg13g2_mux2_1", "A0", "X"), ("S", "Y", "sg13g2_mux2_1", "S", "X")],
    "jimco_xor2_1": [("A", "Y", "sg13g2_xor2_1", "A", "X")],
}
KIT_AREA = {"jimco_xorxnor2_1": ["sg13g2_xor2_1", "sg13g2_xnor2_1"], "jimco_mux2_1": ["sg13g2_mux2_1"],
            "jimco_xor2_1": ["sg13g2_xor2_1"]}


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


def write(modules, folder):
    loaded = {corner: libraries(corner) for corner in CORNERS}
    Path(folder).mkdir(parents=True, exist_ok=True)
    for module in modules:
        driving = drive_figures(module, Path(folder).parent / "drive") if getattr(module, "PASS_INPUTS", False) else None
        (Path(folder) / f"{module.NAME}.md").write_text(sheet(module, loaded, driving))
