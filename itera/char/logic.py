import itertools
import re
from dataclasses import dataclass

from .. import IteraError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


@dataclass(frozen=True)
class Logic:
    outputs: dict  # output pin -> Liberty function
    passed: tuple = ()  # outputs driven through pass devices, which get the smaller load range


# Functions as the Liberty writes them; the kit cells' are the kit Liberty's own strings
CELLS = {
    "it_inv_1": Logic({"Y": "!A"}),
    "it_xx11": Logic({"X": "(A^B)", "XN": "!(A^B)"}, passed=("X", "XN")),
    "it_fa21": Logic({"S": "(A^B^CI)", "CO": "((A&B)|(A&CI)|(B&CI))"}, passed=("S", "CO")),
    "sg13g2_inv_1": Logic({"Y": "!(A)"}),
    "sg13g2_xor2_1": Logic({"X": "(A^B)"}),
    "sg13g2_mux2_1": Logic({"X": "(!S*A0)+(S*A1)"}),
}


def logic(cell):
    if cell not in CELLS:
        raise IteraError(f"no logic function for cell '{cell}'")
    return CELLS[cell]


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, symbol = match.groups()
        if symbol is not None and symbol not in "!&*|+^()":
            raise IteraError(f"function '{text}' holds '{symbol}', which is no Liberty operator")
        found.append(name or symbol)
        position = match.end()
    return found


class Expression:
    """A parsed Liberty function: ! first, then ^, then & or *, then | or +, as the Liberty reference orders them."""

    def __init__(self, text):
        self.text = text
        self.words = tokens(text)
        if not self.words:
            raise IteraError("an empty function")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.words):
            raise IteraError(f"function '{text}' has '{self.words[self.position]}' left over")
        self.names = sorted({word for word in self.words if word[0].isalpha() or word[0] == "_"})

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self):
        word = self.peek()
        if word is None:
            raise IteraError(f"function '{self.text}' ends too early")
        self.position += 1
        return word

    def either(self):
        node = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while self.peek() in ("&", "*"):
            self.take()
            node = ("and", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        word = self.take()
        if word == "!":
            return ("not", self.unary())
        if word == "(":
            node = self.either()
            if self.take() != ")":
                raise IteraError(f"function '{self.text}' has an unclosed parenthesis")
            return node
        if word in "&*|+^)":
            raise IteraError(f"function '{self.text}' has '{word}' where a name belongs")
        return ("pin", word)

    def value(self, state):
        return evaluate(self.tree, state)


def evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        if node[1] not in state:
            raise IteraError(f"no value for pin {node[1]}")
        return state[node[1]]
    if kind == "not":
        return 1 - evaluate(node[1], state)
    left, right = evaluate(node[1], state), evaluate(node[2], state)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass(frozen=True)
class Case:
    """One way to move an output: the side pins held at state, the related pin moving along edge."""
    state: tuple  # (pin, value) pairs of the side pins
    edge: str  # of the related pin


def inputs(cell, ports):
    """The cell's input pins in port order."""
    named = set()
    for text in logic(cell).outputs.values():
        named |= set(Expression(text).names)
    missing = sorted(named - set(ports))
    if missing:
        raise IteraError(f"{cell} has no port {missing[0]}, which its function names")
    return [port for port in ports if port in named]


def cases(cell, ports, pin, output, edge):
    """Every side state in which the output follows the related pin, with the pin edge that moves it along edge."""
    function = Expression(logic(cell).outputs[output])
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


def states(cell, ports):
    names = inputs(cell, ports)
    return [tuple(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]
