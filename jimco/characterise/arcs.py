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


def groups(cell):
    inputs, function, legal = golden.CELLS[cell]
    twin = partners(cell)
    found = []
    for pin in inputs:
        partner = twin.get(pin)
        side = [other for other in inputs if other not in (pin, partner)]
        outputs = function(**levels(pin, partner, [(other, 0) for other in side], 0)).keys() if side else \
            function(**levels(pin, partner, [], 0)).keys()
        for output in outputs:
            by_sense = {}
            for values in product((0, 1), repeat=len(side)):
                state = tuple(zip(side, values))
                low, high = levels(pin, partner, state, 0), levels(pin, partner, state, 1)
                if not (legal(**low) and legal(**high)):
                    continue
                before, after = function(**low)[output], function(**high)[output]
                if before != after:
                    by_sense.setdefault("positive_unate" if after else "negative_unate", []).append(state)
            for sense, states in by_sense.items():
                when = cube(states)
                if when:
                    found.append(Group(pin, partner, output, sense, when, tuple(states)))
                else:
                    found += [Group(pin, partner, output, sense, condition(state), (state,)) for state in states]
    return found


def quiet(cell):
    """For each input, the side states in which it toggles and no output moves."""
    inputs, function, legal = golden.CELLS[cell]
    twin = partners(cell)
    found = []
    for pin in inputs:
        partner = twin.get(pin)
        side = [other for other in inputs if other not in (pin, partner)]
        for values in product((0, 1), repeat=len(side)):
            state = tuple(zip(side, values))
            low, high = levels(pin, partner, state, 0), levels(pin, partner, state, 1)
            if legal(**low) and legal(**high) and function(**low) == function(**high):
                found.append(Quiet(pin, partner, condition(state), state))
    return found
