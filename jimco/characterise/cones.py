"""Side states of a slice's arcs, grouped by the nets that feed the arc's paths from outside them."""

from dataclasses import dataclass
from itertools import product

from jimco import golden
from jimco.characterise.arcs import Group


@dataclass(frozen=True)
class Arc:
    """An input and an output of a slice, with the side states that move the output grouped by key.

    The key is the level of every net that enters a cell on a path from the input to the output
    without coming from the input itself, and of the other input of every XOR-XNOR that a net of
    the path feeds, because a pass-device input loads its driver according to that level. Within a
    group the transition takes the same paths through the same device states and loads, so one
    state stands for all of them."""
    pin: str
    output: str
    keys: tuple
    groups: tuple

    def states(self):
        return [state for _, members in self.groups for state in members]


def cells(module):
    """Each cell of a slice as (inputs by pin, outputs by pin, function, passed), on slice nets; open outputs
    left out. passed marks cells whose inputs drive their outputs through pass devices."""
    found = []
    for _, cell, nets in module.CELLS:
        inputs, function, _ = golden.CELLS[cell.NAME]
        outputs = [port for port in cell.PORTS.split() if port not in inputs and port not in ("VDD", "VSS")]
        found.append(({pin: nets[pin] for pin in inputs}, {pin: nets[pin] for pin in outputs if nets.get(pin)},
                      function, getattr(cell, "PASS_INPUTS", False)))
    return found


def evaluate(module, levels):
    """Every net of the slice for the given input levels."""
    nets = dict(levels)
    pending = cells(module)
    while pending:
        ready = [cell for cell in pending if all(net in nets for net in cell[0].values())]
        if not ready:
            raise ValueError(f"{module.NAME}: nets {sorted({net for cell in pending for net in cell[0].values()} - set(nets))} "
                             "are driven by no cell")
        for inputs, outputs, function, _ in ready:
            values = function(**{pin: nets[net] for pin, net in inputs.items()})
            nets.update({net: values[pin] for pin, net in outputs.items()})
        pending = [cell for cell in pending if cell not in ready]
    return nets


def fanout(module, net):
    """The nets that a change on net can reach, net included."""
    found = {net}
    grown = True
    while grown:
        grown = False
        for inputs, outputs, _, _ in cells(module):
            if set(inputs.values()) & found and not set(outputs.values()) <= found:
                found |= set(outputs.values())
                grown = True
    return found


def side_nets(module, pin, output):
    """Nets that do not depend on pin and enter a cell on a path from pin to output, or a pass-device
    cell that a net of such a path feeds."""
    reached = fanout(module, pin)
    path = {net for net in reached if output in fanout(module, net)}
    found = set()
    for inputs, outputs, _, passed in cells(module):
        on_path = set(inputs.values()) & path and set(outputs.values()) & path
        loaded = set(inputs.values()) & path and passed
        if on_path or loaded:
            found |= {net for net in inputs.values() if net not in reached}
    return tuple(sorted(found))


def arcs(module):
    """Every input to output arc of the slice with its side states grouped."""
    inputs, function, _ = golden.CELLS[module.NAME]
    outputs = list(function(**dict.fromkeys(inputs, 0)))
    found = []
    for pin in inputs:
        side = [other for other in inputs if other != pin]
        for output in outputs:
            keys = side_nets(module, pin, output)
            groups = {}
            for values in product((0, 1), repeat=len(side)):
                state = tuple(zip(side, values))
                low, high = evaluate(module, dict(state) | {pin: 0}), evaluate(module, dict(state) | {pin: 1})
                if low[output] != high[output]:
                    groups.setdefault(tuple(low[net] for net in keys), []).append(state)
            if groups:
                found.append(Arc(pin, output, keys, tuple((key, tuple(members)) for key, members in groups.items())))
    return found


def representatives(arcs_of_pin):
    """Fewest states, chosen greedily in state order, that hold one member of every group of the pin's arcs."""
    open_groups = {(arc.output, key): set(members) for arc in arcs_of_pin for key, members in arc.groups}
    candidates = sorted({state for members in open_groups.values() for state in members})
    chosen = []
    while open_groups:
        best = max(candidates, key=lambda state: (sum(state in members for members in open_groups.values()),
                                                  [-value for _, value in state]))
        chosen.append(best)
        open_groups = {group: members for group, members in open_groups.items() if best not in members}
    return chosen


def groups(module):
    """The slice's arcs as timing groups, one for each sense, holding one state of each side-state group.

    The states are shared among the arcs of a pin where they can be, so that one run serves several arcs."""
    inputs, function, _ = golden.CELLS[module.NAME]
    found = []
    every = arcs(module)
    for pin in inputs:
        mine = [arc for arc in every if arc.pin == pin]
        chosen = representatives(mine)
        for arc in mine:
            senses = {}
            for _, members in arc.groups:
                state = next(state for state in chosen if state in members)
                after = function(**dict(state) | {pin: 1})[arc.output]
                senses.setdefault("positive_unate" if after else "negative_unate", []).append(state)
            found += [Group(pin, None, arc.output, sense, "1", tuple(states)) for sense, states in senses.items()]
    return found
