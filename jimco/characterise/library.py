"""Characterises the row cells at one corner and writes their Liberty file."""

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jimco.benches import charge
from jimco.characterise import arcs, cones, liberty, run, spice
from jimco.characterise.measure import MeasureError, slowest

COMMAND = "python -m jimco.characterise"

# A slice arc may take a state already run for another arc of its input if that state is this close to its slowest
NEAR = 0.01
OPPOSITE = {"rise": "fall", "fall": "rise"}

# The when of an arc that holds in every state, such as an inverter's, which Liberty leaves out
ALWAYS = "1"


@dataclass(frozen=True)
class Job:
    cell: str
    moving: tuple
    state: tuple
    points: tuple

    @property
    def label(self):
        state = "_".join(f"{pin}{value}" for pin, value in self.state) or "none"
        return f"{'_'.join(self.moving)}.{state}.{len(self.points)}"


def canonical(moving, state):
    """Runs are shared by pins that move together; the first in name order rises first."""
    return tuple(sorted(moving)), tuple(state)


def window(group_pin, moving, edge):
    """The run's window in which group_pin makes edge."""
    return edge if group_pin == moving[0] else OPPOSITE[edge]


class Characterisation:
    def __init__(self, modules, corner, extracted, folder, workers=None):
        self.modules = {module.NAME: module for module in modules}
        self.cells = {name: run.Cell.of(module, Path(extracted) / f"{name}.spice") for name, module in self.modules.items()}
        self.corner = corner
        self.folder = Path(folder) / corner.name
        self.workers = workers or spice.cores()
        self.results = {}
        self.walks = {}
        self.timing_groups = {}
        self.counts = {name: 0 for name in self.modules}

    def simulate(self, jobs, pool=None):
        """Runs each state's points that no earlier run holds, so that a point swept at the grid's ends is not
        simulated again with the rest of the grid."""
        wanted = {}
        for job in jobs:
            points = wanted.setdefault((job.cell, job.moving, job.state), [])
            points += [point for point in job.points
                       if point not in points and (job.cell, job.moving, job.state, point) not in self.results]
        jobs = [Job(*key, tuple(points)) for key, points in wanted.items() if points]

        def one(job):
            cell = self.cells[job.cell]
            return job, run.transients(cell, self.corner, job.moving, job.state, list(job.points),
                                       self.folder / job.cell / job.label)

        def keep(finished):
            for job, found in finished:
                for point, result in zip(job.points, found):
                    self.results[job.cell, job.moving, job.state, point] = result
                self.counts[job.cell] += len(job.points)

        if pool is not None:
            keep(pool.map(one, jobs))
            return
        with ThreadPoolExecutor(self.workers) as own:
            keep(own.map(one, jobs))

    def walk(self, name, pin):
        """Charge over swing of a grouped slice's input in every side state, from one run at the lightest point."""
        found = charge.walk(self.corner, self.cells[name].netlist, pin, self.folder / name / f"charge_{pin}")
        self.counts[name] += 1
        return found

    def runs(self, cell, moving, state, points):
        moving, state = canonical(moving, state)
        return [self.results[cell, moving, state, point] for point in points]

    def grouped(self, name):
        return getattr(self.modules[name], "GROUPED_ARCS", False)

    def groups(self, name):
        """Timing groups by when condition, or by sense over grouped side states where the slice asks for it."""
        if name not in self.timing_groups:
            self.timing_groups[name] = cones.groups(self.modules[name]) if self.grouped(name) else arcs.groups(name)
        return self.timing_groups[name]

    def plan(self):
        """Side states swept at two points, then the slowest over the grid, then the quiet toggles. A grouped
        slice sweeps only its grouped states, so each of its inputs also walks through every side state for its
        capacitance."""
        sweeps = [Job(name, *canonical(group.moving, state), self.ends(name))
                  for name in self.cells for group in self.groups(name)
                  if len(group.states) > 1 or self.grouped(name) for state in group.states]
        walks = [(name, pin) for name in self.cells if self.grouped(name) for pin in self.cells[name].inputs]

        # The walks are the longest runs, so they start first
        with ThreadPoolExecutor(self.workers) as pool:
            walked = [pool.submit(self.walk, name, pin) for name, pin in walks]
            self.simulate(sweeps, pool)
            for (name, pin), future in zip(walks, walked):
                self.walks.setdefault(name, {})[pin] = future.result()
        self.chosen = {}
        jobs = []
        for name in self.cells:
            grid, ends = tuple(self.cells[name].grid()), self.ends(name)
            arcs_chosen = self.slowest_of_arcs(name, ends) if self.grouped(name) else None
            for group in self.groups(name):
                if arcs_chosen is not None:
                    states = arcs_chosen[group]
                else:
                    states = self.slowest_states(name, group, ends) if len(group.states) > 1 else list(group.states)
                self.chosen[name, group] = states
                jobs += [Job(name, *canonical(group.moving, state), grid) for state in states]
            jobs += [Job(name, *canonical(item.moving, item.state), self.quiet_points(name)) for item in self.quiet(name)]
        self.simulate(jobs)
        self.leakages = {}
        with ThreadPoolExecutor(self.workers) as pool:
            for name, found in zip(self.cells, pool.map(
                    lambda name: run.leakage(self.cells[name], self.corner, self.folder / name / "leakage"), self.cells)):
                self.leakages[name] = found

    def ends(self, name):
        """The smallest and the largest point of the cell's grid, where side states are swept."""
        grid = self.cells[name].grid()
        return grid[0], grid[-1]

    def quiet_points(self, name):
        cell = self.cells[name]
        return tuple(run.Point(slew, cell.loads[0]) for slew in cell.slews)

    def quiet(self, name):
        found = []
        for item in arcs.quiet(name):
            if canonical(item.moving, item.state) not in [canonical(other.moving, other.state) for other in found]:
                found.append(item)
        return found

    def slowest_states(self, name, group, points):
        """The states that are slowest for either output edge at either of the two points."""
        chosen = []
        for index, _ in enumerate(points):
            for edge in ("rise", "fall"):
                delays = {}
                for state in group.states:
                    moving, _ = canonical(group.moving, state)
                    result = self.runs(name, group.moving, state, points)[index]
                    delays[state] = result.delays[group.output, window(group.pin, moving, edge)]
                picked = slowest(delays)
                if picked not in chosen:
                    chosen.append(picked)
        return chosen

    def slowest_of_arcs(self, name, points):
        """A slice's states: for each input, output and output edge, the slowest at either point over both
        senses, because a slice's arc carries no when and its table holds the slowest of all side states.

        A state that another arc of the pin already takes is used instead where it comes within NEAR of the
        slowest, so that one run over the grid serves several arcs."""
        groups = self.groups(name)
        chosen = {group: [] for group in groups}
        taken = {}
        for arc in dict.fromkeys((group.pin, group.output) for group in groups):
            mine = [group for group in groups if (group.pin, group.output) == arc]
            for index, _ in enumerate(points):
                for out_edge in ("rise", "fall"):
                    delays = {}
                    for group in mine:
                        in_edge = out_edge if group.sense == "positive_unate" else OPPOSITE[out_edge]
                        for state in group.states:
                            moving, _ = canonical(group.moving, state)
                            result = self.runs(name, group.moving, state, points)[index]
                            delays[group, state] = result.delays[group.output, window(group.pin, moving, in_edge)]
                    limit = delays[slowest(delays)] * (1 - NEAR)
                    shared = {key: value for key, value in delays.items()
                              if key[1] in taken.get(arc[0], []) and value >= limit}
                    group, state = slowest(shared or delays)
                    if state not in chosen[group]:
                        chosen[group].append(state)
                    taken.setdefault(arc[0], []).append(state)
        return chosen

    def table(self, name, group, quantity, in_edge):
        """The slowest chosen state's figure at each grid point, as slews by loads."""
        cell = self.cells[name]
        grid = cell.grid()
        values = np.zeros(len(grid))
        for state in self.chosen[name, group]:
            moving, _ = canonical(group.moving, state)
            results = self.runs(name, group.moving, state, grid)
            found = [getattr(result, quantity)[group.output, window(group.pin, moving, in_edge)] for result in results]
            values = np.maximum(values, found)
        return values.reshape(len(cell.slews), len(cell.loads))

    def energy(self, name, group, in_edge):
        """Internal energy of the output's edge from in_edge, shared among the outputs that switch.

        It counts the supplies alone, so where an input charges the load through a pass device it
        can be negative. What the input gives is its pin's charge, in the capacitance ranges."""
        cell = self.cells[name]
        grid = cell.grid()
        tables = []
        for state in self.chosen[name, group]:
            moving, _ = canonical(group.moving, state)
            results = self.runs(name, group.moving, state, grid)
            edge = window(group.pin, moving, in_edge)
            after = dict(state) | {group.pin: int(in_edge == "rise")}
            if group.partner:
                after[group.partner] = 1 - after[group.pin]
            watts = self.leakages[name][tuple((pin, after[pin]) for pin in cell.inputs)]
            values = []
            for result in results:
                switching = sum(1 for output in cell.outputs if (output, edge) in result.delays)
                first, second, end = cell.timing(result.point)
                span = (second - first) if edge == "rise" else (end - second)
                drawn = result.supply[edge]
                load = switching * result.point.load * self.corner.vdd ** 2 / 2
                values.append((drawn - load - watts * span) / switching)
            tables.append(values)
        return np.mean(tables, axis=0).reshape(len(cell.slews), len(cell.loads))

    def capacitances(self, name, pin, load):
        """Charge over swing of the pin's own source at the fastest slew and the given load, by edge. A walked
        pin takes its walk at the lightest load."""
        found = {"rise": [], "fall": []}
        if pin in self.walks.get(name, {}) and load == self.cells[name].loads[0]:
            for edges in self.walks[name][pin].values():
                found["rise"].append(edges["rise"])
                found["fall"].append(edges["fall"])
            return found
        point = run.Point(self.cells[name].slews[0], load)
        for (cell, moving, _, at), result in self.results.items():
            if cell == name and pin in moving and at == point:
                found["rise"].append(abs(result.charges[pin, "rise"]) / self.corner.vdd)
                found["fall"].append(abs(result.charges[pin, "fall"]) / self.corner.vdd)
        if not found["rise"]:
            raise MeasureError(f"{name}: no run moves {pin} at {point}")
        return found

    def quiet_energy(self, name, item, in_edge):
        cell = self.cells[name]
        moving, _ = canonical(item.moving, item.state)
        points = self.quiet_points(name)
        edge = window(item.pin, moving, in_edge)
        after = dict(item.state) | {item.pin: int(in_edge == "rise")}
        if item.partner:
            after[item.partner] = 1 - after[item.pin]
        watts = self.leakages[name][tuple((pin, after[pin]) for pin in cell.inputs)]
        values = []
        for result in self.runs(name, item.moving, item.state, points):
            first, second, end = cell.timing(result.point)
            span = (second - first) if edge == "rise" else (end - second)
            values.append(result.supply[edge] - watts * span)
        return np.array(values)


def middle(values):
    """The geometric mean of the least and the most value, the one value that lies within the same factor of
    both. A median can sit at one end of a skewed set."""
    values = list(values)
    if not values or min(values) <= 0:
        raise MeasureError("a capacitance needs at least one run with a positive charge")
    return (min(values) * max(values)) ** 0.5


def cell_lines(work, name):
    module, cell = work.modules[name], work.cells[name]
    groups = work.groups(name)
    drawing = module.draw()
    delay, energy, energy_input = liberty.templates(cell.slews, cell.loads)
    leak = work.leakages[name]
    lines = [f"  cell ({name}) {{", f"    area : {drawing.width * drawing.height / 1e6:.4f};"]
    if getattr(module, "DONT_USE", False):
        lines.append("    dont_use : true;")
    lines.append(f"    cell_leakage_power : {liberty.number(np.mean(list(leak.values())) / liberty.LEAKAGE)};")

    # A cell without inputs, such as a tie, has one state, which cell_leakage_power gives
    for state, watts in leak.items() if cell.inputs else ():
        lines += ["    leakage_power () {", f'      when : "{arcs.condition(state).replace(" ", "")}";',
                  f"      value : {liberty.number(watts / liberty.LEAKAGE)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]

    # The slices' NMOS bodies are on SUB, a port of its own that the block ties to VSS
    if "SUB" in cell.ports:
        lines += ["    pg_pin (SUB) {", "      pg_type : pwell;", "      voltage_name : VSS;", "    }"]

    limits = getattr(module, "MAX_CAPACITANCE", {})
    for pin in cell.inputs:
        light = work.capacitances(name, pin, cell.loads[0])

        # A slice's inputs feed chains of pass devices, whose charge depends on the side state, so they carry
        # the middle of their runs and a range.
        typical = middle if "SUB" in cell.ports else max
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {liberty.number(typical(light['rise'] + light['fall']) / liberty.CAP)};",
                  f"      rise_capacitance : {liberty.number(typical(light['rise']) / liberty.CAP)};",
                  f"      fall_capacitance : {liberty.number(typical(light['fall']) / liberty.CAP)};"]
        if "SUB" in cell.ports:
            lines += [f"      {edge}_capacitance_range ({liberty.number(min(light[edge]) / liberty.CAP)}, "
                      f"{liberty.number(max(light[edge]) / liberty.CAP)});" for edge in ("rise", "fall")]
        if cell.passed and limits:
            heavy = work.capacitances(name, pin, max(limits.values()))
            for edge in ("rise", "fall"):
                lines.append(f"      {edge}_capacitance_range ({liberty.number(min(light[edge]) / liberty.CAP)}, "
                             f"{liberty.number(max(heavy[edge]) / liberty.CAP)});")
        for item in [item for item in work.quiet(name) if item.pin == pin or item.partner == pin]:
            if item.pin != pin:
                item = arcs.Quiet(pin, item.pin, item.when, item.state)
            lines += ["      internal_power () {", f'        when : "{item.when.replace(" ", "")}";',
                      "        related_pg_pin : VDD;"]
            for edge in ("rise", "fall"):
                lines += liberty.table(f"{edge}_power", energy_input, cell.slews, None,
                                       work.quiet_energy(name, item, edge), liberty.ENERGY, 8)
            lines.append("      }")
        lines.append("    }")

    functions = module.LIBERTY
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{functions[output]}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {liberty.number(limits.get(output, cell.loads[-1]) / liberty.CAP)};"]
        if work.grouped(name):
            lines += slice_arcs(work, name, [group for group in groups if group.output == output])
            lines.append("    }")
            continue
        for group in [group for group in groups if group.output == output]:
            lines += timing_lines(work, name, group)
        lines += default_arcs(work, name, [group for group in groups if group.output == output])
        for group in [group for group in groups if group.output == output]:
            lines += ["      internal_power () {", f'        related_pin : "{group.pin}";']
            if group.when != ALWAYS:
                lines.append(f'        when : "{group.when.replace(" ", "")}";')
            lines.append("        related_pg_pin : VDD;")
            for out_edge in ("rise", "fall"):
                in_edge = out_edge if group.sense == "positive_unate" else OPPOSITE[out_edge]
                lines += liberty.table(f"{out_edge}_power", energy, cell.slews, cell.loads,
                                       work.energy(name, group, in_edge), liberty.ENERGY, 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def slice_arcs(work, name, groups):
    """One arc from each input without a when, at its slowest side-state group, and its internal energy."""
    cell = work.cells[name]
    _, energy, _ = liberty.templates(cell.slews, cell.loads)
    lines = []
    for pin in dict.fromkeys(group.pin for group in groups):
        mine = [group for group in groups if group.pin == pin]
        lines += default_arcs(work, name, mine) if len(mine) > 1 else timing_lines(work, name, mine[0], False)
        lines += ["      internal_power () {", f'        related_pin : "{pin}";', "        related_pg_pin : VDD;"]
        for out_edge in ("rise", "fall"):
            tables = [work.energy(name, group, out_edge if group.sense == "positive_unate" else OPPOSITE[out_edge])
                      for group in mine if work.chosen[name, group]]
            lines += liberty.table(f"{out_edge}_power", energy, cell.slews, cell.loads, np.mean(tables, axis=0),
                                   liberty.ENERGY, 8)
        lines.append("      }")
    return lines


def timing_lines(work, name, group, conditional=True):
    cell = work.cells[name]
    delay, _, _ = liberty.templates(cell.slews, cell.loads)
    lines = ["      timing () {", f'        related_pin : "{group.pin}";', f"        timing_sense : {group.sense};",
             "        timing_type : combinational;"]
    if conditional and group.when != ALWAYS:
        lines += [f'        when : "{group.when.replace(" ", "")}";',
                  f'        sdf_cond : "{liberty.sdf_condition(group.when)}";']
    for out_edge in ("rise", "fall"):
        in_edge = out_edge if group.sense == "positive_unate" else OPPOSITE[out_edge]
        lines += liberty.table(f"cell_{out_edge}", delay, cell.slews, cell.loads,
                               work.table(name, group, "delays", in_edge), liberty.TIME, 8)
        lines += liberty.table(f"{out_edge}_transition", delay, cell.slews, cell.loads,
                               work.table(name, group, "slews", in_edge), liberty.TIME, 8)
    return lines + ["      }"]


def default_arcs(work, name, groups):
    """A non-unate arc without a when for each pin whose arcs have both senses, at the slower of them."""
    cell = work.cells[name]
    delay, _, _ = liberty.templates(cell.slews, cell.loads)
    lines = []
    for pin in dict.fromkeys(group.pin for group in groups):
        mine = [group for group in groups if group.pin == pin]
        if {group.sense for group in mine} != {"positive_unate", "negative_unate"}:
            continue
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_sense : non_unate;",
                  "        timing_type : combinational;"]
        for out_edge in ("rise", "fall"):
            for quantity, form in (("delays", f"cell_{out_edge}"), ("slews", f"{out_edge}_transition")):
                worst = np.max([work.table(name, group, quantity, out_edge if group.sense == "positive_unate"
                                           else OPPOSITE[out_edge]) for group in mine], axis=0)
                lines += liberty.table(form, delay, cell.slews, cell.loads, worst, liberty.TIME, 8)
        lines.append("      }")
    return lines


def write(work, path):
    name = f"jimco_{work.corner.name}"
    grids = list(dict.fromkeys((cell.slews, cell.loads) for cell in work.cells.values()))
    lines = liberty.header(name, work.corner, grids, f"{COMMAND} --corner {work.corner.name}")
    for cell in work.cells:
        lines += cell_lines(work, cell)
    lines.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def summary(work):
    """Transient counts and the chosen side states, for the log and the datasheets."""
    return {"corner": work.corner.name, "transients": work.counts,
            "chosen": {f"{name} {group.pin}->{group.output} {group.sense} when {group.when}": [dict(state) for state in states]
                       for (name, group), states in work.chosen.items()}}


def dump(work, path):
    Path(path).write_text(json.dumps(summary(work), indent=1) + "\n")


# Measurements of a Result, each keyed by an edge or by a pin or output and an edge
MEASURED = ("delays", "slews", "supply", "sources", "charges")


def save(work, path):
    """Every point simulated, so that a test that needs one of them reads it instead of running it again."""
    records = []
    for (cell, moving, state, point), result in work.results.items():
        record = {"cell": cell, "moving": list(moving), "state": [list(item) for item in state],
                  "point": [point.slew, point.load]}
        for name in MEASURED:
            record[name] = [[*key, value] if isinstance(key, tuple) else [key, value]
                            for key, value in getattr(result, name).items()]
        records.append(record)
    Path(path).write_text(json.dumps(records) + "\n")


def stored(path):
    """The points that save wrote, keyed as Characterisation.results."""
    try:
        records = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}; run make first") from None
    except json.JSONDecodeError:
        raise MeasureError(f"{path} is garbled") from None
    found = {}
    try:
        for record in records:
            point = run.Point(float(record["point"][0]), float(record["point"][1]))
            result = run.Result(point)
            for name in MEASURED:
                getattr(result, name).update({tuple(key) if len(key) > 1 else key[0]: float(value)
                                              for *key, value in record[name]})
            state = tuple((pin, int(level)) for pin, level in record["state"])
            found[record["cell"], tuple(record["moving"]), state, point] = result
    except (KeyError, TypeError, ValueError, IndexError):
        raise MeasureError(f"{path} holds a garbled record") from None
    if not found:
        raise MeasureError(f"{path} holds no point")
    return found


def save_walks(work, path):
    """Every walked pin's charge over swing by side state, for the input load test."""
    records = [{"cell": name, "pin": pin, "state": [list(item) for item in state], "rise": edges["rise"],
                "fall": edges["fall"]}
               for name, pins in work.walks.items() for pin, found in pins.items() for state, edges in found.items()]
    Path(path).write_text(json.dumps(records) + "\n")


def stored_walks(path):
    """The walks that save_walks wrote: {cell: {pin: {state: {"rise": F, "fall": F}}}}."""
    try:
        records = json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}; run make first") from None
    except json.JSONDecodeError:
        raise MeasureError(f"{path} is garbled") from None
    found = {}
    try:
        for record in records:
            state = tuple((pin, int(level)) for pin, level in record["state"])
            edges = {edge: float(record[edge]) for edge in ("rise", "fall")}
            found.setdefault(record["cell"], {}).setdefault(record["pin"], {})[state] = edges
    except (KeyError, TypeError, ValueError, IndexError):
        raise MeasureError(f"{path} holds a garbled record") from None
    if not found:
        raise MeasureError(f"{path} holds no walk")
    return found
