# ============================================================================
# logic.py: side states and timing arcs of a cell
# ============================================================================

import itertools
from dataclasses import dataclass, field

from ..function import Function
from ..function import FunctionError as LogicError


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass
class Arc:
    """One timing arc: an input edge that moves one output one way, under each side state that allows it."""

    pin: str
    output: str
    sense: str                    # positive_unate or negative_unate
    output_edge: str              # rise or fall
    states: list = field(default_factory=list)     # side states, each {pin: 0 or 1}
    partners: list = field(default_factory=list)   # per state, the one-hot pin that moves against pin, or None

    @property
    def input_edge(self):
        same = self.sense == "positive_unate"
        return self.output_edge if same else {"rise": "fall", "fall": "rise"}[self.output_edge]

    @property
    def name(self):
        return f"{self.pin}_{self.output}_{self.sense.split('_')[0]}_{self.output_edge}"

    def partner(self, number):
        return self.partners[number] if self.partners else None

    def side(self, number):
        """Text of one side state, naming the pin that moves against this arc's pin."""
        partner = self.partner(number)
        return state_text(self.states[number]) + (f" against {partner}" if partner else "")


def state_text(state):
    return "".join(f"{pin}{value}" for pin, value in state.items()) or "none"


def when(state):
    """The Liberty condition of one full input state, as the kit writes it."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def states(pins):
    """Every input state over pins, in binary order with the first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def legal(onehot):
    """The test of an input state: exactly one of the onehot pins high, or any state without them."""
    if not onehot:
        return lambda state: True
    return lambda state: sum(state[pin] for pin in onehot) == 1


def moves(pin, state, onehot):
    """(start, partner) of each legal edge of pin from state, pin rising first.

    A one-hot pin can't move alone, so it moves against each other one-hot pin that keeps the state legal."""
    allowed = legal(onehot)
    found = []
    for start in (0, 1):
        before = {**state, pin: start}
        if not allowed(before):
            continue
        if allowed({**before, pin: 1 - start}):
            found.append((start, None))
            continue
        for other in onehot:
            if other != pin and before[other] != start and allowed({**before, pin: 1 - start, other: start}):
                found.append((start, other))
    return found


def arcs(inputs, outputs, onehot=()):
    """Arcs of a combinational cell. outputs maps each output to its Liberty function text; onehot names
    pins of which exactly one is high."""
    functions = {output: Function(text, inputs, f"output {output}") for output, text in outputs.items()}
    unknown = [pin for pin in onehot if pin not in inputs]
    if unknown or (onehot and len(onehot) < 2):
        raise LogicError(f"one-hot pins {' '.join(onehot)} must be two or more inputs")

    found = []
    for output, function in functions.items():
        for pin in inputs:
            side = [other for other in inputs if other != pin]
            groups = {}
            for state in states(side):
                for start, partner in moves(pin, state, onehot):
                    before = {**state, pin: start}
                    after = {**before, pin: 1 - start}
                    if partner:
                        after[partner] = start
                    low, high = function(before), function(after)
                    if low == high:
                        continue
                    output_edge = "rise" if high > low else "fall"
                    sense = "positive_unate" if (output_edge == "rise") == (start == 0) else "negative_unate"
                    entry = groups.setdefault((sense, output_edge), ([], []))
                    entry[0].append(state)
                    entry[1].append(partner)
            for sense in ("positive_unate", "negative_unate"):
                for output_edge in ("rise", "fall"):
                    if (sense, output_edge) in groups:
                        chosen, partners = groups[(sense, output_edge)]
                        found.append(Arc(pin, output, sense, output_edge, chosen,
                                         partners if any(partners) else []))
    return found
