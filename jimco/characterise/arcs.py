"""Timing groups of a cell from its golden function: related pins, senses, when conditions, side states."""

from dataclasses import dataclass
from itertools import product

from jimco import golden


@dataclass(frozen=True)
class Group:
    pin: str
    partner: str | None
    output: str
    sense: str
    when: str
    states: tuple

    @property
    def moving(self):
        return (self.pin, self.partner) if self.partner else (self.pin,)


@dataclass(frozen=True)
class Quiet:
    """An input that toggles while no output moves, for its own internal energy."""
    pin: str
    partner: str | None
    when: str
    state: tuple

    @property
    def moving(self):
        return (self.pin, self.partner) if self.partner else (self.pin,)


def partners(cell):
    """Pins that every legal vector holds at each other's complement (S and SN of the multiplexer)."""
    inputs, _, legal = golden.CELLS[cell]
    vectors = [dict(zip(inputs, values)) for values in product((0, 1), repeat=len(inputs))]
    vectors = [vector for vector in vectors if legal(**vector)]
    found = {}
    for first, second in product(inputs, inputs):
        if first != second and all(vector[first] != vector[second] for vector in vectors):
            found[first] = second
    return found


def condition(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in state) or "1"


def cube(states):
    """The side pins that all states share, as a when condition, if those states are exactly its cube."""
    pins = [pin for pin, _ in states[0]]
    fixed = tuple((pin, value) for pin, value in states[0] if all(dict(state)[pin] == value for state in states))
    return condition(fixed) if 2 ** (len(pins) - len(fixed)) == len(states) else None


def levels(pin, partner, state, value):
    vector = dict(state) | {pin: value}
    if partner:
        vector[partner] = 1 - value
    return vector


def toggles(cell):
    """Each input with its partner and a legal side state, and the outputs before and after it rises."""
    inputs, function, legal = golden.CELLS[cell]
    twin = partners(cell)
    for pin in inputs:
        partner = twin.get(pin)
        side = [other for other in inputs if other not in (pin, partner)]
        for values in product((0, 1), repeat=len(side)):
            state = tuple(zip(side, values))
            low, high = levels(pin, partner, state, 0), levels(pin, partner, state, 1)
            if legal(**low) and legal(**high):
                yield pin, partner, state, function(**low), function(**high)


def groups(cell):
    by_arc = {}
    for pin, partner, state, before, after in toggles(cell):
        for output in before:
            if before[output] != after[output]:
                sense = "positive_unate" if after[output] else "negative_unate"
                by_arc.setdefault((pin, partner, output), {}).setdefault(sense, []).append(state)
    found = []
    for (pin, partner, output), senses in by_arc.items():
        for sense, states in senses.items():
            when = cube(states)
            if when:
                found.append(Group(pin, partner, output, sense, when, tuple(states)))
            else:
                found += [Group(pin, partner, output, sense, condition(state), (state,)) for state in states]
    return found


def quiet(cell):
    """For each input, the side states in which it toggles and no output moves."""
    return [Quiet(pin, partner, condition(state), state)
            for pin, partner, state, before, after in toggles(cell) if before == after]
