"""Design points of the (5:2) slice against the kit column: python -m jimco.benches.slice_sizing"""

import argparse
import hashlib
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jimco import golden
from jimco.benches import cascade, charge, column, slice_orders
from jimco.benches.slice_netlist import NetlistError, Point, cell_name, write, write_cells
from jimco.benches.slice_orders import STAGED, Layout as Order
from jimco.benches.sizing import commit
from jimco.cells import mux2, xor2, xorxnor2
from jimco.characterise import run, spice
from jimco.characterise.measure import MeasureError
from jimco.slices import c52

ROOT = Path(__file__).parents[2]
BITS = 4
VECTORS = 32
SEED = 1
SAMPLES = 30

# Each input's charge over all its side states must stay within this factor from least to most
CHARGE_SPREAD = 1.6

# An unrestored XOR-XNOR keeps its cell's limit; a restoring pair's outputs take the grid's largest load, as
# the other restoring outputs of the library do.
RESTORED_LIMIT = run.LOADS[-1]

# Skewed sections for the mismatch runs, at the slow corner's supply and temperature
SKEWED = {process: spice.Corner(f"{process}_1p08V_125C", process, 1.08, 125) for process in ("ss", "sf")}

FIRST, SECOND = ("A", "B", "F"), ("C",)
TREE = ("A", "B", "C", "F", "G")

# Input stages from the weakest inverter to the strongest
STAGE_INVERTERS = ("jimco_inv_0", "jimco_inv_1", "jimco_inv_2", "jimco_inv_4")


def short(inverter):
    return inverter.removeprefix("jimco_")


def scaled(stages, factor, groups=("pass_n", "pass_p", "stack_n", "stack_p")):
    """Drawn sizes of the stages' groups times factor, at the drawn lengths."""
    drawn = {"pass_n": 0.64, "pass_p": 0.82, "stack_n": 0.64, "stack_p": 0.82}
    return {(stage, group): (round(drawn[group] * factor, 2), 0.13) for stage in sorted(stages) for group in groups}


def restore(stages, nmos, pmos):
    return {(stage, group): (width, 0.13) for stage in sorted(stages)
            for group, width in (("restore_n", nmos), ("restore_p", pmos))}


def drive(stages, groups, factor):
    """The output stages of muxes or of the output XOR times factor."""
    drawn = {"out_n": 0.64, "out_p": 0.82, "aoi_n": 0.64, "aoi_p": 0.82}
    return {(stage, group): (round(drawn[group] * factor, 2), 0.13) for stage in sorted(stages) for group in groups}


def feedback(stages, nmos, pmos):
    return {(stage, group): size for stage in sorted(stages) for group, size in (("feedback_n", nmos), ("feedback_p", pmos))}


def points():
    """The fixed list of design points, each with an input stage. The weakest stage comes first, because the
    trial put the fewest noise misses there, and a run that stops keeps the points it finished."""
    four, five = frozenset(FIRST + SECOND), frozenset(TREE)
    small, tiny = (0.3, 0.45), (0.15, 0.22)
    weak = lambda stages: feedback(stages, (0.3, 0.26), (0.15, 0.26))
    base = scaled(four, 0.47) | restore(four, *small) | weak(four)
    variants = {"abcf": {}, "abcf_small": restore(four, *small),
                "abcf_pass66_small_weak": scaled(four, 0.66) | restore(four, *small) | weak(four),
                "abcf_pass47_small": scaled(four, 0.47) | restore(four, *small),
                "abcf_pass47_tiny_weak": scaled(four, 0.47) | restore(four, *tiny) | weak(four),
                "abcf_pass30_small_weak": scaled(four, 0.3) | restore(four, *small) | weak(four),
                "all_pass47_small_weak": scaled(five, 0.47) | restore(five, *small) | weak(five)}
    muxes = ("cout1", "cout2", "carry")
    drives = {"mux15": drive(muxes, ("out_n", "out_p"), 1.5),
              "drive15": drive(muxes, ("out_n", "out_p"), 1.5) | drive(("sum",), ("aoi_n", "aoi_p"), 1.5)}
    restored = lambda name: five if name.startswith("all_") else four
    based = lambda order, staged, inverter: Point(f"{order}_{staged}_{short(inverter)}_abcf_pass47_small_weak", base,
                                                 four, Order(order, staged, inverter))
    unrestored = lambda inverter: [Point(f"drawn_all_{short(inverter)}", order=Order("drawn", "all", inverter)),
                                   Point(f"drawn_all_{short(inverter)}_pass30_weak", scaled(five, 0.3) | weak(five),
                                         order=Order("drawn", "all", inverter))]

    # The first study's best-balanced point, abcf_pass47_small_weak, behind the weakest stage in each order,
    # on either input set
    weakest = STAGE_INVERTERS[0]
    found = [based(order, staged, weakest) for order in slice_orders.ORDERS for staged in STAGED]

    # Other restorations, widths and drives behind the weakest stage on all six inputs, and the stages alone
    found += [Point(f"drawn_all_{short(weakest)}_{name}", sizes, restored(name), Order("drawn", "all", weakest))
              for name, sizes in variants.items()]
    found += [Point(f"drawn_all_{short(weakest)}_abcf_pass47_small_weak_{name}", base | sizes, four,
                    Order("drawn", "all", weakest)) for name, sizes in drives.items()]
    found += unrestored(weakest)

    # The stronger stages on the base point, jimco_inv_1 also in the other orders and on two variants
    found += [based("drawn", staged, inverter) for inverter in STAGE_INVERTERS[1:] for staged in STAGED]
    found += [based(order, staged, STAGE_INVERTERS[1]) for order in ("tree", "ends") for staged in STAGED]
    found += [Point(f"drawn_all_{short(STAGE_INVERTERS[1])}_{name}", variants[name], restored(name),
                    Order("drawn", "all", STAGE_INVERTERS[1])) for name in ("abcf_pass30_small_weak", "all_pass47_small_weak")]
    found += unrestored(STAGE_INVERTERS[1])
    if len(found) > 40 or len({point.name for point in found}) != len(found):
        raise ValueError("the design points must be at most 40, each with its own name")
    return found


# Evaluation

def driven(net):
    """The (stage, pin) of every cell input on a slice net."""
    return [(stage, pin) for stage, module, nets in c52.FIRST.CELLS for pin in golden.CELLS[module.NAME].inputs
            if nets.get(pin) == net]


def tree_outputs():
    """Each connected output net of the XOR-XNOR stages, with its driving stage."""
    return [(net, stage) for stage, module, nets in c52.FIRST.CELLS if module is xorxnor2
            for net in (nets["X"], nets["XN"]) if net]


def tree_wires(layout):
    """Wiring of each connected XOR-XNOR output net in an extracted slice, coupling counted in full."""
    total = cascade.wiring(ROOT / "build" / "extracted" / f"{layout}.spice")
    return {net: total[net.lower()] for net, _ in tree_outputs()}


def routing(point):
    """Wiring of each tree output net in the point's drawn order, less what its cells' own layouts hold on its
    pins."""
    total = cascade.wiring(ROOT / "build" / "extracted" / f"{point.layout}.spice")
    own = {module.NAME: cascade.wiring(ROOT / "build" / "extracted" / f"{module.NAME}.spice")
           for module in (xorxnor2, mux2, xor2)}
    found = {}
    for net, _ in tree_outputs():
        pins = [(module, pin) for _, module, nets in c52.FIRST.CELLS for pin, joined in nets.items() if joined == net]
        found[net] = total[net.lower()] - sum(own[module.NAME].get(pin, 0.0) for module, pin in pins)
    return found


def limit(point, stage):
    if stage in point.restored:
        return RESTORED_LIMIT
    return xorxnor2.MAX_CAPACITANCE["X"]


def layouts(chosen):
    """The drawn orders that the points name, each once."""
    return sorted({point.order for point in chosen if point.order}, key=lambda order: order.name)


def pin_jobs(point, cells, folder):
    """The lone-cell runs that give each driven pin's capacitance range, as the characteriser would write it:
    charge over swing at the fastest slew, with the cell's outputs at 1 fF and, for an XOR-XNOR, also at
    its max_capacitance. A mux's selects move together."""
    wanted = {key for net, _ in tree_outputs() for key in driven(net)}
    jobs = []
    for stage, module, _ in c52.FIRST.CELLS:
        inputs, function, legal = golden.CELLS[module.NAME]
        passed = module is xorxnor2
        cell = run.Cell(cell_name(point, stage), module.PORTS, cells, inputs, function, legal, passed,
                        getattr(module, "SETTLE_PER_FARAD", run.SETTLE_PER_FARAD))
        points = [run.Point(run.SLEWS[0], load) for load in [run.LOADS[0]] + ([limit(point, stage)] if passed else [])]
        moves = {("S", "SN") if pin in ("S", "SN") else (pin,) for pin in inputs if (stage, pin) in wanted}
        for moving in sorted(moves):
            side = [other for other in inputs if other not in moving]
            for levels in product_of(len(side)):
                place = Path(folder) / "pins" / stage / f"{'_'.join(moving)}.{''.join(map(str, levels))}"
                jobs.append((stage, cell, moving, tuple(zip(side, levels)), points, place))
    return jobs


def product_of(count):
    return [tuple((number >> bit) & 1 for bit in range(count)) for number in range(1 << count)]


def pin_ranges(results, corner):
    """Upper end of each driven pin's capacitance range, over its runs, loads and edges."""
    found = {}
    for stage, moving, measured in results:
        for result in measured:
            for pin in moving:
                for edge in ("rise", "fall"):
                    found[stage, pin] = max(found.get((stage, pin), 0.0), abs(result.charges[pin, edge]) / corner.vdd)
    return found


def loads(point, ranges, wiring):
    """Each tree output net's load as OpenSTA reads it, against its driver's limit."""
    found = {}
    for net, stage in tree_outputs():
        pins = driven(net)
        missing = [key for key in pins if key not in ranges]
        if missing:
            raise MeasureError(f"{point.name}: no capacitance for {missing}")
        found[net] = {"driver": stage, "load": sum(ranges[key] for key in pins) + wiring[net],
                      "limit": limit(point, stage)}
    return found


def header(corner, folder):
    """The column's models and conditions as c52_vs_kit takes them from signoff, with ngspice's own
    tolerances, so that the drawn point gives the CI's figures."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(spice.header(corner, [], f"slice sizing at {corner.name}", options=None)[1:]) + "\n")
    return path


def digest(*texts):
    return hashlib.sha256("".join(texts).encode()).hexdigest()[:16]


def evaluate(chosen, corners, work, workers):
    """Every point at every corner, its runs side by side in one pool: the slice column against the kit
    column on the CI's vectors, each input's charge in every side state, and each driven pin's capacitance.

    A point whose netlists and conditions match a kept result is read from it, so that a run that stopped
    can go on."""
    steps = column.vectors(VECTORS, BITS, SEED)
    runs = column.pieces(steps)
    slice_orders.build(layouts(chosen))
    buffer = ROOT / "build" / "extracted" / "sg13g2_buf_1.spice"
    found = {}

    # Each header is written once, before any run reads it
    heads = {corner.name: header(corner, work / "kit" / corner.name) for corner in corners}
    with ThreadPoolExecutor(workers) as pool:
        kit = {corner.name: [pool.submit(column.piece, heads[corner.name], column.netlists("kit"), piece, BITS,
                                         column.PERIODS[corner.name], work / "kit" / corner.name / f"piece{index}",
                                         "kit")
                             for index, piece in enumerate(runs)] for corner in corners}

        # The kit column is read before any point starts, so that a failed kit run stops the study at once
        kit_vectors = {name: [vector for future in futures for vector in future.result()]
                       for name, futures in kit.items()}
        pending = {}
        for point in chosen:
            folder = work / point.name
            folder.mkdir(parents=True, exist_ok=True)
            netlist, cells = folder / "slice.spice", folder / "cells.spice"
            netlist.write_text(write(point))
            cells.write_text(write_cells(point))
            column.check_slice_ports(netlist)
            key = digest(netlist.read_text(), cells.read_text(), f"{VECTORS} {BITS} {SEED}",
                         " ".join(corner.name for corner in corners))
            kept = folder / "figures.json"
            if kept.exists() and json.loads(kept.read_text()).get("key") == key:
                found[point.name] = json.loads(kept.read_text())["corners"]
                continue
            jobs = {}
            for corner in corners:
                place = folder / corner.name
                head = header(corner, place)
                jobs[corner.name] = {
                    "column": [pool.submit(column.piece, head, [netlist, buffer], piece, BITS,
                                           column.PERIODS[corner.name], place / "column" / f"piece{index}", "slices")
                               for index, piece in enumerate(runs)],
                    "charge": {pin: pool.submit(charge.walk, corner, netlist, pin, place / "charge" / pin)
                               for pin in charge.INPUTS},
                    "pins": [(stage, moving, pool.submit(run.transients, cell, corner, moving, state, points, where))
                             for stage, cell, moving, state, points, where in pin_jobs(point, cells, place)]}
            pending[point.name] = (point, key, jobs)

        for name, (point, key, jobs) in pending.items():
            figures = {}
            for corner in corners:
                job = jobs[corner.name]

                # A point that does not settle right, or whose run fails, fails its corner, and the study goes on
                try:
                    vectors = [vector for future in job["column"] for vector in future.result()]
                    ranges = pin_ranges([(stage, moving, future.result()) for stage, moving, future in job["pins"]],
                                        corner)
                    figures[corner.name] = {
                        "column": column.figures(vectors, kit_vectors[corner.name]),
                        "charge": {pin: charge.extremes(future.result()) for pin, future in job["charge"].items()},
                        "loads": loads(point, ranges, routing(point))}
                except (MeasureError, column.ColumnError, spice.SpiceError) as error:
                    figures[corner.name] = {"error": str(error)}
            (work / name / "figures.json").write_text(json.dumps({"key": key, "corners": figures}, indent=1) + "\n")
            found[name] = figures
            print(f"{name}: done", flush=True)
    return found


def verdict(figures):
    """Whether a point is right everywhere and inside the rules, and the figures it is ranked by."""
    corners = figures.values()
    if any("error" in corner for corner in corners):
        return {"right": False, "fit": False}
    right = all(corner["column"]["wrong_vectors"] == 0 and corner["column"]["late_vectors"] == 0 for corner in corners)
    spread = max(value["ratio"] for corner in corners for value in corner["charge"].values())
    over = max(value["load"] / value["limit"] for corner in corners for value in corner["loads"].values())
    noise = sum(corner["column"]["peak_misses"] + corner["column"]["rms_misses"] for corner in corners)
    delay = max(corner["column"]["worst_ratio"] for corner in corners)
    return {"right": right, "spread": spread, "over": over, "noise": noise, "delay": delay,
            "energy": max(corner["column"]["energy_ratio"] for corner in corners),
            "fit": right and spread <= CHARGE_SPREAD and over <= 1}


def ranked(found):
    """The points that fit, by fewest noise misses, then lowest worst delay."""
    fits = [(name, verdict(figures)) for name, figures in found.items() if verdict(figures)["fit"]]
    return [name for name, _ in sorted(fits, key=lambda item: (item[1]["noise"], item[1]["delay"]))]


def mismatch(point, work, workers):
    """The cascade bench with the point's cells at ss and sf, SAMPLES mismatch samples each: wrong and late
    levels by section and sample."""
    folder = work / point.name
    extracted = ROOT / "build" / "extracted"
    stages = {pin: inverter.NAME for pin, inverter in point.order.stages().items()} if point.order else {}
    netlists = [folder / "cells.spice", extracted / "sg13g2_buf_1.spice"]
    netlists += [extracted / f"{name}.spice" for name in sorted(set(stages.values()))]
    cells = {stage: cell_name(point, stage) for stage, _, _ in c52.FIRST.CELLS}
    jobs = [(process, seed) for process in SKEWED for seed in range(1, SAMPLES + 1)]
    vectors = cascade.walk()

    # Samples kept from a run with the same cells, stages and bench are read again
    key = digest(*(path.read_text() for path in netlists), cascade.deck(vectors, cells=cells, stages=stages),
                 " ".join(f"{process} {seed}" for process, seed in jobs))
    kept = folder / "mismatch.json"
    if kept.exists() and json.loads(kept.read_text()).get("key") == key:
        return {(process, seed): (errors, late) for process, seed, errors, late in json.loads(kept.read_text())["samples"]}

    def one(job):
        process, seed = job
        found = cascade.run(SKEWED[process], netlists, folder / "cascade" / f"{process}_{seed}", seed, vectors,
                            cells=cells, stages=stages)
        return found["errors"], found["late"]

    with ThreadPoolExecutor(workers) as pool:
        found = dict(zip(jobs, pool.map(one, jobs)))
    kept.write_text(json.dumps({"key": key, "samples": [[*job, *counts] for job, counts in found.items()]}) + "\n")
    return found


# Report

def described(point):
    """A point's sizes that differ from the drawn ones, as text."""
    sizes = "; ".join(f"{stage} {group} {width:g}/{length:g}" for (stage, group), (width, length) in sorted(point.sizes.items()))
    return sizes or "drawn"


def plot(found, path):
    """Worst delay ratio against noise misses (peak and RMS at both corners) of every point, the points that
    fit in green."""
    width, height, margin = 640, 400, 60
    shown = {name: verdict(figures) for name, figures in found.items() if verdict(figures).get("right") is not None
             and all("error" not in corner for corner in figures.values())}
    noise = {name: shown[name]["noise"] for name in shown}
    delays = {name: shown[name]["delay"] for name in shown}
    low, high = min(delays.values()), max(delays.values())
    top = max(max(noise.values()), 1)
    x = lambda value: margin + (value - low) / max(high - low, 1e-9) * (width - 2 * margin)
    y = lambda value: height - margin - value / top * (height - 2 * margin)
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="DejaVu Sans" font-size="12">', f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{margin}" y1="{height - margin}" x2="{width - margin}" y2="{height - margin}" stroke="grey"/>',
             f'<line x1="{margin}" y1="{margin}" x2="{margin}" y2="{height - margin}" stroke="grey"/>',
             f'<text x="{width / 2}" y="{height - 20}" text-anchor="middle">worst delay over the kit column\'s, '
             f'{low:.2f} to {high:.2f}</text>',
             f'<text x="20" y="{height / 2}" transform="rotate(-90 20 {height / 2})" text-anchor="middle">'
             f'noise misses at both corners, 0 to {top}</text>']
    for name in shown:
        colour = "#208040" if shown[name]["fit"] else "#c03020"
        lines += [f'<circle cx="{x(delays[name]):.1f}" cy="{y(noise[name]):.1f}" r="4" fill="{colour}"/>',
                  f'<text x="{x(delays[name]) + 6:.1f}" y="{y(noise[name]) - 6:.1f}" font-size="9">{name}</text>']
    Path(path).write_text("\n".join(lines + ["</svg>"]) + "\n")


def staging(point):
    """A point's input stage and order, as text."""
    if not point.order:
        return "none", "as drawn"
    order = point.order
    return f"{order.inverter} on {' '.join(STAGED[order.staged])}", order.order


def wire_table(chosen_points):
    """The wire on each connected XOR-XNOR output net of every drawn order, and of the drawn slice."""
    nets = [net for net, _ in tree_outputs()]
    drawn = tree_wires(c52.NAME)
    lines = ["| Layout | Order | Input stage | " + " | ".join(nets) + " | Sum | Sum over the drawn slice's |",
             "|" + "---|" * (len(nets) + 5)]
    rows = [(c52.NAME, "as drawn", "none")]
    rows += [(order.name, order.order, f"{order.inverter} on {' '.join(STAGED[order.staged])}")
             for order in layouts(chosen_points)]
    for name, order, stage in rows:
        wires = tree_wires(name)
        lines.append(f"| {name} | {order} | {stage} | " + " | ".join(f"{wires[net] * 1e15:.1f}" for net in nets)
                     + f" | {sum(wires.values()) * 1e15:.1f} | {sum(wires.values()) / sum(drawn.values()):.2f} |")
    return lines


def report(chosen_points, found, samples, choice, revision, svg):
    names = [point.name for point in chosen_points]
    drawn = sum(tree_wires(c52.NAME).values())
    lines = [f"<!-- Written by python -m jimco.benches.slice_sizing at commit {revision}; do not edit. -->",
             "# Sizing the (5:2) slice", "",
             "Each design point is a schematic netlist of jimco_c52_slice, written by jimco/benches/slice_netlist.py, "
             "with an input stage: an inverter cell between each staged input and the XOR-XNOR pins it reaches, "
             "while the muxes keep their data pins on the slice input. Every point names a cell order, which "
             "jimco/benches/slice_orders.py draws with the stage's inverter cells in place and `signoff extract` "
             "extracts; the netlist takes that extraction's wiring and its input stages as extracted. "
             f"It runs as a {BITS}-bit column against the kit column on "
             f"the CI's {VECTORS} vectors (seed {SEED}) at both corners, as c52_vs_kit does, so the inverters' "
             "charge is part of the measured supply. Each input's charge over "
             "swing is taken in all 64 of its side states at the characteriser's lightest point, and each XOR-XNOR "
             "output's load is the upper ends of its driven pins' capacitance ranges, from lone-cell runs of the "
             "point's cells as the characteriser would write them, plus its order's routing on that net. "
             f"A point fits when it is right at both corners, its inputs' charge stays within a factor of "
             f"{CHARGE_SPREAD} from least to most, and no load passes its driver's max_capacitance (23.4 fF for an "
             f"unrestored XOR-XNOR, {RESTORED_LIMIT * 1e15:g} fF behind a restoring "
             "pair). Fitting points are ranked by fewest peak and RMS misses at both corners, then by the lowest "
             f"worst delay ratio, and the best three run the cascade bench at ss and sf with {SAMPLES} mismatch "
             "samples each. A point whose netlists, vectors and corners match a result kept by an earlier run of "
             "the study, and a mismatch run whose cells and bench match kept samples, are read from what was kept "
             "and not run again.", "",
             "## Design points", "",
             "| Point | Order | Input stage | Restored stages | Sizes that differ from the drawn (W/L, um) |",
             "|---|---|---|---|---|"]
    for point in chosen_points:
        stage, order = staging(point)
        lines.append(f"| {point.name} | {order} | {stage} | {' '.join(sorted(point.restored)) or 'none'} | "
                     f"{described(point)} |")

    lines += ["", "## Wiring", "", "Wire on each connected XOR-XNOR output net in fF, coupling counted in full.", ""]
    lines += wire_table(chosen_points)

    lines += ["", "## Figures", "",
              "| Point | Corner | Wrong | Late | Delay over kit | Energy over kit | Peak misses | RMS misses | "
              "Widest input spread | Heaviest load over limit |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        for corner, figures in found[name].items():
            if "error" in figures:
                lines.append(f"| {name} | {corner} | {figures['error']} | | | | | | | |")
                continue
            col = figures["column"]
            widest = max(figures["charge"].items(), key=lambda item: item[1]["ratio"])
            heaviest = max(figures["loads"].items(), key=lambda item: item[1]["load"] / item[1]["limit"])
            lines.append(f"| {name} | {corner} | {col['wrong_vectors']} | {col['late_vectors']} | "
                         f"{col['worst_ratio']:.3f} | {col['energy_ratio']:.3f} | {col['peak_misses']} | "
                         f"{col['rms_misses']} | {widest[0]} {widest[1]['least'] * 1e15:.1f} to "
                         f"{widest[1]['most'] * 1e15:.1f} fF ({widest[1]['ratio']:.2f}) | {heaviest[0]} "
                         f"{heaviest[1]['load'] * 1e15:.1f} of {heaviest[1]['limit'] * 1e15:.1f} fF |")

    lines += ["", "## Rules and ranking", "",
              "| Point | Right | Widest spread | Heaviest load over limit | Noise misses | Worst delay ratio | "
              "Highest energy ratio | Tree wire over the drawn slice's | Fits |", "|---|---|---|---|---|---|---|---|---|"]
    for point in chosen_points:
        name = point.name
        wire = sum(tree_wires(point.layout).values()) / drawn
        figures = verdict(found[name])
        if "spread" not in figures:
            lines.append(f"| {name} | no | | | | | | {wire:.2f} | no |")
            continue
        lines.append(f"| {name} | {'yes' if figures['right'] else 'no'} | {figures['spread']:.2f} | "
                     f"{figures['over']:.2f} | {figures['noise']} | {figures['delay']:.3f} | {figures['energy']:.3f} | "
                     f"{wire:.2f} | {'yes' if figures['fit'] else 'no'} |")

    lines += ["", "## Mismatch", ""]
    if samples:
        lines += ["| Point | ss samples wrong or late | sf samples wrong or late |", "|---|---|---|"]
        for name, found_samples in samples.items():
            counts = {process: sum(1 for (section, _), (errors, late) in found_samples.items()
                                   if section == process and (errors or late)) for process in SKEWED}
            lines.append(f"| {name} | {counts['ss']} of {SAMPLES} | {counts['sf']} of {SAMPLES} |")
    else:
        lines.append("No point fits, so no point ran the mismatch samples.")

    lines += ["", "## Choice", "", choice, "", f"![Worst delay ratio against noise misses]({svg})"]
    return "\n".join(lines) + "\n"


def needs(point):
    """The cells that a point needs beyond the drawn ones, in words."""
    parts = []
    if point.order:
        parts.append(f"{point.order.inverter} on {', '.join(STAGED[point.order.staged])} in the order "
                     f"{point.order.order}")
    for stage in sorted(point.restored):
        sizes = ", ".join(f"{group} {width:g}/{length:g} um" for (where, group), (width, length)
                          in sorted(point.sizes.items()) if where == stage)
        parts.append(f"a restored XOR-XNOR at {stage} with {sizes or 'the drawn sizes'}")
    resized = sorted({stage for stage, _ in point.sizes} - set(point.restored))
    parts += [f"{stage} at " + ", ".join(f"{group} {width:g}/{length:g} um" for (where, group), (width, length)
                                         in sorted(point.sizes.items()) if where == stage) for stage in resized]
    return "; ".join(parts) or "no cell beyond the drawn ones"


def choose(found, samples, chosen_points=()):
    """The chosen point's name and the reasons, in words."""
    order = ranked(found)
    if not order:
        return None, ("No design point is right at both corners and inside the three rules, so none is chosen. "
                      "The table above gives what each point missed.")
    clean = [name for name in order[:3] if name in samples
             and not any(errors or late for errors, late in samples[name].values())]
    if not clean:
        return None, (f"Of the best three fitting points ({', '.join(order[:3])}), none ran every mismatch sample at "
                      "ss and sf without a wrong or late level, so none is chosen.")
    name = clean[0]
    figures = verdict(found[name])
    text = (f"The chosen point is {name}: right at both corners and over every mismatch sample at ss and sf, with "
            f"the input charge within a factor of {figures['spread']:.2f}, its heaviest load at {figures['over']:.2f} "
            f"of its limit, {figures['noise']} noise misses over both corners and a worst delay of "
            f"{figures['delay']:.3f} times the kit column's.")
    if figures["noise"]:
        text += (" No fitting point reached zero noise misses, so the rows noise_peak and noise_rms stay on the "
                 "pending list with this point's counts.")
    point = next((point for point in chosen_points if point.name == name), None)
    if point:
        text += f" It needs {needs(point)}."
    return name, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jimco.benches.slice_sizing")
    parser.add_argument("--points", nargs="*", help="names of the points to run (default: all)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "slice_sizing")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results")
    parser.add_argument("--workers", type=int, default=spice.cores())
    args = parser.parse_args(argv)

    # The commit is read before anything is written, so that the run's own outputs do not count as changes
    revision = commit()
    every = points()
    unknown = set(args.points or []) - {point.name for point in every}
    if unknown:
        parser.error(f"unknown points {' '.join(sorted(unknown))}")
    chosen = [point for point in every if not args.points or point.name in args.points]
    corners = list(spice.corners().values())
    try:
        found = evaluate(chosen, corners, args.work, args.workers)
        samples = {name: mismatch(next(point for point in chosen if point.name == name), args.work, args.workers)
                   for name in ranked(found)[:3]}
    except (MeasureError, column.ColumnError, spice.SpiceError, slice_orders.OrderError, NetlistError,
            ValueError) as error:
        print(f"slice_sizing: {error}", file=sys.stderr)
        return 1
    name, choice = choose(found, samples, chosen)
    args.out.mkdir(parents=True, exist_ok=True)
    plot(found, args.out / "slice_sizing.svg")
    (args.out / "slice_sizing.md").write_text(report(chosen, found, samples, choice, revision, "slice_sizing.svg"))
    print(choice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
