import itertools
from dataclasses import dataclass

from .. import IteraError
from ..liberty import Function


@dataclass(frozen=True)
class Logic:
    outputs: dict  # output pin -> Liberty function
    passed: tuple = ()  # outputs driven through pass devices, which get the smaller load range


# Cells with up to this many inputs carry an arc for each side state and are simulated in every state
CONDITIONAL_INPUTS = 3

# Functions as the Liberty writes them; the kit cells' are the kit Liberty's own strings
CELLS = {
    "it_inv_1": Logic({"Y": "!A"}),
    "it_xx11": Logic({"X": "(A^B)", "XN": "!(A^B)"}, passed=("X", "XN")),
    "it_fa21": Logic({"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"}, passed=("S", "CO")),
    "it_inv_4": Logic({"Y": "!A"}),
    "it_buf_2": Logic({"X": "A"}),
    "it_tiehi": Logic({"HI": "1"}),
    "it_tielo": Logic({"LO": "0"}),
    "sg13g2_inv_1": Logic({"Y": "!(A)"}),
    "sg13g2_buf_1": Logic({"X": "A"}),
    "sg13g2_xor2_1": Logic({"X": "(A^B)"}),
    "sg13g2_mux2_1": Logic({"X": "(!S*A0)+(S*A1)"}),
}


def logic(cell):
    if cell not in CELLS:
        raise IteraError(f"no logic function for cell '{cell}'")
    return CELLS[cell]


@dataclass(frozen=True)
class Case:
    """One way to move an output: the side pins held at state, the related pin moving along edge."""
    state: tuple  # (pin, value) pairs of the side pins
    edge: str  # of the related pin


def inputs(cell, ports):
    """The cell's input pins in port order."""
    named = set()
    for text in logic(cell).outputs.values():
        named |= set(Function(text).names)
    missing = sorted(named - set(ports))
    if missing:
        raise IteraError(f"{cell} has no port {missing[0]}, which its function names")
    return [port for port in ports if port in named]


def cases(cell, ports, pin, output, edge):
    """Every side state in which the output follows the related pin, with the pin edge that moves it along edge."""
    function = Function(logic(cell).outputs[output])
    side = [name for name in inputs(cell, ports) if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(side)):
        state = dict(zip(side, values))
        low, high = function.value(state | {pin: 0}), function.value(state | {pin: 1})
        if low == high:
            continue
        rising_output = high > low
        moving = "rise" if rising_output == (edge == "rise") else "fall"
        found.append(Case(tuple(state.items()), moving))
    return found


def events(cell, ports, pin):
    """Every side state in which the pin moves an output, with both edges of the pin."""
    found = []
    for output in logic(cell).outputs:
        for edge in ("rise", "fall"):
            for case in cases(cell, ports, pin, output, edge):
                if case not in found:
                    found.append(case)
    return sorted(found, key=lambda case: (case.state, case.edge != "rise"))


def moves(cell, ports, pin, case):
    """output -> its edge, for every output that the case moves."""
    state = dict(case.state)
    before = state | {pin: 0 if case.edge == "rise" else 1}
    after = state | {pin: 1 if case.edge == "rise" else 0}
    found = {}
    for output, text in logic(cell).outputs.items():
        function = Function(text)
        old, new = function.value(before), function.value(after)
        if old != new:
            found[output] = "rise" if new > old else "fall"
    return found


def conditional(cell, ports):
    return len(inputs(cell, ports)) <= CONDITIONAL_INPUTS


def sense(cell, ports, pin, output):
    """positive_unate, negative_unate or non_unate, from the function over every side state."""
    edges = {case.edge for case in cases(cell, ports, pin, output, "rise")}
    if not edges:
        return None
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    return "non_unate"


def when(state):
    """A Liberty condition for the pins of a state, e.g. A&!B."""
    return "&".join(name if value else f"!{name}" for name, value in state)


def state_sense(cell, ports, pin, output, state):
    """positive_unate or negative_unate of the output on the pin with the side pins held at state."""
    function = Function(logic(cell).outputs[output])
    held = dict(state)
    low, high = function.value(held | {pin: 0}), function.value(held | {pin: 1})
    if low == high:
        raise IteraError(f"{cell}: {output} does not follow {pin} when {when(state)}")
    return "positive_unate" if high > low else "negative_unate"


def sdf_cond(state):
    """The SDF condition of a state, as the Verilog specify block writes it, e.g. B == 1'b1 && CI == 1'b0."""
    return " && ".join(f"{name} == 1'b{value}" for name, value in state)


def states(cell, ports):
    names = inputs(cell, ports)
    return [tuple(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]
